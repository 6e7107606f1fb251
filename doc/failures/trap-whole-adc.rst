Trapezoidal integration in the whole-ADC bench
==============================================

To cut the CI time, the ``adc`` bench was run once at tt with
``method=trap`` in place of gear, everything else as it is (1 ns cap, trtol
1 as ngspice sets it for XSPICE devices, the clock held low through the
reset). It took 2497 s against 3044 s with gear on the same busy machine, but
its code error read 2.35 LSB against 0.71 LSB, with codes off by up to 3 at
nine of the sixteen conversions (for example 543 against 546 at +39 mV).

The trim bench, run the same way, kept the same code in each of four
mismatch samples and moved the trimmed offset by at most 17 uV, and the
ripple bench moved its two ripple figures by under 1%. What differs in
``adc`` is the sampling: the bootstrapped switches open and the rails join
vcm on the clock's breakpoints, where trapezoidal integration is known to
ring on stiff nodes, and the ringing lands in the sampled charge. This was
not traced further.

Fix: ``adc`` keeps gear. Its convergence is shown against a gear run with
half the step cap and tighter tolerances (see the convergence record). The
trim and ripple benches use trap only where their own tighter runs hold.
