Convergence of the benches
==========================

A bench whose figure rests on comparator decisions or on sub-millivolt
differences is only as good as its time step. Each such deck holds its
simulator settings in one line,

.. code-block:: spice

   .param step_cap=1n rel_tol=1e-3 tr_tol=1

which sets the step cap of ``.tran`` and, through ``option`` in the control
block, reltol and trtol. ``make converge`` runs each bench twice at tt, once as
it is and once with ``--at`` overrides of that line: half the step cap, a
quarter of reltol and half of trtol. Both runs come from the same deck, so
there is no second copy to drift. ``scripts/converge.tcl`` runs them three at
a time, one run folder each under ``build/converge/BENCH``, and writes
``build/converge/summary.txt``.

A bench is converged when none of its figures moves by more than a tenth of
its margin to the nearest limit, or by more than 5% where the figure has no
limit. The margins come from the ``[[spec]]`` rows of the configuration.

Note that ngspice lowers trtol from 7 to 1 by itself in any deck that holds
XSPICE devices (the d_cosim controller, bridges, ``d_source``), and says so in
its log. The ``adc`` and ``ripple`` decks therefore always ran at trtol 1,
and their tighter runs use 0.5.

Results
-------

All figures are from the schematic, at tt (1.8 V, 27 C), with the comparator
and reference route as they stood in the tree on the day of the runs. The
comparator was being changed to bound its kickback at the same time, so these
figures will move, and ``make converge`` must be rerun once that change is in.

.. list-table::
   :header-rows: 1
   :widths: 16 24 14 14 14 18

   * - Bench
     - Figure
     - Own settings
     - Tighter run
     - Allowed move
     - Verdict
   * - adc
     - ``code_error_lsb``
     - 0.519 LSB
     - not run
     - 0.148 LSB
     -
   * - adc
     - ``fs_vpp``
     - 1.1847 V
     - not run
     - 0.059 V
     -
   * - adc
     - ``trim_cycles``
     - 44.74
     - not run
     - 2.24
     -
   * - ripple
     - ``ripple_uv``
     - 200.3 uV
     - not run
     - 38.6 uV
     -
   * - ripple
     - ``ripple_worst_uv``
     - 479.2 uV
     - not run
     - 10.7 uV
     -
   * - ripple
     - ``top_error_lsb``
     - 0.020 LSB
     - not run
     - 0.008 LSB
     -

With their own settings, ``adc`` took 48 CPU-minutes (codes 2 to 1021) with
the controller's output buffers on transistors and the comparator of that
day, and ``ripple`` 22.5 CPU-minutes for its three transients. Neither
tighter run was made yet.

Trim and comparator benches
---------------------------

These two were rerun by hand with ``signoff sim ... --samples 0`` and
``--at`` overrides of their settings lines, not through ``make converge``:
the trim bench at half its 50 ps step cap with a quarter of its reltol, the
comparator bench at half its 40 ps cap (at ff_hot also with a quarter of
reltol and half of its trtol). All are nominal runs on the schematic with the
kick-bounded comparator and the 0.265 um trim units.

.. list-table::
   :header-rows: 1
   :widths: 16 24 14 14 14 18

   * - Bench, corner
     - Figure
     - Own settings
     - Tighter run
     - Allowed move
     - Verdict
   * - trim, tt
     - ``offset_trimmed_uv``
     - 13.8 uV
     - 8.3 uV
     - 57 uV
     - converged
   * - trim, tt
     - ``trim_cycles``
     - 44.207
     - 44.206
     - 2.0
     - converged
   * - trim, ff_hot
     - ``offset_trimmed_uv``
     - 12.61 uV
     - 12.61 uV
     - 57 uV
     - converged
   * - comparator, tt
     - ``cm_kick_mv``
     - 18.28 mV
     - 18.41 mV
     - 8.2 mV
     - converged (step cap only)
   * - comparator, tt
     - ``min_input_uv``
     - 7.03 uV
     - 5.47 uV
     - 28.6 uV
     - converged (step cap only)
   * - comparator, ff_hot
     - ``cm_kick_mv``
     - 32.6 mV
     - 34.5 mV
     - 6.7 mV
     - converged
   * - comparator, ff_hot
     - ``hysteresis_uv``
     - 2.96 uV
     - 0 uV
     - 11.4 uV
     - converged
   * - comparator, ff_hot
     - ``min_input_uv``
     - 30.3 uV
     - 20.0 uV
     - 26.3 uV
     - converged
   * - comparator, ff_hot
     - ``decision_ns``
     - 1.455 ns
     - 1.469 ns
     - 5%
     - converged

The allowed move is a tenth of the margin to the row's limit, or 5% of a
figure with no limit.

Gate-level bench
----------------

``adc_gates`` holds the synthesised controller on the kit's transistor cells
and no XSPICE device, so it runs at the default trtol of 7 unless the deck
says otherwise. At that setting and a 1 ns cap it misread 12 of 90 decisions
(see the failure note "Comparator regeneration stepped over"). The settings
tried so far, all at tt with the same stimulus:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Settings
     - CPU-minutes
     - Result
   * - 1 ns cap, trtol 7, bypass (first cut)
     - 20
     - 6.7 LSB, 12 of 90 decisions misread
   * - 50 ps cap, bypass (first cut, outside CI)
     -
     - 1.58 LSB
   * - 20 ps cap, no bypass (first cut, outside CI)
     - 65
     - codes 37 to 986, 0.31 LSB, as the d_cosim controller
   * - 1 ns cap, trtol 1, bypass
     - over 75
     - not finished, in a clean-clone CI run with the kick-bounded comparator
   * - 1 ns cap, trtol 7, chgtol 1e-16, bypass
     - over 33
     - stopped unfinished, already over 20 CPU-minutes

None of these meets 20 CPU-minutes. The 20 ps reference was started again
with the current comparator, since the first cut's codes came from the
comparator before its kickback change.
