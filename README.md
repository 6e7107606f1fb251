# guelder-sar

guelder-sar is a 10-bit, 8 MS/s differential SAR ADC for the shared column
readout of an image sensor, on SKY130 at 1.8 V. It samples on the bottom
plates of two binary MIM arrays, converts with Vcm-based switching against
900, 600 and 300 mV from three on-chip reference buffers, and trims its
comparator's offset at every power-up before the first code. The comparator
is a dynamic PMOS-input preamplifier followed by a StrongARM latch, since a
plain StrongARM does not fit the 0.6 V input common mode at 1.71 V. The full scale
is 1.2 Vpp differential, so one LSB is 1.17 mV, and a conversion takes 16
clocks of a 128 MHz clock. The reference buffers and their decaps are drawn
(`layout/refbuf.tcl`); the rest of the analog circuit is schematic. The
controller (`rtl/sar_ctrl.sv`) is routed by the stock OpenROAD flow, and a
real-number SystemVerilog model (`model/`) built around the same RTL carries
the long records such as the SNDR. The datasheet is `doc/datasheet.md`.

```
 vinp --[bootswitch]--> railp --[dac_switch x9]--> cap_array P --> topp --+
 vcm  --[rail_switch]--/                                                  +--[comparator + comp_trim]--> comp
 vinn --[bootswitch]--> railn --[dac_switch x8]--> cap_array N --> topn --+            |
                        [top_reset x2] joins each top plate to vcm                     |
 ref900/600/300 --[refbuf: bias, 3 OTAs, 3 decaps]--> vrefp, vcm, vrefn                |
 clk, rst_n, trim_ovr, trim_in[6:0] --[sar_ctrl]<--------------------------------------+
        sample_phases orders top_reset, bootswitch and rail switch from sample
        sar_ctrl drives sample, top_short, comp_en, trim, trimh and the DAC,
        and returns dout[9:0], dvalid, trim_out[6:0], trim_done
```

## Results

The figures below were made by `make test` (through `.ci/run`, with an
empty HOME) on a clean clone of commit 3804429, which ran `signoff run` on
`signoff/sar.toml` and `signoff/refbuf.toml` side by side in 2,978 s. The
commit after it changes the documents, the pending list and one key of the
ripple_zero row that signoff could not read. The reference
ripple, settling and stability rows run on the extracted reference core
(capacitance only) with the schematic DAC and comparator. The whole-ADC
benches (`adc`, `adc_gates`, `agreement`) also hold the extracted reference
core, with every other block on its schematic. The SNDR rows come from the
real-number model, whose parameters the model bench measures at each corner
and sample on the same netlists, the extracted core included. Every other
figure comes from the schematic: the leaf cells netlisted from their xschem
schematics, with junction areas (the estimated wire loads are in the
comparator and comp_trim so far). The corners are tt (1.8 V, 27 C), ss_cold
(1.71 V, -20 C, R and C high) and ff_hot (1.89 V, 85 C, R and C low).
Offsets are the worst of 20 fixed-seed mismatch samples at each corner.

