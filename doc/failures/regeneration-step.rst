Comparator regeneration stepped over
====================================

The gate-level whole-ADC bench (``adc_gates``, the synthesised controller on
transistors) read 6.7 LSB of code error at tt with device bypass and 7.1 LSB
without it, while the same analog core with the RTL controller through
d_cosim read 0.44 LSB. Nothing in the circuit was wrong. Adding 0.5 or 1.0 ns
of controller delay to the d_cosim bench left it at 0.44 LSB, and the
``adc_gates`` stimulus with the d_cosim controller gave 0.46 LSB.

The cause was the transient's time step. With a 1 ns step cap, 12 of 90
decisions at residues of 3.4 to 6.9 mV came out wrong, and in three of them
``comp`` rose to 0.6 to 1.0 V and fell back. A StrongARM's regeneration grows
from a few millivolts with a time constant of tens of picoseconds. While the
difference is small, the local truncation error that ngspice estimates is
small too, so the step grows (up to the cap) and a step of several hundred
picoseconds lands past the point where the latch has already tipped, on a
solution that the integrator reached from the wrong side. The d_cosim deck
resolved the same decisions because ngspice lowers trtol from 7 to 1 by
itself in any deck that holds XSPICE devices, and prints "Reducing trtol to 1
for xspice 'A' devices" in its log. The gate-level deck has none, so it ran
with a truncation-error estimate seven times looser.

A 50 ps cap with bypass gave 1.58 LSB, and a 20 ps cap without bypass gave
exactly the d_cosim controller's codes (37 to 986, 0.31 LSB) at
65 CPU-minutes. trtol 1, as the d_cosim deck gets it, with device bypass
and the 1 ns cap ran over 75 CPU-minutes at tt without finishing, so the
gate-level deck still runs at trtol 7 and its code row stays open. The run
costs are in the convergence record (section "Gate-level bench"), and the
check against the 20 ps codes is not made yet. Every bench whose figure rests on decisions is now rerun once with
half its step cap and tighter tolerances (``make converge``).
