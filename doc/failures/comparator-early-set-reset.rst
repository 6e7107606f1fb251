Hysteresis from set and reset moving before the latch splits
=============================================================

The comparator with the tail preset was first tried with a 10/0.5 tail
device and 16/0.15 latch inputs, one step faster than the 8/0.5 and 12/0.15
before it. At ss_cold it moved ``comp`` 1.58 ns after the clock for 10 uV
past the trip point (1.72 ns before), but at ff_hot the comparator bench
read 60 uV of hysteresis, where the slower version read 2.9 uV. The row
allows 117 uV.

Cause
-----

At ff_hot the drains ramp at about 2 V/ns and the wide latch inputs pull
latp and latn down together by about 1 V before the cross-coupled pairs
split them. The set and reset inverters, 3/0.5 with their threshold near
1 V, had both risen to about 0.2 V by then. set and reset carry the NOR
latch and the output gate, whose gate loads depend on the stored decision,
so the last decision still pulled on the latch while it was deciding.

Wider cross-coupled devices (4 um for M5 to M8) did not help. They add
capacitance on latp and latn as well as gain, and the common mode fell as
far as before.

Fix
---

The NMOS of the set and reset inverters is 1.5 um instead of 0.5 um, which
lowers their threshold, so set and reset stay near vss until latp and latn
have split. With both rising together at most 0.04 to 0.10 V, the
comparator bench reads 25 uV of hysteresis at ff_hot, and the ss_cold move
time is 1.62 ns, 0.04 ns later than with the weak NMOS. The hysteresis that
remained at ff_hot had a second cause (failure note "Pair conducting into
reset with the tail preset").
