Late decisions read stale at ss_cold
====================================

The controller takes ``comp`` on the falling edge in 35 flops, each behind
its own routed path: the port buffer, a buffer tree, an a22o_1 select for a
DAC register, and the flop's setup. The whole-ADC and trim benches used to
bridge ``comp`` into the d_cosim controller with the clock, so the RTL read
``comp`` at the falling edge itself, with no path and no setup. No bench
could show a decision that arrived after the registers had closed.

Cause
-----

At ss_cold the comparator moved ``comp`` 3.2 ns after the rising edge for a
0.3 mV input and 3.34 ns for 10 uV beyond its trip point. The routed
controller's comp path plus setup is 1.10 ns at the kit's library nearest
1.71 V and -20 C (ss_n40C_1v76, with the 5% derate), so any decision later
than 2.81 ns was taken as the decision before it. Every conversion ends on
residues of an LSB or two, so its last bits repeated the bit above them.

Once the benches read ``comp`` that early (``benches/comp_capture.spice``,
written by the flow with t_comp at each corner), the ss_cold runs with that
comparator read:

==============================  =========  =====================================
Bench                           Figure     Codes
==============================  =========  =====================================
``adc``, 16-step staircase      36.6 LSB   0, 63, 127, 224, 255, 319, 448, 480,
                                           543, 624, 704, 768, 799, 896, 960, 1023
``agreement``, 8 sine samples   38 LSB     960 against the model's 922
==============================  =========  =====================================

Fix
---

The comparator was made faster (failure note "Late comparator decisions",
section "Current-limited tail, faster"). It now moves ``comp`` 1.63 ns after
the rising edge at ss_cold for 10 uV beyond its trip point, which leaves
1.18 ns before the registers close there. The row ``comparator_speed``
holds that time to the controller's 2.4 ns comp input delay at every
corner, and the benches keep reading ``comp`` t_comp before the falling
edge.
