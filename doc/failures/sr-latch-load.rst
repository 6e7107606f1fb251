State-dependent load of the SR latch
====================================

A NAND SR latch hung directly on the latch outputs loaded them with a
capacitance that depended on its stored state, which gave 1.35 mV of offset
that followed the previous decision. Inverters now sit between the latch and
a NOR SR latch, and no hysteresis shows within 10 uV after a decision of
plus or minus 10 mV.