| Row | Figure | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|---|
| sndr, sndr_stretch | model.sndr_db, 3.979 MHz at -1 dBFS, worst of 4 samples | at least 56 dB (58 stretch) | 59.72 | 59.77 | 58.77 | model |
| model_agreement | agreement.code_diff_lsb, 8 samples of a sine | at most 2 LSB | 1 | 2 | 1 | model against schematic with the extracted core |
| function_tt, function | adc.code_error_lsb, after a best-fit gain and offset | at most 2 LSB | 0.56 | 0.95 | 0.44 | schematic with the extracted core |
| | adc.fs_vpp, full scale from the fit | | 1.187 V | 1.179 V | 1.196 V | schematic with the extracted core |
| function_gates (project) | adc_gates.code_error_lsb, synthesised controller on transistors | at most 2 LSB | 2.23 (not converged, open) | | | schematic with the extracted core |
| power | adc_gates.power_mw, the controller from the kit's Liberty | at most 3 mW | 2.98 | | | schematic with the extracted core, controller from Liberty |
| ref_ripple | ripple.ripple_uv, mid-scale pair | at most 586 uV | 305 | 409 | 244 | extracted core |
| ripple_worst (project) | ripple.ripple_worst_uv, code 160 after code 0 | at most 586 uV | 441 | 528 | 431 | extracted core |
| ripple_start (project) | ripple.ripple_start_uv, mid-scale pair in the first four conversions | at most 586 uV | 389 | 496 | 315 | extracted core |
| ripple_zero (project) | ripple.ripple_zero_uv, code 0 after 1000000000 | at most 586 uV | 605 (open) | 749 (open) | 563 | extracted core |
| dac_settling (project) | ripple.top_error_lsb, against DAC edges 2 ns earlier | at most 0.1 LSB | 0.012 | 0.033 | 0.083 | extracted core |
| offset_trimmed | trim.offset_trimmed_uv | at most 586 uV | 301 | 237 | 332 | schematic |
| offset_trimmed_quick (project) | trim.offset_trimmed_uv, 4 samples | at most 527 uV | 213 | | | schematic |
| offset_untrimmed | trim.offset_untrimmed_mv (reported) | | 4.1 | 4.0 | 4.1 | schematic |
| trim_time | trim.trim_cycles | at most 64 | 51.2 | 51.2 | 51.2 | schematic |
| trim_range | trimdac.range_mv | at least 30 mV | 39.4 | 31.9 | 47.6 | schematic |
| | trimdac.step_uv, dnl_uv, half_fraction | | 625, 26, 0.49 | 506, 24, 0.49 | 756, 33, 0.51 | schematic |
| comparator_noise | noise.noise_uv, estimated from .noise | at most 350 uV | 102 | 68 | 145 | schematic |
| comparator_speed (project) | comparator.move_small_ns, clock to comp for 10 uV past the trip point | at most 2.4 ns | 1.08 | 1.63 | 0.79 | schematic |
| | comparator.decision_ns, 0.3 mV input | | 1.04 | 1.47 | 0.78 | schematic |
| comparator_min_input (project) | comparator.min_input_uv, right decision after either sign | at most 293 uV | 19.6 | 8.9 | 28.4 | schematic |
| comparator_hysteresis (project) | comparator.hysteresis_uv | at most 117 uV | 3.1 | 1.6 | 29.1 | schematic |
| comparator_kick (project) | comparator.cm_kick_mv, common mode on the floating top plates | at most 100 mV | 18.6 | 11.4 | 34.9 | schematic |
| stability_900, _600, _300 | stability.pm_*_deg | at least 60 deg | 90.6, 90.2, 91.7 | 90.8, 90.5, 91.7 | 90.5, 89.7, 91.9 | extracted core |
| logic_bench, logic_reset | logic.failures, unknown_outputs | 0, 0 | 0, 0 | | | RTL with the model |
| flow_violations, setup_slack, hold_slack | flow.violations, setup_slack_ns, hold_slack_ns, worst of the slow and fast libraries | 0, at least 0, at least 0 | 0, +0.061 ns, +0.115 ns | | | routed controller |

The whole-ADC and trim benches read `comp` as the controller's registers
take it. Their d_cosim bridge passes `comp` to the RTL t_comp late, where
t_comp is the longest routed path from the comp port to a register plus
its setup, at the kit's library nearest each corner with the 5% derate:
0.73, 1.11 and 0.49 ns at tt, ss_cold and ff_hot (ss_n40C_1v76 stands for
ss_cold). `make flow` writes these into `benches/comp_capture.spice`. A
decision that moves `comp` later than 3.9 ns less t_comp after the rising
edge is therefore read as the decision before it, as the routed controller
would read it. The comparator moves `comp` for an input 10 uV beyond its
trip point 1.63 ns after the rising edge at ss_cold, which leaves 1.16 ns
there. Its tail is held about one threshold above vss in reset, and its
tail device, latch inputs and output gate were sized for speed (failure
note "Late comparator decisions").

The comparator has no freeze, so an input still closer to its trip point
regenerates for longer and could be read two ways by the 35 flops on
`comp`. Between its 0.3 mV and 10 uV times the latch takes about 47 ps an
e-fold at ss_cold, so such an input would have to lie within about
2e-16 V of the trip point (an extrapolation, not a run). The freeze stands
in `signoff/pending`.

At ss_cold the staircase's end codes clip at 0 and 1023, because the
buffers' offsets narrow the full scale to 1.179 Vpp there, under the
specification's 1.2 Vpp and the staircase's 1.18 V span.

