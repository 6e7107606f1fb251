Trim step spread against comparator speed
=========================================

The trim step is about (unit capacitance / drain capacitance) x (Id/gm of
the input pair). With the tail mirrored from its own bias cell the ff_hot
step is 1.85 times the ss_cold step, and the window (at least 0.50 mV at
ss_cold, at most 0.80 mV at ff_hot) needs 1.6 or less. Half the ff_hot step
plus its DNL must also stay under 0.43 mV, which asks for about 1.45.

We looked for a spread that is smaller without changing the bias cell or the
bank's units. A short deck found the trip points of codes 0 and 127 with
``unit_length`` at 0.21 (27 s of CPU a corner), so each change was seen at
ss_cold and ff_hot:

======================================================  ==========  =========  =====
Change to the comparator                                 ss_cold     ff_hot     Ratio
======================================================  ==========  =========  =====
none                                                     519 uV      958 uV     1.85
nfet_01v8 gate capacitor 8/0.5 on each drain             458 uV      833 uV     1.82
nfet_01v8 gate capacitor 16/0.5                          409 uV      735 uV     1.80
nfet_g5v0d10v5 gate capacitor 24/0.5                     426 uV      762 uV     1.79
pfet_01v8 gate capacitor 16/0.5 to vdd                   374 uV      652 uV     1.74
pfet_01v8_hvt gate capacitor 16/0.5 to vdd               381 uV      655 uV     1.72
pfet_01v8_hvt 32/0.5                                     300 uV      496 uV     1.65
pfet_01v8_hvt 48/0.5                                     248 uV      398 uV     1.61
pfet_g5v0d10v5 96/0.5 to vdd                             275 uV      450 uV     1.64
tail of 100 fingers                                      500 uV      889 uV     1.78
tail of 70 fingers                                       477 uV      787 uV     1.65
======================================================  ==========  =========  =====

The NMOS gate capacitor barely helps. The drains ramp to about 1.1 V before
the tail is cut, so the capacitor is inverted over most of the ramp at
ss_cold as well as at ff_hot. Any added capacitance dilutes the drains' own
capacitance, which spreads the wrong way, and the hvt PMOS does a little
better because it leaves inversion near vdd - |Vtp| at the top of the
ss_cold ramp. A smaller tail brings the pair nearer weak inversion, where
Id/gm spreads only with temperature (358 K over 253 K is 1.42).

Both slow the integration. The best combination that the full benches saw
(70 tail fingers, hvt PMOS 16/0.5 on each drain, the ramp capacitor of the
freeze timer at 2/2 and ``unit_length`` 0.35) gave:

============  =========  ========  =================  =========  ===========  ==========
Corner        Step       DNL       Half step + DNL    Range      Hysteresis   Freeze
============  =========  ========  =================  =========  ===========  ==========
tt            633 uV     265 uV    581 uV             39.7 mV    129 uV       1.685 ns
ss_cold       511 uV     22 uV     277 uV             32.2 mV    none (1)     none (1)
ff_hot        781 uV     25 uV     416 uV             49.2 mV    0 uV         1.412 ns
============  =========  ========  =================  =========  ===========  ==========

(1) the comparator bench found trip points of -1.07 and +1.13 mV and no
move for 10 uV beyond them before the freeze

The tt and ss_cold rows of the trimdac bench ran at 20 ps and the ff_hot row
at 50 ps.

The step window is met with a ratio of 1.53, but the comparator is about
0.5 ns slower at ss_cold, and its latch regenerates with about 0.13 ns an
e-fold there. The freeze gate cannot follow, because ``freeze_ns`` at
ss_cold may only rise by about 0.4 ns, so the dead band under the gate
opens to a millivolt at ss_cold and to 129 uV of hysteresis at tt. The
slowdown that the freeze budget allows at ss_cold (about 0.35 ns) buys
little. The hvt PMOS 32/0.5 with the 140-finger tail costs 0.26 ns there,
and its ratio is 1.66 at ``unit_length`` 0.30 and 1.69 at 0.33 (429 uV at
ss_cold), rising as the units grow toward 0.50 mV. This comparator does not
reach the window by its drain capacitance or its tail size alone.

The trimdac bench steps its trials at 50 ps. With this slower comparator
that left single trip points up to 0.3 mV off the line at ss_cold (codes 95
and 96 read 672 uV apart at 50 ps and 508 uV at 20 ps, and the DNL fell
from 170 to 22 uV), so a comparator this slow needs the bench at 20 ps. The
tt DNL is not a step artefact. It is the dead band, which moves code 64 and
its trimh point by about 0.13 mV.

The cells of this attempt were not kept. The comparator stays at its
140-finger tail without drain capacitors, and ``unit_length`` at 0.21.
