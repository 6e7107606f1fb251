Integration nodes preset through a diode
========================================

With the tail preset in place, about 1.3 ns of a 0.3 mV decision at
ss_cold went to the drains ramping from vss to the 0.72 V at which the
latch inputs start to pull latp and latn down. We tried to start the drains
nearer that point the way the tail starts: the reset switches of both
drains went to a shared node held by a diode-connected nfet_01v8_lvt
(2/0.15) instead of to vss.

In a short deck at ss_cold the drains decayed only to 0.79 V in the 3.9 ns
of reset, above the latch threshold, so latp and latn fell during reset
and the latch decided on what the last cycle had left on the drains (the
comparator repeated the last decision for 0.3 mV of either sign). The diode
runs in weak inversion for most of the reset, so the level it reaches in a
fixed time falls by only about n kT/q ln 10, some 65 mV at -20 C, for each
tenfold width. It would take a static bias to hold the drains at a defined
level below the latch threshold, and the drains would no longer integrate
from vss, as the preamplifier is specified to.

The drains still reset to vss. The time went instead to a stronger tail
(10/0.5 with 12 um cut devices) and wider latch inputs (16/0.15), which
fire the latch at lower drain voltages.
