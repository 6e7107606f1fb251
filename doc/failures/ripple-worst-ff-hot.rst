Worst-case ripple at ff_hot
===========================

The ripple bench read 537 uV of worst-code ripple (code 160 after code 0) at
ff_hot with the first comparator, twice the 270 uV of a charge budget of the
same codes, while tt and ss_cold lay within 30% of theirs. The figure is the
difference between a run with the buffers and a run whose references are
held at the first run's values at each sampling instant, and the comparator
is clocked in both. The first suspicion was that the two runs decided
differently near a zero residue, so that the comparator's decision-dependent
kick entered the difference as ripple.

It does not. A copy of the bench that also reads ``comp`` at each of the 30
measured decisions in both runs, and the top-plate difference 80 ps before
each rising edge as well as at it, gave the same decision in both runs at
every instant, at tt and at ff_hot, and the pre-edge values within 2 uV of
the edge values. What differs between the corners is the references
themselves. At decision 5 of the code-160 conversion, against their values
at the sampling instant, vrefp had moved by -204 uV at tt and -374 uV at
ff_hot, and vrefn by +666 uV and +780 uV, so the excess is real reference
ripple, not an artifact of the comparison. Why the buffers move more at
ff_hot than the charge budget predicts was not traced further here. The
budget assumes ideal switches and a Cp of 55 fF, while the simulated
top-plate gain is near 0.7 (the comparator's input pair is about as large
as the DAC).

Bounding the comparator's kick made this worse. With the pair's wells on vdd
and the tail held at vss, the comparator loads the top plates less, so the
top-plate gain of the sampled input rose from 0.687 to 0.755 and every
top-plate figure rose with it: ripple_worst at ff_hot went from 537 to 601
uV, past the 586 uV limit, with the references moving exactly as before.

The fix is more decap on the two outer references. With 96 units (349 pF)
in place of 82, the same copy of the bench read 518 uV at ff_hot, which
follows 1/C within 1%. The vrefp and vrefn arrays now hold 100 units each
(366 pF), which puts the ff_hot figure near 495 uV, 15% inside the limit.
