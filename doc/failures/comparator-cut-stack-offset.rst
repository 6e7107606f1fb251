Comparator offset from the tail-cut stack
=========================================

The tail switch of the comparator is driven by a four-input NAND of ``clk``,
``en``, ``latp`` and ``latn``, so the tail stops as soon as the latch fires.
The first version had one NMOS stack with ``latp`` third and ``latn`` at the
bottom. The two latch nodes then saw different gate loads while they
regenerated, since the device at the bottom keeps its source on vss and the
one above it does not. The comparator bench read trip points of +0.39 and
+0.41 mV at ss_cold and +0.58 to +0.61 mV at tt and ff_hot, where the same
bench with the earlier comparator read 2 to 4 uV.

The pull-down of the NAND is now two half stacks side by side below the
``clk`` and ``en`` devices, one with ``latp`` above ``latn`` and one in the
swapped order, so each latch node drives one device in each position. The
trip points went back to 9 to 20 uV.
