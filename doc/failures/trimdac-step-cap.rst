Trim DNL at ff_hot from the trimdac step cap
============================================

With the faster comparator (tail preset, 10/0.5 tail device, 16 um latch
inputs) the trimdac bench read 85 uV of DNL at ff_hot, where the comparator
before it read 46 uV. The worst steps were the carries at codes 64 and 80,
both about 80 uV short, and half the step plus the DNL came to 463 uV
against the 430 uV budget.

Cause
-----

The bench stepped each trial at most 50 ps. At ff_hot this comparator
regenerates within a few tens of picoseconds, so a 50 ps step can land on
either side of a decision near the trip point, and single trip points moved
by 50 uV. A short deck with the bench's bisection gave codes 63 and 64 a
step of 680 uV at 50 ps and 730 uV at both 20 and 10 ps. The whole bench at
ff_hot with 20 ps read:

==========  ===========  ===========
Figure      50 ps        20 ps
==========  ===========  ===========
Range       47.72 mV     47.68 mV
Step        757.0 uV     756.7 uV
DNL         85.0 uV      27.4 uV
==========  ===========  ===========

Fix
---

The trimdac bench steps its trials at 20 ps. The 50 ps step had been
chosen at tt with an earlier comparator, where it matched 20 ps (see the
convergence record), and it costs about a quarter more run time. Half the
ff_hot step plus its DNL is now 411 uV with the comparator in the
schematic.
