Dead band and late runts of the comparator freeze
=================================================

The SR latch of the comparator takes no set or reset after its freeze gate
shuts, so a decision that comes later leaves ``comp`` at its previous level.
Every input too small to decide before the gate therefore repeats the last
decision, and the comparator bench, which finds the trip points by bisection
after a decision of each sign, finds the edges of that dead band instead of
the trip point. Its hysteresis is the width of the band.

With the gate at 1.18 ns after the clock at ss_cold the bench read trip
points of -137 and +139 uV, 276 uV of hysteresis against 117 uV. The band
halves for about 35 ps of later gate at ss_cold, since the latch
regenerates with about 50 ps at the input. At 1.38 ns it read 60 uV.

The gate may not come much later, because ``freeze_ns`` (the gate time, the
SR latch's delay to ``comp`` and k time constants of the SR latch) must stay
within the controller's 2.0 ns input delay. Two further points came out of
the same runs:

* A ramp capacitor of MIM gave a gate time of 1.63 ns at ss_cold and
  0.82 ns at ff_hot, a spread of 2 to 1, like a chain of gates. An NMOS gate
  capacitor inverts from its threshold, earlier at ff_hot, and gives 1.5
  to 1 with the same replica current, so the fast corner keeps its margin
  without pushing ss_cold past 2.0 ns.
* With k = 3 and the SR delay taken to half the supply, a set cut short at
  the gate left a runt of 0.51 V on ``comp`` 60 ps after ``freeze_ns``
  (trip step 10 at ss_cold), which voids the bench. The SR delay is now
  taken to a tenth of the supply from the new rail, and k is 4.

The bench's freeze-boundary bisection runs with tighter tolerances and a
10 ps step cap, and these move the ss_cold trip points by about 15 uV
against the bisection at the bench's own settings. Its bracket is
therefore 30 uV on either side of the trip point, not the 10 uV of
``move_small_ns``.
