Sampling phases on at once
==========================

In the first sample_phases a NOR feeding an inverter flipped the polarity, so
boot_on and rail_on were both high at DC and the input was shorted to vcm.
The gating uses NANDs on the complements. At the rising edge of sample,
rail_on first fell only 25 ps before boot_on rose, because boot_on was gated
from the node before the heavily loaded rail_on buffer. rail_on is now sensed
at its output through three inverters, which gives 180 to 240 ps.
