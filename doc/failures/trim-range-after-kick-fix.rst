Trim range lost to the kick fix
===============================

After the kick fix (see "Comparator kick on the floating top plates") the
trimdac bench read 29.2 mV of range at tt, 23.6 mV at ss_cold and 35.5 mV at
ff_hot, where the first comparator gave 38.5, 30.6 and 46.8 mV. The
trim_range row (30 mV at every corner) failed at tt and ss_cold. A trim unit
shifts the offset by about (I/gm)(dC/C) of the integration node. We think
the tail, which now charges from vss in every evaluation, leaves the pair
integrating at a lower current for its gm, so the same unit capacitance buys
less offset. We did not separate the two terms.

The units are now longer: every unit of comp_trim, the fixed and half units
included, is 0.42/0.265 instead of 0.42/0.15. The length was chosen from
runs of the trimdac bench on codes 0, 64 and 127 only:

======  =================  ================
L (um)  ss_cold, code 0    ff_hot, code 0
======  =================  ================
0.15    23.6 mV            35.5 mV
0.22    29.7 mV            44.2 mV
0.25    31.7 mV            not run
0.26    32.8 mV            47.8 mV
======  =================  ================

The ratio between ff_hot and ss_cold stays near 1.5, so the step window of
0.50 mV at ss_cold to 0.80 mV at ff_hot leaves room for about 7% of spread.
0.265 sits in the middle of it. The full trimdac bench gives:

=======  ==========  =========  ========  ==============
Corner   Range       Step       DNL       trimh / step
=======  ==========  =========  ========  ==============
tt       40.02 mV    636 uV     34 uV     0.492
ss_cold  32.67 mV    519 uV     29 uV     0.490
ff_hot   47.66 mV    757 uV     42 uV     0.493
=======  ==========  =========  ========  ==============

The longer units add about 26 fF to each integration node, and a 0.3 mV
decision at ss_cold now takes 3.2 ns against 2.9 ns before.
