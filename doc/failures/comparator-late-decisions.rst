Late comparator decisions
=========================

The controller captures ``comp`` on the falling clock edge, 3.9 ns after
the rising edge that fires the comparator, and its routed paths from the
``comp`` port take about 1.8 ns at the slow library, so ``comp`` must be
settled about 2.0 ns after the clock edge. The comparator after the kick
fix (see "Comparator kick on the floating top plates") took 3.4 ns at
ss_cold for 0.3 mV once the estimated wire loads were in its schematic, and
3.7 to 3.8 ns for 10 to 30 uV.

Cause
-----

A single run at ss_cold with 0.3 mV splits the 3.2 ns (before the wire
loads) as follows:

=========================================  =======
Step                                       Time
=========================================  =======
Clock to the tail at 1.0 V                 0.86 ns
Tail to the integration nodes at 0.4 V     0.93 ns
Integration nodes to the latch at half     0.88 ns
Latch to ``comp`` through the SR latch     0.56 ns
=========================================  =======

The tail device (lvt 4/0.5 with its gate on ``rst``) carried about 130 uA
at ss_cold through two series cut devices. It charged the tail from vss,
and then each 100 fF integration node at about 65 uA, so the latch fired
only when the nodes reached about 0.8 V. Nothing bounded the time either:
a decision near the trip point came as late as the latch took to
regenerate.

Fix
---

* The tail is a mirror of the bias diode, 140 fingers of 2.5/1 from a bias
  cell of the comparator's own in ``sar_comp``, about 700 uA at tt and
  500 uA at ss_cold. Its drain sits at vdd in reset and lifts the tail by
  charge sharing when the switch closes, so the tail reaches 1 V in
  0.15 ns at ss_cold.
* The switch opens one gate after the latch fires, and the tail then goes
  to vss (see "Kick of the biased comparator tail").
* The latch inputs are 5/0.15 lvt instead of 2/0.15.
* The SR latch is two AOI21 gates whose set and reset are enabled by
  ``open``. A replica of the tail (4 fingers of the bias diode) charges an
  NMOS capacitor from vss, and ``open`` falls when the ramp crosses an
  inverter threshold. From then on the latch holds its last state, so a
  late decision leaves ``comp`` where it was and every controller flop
  reads the same bit (see "Dead band and late runts of the comparator
  freeze").

Result
------

The comparator bench with the routed ``comp`` net of the controller
(``benches/routed_comp.spice``) reads:

=====================================  ========  ========  ========
Figure                                 tt        ss_cold   ff_hot
=====================================  ========  ========  ========
``decision_ns``, 0.3 mV                0.76 ns   1.13 ns   0.58 ns
``move_small_ns``, 10 uV past trip     0.88 ns   1.37 ns   0.65 ns
``move_fast_ns``, 0.4 V                0.46 ns   0.63 ns   0.38 ns
Gate shut time                         1.08 ns   1.39 ns   0.90 ns
SR latch delay to ``comp``             0.16 ns   0.21 ns   0.14 ns
SR latch time constant (k = 4)         69 ps     99 ps     55 ps
``freeze_ns``                          1.52 ns   2.00 ns   1.25 ns
``freeze_margin_ns``                   0.64 ns   0.63 ns   0.61 ns
Hysteresis                             2.1 uV    45 uV     10 uV
Common-mode kick                       73 mV     86 mV     83 mV
=====================================  ========  ========  ========

``freeze_ns`` at ss_cold sits on the controller's 2.0 ns input delay. A
later gate would narrow the dead band further but needs the input delay
raised, which the controller's routed comp paths allow up to 3.9 ns less
their own delay.

The tail and the freeze ramp share ``pbias``, whose diode carries 5 uA. The
tail switch couples into it every cycle, and over about 20 cycles it
settles 9 mV above its operating point at ss_cold, about 9% less current.
The comparator bench sees about half of that drift by edge 7, so a long
conversion is a few percent slower than the bench shows, and the freeze
gate follows it.

This comparator met its own rows but failed two whole-ADC rows and was
taken back, so the late decisions stand open (failure note "Comparator with
a freeze in the whole-ADC benches").

Current-limited tail, faster
----------------------------

The comparator now keeps its current-limited clocked tail and gets its
speed from four changes:

* A diode-connected nfet_01v8 (2/0.15) in series with the reset switch of
  the tail holds the tail at about one threshold in reset (0.9 V at
  ss_cold, 0.6 V at ff_hot), about 0.3 V below where the pair conducts,
  instead of at vss.
* The tail device is 10/0.5 in place of 4/0.5, and the two cut devices in
  series with it are 12 um each in place of 8 um. At 8 um they limited the
  current more than the tail device did.
* The latch inputs are 16/0.15 lvt in place of 2/0.15, so the latch fires
  with the drains at a lower voltage.
* ``out`` is a NOR of ``reset`` and ``qb``, a copy of ``q``, so a falling
  decision reaches ``comp`` one gate after ``reset`` instead of three. A
  twin of that gate on ``set`` and ``q`` keeps both sides alike. The set
  and reset inverters are 3/1.5 (see "Hysteresis from set and reset moving
  before the latch splits").

``set`` and ``reset`` also pull the tail down to its preset once the latch
has decided, so that the pair is off before the DAC moves (see "Pair
conducting into reset with the tail preset").

The comparator leaf now carries its wire loads, and ``sar_comp`` 8 fF on
each drain. A single run of a short deck at ss_cold splits a 0.3 mV
decision as follows (the rising one, the slower of the two):

=========================================  =======
Step                                       Time
=========================================  =======
Clock to the tail at 1.0 V                 0.20 ns
Tail to the integration nodes at 0.4 V     0.55 ns
Integration nodes to the latch at half     0.47 ns
Latch to ``comp`` through the SR latch     0.25 ns
=========================================  =======

The comparator bench reads:

=====================================  ========  ========  ========
Figure                                 tt        ss_cold   ff_hot
=====================================  ========  ========  ========
``decision_ns``, 0.3 mV                1.04 ns   1.47 ns   0.78 ns
``move_small_ns``, 10 uV past trip     1.08 ns   1.63 ns   0.79 ns
Smallest input after either sign       20 uV     8.9 uV    28 uV
Hysteresis                             3.1 uV    1.6 uV    29 uV
Common-mode kick                       18.6 mV   11.4 mV   34.9 mV
=====================================  ========  ========  ========

``move_small_ns`` at ss_cold sits 0.77 ns inside the controller's 2.4 ns
input delay, and 0.06 ns later with half the step cap and tighter
tolerances. There is still no freeze, so an input closer to the trip point
than the bench's 10 uV can still decide late.
