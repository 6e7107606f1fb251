Trimmed offset above half a step
================================

The trim search rounds only if trimh moves the trip point by exactly half a
step. The first trim bench never measured that, and its trip-point trials (a
fresh top-plate reset and one decision in three clocks) were unlike the
search (back-to-back decisions on floating plates), where the comparator's
kick of up to 0.55 V on the plates set a different operating point. The
trimmed offsets were 0.63 to 0.78 of a step.

The trim bench now takes its trials in the search's own timing: the plates
stay floating after the search, each trial is one bottom-plate move and one
decision a clock, and the trip point is the bottom-plate input times the
top-plate gain measured in the same run, so whatever the plates hold from
the search counts as offset. With ``diagnose`` set it also measures trimh
high at the kept code and the neighbouring codes.

A step cap of 1 ns misread the half step
----------------------------------------

With the comparator's kick bounded, a nominal run at tt (``--at
diagnose=1``) with the bench's 1 ns step cap kept code 64 and read trimh as
0.67 of the step from 63 to 64 (334 against 502 uV). The same run read
+47 uV for code 64 at the start of the trials and +123 uV at the end, and the
step from 64 to 65 as 374 uV, so the bench itself was off by tens of
microvolts. The comparator regenerates with a time constant of tens of
picoseconds, and a 1 ns cap lets a step land past the point where the latch
has already tipped (see "Comparator regeneration stepped over").

The same run with a 50 ps cap reads the half unit as a true half step:

=========================  =================  =================
Code                       Trip point, 1 ns   Trip point, 50 ps
=========================  =================  =================
63                         -455 uV            -439 uV
63.5 (64 with trimh high)  -287 uV            -223 uV
64                         +47 uV             -10 uV
64.5 (65 with trimh high)  +192 uV            +215 uV
65                         +421 uV            +423 uV
=========================  =================  =================

The trimdac bench, which drives the comparator's inputs from a source and
starts every trial afresh, agrees: trimh moves the trip point at code 64 by
0.49 of the mean step at tt. Nothing in comp_trim needed to change for the
half step. A code step turns one unit on at one node and one off at the
other, while trimh turns one unit on at ``nodep`` alone, so the half unit is
the same device as the others and stays half a step at every corner.

The trim bench now runs with a 50 ps step cap. With the longer trim units
(see "Trim range lost to the kick fix") a nominal run with ``diagnose`` set
keeps code 64 at every corner and reads these trip points on the top plates:

=========================  ========  ========  ========
Code                       tt        ss_cold   ff_hot
=========================  ========  ========  ========
63                         -575 uV   -500 uV   -709 uV
63.5 (64 with trimh high)  -300 uV   -248 uV   -315 uV
64                         -14 uV    -3 uV     +13 uV
64.5 (65 with trimh high)  +272 uV   +242 uV   +320 uV
65                         +575 uV   +488 uV   +678 uV
=========================  ========  ========  ========

trimh moves the trip point by 0.49 to 0.51 of the local step at tt and
ss_cold. At ff_hot it moves it by 0.45 of the step from 63 to 64 and 0.54 of
the step from 64 to 65, because the major carry at 64 is 55 uV wider than its
neighbour, and by 0.49 of the mean step in the trimdac bench. The residual
after the search is therefore half a step plus the carry DNL, as intended.

The 50 ps cap costs run time. A run without ``diagnose`` (search, 21 trials)
takes about 145 CPU-seconds at tt and ff_hot, or 2.1 CPU-seconds a clock,
against 1.7 a clock with the 1 ns cap. The bench keeps the 50 ps cap because the offset_trimmed row
has only half a step of margin to the rounding error it judges.

One effect is still open. In mismatch sample 1 at ff_hot the kept code is
64, and code 64 reads 84 uV in the first trials after the search but 13 uV
in the untrimmed trials at the end of the run, about 20 clocks later, on the
same floating plates. The nominal runs read the same value both times. We
have not found whether this is charge left on the plates by many decisions
in a row or a history effect of the large inputs that the untrimmed search
starts with.
