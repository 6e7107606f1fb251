Time step too small at a clock edge
===================================

In a DAC check at ss_cold ngspice stopped with "timestep too small" when a
PWL edge fell at 55.7625 ns, and the comparator's trimdac deck failed the
same way with a 5 ps step exactly on a 128 MHz clock edge (24.4375 ns).
Moving the PWL edge onto a 50 ps grid cleared the first, and a step of 10 or
20 ps the second.
