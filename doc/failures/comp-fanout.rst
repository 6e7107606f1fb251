Comparator decisions read two ways across the comp fan-out
==========================================================

The comparator fires on the rising edge, and the controller captures comp
on the falling edge 3.9 ns later, in several flops whose paths from the comp
port differ. A decision that moves comp between the earliest and the latest
of those captures is read two ways, for example as a result bit against the
DAC, or as both throws of one capacitor. The comparator therefore freezes
comp at a fixed time after each rising edge, and that freeze time must fit
below 3.9 ns less t_comp, the routed path from the comp port to setup at the
slow library. In the first routed controller comp reached 39 cell inputs
through a buf_6, buf_12 and buf_4 tree, and t_comp was about 1.78 ns. That
left the comparator too little time to resolve a small input.

Cause
-----

Besides the 34 DAC registers, which must take comp directly, the result
register (10 flops) and the trim search (``at_least`` and ``trim``, 10
flops) also captured comp, each behind its own select logic.

Fix
---

Only the DAC registers and one flop, ``decision``, take comp now. The rest
of the controller reads ``decision`` a clock later:

- The ten decisions of a conversion fall on ten falling edges in a row, so
  ``result`` shifts ``decision`` in on every edge. The output register
  loads ``{result, decision}`` on the rising edge after the last decision,
  as before.
- The search counts votes from ``decision``. The fifth vote on a bit is read
  a clock after it was taken, and the comparator has fired once more at the
  old code by the time the new one is set. That decision is skipped, so
  each bit takes six clocks, and trim_done rises 53 clocks after reset
  release instead of 46.

The conversion itself is unchanged. A bounded Yosys equivalence check of the
old and new RTL (trim_ovr high, comp free on every edge, 60 clocks from
reset, about three conversions) finds no difference at any output, and it does
find a deliberately inverted LSB.

With fewer loads the flow can buffer comp harder, so the SDC now asks for
more. The comp max input delay is 2.4 ns, and the routed controller holds it
with 0.054 ns to spare. The comp port drives a buf_8, and behind it a
buf_8, a buf_16 and a buf_12 reach 27 cell inputs (39 before), which are the
DAC registers' selects and the decision flop.

Result
------

Timed at ss_n40C_1v60 with the 5% derate, counted from the mean clock
arrival at the registers:

=================================  =============  ===========  ===========
Figure                             Before         comp at 2.0  comp at 2.4
=================================  =============  ===========  ===========
t_comp                             about 1.78 ns  1.630 ns     1.453 ns
Largest comp max input delay       about 2.13 ns  2.276 ns     2.454 ns
Worst setup slack, both libraries                 +0.024 ns    +0.017 ns
Worst hold slack, both libraries                  +0.149 ns    +0.149 ns
Routing and antenna violations                    0            0
=================================  =============  ===========  ===========

At 2.6 ns the flow missed setup on comp by 0.126 ns with t_comp at
1.432 ns, so 2.4 ns is close to what this structure gives. What remains is
the port buffer, one buf_12, the a22o_1 select (0.52 ns) and the flop's
setup time (0.37 ns), since the DAC registers take no further stage. The controller keeps 107 flops and has 347 cells
after synthesis instead of 357.

The benches that loaded comp with a hand-written 49 fF now include
``benches/routed_comp.spice``, which the flow writes. It holds the buf_8
input on transistors and 0.86 fF of wire, 7.4 fF in all over a full swing at
tt.