Power at tt is 2.978 mW in a `signoff sim` run of `adc_gates` on this
commit, 0.7% under its limit. The bench measures vdd (2.571 mW) and the
line drivers with the clock buffer (0.064 mW) on transistors, and its post
script adds the controller's cells as the kit's Liberty gives them
(0.343 mW, OpenSTA with the activity of a gate-level Icarus run of the
synthesised netlist inside the model), because the kit's cell netlists
carry none of the wiring inside the cells and draw well under half of it.
The controller gates the clocks of the registers that hold still
(datasheet, section Operation and timing), which took it from 0.68 mW. The reference
buffers draw 1.32 mA at tt (`stability.idd_ua` on the extracted core).
Under continuous conversion vrefp and vrefn sit away from their idle levels
by the DAC's average current times 1/gm of their input pairs, and that
droop sets most of the ripple, so the outer two buffers run at 650 and
570 uA (datasheet, section References). The ripple rows take the top-plate
error against the references' idle values after ten warm-up conversions
about mid scale, and two more rows hold the first four conversions and code
0 after 1000000000, which stand open in `signoff/pending`.

All four planted faults are caught in the same run: the decap's two MIM
layers in series fails LVS in `signoff/refbuf.toml`; trimh on the wrong
integration node fails `offset_trimmed_quick`; C6 drawn as 32 units takes
the model's SNDR below 56 dB (`sndr_quick`); and a trim search that keeps
the trial bit on the wrong decision fails the controller bench.

