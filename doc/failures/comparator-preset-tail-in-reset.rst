Pair conducting into reset with the tail preset
===============================================

With the tail preset and its final sizes (10/0.5 tail device, 16/0.15
latch inputs, 1.5 um NMOS in the set and reset inverters), the comparator
bench read 25 uV of hysteresis at ff_hot with the trim units at 0.28 um and
64 uV once they were 0.27 um. Its trip point after a low decision sat at
-64 uV, so the comparator favoured the opposite of its last decision, which
no state-dependent load of the SR latch explains.

Cause
-----

After the cut the tail and both drains sit near 0.86 V at ff_hot. In reset
the drains fall below 0.1 V through their reset switches within 0.6 ns,
but the tail falls only through the diode of the preset, and is still near
0.78 V 0.45 ns into reset, which leaves the pair with its sources 0.2 V
above its gates and in weak inversion. The DAC moves the bottom plates 0.5 ns into
reset, while the pair's channel still holds part of the charge that it took
from the floating top plates during the evaluation. A short deck with
8.3 mV on the plates found them 346 uV short of their value before the
evaluation after a high decision and 274 uV over it after a low one, at
that instant. With the tail held at vss in reset, the comparator before
left 3 uV. The plates recover by the next clock edge when nothing moves
(1 uV), but a DAC step taken while the pair conducts couples to them
through a load that still depends on the last input.

Fix
---

Two more NMOS in parallel with the reset switch of the tail, gated by
``set`` and ``reset``, pull the tail down to the preset as soon as the
latch has decided, while the drains keep their level. The pair leaves
inversion during the evaluation and returns its channel charge to the top
plates before the reset begins. The short deck then reads 55 and 58 uV
0.45 ns into reset, and the comparator bench reads 29 uV of hysteresis at
ff_hot. The devices add a small load on ``set`` and ``reset``, and the
10 uV move at ss_cold takes 1.63 ns instead of 1.62 ns.

A diode and pull-down of 4 um brought the residue to 19 and 32 uV, but
also lowered the preset, and the ss_cold decision was 0.08 ns later.
