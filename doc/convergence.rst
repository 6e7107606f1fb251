Convergence of the benches
==========================

A bench whose figure rests on comparator decisions or on sub-millivolt
differences is only as good as its time step. Each such deck holds its
simulator settings in one line,

.. code-block:: spice

   .param step_cap=1n rel_tol=1e-3 tr_tol=1

which sets the step cap of ``.tran`` and, through ``option`` in the control
block, reltol and trtol. ``make converge`` runs each bench twice at tt
without mismatch, once as it is and once with ``--at`` overrides of that
line: half the step cap, a quarter of reltol and half of trtol. A deck that
cannot run at half its trtol names the trtol of its tighter run in the same
line (``tight_tr_tol``, never looser than its own). Both runs come from the
same deck, so there is no second copy to drift. ``scripts/converge.tcl`` runs
them side by side, one run folder each under ``build/converge/BENCH``, and
writes ``build/converge/summary.txt``; with 0 workers it makes no runs and
summarises the logs that the folder holds.

A bench is converged when none of its figures moves by more than a tenth of
its margin to the nearest limit, or by more than 5% where the figure has no
limit. The margins come from the ``[[spec]]`` rows of the configuration. A
figure that ngspice printed as a range over the run (a vector, such as the
comparator output at every trial) is no single figure; the summary lists it
as not compared.

ngspice lowers trtol from 7 to 1 by itself in any deck that holds XSPICE
devices (the d_cosim controller, bridges, ``d_source``), and says so in its
log, unless the deck sets ``xtrtol``. The ``adc`` and ``ripple`` decks run at
trtol 1 that way; the trim deck sets ``xtrtol`` from its settings line.

Results at tt
-------------

All runs are nominal, on the schematic (the ripple bench with the extracted
reference core), with the decks of this tree (but for comments, and the trim deck's
tight_tr_tol, which only the script reads).
``ripple``, ``comparator`` and the normal ``trim`` run come from
``make converge``, and the ``adc`` pair from ``scripts/converge.tcl`` run
by hand into a folder of its own (``build/converge_adc``). The tighter
``trim`` run was made by hand with the same ``signoff sim`` command and the
same overrides. The script of that day stopped at the first figure printed
as a range; each summary was then made again from the runs' logs by
``converge.tcl`` with 0 workers, as it stands now. The table lists the
figures that a row or a goal judges; the summaries also compare every other
printed scalar, and all of them held.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 14 14 12

   * - Bench
     - Figure
     - Own settings
     - Tighter run
     - Allowed move
     - Verdict
   * - adc
     - ``code_error_lsb``
     - 0.712 LSB
     - 0.794 LSB
     - 0.129 LSB
     - converged
   * - adc
     - ``fs_vpp``
     - 1.1854 V
     - 1.1841 V
     - 5%
     - converged
   * - adc
     - ``trim_cycles``
     - 44.741
     - 44.740
     - 2.24 (5%)
     - converged
   * - ripple
     - ``ripple_uv``
     - 157.2 uV
     - 157.0 uV
     - 42.9 uV
     - converged
   * - ripple
     - ``ripple_worst_uv``
     - 373.67 uV
     - 373.73 uV
     - 21.2 uV
     - converged
   * - ripple
     - ``top_error_lsb``
     - 0.0054 LSB
     - 0.0027 LSB
     - 0.0095 LSB
     - converged
   * - trim
     - ``offset_trimmed_uv``
     - 8.245 uV
     - 8.247 uV
     - 51.9 uV
     - converged
   * - trim
     - ``trim_cycles``
     - 44.206
     - 44.207
     - 1.98
     - converged
   * - comparator
     - ``cm_kick_mv``
     - 18.29 mV
     - 18.41 mV
     - 8.2 mV
     - converged
   * - comparator
     - ``min_input_uv``
     - 7.031 uV
     - 7.032 uV
     - 28.6 uV
     - converged
   * - comparator
     - ``hysteresis_uv``
     - 1.562 uV
     - 1.563 uV
     - 11.5 uV
     - converged
   * - comparator
     - ``decision_ns``
     - 2.059 ns
     - 2.068 ns
     - 5%
     - converged

The tighter ``adc`` run took 7,174 s against 3,532 s on the same busy
machine; its codes differ from the normal run's by one at eight of the
sixteen conversions (2 to 1021 in both). The normal settings gave the same
codes in three separate runs of the same tree.

The settings were: ``adc`` 1 ns cap, reltol 1e-3, trtol 1, gear, then 0.5 ns,
2.5e-4 and 0.5; ``ripple`` the same numbers with trapezoidal integration;
``trim`` 50 ps, 1e-3 and trtol 1 with trap, then 25 ps, 2.5e-4 and trtol 1
(trtol 0.5 stops the trap run at its first step, "timestep too small" at
0.2 ps); ``comparator`` 40 ps, 1e-3 and 7, then 20 ps, 2.5e-4 and 3.5.

