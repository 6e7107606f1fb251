Kick of the biased comparator tail
==================================

The faster comparator takes its tail current from its own bias cell (140
fingers of the 2.5/1 bias diode, about 700 uA at tt). Its first version kept
the old cut, two PMOS in series with the tail gated by ``set`` and
``reset`` through a NOR and a NAND, and held the tail at vss in reset only.
The comparator bench read 87 mV of common-mode kick at ss_cold, against
13 mV before, and a one-run deck read 154 mV at ff_hot.

The cut came three gates after the latch had fired. By then the drains had
reached the tail, and after the cut the charge left on the tail kept flowing
into the drains, so the tail and both drains sat at 1.4 V with the 230 um
pair in strong inversion. The channel charge of the pair is drawn from the
floating top plates, and at ff_hot, where the lvt threshold is lowest, it
moved the plates' common mode by 0.15 V.

Two changes bound it:

* The tail switch is now driven by a NAND of ``clk``, ``en``, ``latp`` and
  ``latn`` (2 um PMOS on the latch nodes), so it opens as soon as the latch
  nodes leave vdd, one gate after the latch fires.
* The NMOS that holds the tail at vss in reset shares the switch's gate, so
  it also pulls the tail down once the switch opens. The pair leaves
  inversion and its channel charge returns to the plates. The drains stay
  where the cut left them, near 1 V, which keeps the latch inputs on.

With these the one-run deck read 22 mV at ss_cold and 75 mV at ff_hot. A
4 um PMOS on the latch nodes cut sooner but loaded the latch and cost
0.15 ns of decision time at ss_cold.

The full bench still read 119 mV at ff_hot, in the bisection runs near the
trip point, where the latch takes longest and the drains rise furthest
before the cut. A PMOS on each top plate (MK1 and MK2) with its source and
drain on ``rst`` now cancels part of it. It is inverted in reset and gives
its channel charge back to the plate as ``rst`` falls, while the pair takes
its own. At 12/1.2 the bench reads 73, 86 and 83 mV at tt, ss_cold and
ff_hot (100.5 mV at ff_hot with 8/1.2). The cost is top-plate capacitance:
the bench's top-plate gain falls from 0.83 to 0.66 to 0.77 over the
corners, so the comparator sees a smaller residue.
