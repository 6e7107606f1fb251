Comparator kick on the floating top plates
==========================================

The first comparator left its tail floating in reset, with the input pair's
wells on the tail. On floating DAC-sized top plates (the comparator bench, tt)
the plates' common mode fell from the sampled 0.6 V to 0.15 V in every reset
and rose to 0.70 V in every evaluation, a kick of 551 mV. In reset the
integration nodes go to vss, so the pair kept conducting and discharged the
tail, and the tail dragged the gates down through the channel and the
gate-well capacitance of the 230 um pair, which is about as large as the DAC.
In evaluation the tail and both drains rose to vdd. Part of the first cut's
speed came from this: the pair decided with its gates near 0.2 V.

The comparator now does three things:

* The wells of the pair sit on vdd, so the tail no longer swings the wells
  under the gates.
* A small NMOS holds the tail at vss in reset, so every cycle starts from the
  same state.
* Two PMOS in series with the tail device, gated by ``set`` and ``reset``,
  stop the tail current as soon as the latch has decided, so the drains and
  the tail never swing to vdd under the floating plates.

The comparator bench now reads 19, 13 and 34 mV of kick at tt, ss_cold and
ff_hot, and the rows on the input needed after either decision hold.

The cost is speed. With the gates held near 0.6 V the tail must charge from
vss to about 1.2 V before the pair conducts, and a 0.3 mV decision takes
2.9 ns at ss_cold against the 1.5 ns budget. Two faster variants failed at
ff_hot:

* The tail device widened to 6/0.5 and 8/0.5, and the cut moved to its gate
  (a NOR of ``set`` and ``reset`` and a NAND with ``eval``): 1.28 and 1.16 ns
  at ss_cold, but at ff_hot the first stage pulled both latch sides down
  before the latch resolved, and the SR latch repeated the last decision for
  inputs up to 1.6 mV (3.3 mV of hysteresis, 148 mV of kick).
* The cut taken from a NOR of the integration nodes: the latch was often
  unresolved at the cut at ff_hot, with the same result (2.8 mV).
* A weak always-on PMOS holding the tail just above the pair's threshold in
  reset: at ff_hot the pair conducted in reset, the plates sagged by 0.14 V
  and the bench read 429 uV of offset.

Decision time after the fix
---------------------------

The comparator bench now reports ``decision_ns``: the time from the clock's
midpoint at the comparator's pin to ``comp`` crossing half the supply, for
0.3 mV on the top plates against the previous decision, so that ``comp``
moves. It takes the slower of a falling and a rising decision. With the
longer trim units (see "Trim range lost to the kick fix") it reads:

=======  ===========
Corner   decision_ns
=======  ===========
tt       2.06 ns
ss_cold  3.20 ns
ff_hot   1.46 ns
=======  ===========

The controller captures ``comp`` 3.9 ns after the rising edge, so the
decision fits at every corner, but ss_cold misses the 1.5 ns budget of the
comparator. One faster variant was tried in the time available. The tail was
held in reset by the nMOS switch in series with a diode-connected nMOS
(2/0.15 each) instead of the switch alone, so that the tail starts each
evaluation from about one threshold instead of vss. A 0.3 mV decision at
ss_cold then took 2.57 ns and the kick there fell to 8.8 mV (from a one-trial run of the bench). At ff_hot it
read 1.28 ns, 28.6 mV of kick, 1.5 uV of hysteresis and 28.7 uV of minimum
input, so the comparator rows hold. This tail preset is now part of the
comparator, together with a stronger tail and wider latch inputs (failure
note "Late comparator decisions", section "Current-limited tail, faster").