The trim and comparator benches were also checked at ff_hot by hand with the
present comparator and trim units, the trim bench then still with gear: the
trimmed offset stayed at 12.61 uV, and the comparator's kick, hysteresis,
smallest input and decision time each moved by less than its allowance (its
kick by 1.9 mV of 6.7). Those ff_hot runs were not repeated with trap.

The comparator with its freeze
------------------------------

The comparator with the biased tail and the freeze was later taken back
(failure note "Comparator with a freeze in the whole-ADC benches"), so the
comparator rows below are a record of that design only. It, the lean trim
bank and the controller that reads each search decision a clock late were
rerun by
``make converge CONVERGE_BENCHES="comparator trim"`` at tt, with the settings
above. The trim bench is converged. The comparator bench is not converged on
``freeze_margin_ns``, which moved by more than a tenth of its margin, though
it stays well over its 0.2 ns row.
``scripts/converge.tcl`` stopped on the comparator, because ``signoff sim``
now prints the bench's figures on one line cut short as "min_input_uv=5.9841
and 14 more", which the figure reader refuses. The comparator's figures
below are read from the two runs' logs by hand. The trim bench of the
present tree, with the earlier comparator and 0.28 um trim units, was not
rerun this way.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 14 14 12

   * - Bench
     - Figure
     - Own settings
     - Tighter run
     - Allowed move
     - Verdict
   * - trim
     - ``offset_trimmed_uv``
     - 7.33
     - 2.44
     - 51.97
     - converged
   * - trim
     - ``trim_cycles``
     - 51.209
     - 51.208
     - 1.279
     - converged
   * - comparator
     - ``cm_kick_mv``
     - 72.52
     - 74.43
     - 2.75
     - converged
   * - comparator
     - ``min_input_uv``
     - 5.98
     - 6.69
     - 28.7
     - converged
   * - comparator
     - ``hysteresis_uv``
     - 2.11
     - 4.22
     - 11.5
     - converged
   * - comparator
     - ``freeze_ns``
     - 1.5197
     - 1.5039
     - 0.088
     - converged
   * - comparator
     - ``freeze_margin_ns``
     - 0.6414
     - 0.5822
     - 0.044
     - not converged
   * - comparator
     - ``move_small_ns`` (no row, 5%)
     - 0.8783
     - 0.9217
     - 0.044
     - converged

``move_small_ns`` moved by 0.043 ns, just inside its 5%, and
``freeze_margin_ns`` inherits that move together with the 0.016 ns of
``freeze_ns``.

The comparator with the tail preset
-----------------------------------

The comparator bench was rerun for the comparator with the tail preset at
ss_cold, where its decisions are slowest, once with its own settings and
once with a 20 ps cap, reltol 2.5e-4 and trtol 3.5, both nominal:

=====================  ===========  ===========  ==========  ==============
Figure                 Own          Tighter      Allowed     Result
=====================  ===========  ===========  ==========  ==============
``cm_kick_mv``         11.37        11.73        8.9         converged
``min_input_uv``       8.94         10.56        28.4        converged
``hysteresis_uv``      1.63         1.63         11.5        converged
``decision_ns``        1.467        1.480        5%          converged
``move_small_ns``      1.628        1.690        0.077       converged
=====================  ===========  ===========  ==========  ==============

``move_small_ns`` is held by the row ``comparator_speed`` (at most 2.4 ns),
so a tenth of its margin applies.

The ripple bench was rerun at ff_hot, where ``dac_settling`` has the least
margin, with ``make converge``'s script (``tclsh scripts/converge.tcl
build/converge19 ff_hot 2 ripple``): its own settings, then a 0.5 ns cap,
reltol 2.5e-4 and trtol 0.5, both nominal with the extracted reference core,
with the resized buffers and the bench that measures against the
references' idle values after ten warm-up conversions (the circuits and
benches of commit b8aadad).

=====================  ===========  ===========  ==========  ==============
Figure                 Own          Tighter      Allowed     Result
=====================  ===========  ===========  ==========  ==============
``ripple_uv``          244.2        241.6        34.2        converged
``ripple_worst_uv``    432.5        410.9        15.4        moved
``top_error_lsb``      0.0825       0.0784       0.0017      moved
``warmup_move_uv``     2.2          2.1          5%          converged
=====================  ===========  ===========  ==========  ==============

Both moved figures fall with the tighter settings, as they did with the
buffers before, so the bench's own settings overstate them. The bench is
not converged at ff_hot, and stands in ``signoff/pending``
(``ripple_converge``). A like pair of runs at ss_cold, where
``ripple_worst`` has the least margin, was started and stopped before it
finished, so the bench is not shown converged there either.

The tt rows of the table above were made before the bench measured against
the references' idle values and before the buffers were resized.

Choices of method and step
--------------------------

Each was made against a run whose figures it must match, at tt:

