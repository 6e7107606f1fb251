Trim step after the lean bank
=============================

The lean trim bank (one device a line, the decode in NOR2 gates and
inverters) kept the unit of the bank before it, 0.42/0.265, and the trimdac
bench read a smaller step than before at every corner. At ss_cold the step
was 486 uV and the range 30.6 mV, under the 0.50 mV step and 31.5 mV range
that the range row needs with its 5% margin.

The step is set by one parameter, ``unit_length`` in comp_trim, which every
unit takes as its length. The comparator also gained 8 fF of wire load on
each integration node at this time, which lowers the step a little. The
trimdac bench gave:

============  ==========  =======  ========  ========  =========
unit_length   Corner      Range    Step      DNL       trimh
============  ==========  =======  ========  ========  =========
0.265 (1)     tt          37.6 mV  597 uV    29 uV     0.492
0.265 (1)     ss_cold     30.6 mV  486 uV    26 uV     0.490
0.265 (1)     ff_hot      44.9 mV  713 uV    35 uV     0.493
0.29          tt          40.3 mV  640 uV    32 uV     0.492
0.29          ss_cold     32.6 mV  518 uV    25 uV     0.490
0.29          ff_hot      48.3 mV  767 uV    47 uV     0.493
0.28          tt          39.3 mV  624 uV    40 uV     0.492
0.28          ss_cold     31.8 mV  505 uV    29 uV     0.490
0.28          ff_hot      47.0 mV  746 uV    38 uV     0.493
============  ==========  =======  ========  ========  =========

(1) before the comparator's node wire loads

At 0.29 half the ff_hot step plus its DNL came to 430 uV, at the 0.43 mV that the
trimmed offset allows for half a step and the DNL. The DNL is a bow over the
code, largest at codes 1 and 127 (the step is 6% above the mean at the ends
and 2% below it about code 64), not a carry error, so it grows with the
step. The bench brackets each trip point to 10 uV, so a DNL figure is good
to about 10 uV. With that comparator 0.28 met every target, and half the
step plus the DNL was at most 411 uV (ff_hot).

The ratio of the ff_hot step to the ss_cold step stays at 1.47 to 1.48,
so the ss_cold step may lie between 0.50 mV and about 0.518 mV, where half
the ff_hot step plus its DNL reaches 0.43 mV. The step moves by about 0.75
times the relative change of ``unit_length``, which gives a window of about
0.279 to 0.289 um with this comparator. A new comparator needs the trimdac
bench at ss_cold and ff_hot and a new ``unit_length`` inside its own window.

Comparator with a biased tail
-----------------------------

The comparator with a pbias-fed tail and a freeze timer widens the spread
of the step over the corners from 1.48 to 1.85 and more, because the step
follows the preamplifier's Id/gm, so no ``unit_length`` gives both 0.50 mV
at ss_cold and at most 0.80 mV at ff_hot:

============  ==========  =======  ========  ========  =========
unit_length   Corner      Range    Step      DNL       trimh
============  ==========  =======  ========  ========  =========
0.28          tt          53.1 mV  843 uV    40 uV     0.482
0.28          ss_cold     38.5 mV  613 uV    80 uV     0.492
0.28          ff_hot      71.5 mV  1136 uV   55 uV     0.496
0.21          tt          44.4 mV  704 uV    29 uV     0.493
0.21          ss_cold     32.1 mV  511 uV    70 uV     0.490
0.21          ff_hot      60.6 mV  962 uV    80 uV     0.484
============  ==========  =======  ========  ========  =========

With this comparator the DNL is no longer a smooth bow. Single trip points
sit 70 to 80 uV off the line at codes that change from run to run (code 80
at ss_cold with 0.28, codes 16 and 80 at ss_cold and 96 at ff_hot with
0.21). The bank's structure does not explain them. They fit the dead band
of the comparator's freeze (see "Dead band and late runts of the comparator
freeze"), inside which a trial repeats the decision before it.

The bank now uses 0.21, which holds the ss_cold range. With it, 20 mismatch
samples at each of tt, ss_cold and ff_hot keep the trimmed offset at or
below 463 uV (ff_hot), but half the ff_hot step plus its DNL is 561 uV,
well beyond the 0.43 mV budget. The budget can be met again only once the comparator's step spread
over the corners is back under 1.6 (0.80 over 0.50 mV).

With the comparator taken back to its current-limited tail, the units are
0.28 um again: 539 uV at ss_cold and 791 uV at ff_hot.

Comparator with the tail preset
-------------------------------

The faster current-limited comparator (failure note "Late comparator
decisions", section "Current-limited tail, faster") spreads the step a
little more over the corners, because its tail carries more current at
ff_hot than at ss_cold, and its pair sits further from weak inversion
there. Wider latch inputs take some of that back, since the latch fires
earlier on the drain ramp. A short deck that finds the trip points of codes
0 and 127 at a 20 ps step gave, with ``unit_length`` at 0.28:

=====================  ==================  ==========  ==========  =====
Tail, cuts, latch      0.3 mV at ss_cold   ss_cold     ff_hot      Ratio
=====================  ==================  ==========  ==========  =====
4/0.5, 8, 2 (2)        3.16 ns             539 uV      791 uV      1.47
8/0.5, 8, 2            2.08 ns (1)         526 uV      811 uV      1.54
8/0.5, 8, 4            1.97 ns (1)         531 uV      798 uV      1.50
8/0.5, 8, 12           1.90 ns (1)         512 uV      748 uV      1.46
6/0.5, 12, 12          1.74 ns             514 uV      749 uV      1.46
8/0.5, 12, 12          1.56 ns             525 uV      781 uV      1.49
10/0.5, 12, 16         1.46 ns             520 uV      781 uV      1.50
=====================  ==================  ==========  ==========  =====

(1) with the earlier output inverter, about 0.1 ns slower

(2) the comparator before, without its wire loads

The last row is the comparator now in the schematic, but for the pull-down
of its tail after each decision, which leaves the step as it is. The step moves by
about 0.75 times the relative change of ``unit_length``, so 0.27 um puts
the ss_cold step just above 0.50 mV. The trimdac bench (at 20 ps, see
"Trim DNL at ff_hot from the trimdac step cap") reads:

=======  ==========  =======  ========  ==================
Corner   Range       Step     DNL       Half step + DNL
=======  ==========  =======  ========  ==================
tt       39.40 mV    625 uV   26 uV     338 uV
ss_cold  31.88 mV    506 uV   24 uV     277 uV
ff_hot   47.65 mV    756 uV   33 uV     411 uV
=======  ==========  =======  ========  ==================