The drawn core on its own (`signoff/refbuf.toml`) passes DRC (the kit's
KLayout deck and Magic's rules), LVS (572 devices and 8 ports), extraction
and its three stability rows at every corner, and its planted fault (the
900 mV decap's two MIM layers in series) fails LVS as it must. It measures
705 x 583 um (0.411 mm2). See `doc/refbuf_layout.rst`.

Rows that are not built, and figures that miss a target of the plan, are
listed with their reasons in `signoff/pending`, which CI prints. The
crossed corners (fast and hot at 1.71 V, slow and cold with R and C low,
fast and hot with R and C high, sf, fs, and slow and hot at 1.71 V with R
and C high) are in `doc/crossed_corners.md`, made by `make crossed` with the
circuits and benches of commit f63a0bd and every block bench but `adc`.
`ref_ripple` holds at all six (538 uV at most, slow and hot at 1.71 V with
R and C high). `ripple_worst` misses at the three hot corners (593, 642 and
718 uV), where the pairs' gm falls with temperature while the bias current
stays flat. `ripple_zero` misses at four (753 to 1046 uV) for the same
cause as at tt. `ripple_start` misses slow and hot at 1.71 V with R and C
high (646 uV), and `dac_settling` reads 0.105 LSB at fs, from two runs that
both hold the references. All of them stand in `signoff/pending`. Every
other row is met at every crossed corner.

### Mismatch of the whole ADC

`make function_mismatch` runs the `adc` bench at tt with four fixed-seed
mismatch samples on the schematic (the DAC's 256 capacitor units and the
trim DAC's units are separate instances, so their draws are independent) and
the extracted reference core. Made outside CI, on the tree of commit d6cdc43,
which held the earlier trim bank and controller:

| Run | code_error_lsb | fs_vpp | Codes at -0.59 and +0.59 V |
|---|---|---|---|
| nominal | 0.71 | 1.1855 V | 2, 1021 |
| sample 1 | 0.76 | 1.1852 V | 1, 1021 |
| sample 2 | 0.68 | 1.1838 V | 1, 1022 |
| sample 3 | 0.90 | 1.1835 V | 2, 1023 |
| sample 4 | 0.61 | 1.1865 V | 3, 1021 |

Every sample holds the 2 LSB of the function row. The trim took 44.74
cycles in each.

### Convergence

`make converge` reruns `adc`, `ripple`, `trim` and `comparator` at tt with
half their step cap and tighter tolerances (`doc/convergence.rst`, which also
records the choice of integration method and step for each bench). With the
earlier comparator every figure of the four moved by less than a tenth of its
margin. A comparator with a freeze, since taken back, was rerun with the
lean trim bank: the trim bench held, and that comparator's
`freeze_margin_ns` moved by more than a tenth of its margin. Of the present
tree, the comparator bench was rerun this way at ss_cold, where its
decisions are slowest, and converged (`move_small_ns` 1.628 against
1.690 ns). The ripple bench at ff_hot, where `dac_settling` has the least
margin, did not: `ripple_worst_uv` fell from 432 to 411 uV and
`top_error_lsb` from 0.083 to 0.078 LSB with the tighter settings, while
`ripple_uv` held (see `doc/convergence.rst`; open in `signoff/pending`). `adc`, `agreement` and
`trim` were not rerun this way. The gate-level bench is not converged at any setting that fits its
time allowance, and stands open in `signoff/pending`.

### Bench cost

Wall minutes a run, from the file times of the clean-clone CI run of
b8aadad, with nothing else running on the 8 cores (not measured again for
3804429). The same tree's figures do not move from run to run, but the
machine's speed does: two runs of one earlier tree took 36 and 21 minutes.

| Bench | Runs | Minutes a run |
|---|---|---|
| adc | 3 | 22 to 24 |
| ripple (extracted core) | 3 | 22 to 24 |
| adc_gates | 1 | 21 |
| agreement | 3 | 9.5 to 11 |
| flow | 1 | 2.4 |
| trimdac | 3 | 1.7 |
| comparator | 3 | 0.4 |
| trim | 63 | 0.27 on average, at most 0.31 |
| model | 13 | 0.3 to 0.4 |
| noise, stability, logic | 3, 3, 1 | under 0.1 |
| faults (three) | 3 | 1.2 in all |
| `signoff/refbuf.toml`, whole run | 1 | under 1 |

The whole `.ci/run` of 3804429 took 50 minutes (2,978 s) with nothing else
running, over the 45-minute bound and the 30-minute aim; that of b8aadad
took 34 minutes (2,042 s). The ripple bench
now runs fourteen conversions on a core of 964 extracted MOS devices, and
takes as long as the three adc runs. The costs stand in `signoff/pending`.

## Getting started

The build needs the tools of this machine's image (ngspice, xschem, Icarus
Verilog, Yosys, Magic, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, the klayout Python module of `$PYTHON_EXE` for the layout
picture, the SKY130 PDK under `$PDK_ROOT`) and `signoff`, the project's
sign-off command. `make plots` also needs gnuplot (Debian's gnuplot-nox).
Two commands do all the set-up and checking:

```
make        # netlists, controller views, the drawn reference core, and one typical whole-ADC conversion with its codes
make test   # everything from source, the measurement tests, signoff on both configurations side by side, the pending list
```

`make test` (through `.ci/run`) was run on a fresh clone of commit 3804429
with an empty HOME and gave the results above. `make` was last run on its
own on a fresh clone of commit c8a6585, where it took 60 minutes, most of it
the typical whole-ADC run; its `adc` run is the one that `make test` also
makes.

`signoff` is a tool that the project needs, not part of it. Its last line is
its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics, and the SPICE levels above them (`cdac`, `refbuf`, `sar_comp`, `sar_analog`) |
| `layout/` | The Magic Tcl script that draws the reference core, and its picture script |
| `rtl/` | The controller `sar_ctrl.sv` and its d_cosim wrapper |
| `model/` | The real-number SystemVerilog model, one module a block, around the controller's RTL (`model/README.md` gives its equations) |
| `tb/` | The controller's self-checking testbench around the model, and the activity dump for the controller's power |
| `flow/` | The controller's configuration, constraints and hook for the stock OpenROAD flow |
| `benches/` | ngspice testbenches, one for each figure family, the model bench's block decks (`benches/model/`), and the routed wire loads that the flow writes |
| `scripts/` | Synthesis, the gate-netlist writer, the ripple stimulus, the code fit, the controller's power from the kit's Liberty, the model, agreement, controller and flow benches, the spectrum measurement, the datasheet curves, and the convergence and crossed-corner runners (Tcl) |
| `signoff/` | The locked limits, the two configurations (`sar`, and `refbuf` for the drawn core), the crossed corners and the pending list |
| `tests/` | tcltest tests of the project's own measurements, and the planted faults |
| `doc/` | The datasheet and its curves, the design review table, the layout notes, the convergence record, the crossed corners, and notes on design failures |

## Datasheet

Ports, timing, the results over corners and the main curves are in
`doc/datasheet.md`.