- ``trim``, trapezoidal in place of gear at the same 50 ps cap: the same kept
  code in four mismatch samples (65, 59, 58 and 62), trimmed offsets within
  17 uV (19.4, 158.6, 173.6 and 195.7 uV with gear; 24.8, 141.9, 179.0 and
  195.6 uV with trap, against an allowance of 39 uV), and 73 s of analysis
  against 108 s for the nominal run (15,669 against 17,642 time points). The
  nominal trimmed offset with trap, 8.2 uV, is the figure that gear reached
  only at half its cap and a quarter of its reltol.
- ``trim`` at a 100 ps cap (gear) is not converged: one sample kept code 57
  in place of 58, and its trimmed offset read 577 uV against 174 uV.
- ``trim`` with a 1 ns cap and breakpoints every 0.15 to 0.5 ns in the first
  3.3 ns after each rising clock edge (where the latch regenerates) matched
  the 50 ps run within 6 uV in all four samples, but took as long (13,639
  time points, 112 s), so it was not adopted.
- ``ripple``, trapezoidal in place of gear at the same 1 ns cap: ripple_uv and
  ripple_worst_uv within 1%, but ``top_error_lsb`` 0.0054 against 0.0214 LSB.
  The tighter trap run reads 0.0027, so gear's figure was 0.019 LSB off, twice
  the allowance: top_error_lsb is the difference of two runs that step
  differently, and gear's damping error does not cancel in it.
- ``ripple`` at trtol 7 (``xtrtol``) with gear took 990 s against 1,912 s,
  but read ``top_error_lsb`` 0.083: not converged.
- ``trimdac`` with its trials at a 50 ps step in place of 20 ps: range_mv
  40.010 against 40.019, step_uv 635.38 against 635.53, dnl_uv 35.72 against
  34.17 (5% is 1.7 uV), half_fraction 0.49213 in both. This no longer holds
  for the comparator with the tail preset, which at ff_hot read dnl_uv 85.0
  at 50 ps against 27.4 at 20 ps, so the trials are at 20 ps again (failure
  note "Trim DNL at ff_hot from the trimdac step cap").
- ``adc`` with trapezoidal integration read 2.35 LSB against 0.71 with gear
  (see the failure note "Trapezoidal integration in the whole-ADC bench"); it
  keeps gear.
- ``adc`` with ``xtrtol`` set, so that ngspice keeps the deck's trtol with
  its XSPICE devices: at trtol 3 it read 1.85 LSB (codes 1 to 1020, up to 3
  off the normal run) in 2,520 s, and at trtol 2 it read 1.96 LSB (codes 2 to
  1020, up to 4 off) in 2,783 s, against 0.71 LSB and the tighter run's 0.79.
  Neither is converged, and the time saved is about a fifth (the two ran
  side by side on a machine with a load of 5 to 8; the normal settings took
  3,532 s in the convergence run above, on a similarly busy machine), so the
  bench stays at trtol 1.

Gate-level bench
----------------

``adc_gates`` holds the synthesised controller on the kit's transistor cells
and no XSPICE device, so it runs at the default trtol of 7 unless the deck
says otherwise. At that setting the steps can grow past the comparator's
regeneration (see the failure note "Comparator regeneration stepped over").
The settings tried, all at tt with the same stimulus; times are wall seconds
of single-threaded runs on 8 cores shared by 8 to 11 runs, so close to
CPU time on a busy machine:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Settings
     - Time
     - Result
   * - 1 ns cap, trtol 7, bypass (first cut)
     - 20 CPU-minutes
     - 6.7 LSB, 12 of 90 decisions misread
   * - 50 ps cap, bypass (first cut)
     -
     - 1.58 LSB
   * - 20 ps cap, no bypass (first cut)
     - 65 CPU-minutes
     - codes 37 to 986, 0.31 LSB, as the d_cosim controller
   * - 1 ns cap, trtol 1, bypass
     - over 75 CPU-minutes
     - not finished, in a clean-clone CI run
   * - 1 ns cap, trtol 7, chgtol 1e-16, bypass
     - over 33 CPU-minutes
     - stopped unfinished
   * - 1 ns cap, trtol 7, bypass (this tree)
     - 2,592 s
     - codes 37, 171, 312, 444, 580, 717, 852, 989; 3.18 LSB
   * - as above, with breakpoints every 0.15 to 0.5 ns in the first 3.3 ns
       after each rising clock edge
     - 3,279 s
     - codes 36, 172, 307, 443, 580, 715, 851, 986; 0.86 LSB
   * - 20 ps cap, no bypass (this tree), the reference
     - 10,515 s
     - codes 36, 172, 308, 444, 579, 715, 851, 987; 0.40 LSB

Against the 20 ps reference, the breakpoints bring every code within one of
it (four of eight differ by one), where trtol 7 alone is off by up to four,
but their code error, 0.86 LSB, lies 0.45 LSB from the reference's 0.40,
against an allowance of 0.16 LSB (a tenth of the margin): not converged, and
a quarter dearer than the setting it mends. The deck therefore keeps its own
settings (trtol 7, bypass, 1 ns cap), and the row ``function_gates`` stays
open in ``signoff/pending`` with these figures. The power figure agrees
within 0.2% in all three runs (2.205, 2.203 and 2.207 mW).
