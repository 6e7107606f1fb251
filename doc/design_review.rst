Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
specification and the plan, and again later by a reader of the plan alone.
The built design was then read as at a design review (rows B), and the plan
for the comparator that freezes its output was worked through at the corners
before it was built (rows F and M); that comparator was built and then taken
back. Each row below is a fault that they
showed with a failing case, the fix that the design took, and the bench or
run that covers it. Rows B5 (device stress in the bootstrapped switch) and
B7 (the model's capacitor mismatch) are not built yet and stand in
``signoff/pending``, and so does B11, which three attempts did not close.
The controller's clock gating was read the same way before it landed
(rows G).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Trim DAC at code 127 against code 64: 63 steps of 0.47 mV give 29.6 mV,
       under the 30 mV range, and a strong-inversion pair makes the step grow
       to 0.9 mV at ff_hot.
     - Serious
     - Step of at least 0.48 mV at ss_cold and at most 0.75 mV at ff_hot from
       a wide pair in weak or moderate inversion with a current-limited tail.
       Trim capacitors split over both integration nodes, top bits unary.
     - ``trimdac`` bench (``range_mv``, ``step_uv``, ``dnl_uv``) at every
       corner, row ``trim_range``.
   * - R2
     - Top-plate sampling at ff_hot with 60 fF of parasitics gives a 1.07 Vpp
       full scale, so a legal 0.87 V against 0.33 V input reads 1023.
     - Serious
     - Bottom-plate sampling through each side's Vcm rail, with top_reset
       opening first as the sampling instant. Input and DAC steps share the
       attenuation and the full scale is 2 x (vrefp - vrefn).
     - ``adc`` bench at every corner over -0.59 to +0.59 V (``fs_vpp``), rows
       ``function_tt`` and ``function``.
   * - R3
     - ss_cold, code 0 followed by the 159/160 transition: 0.61 mV of ripple
       at decision 5 with 200 pF decaps, which the mid-scale row never sees.
     - Serious
     - vrefp and vrefn decaps of 300 pF.
     - ``ripple_worst_uv`` from the ``ripple`` bench at every corner, held to
       586 uV by the project's own row ``ripple_worst`` and a goal on it in
       ``signoff/sar.toml``.
   * - R4
     - The whole CI run on 8 cores: adc_gates over reset and 16 conversions
       costs about 45 CPU-minutes and the run about 300.
     - Serious
     - adc_gates starts from an operating point whose nodesets put the
       decaps near their levels (an .ic would pin them away from each
       buffer's own offset), with trim_ovr high, and runs 1 + 8 conversions.
       Trip points come from a binary search of top-plate steps.
     - The wall time that ``.ci/run`` prints at every landing. adc_gates
       runs at trtol 7 with device bypass and still takes about 45
       CPU-minutes a run. Its cost and its unconverged code error are listed
       in ``signoff/pending``.
   * - R5
     - Model against transistors with a 3.98 MHz tone: sampling delay and the
       buffers' DC errors put the model up to 5 LSB off.
     - Serious
     - The model takes reference levels, sampling delay and tracking bandwidth
       from its own block runs.
     - ``agreement`` bench at every corner (row ``model_agreement``): the
       transistor codes of eight near-Nyquist samples against the model's,
       with the controller's sample-line delay from the same run.
   * - R6
     - C7 moving to vrefp at 1.71 V and -20 C: a plain PMOS and the NMOS half
       of a TG have no overdrive at 0.9 V.
     - Serious
     - vrefp throw as a TG of nfet_01v8_lvt and pfet_01v8_lvt, rail throw as a
       TG.
     - ``settle_ps`` from the ``ripple`` bench at ss_cold, and the ``adc``
       bench at ss_cold.
   * - R7
     - The stability rows on the extracted core: the OTAs' feedback wires lie
       inside the layout, where no loop break can be placed.
     - Serious
     - Loop gain T = H/(1 - H) from the closed-loop response H to an AC drive
       on each reference input.
     - ``stability`` bench, rows ``stability_900``, ``stability_600`` and
       ``stability_300`` (on the schematic until the core is drawn).
   * - R8
     - A schematic patch that drops half a decap does not reach the extracted
       core and leaves the ripple inside 586 uV.
     - Serious
     - The layout fault instead wires the decap's two MIM layers in series.
       The second circuit fault puts trimh on the wrong integration node.
     - The decap fault (``tests/faults/decap_series.patch``) fails LVS in
       ``signoff/refbuf.toml``, and the trimh fault
       (``tests/faults/trimh_node.patch``) fails ``offset_trimmed_quick``
       in ``signoff/sar.toml``.
   * - R9
     - A trim search that keeps the trial bit on the wrong decision ends at
       code 0 with 35 mV left, and a model comparator without the trim code
       cannot see it.
     - Serious
     - The model comparator carries the untrimmed offset and applies trim
       code and trimh. The logic bench checks the residual after trim_done.
     - ``logic`` bench (row ``logic_bench``) with ten trim cases, and its
       planted fault ``trim_keep``.
   * - R10
     - A negative trip point or ripple meets a lone max by its sign.
     - Minor
     - Every figure is a magnitude. The code fit's tests use errors of both
       signs in both orders.
     - ``tests/codefit.test``.
   * - R11
     - trimh on the node that the code loads leaves a residual of 0.5 to 1.5
       steps. top_reset opening on the comparator's own edge kicks back
       unlike a conversion.
     - Minor
     - trimh acts as code minus one half, opposite the code's node. trim,
       trimh, top_short and comp_en come from falling-edge flops, and the top
       plates float during the search as in a conversion.
     - ``trim`` bench (``offset_trimmed_uv``) at every corner.
   * - R12
     - One decision per trim bit at 250 uV rms of noise leaves more than
       586 uV after about 3% of power-ups.
     - Minor
     - Majority of five decisions per bit, done by clock 53 (six clocks a bit, since the search reads each decision a clock late).
     - ``trim_cycles`` from the ``trim`` and ``adc`` benches, and the model
       bench's ``trim_residual_uv``, a search with the comparator's noise at
       every corner and sample. A rate over many power-ups is not run.
   * - R13
     - SNDR budgeted at typical only, while kT/C and the comparator's
       input-referred noise grow at ff_hot.
     - Minor
     - Budget at every corner, comparator target of 250 uV set at ff_hot.
     - ``noise`` bench at every corner, and the ``model`` bench at every
       corner with four mismatch samples (rows ``sndr`` and ``sndr_stretch``).
   * - R14
     - Controller power from the Liberty clock energy: about 0.55 mW, not
       0.3 mW.
     - Minor
     - Power budget of 2.4 mW against 3 mW.
     - ``adc_gates`` bench (``power_mw``), row ``power``.
   * - S1
     - ss_cold, decision 1 captured on a falling edge: with 2 ns of controller
       output delay, C7 has 1.9 ns of the 3.9 ns half clock and decision 2
       sees about 1.7 LSB of error. The benches model no such delay.
     - Serious
     - The DAC is sized to settle well inside the half clock. The flow must
       constrain the DAC, sample and enable outputs to their share of the
       half clock, and the ``adc`` bench must apply each corner's routed
       output delay to the d_cosim outputs.
     - ``flow`` bench (rows ``setup_slack``, ``hold_slack``), whose
       constraints hold these outputs to 1.5 ns after the falling edge at
       the slow library. The ``adc`` bench drives each line through a
       buf_4 on transistors after the flop's slow-library delay, with the
       routed wire load from the flow (``benches/routed_loads.spice``).
   * - S2
     - The model's sampler is linear, so switch distortion at 3.98 MHz and
       -1 dBFS (about 0.36 mV rms of third harmonic at ss_cold) takes the
       SNDR to 55.8 dB while the model still reports 57.5 dB.
     - Serious
     - The model's tracking delay must depend on the input level, fitted at
       each corner from transistor runs of the bootswitch, rail TG and
       capacitors at several levels and slopes.
     - ``model`` bench: the sampler's delay and tracking pole are fitted as
       quadratics in the pin level at each corner and sample from a run of
       the bootswitch, rail switch and top reset with the arrays
       (``benches/model/sampler.sp``).
   * - V1
     - ``adc_gates`` at tt with the synthesised controller on transistors
       read 6.7 LSB of code error against 0.44 LSB for the same core with the
       RTL controller. With a 1 ns step cap 12 of 90 decisions at residues of
       3.4 to 6.9 mV were misread.
     - Serious
     - The transient stepped over the comparator's regeneration. ngspice
       lowers trtol from 7 to 1 by itself in decks with XSPICE devices, so
       the d_cosim decks resolved the decisions and the gate-level deck,
       which has none, did not. trtol 1 in ``adc_gates`` ran over 75
       CPU-minutes without finishing, so the deck keeps trtol 7 for now. Each
       deck whose figure rests on decisions carries its simulator settings
       in one parameter line, and ``make converge`` reruns it with half the
       step cap and tighter tolerances.
     - Row ``function_gates`` (``adc_gates.code_error_lsb``, tt), open in
       ``signoff/pending``. ``make converge`` showed ``adc``, ``ripple``,
       ``trim`` and ``comparator`` converged at tt. Against its 20 ps
       reference the gate-level bench is not converged at trtol 7, nor with
       breakpoints in the decision windows (convergence record), which
       stands in ``signoff/pending``.
   * - V2
     - Every evaluation lifted the floating top plates' common mode by about
       0.36 V in the whole-ADC benches (551 mV in the comparator bench), as
       the floating tail and the pair's wells on it dragged the gates.
     - Serious
     - The pair's wells sit on vdd, an NMOS holds the tail at vss in reset,
       and two PMOS in series with the tail stop its current once the latch
       has decided.
     - ``comparator`` bench at every corner, rows ``comparator_min_input``,
       ``comparator_hysteresis`` and ``comparator_kick`` with its goal.
   * - V3
     - Worst trimmed offsets of 0.63 to 0.78 of a step at the three corners,
       above the half step that a rounding search leaves.
     - Serious
     - The trip-point trials now run in the search's own timing on floating
       plates. They showed trimh moving the trip point by 0.67 of a step
       instead of 0.5.
     - ``trim`` bench (``offset_trimmed_uv``) at every corner with 20
       samples, and ``offset_trimmed_quick`` with the trimh fault.
   * - V4
     - ``settle_ps`` read 2723, 1867 and 2870 ps at tt, ss_cold and ff_hot,
       the reverse of an RC's order, since its band of 0.1 LSB was tens of uV
       and the comparator drifted the floating plates.
     - Serious
     - Replaced by the top-plate error at each decision instant against a
       run whose DAC edges come 2 ns earlier, references held, in top-plate
       LSB, with the controller's output delay in the DAC edges.
     - Row ``dac_settling`` (``ripple.top_error_lsb`` at most 0.1 LSB, every
       corner).
   * - V5
     - Margins of 1%, 2% and 8% (offset_trimmed at ff_hot, trim_range at
       ss_cold, ripple_worst at ff_hot), and no crossed corner ever run.
     - Serious
     - Outer decaps of 367 pF (100 units) in place of 301 pF. The crossed
       corners are a configuration of their own,
       ``signoff/crossed/crossed.toml``, run bench by bench by ``make
       crossed``.
     - The crossed-corner table ``doc/crossed_corners.md``. The margins
       reached are in the README's results.
   * - V6
     - CI time: the trim rows ran 63 transients of 75 to 103 s.
     - Minor
     - Shorter trim trials. The drawn core keeps its tails at the bias's
       finger width, so it extracts 520 MOS devices, not 250. Later, each
       against a run it had to match: trapezoidal integration in the trim
       and ripple benches, 50 ps steps in the trimdac trials, the clock held
       low through most of the ``adc`` bench's reset. A 100 ps cap in the trim bench,
       trtol 7 in the ripple bench and trap in ``adc`` were tried and
       rejected (convergence record).
     - The wall time of each ``.ci/run``, recorded in the README; the bench
       costs and the 45-minute bound stand in ``signoff/pending``.
   * - V7
     - ripple_worst at ff_hot (537 uV) twice its charge budget (270 uV).
     - Serious
     - The ripple bench's two runs decide alike at all 30 measured
       instants at tt and ff_hot, and the top-plate values 80 ps before each
       edge match those at it, so the excess is real reference movement.
       After the kick fix raised the top-plate gain, the figure reached
       601 uV, and the outer decaps grew to 100 units.
     - Row ``ripple_worst`` and its goal at every corner, and the failure
       note "Worst-case ripple at ff_hot".
   * - D1
     - ``cells/refbuf.spice`` instantiates its leaves without defining them,
       so LVS and extraction of the drawn core would fail.
     - Serious
     - The leaves stay listed in both configurations, so the schematic that
       LVS reads defines them.
     - ``lvs`` in ``signoff/refbuf.toml`` (572 devices and 8 ports match).
   * - D2
     - The kit's MIM generator puts a contact beside each plate, which breaks
       a 32 um pitch for stacked units.
     - Serious
     - Painted capm and cap2m units, one M4 sheet an array, M3 tied to M5
       only at the array's west edge.
     - ``drc`` in ``signoff/refbuf.toml``.
   * - D3
     - The OTAs as drawn in the schematic (100 fingers a pair) would add
       about 800 devices to every whole-ADC run.
     - Serious
     - Pairs and mirrors drawn with 25 um fingers. The tails keep 2.5 um
       fingers, since the mirror ratio follows finger width, so the core
       extracts 964 MOS devices.
     - ``pex`` in ``signoff/refbuf.toml``, and the ripple bench's CPU time
       on the extracted core (in ``signoff/pending``).
   * - D4
     - The estimated reference route sat inside ``refbuf.spice``, so it
       would drop out once refbuf is extracted.
     - Minor
     - The 10 ohm and 60 fF route sits at the reference inputs of
       ``cells/cdac.spice``, the stability bench adds it by hand, and
       nodesets name nets outside the core.
     - ``stability`` in both configurations, ``ripple`` and ``adc``.
   * - B1
     - ss_cold: the comparator moved comp 3.0 ns after the clock for 50 mV
       and 3.7 to 3.8 ns for 10 to 30 uV, while the routed controller was
       timed with comp arriving 2.0 ns after the rising edge. No bench could
       show it, since every transistor bench captured comp through d_cosim
       with no setup time.
     - Serious
     - In part. Only the DAC registers and one decision flop take comp, so
       the routed path from the comp port to setup (t_comp) fell from about
       1.78 to 1.45 ns at the slow library and the SDC gives comp 2.4 ns. A
       comparator that freezes comp at a fixed time after each rising edge
       and decides 10 uV 0.6 ns before it was built and met its own rows,
       but failed two whole-ADC rows and was taken back (failure note
       "Comparator with a freeze in the whole-ADC benches"). The comparator
       with a preset current-limited tail now moves comp 1.63 ns after the
       clock at ss_cold for 10 uV past its trip point, in its own bench
       (failure note "Late comparator decisions"); it has no freeze.
     - ``setup_slack`` and ``hold_slack`` of the ``flow`` bench with comp at
       2.4 ns, the row ``comparator_speed`` at every corner, and B9. The
       freeze stands in ``signoff/pending`` (``comparator_freeze``).
   * - B2
     - ``cells/comparator.sch`` is a dynamic preamplifier followed by a
       latch, while the documents called it a StrongARM.
     - Serious
     - A plain StrongARM does not fit the 0.6 V common mode at 1.71 V (F1),
       so the comparator is a dynamic PMOS-input preamplifier followed by
       a StrongARM latch, and the README, the datasheet and the model call
       it so.
     - The documents. No bench can cover a name.
   * - B3
     - Every leaf netlist held kit devices only, with no wire capacitance,
       though the comparator's drains set the trim step and the noise.
     - Serious
     - In part. comp_trim and the comparator carry 2 fF on each internal
       net and 5 fF on a net with more than eight device terminals, and
       ``sar_comp`` 8 fF on each drain.
     - Every trim row. The other leaves' loads stand in ``signoff/pending``
       (``leaf_wire_loads``).
   * - B4
     - The clean-clone ``.ci/run`` took 93 to 108 minutes, with the three
       ``adc`` runs started 39 minutes in, and comp_trim was 340 of the trim
       bench's 380 devices.
     - Serious
     - The locked rows list the longest benches first, so the whole-ADC runs
       start at once. comp_trim is 89 MOSFETs in place of 340, each unit
       group one device.
     - The wall time of each ``.ci/run``, in the README. Over 45 minutes it
       stands in ``signoff/pending`` (``ci_time``).
   * - B6
     - ``adc``, ``adc_gates`` and ``agreement`` run with the extracted
       reference core, but their figures were labelled "schematic".
     - Minor
     - Each figure in the README and the datasheet names its view, and these
       three read "schematic with the extracted reference core".
     - The documents.
   * - B8
     - Stale text: row R4 here (decaps started by .ic), the failure note on
       the single-stage comparator (decisions in 1.27 to 1.35 ns at ss_cold,
       true only before the kick fix), and the README's aside on commits
       after its CI run.
     - Minor
     - Each corrected with the comparator change.
     - The documents.
   * - B9
     - ss_cold, comp read as the routed registers take it, 1.10 ns before
       the falling edge: 3.3 ns decisions read stale, 36.6 LSB.
     - Serious
     - A faster comparator, 1.63 ns for 10 uV.
     - ``function`` at ss_cold, ``comparator_speed``.
   * - B10
     - ss_cold, against the references' idle values: 682 uV (mid-scale pair)
       and 895 uV (160 after 0), since 1/gm carries each conversion's droop
       into the next.
     - Serious
     - Outer tails of 650 and 570 uA, wider pairs, 477 pF decaps.
     - ``ref_ripple``, ``ripple_worst``.
   * - B11
     - Slow and hot at 1.71 V, R and C high: 646 uV over the first four
       conversions, as the ota_n pair's Cgs kicks ref900. Code 0 after
       1000000000 reads 604 and 751 uV at tt and ss_cold.
     - Serious
     - None within 3 mW. Three attempts on each are in a failure note.
     - ``ripple_start``, ``ripple_zero``, ``make crossed``.
   * - B12
     - tt at 8 MS/s with the controller counted from the kit's Liberty:
       3.41 mW, as the cell netlists carry no wiring inside the cells and
       the clock pins were charged by an ideal source.
     - Serious
     - Clock gating of the registers that hold still, decodes in place of
       eleven flops.
     - ``power`` (``adc_gates.power_mw`` with the controller from OpenSTA).
   * - G1
     - The synthesised netlist before any clock tree: gated registers
       clocked 0.59 ns after the falling-edge registers that feed them,
       hold -0.10 ns at tt, so top_short could stay high for good.
     - Serious
     - Every falling-edge register behind the same inverter and a gate,
       the busy ones through a gate that is always on (hold 0.27 ns or
       more at tt, ss and ff).
     - ``adc_gates``, and an STA hold check of that netlist at three
       libraries (by hand).
   * - G2
     - The flow built the gate from its simulation model, a latch and an
       AND, so its timing covered another circuit.
     - Serious
     - The flow reads the kit-cell gate (``flow/clock_cells.v``) as the
       bench's synthesis does.
     - ``flow``.
   * - G3
     - The gated DAC registers drive their lines about 0.5 ns later in the
       netlist before the clock tree.
     - Minor
     - None. The routed controller holds the 1.5 ns output delay, counted
       from the clock point that the comparator shares.
     - ``flow`` (setup slack on the DAC outputs).
   * - G4
     - With trim_ovr high the search registers' gate stayed on.
     - Minor
     - Only the trim and the power-up lines take trim_ovr in their enable.
     - ``power``.
   * - F1
     - An NMOS-input StrongARM at the 0.6 V common mode: at ss_cold the lvt
       pair sits at its threshold and its drains take 1.6 to 2.5 ns to reach
       the latch.
     - Serious
     - The comparator stays a dynamic PMOS-input preamplifier followed by a
       StrongARM latch. Its speed must come from the tail. A biased tail
       decided 0.3 mV in 1.1 ns at ss_cold, but it went with the freeze
       comparator.
     - ``decision_ns`` of the ``comparator`` bench at every corner.
   * - F2
     - A clocked tail whose current follows the corner spreads the trim step
       by 1.9 to 2.2 over the corners, against the 1.6 that 0.50 to 0.80 mV
       allows.
     - Serious
     - None needed for the comparator in place, whose current-limited tail
       gives 539 to 791 uV. The biased tail of the freeze comparator spread
       the step by 1.85 over the corners, and three attempts did not bring
       it under 1.6 without slowing the comparator (failure note "Trim step
       spread against comparator speed").
     - ``step_uv`` of the ``trimdac`` bench at every corner, and the rows
       ``trim_range`` and ``offset_trimmed``.
   * - F3
     - comp reaches five or more flops for each decision through paths of
       different length, so a late decision can be read two ways, and a
       mid-scale DC input would read near 0 or 1023 in an estimated 0.4 to
       1.2% of conversions at ss_cold.
     - Serious
     - Not built in the design. A freeze of the SR latch, timed by a replica
       of the tail, was built with its bench (``freeze_ns`` and a bisection
       onto the freeze boundary that fails the run if comp moves after it)
       and taken back with that comparator.
     - ``signoff/pending`` (``comparator_freeze``).
   * - M1
     - A 10 uV input with no reference point is meaningless while up to
       117 uV of hysteresis is allowed.
     - Minor
     - 10 uV beyond the trip point measured in the same run after a decision
       of the opposite sign, in the freeze comparator's bench.
     - None in the tree, since that bench went with the freeze comparator.
   * - M2
     - PMOS trim units whose gate sits on a drain precharged high barely
       switch (0.005 to 0.08 fF).
     - Minor
     - None needed: the bank sits on the preamplifier's drains, which
       integrate up from vss.
     - ``step_uv`` and ``range_mv`` of the ``trimdac`` bench.
   * - M3
     - Half a step plus DNL under 0.43 mV leaves 30 uV of DNL at a 0.80 mV
       step, not the 0.1 mV once written.
     - Minor
     - The plan states 30 uV.
     - ``dnl_uv`` of the ``trimdac`` bench, and ``offset_trimmed`` with 20
       samples.
   * - M4
     - The comparator's drains are ports of both leaves, so the wire-load
       rule gave them nothing, though 8 fF takes the range at ss_cold from
       31.5 to 30.0 mV.
     - Minor
     - A net that joins two leaves gets its load in the level that joins
       them. Not built yet: the 8 fF on each drain went with the freeze
       comparator.
     - ``signoff/pending`` (``leaf_wire_loads``).
   * - M5
     - The DAC row gave C7 3 ns to settle at ss_cold, against the 2.4 ns that
       the controller timing leaves.
     - Minor
     - C7 must settle within 2.0 ns.
     - Row ``dac_settling`` (``ripple.top_error_lsb``), with the controller's
       output delay in the DAC edges.
