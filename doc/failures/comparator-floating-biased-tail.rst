Comparator with a floating biased tail in the ripple bench
==========================================================

A second fast comparator was built beside the one kept. Its tail mirrors
40 fingers of the 2.5/1 bias diode from a bias leaf of its own inside
``sar_comp``, it is cut one gate after the latch fires, and in reset nothing
pulls it down: it discharges through the pair and rests about 0.1 V below
the pair's threshold. The latch inputs are lvt 40/0.15 and the trim units
0.33 um. In its own benches it met every comparator and trim row at tt,
ss_cold and ff_hot, with 10 uV moving ``comp`` 1.65 ns after the clock at
ss_cold, 54 to 103 uV of noise and a trim step spread of 1.43. It drew
about 118 uW more than the comparator before it.

With ``comp`` read t_comp before the falling edge it held ``function`` at
ss_cold (1.46 LSB) and ``model_agreement`` there (1 LSB). The ripple bench
read ``dac_settling`` 0.168 LSB at tt, and 0.191 LSB once the bench's
long-settled run moved sample, top_short and comp_en with its clock,
against 0.013 LSB for the comparator kept, run the same way.

Cause
-----

Not isolated. The floating tail rests at a level that the last evaluation
leaves, so the comparator's state at each decision instant depends on how
long ago, and against which DAC step, it last fired. In its own deck the
top plates' difference moved by -370 uV in reset after a 0.24 V decision,
against +5 uV with the tail pulled to vss. The long-settled run moves the
DAC against the clock, so such a memory enters the settling figure.

Fix
---

The comparator with the clocked, current-limited tail and a diode preset
was kept (failure note "Late comparator decisions"), whose tail is pulled
down through a diode in every reset. In a copy of the ripple deck at tt
with ideal references, its two settling runs differed by at most 8 mV at
the tail and 10.5 uV at the top plates at any decision instant, and the
CI run read 0.013, 0.033 and 0.084 LSB of ``dac_settling`` at tt, ss_cold
and ff_hot.
