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

The figures below were made by `make test` on a clean clone of commit
c8a6585 (its later commits change the docs, the curve script, the pending
list and the curves, and make the agreement deck print its sine for the
script to read, which gave the same codes at tt when rerun), which ran `signoff run` on `signoff/sar.toml`
and `signoff/refbuf.toml` side by side. The reference ripple, settling and
stability rows run on the extracted reference core (capacitance only) with
the schematic DAC and comparator. The SNDR rows come from the real-number
model, whose parameters the model bench measures at each corner and sample
on the same netlists, the extracted core included. Every other figure comes
from the schematic: the leaf cells netlisted from their xschem schematics,
with junction areas and estimated wire loads. The corners are tt (1.8 V, 27 C),
ss_cold (1.71 V, -20 C, R and C high) and ff_hot (1.89 V, 85 C, R and C low).
Offsets are the worst of 20 fixed-seed mismatch samples at each corner.

| Row | Figure | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|---|
| sndr, sndr_stretch | model.sndr_db, 3.979 MHz at -1 dBFS, worst of 4 samples | at least 56 dB (58 stretch) | 59.80 | 59.59 | 59.21 | model |
| model_agreement | agreement.code_diff_lsb, 8 samples of a sine | at most 2 LSB | 1 | 1 | 1 | model and schematic |
| function_tt, function | adc.code_error_lsb, after a best-fit gain and offset | at most 2 LSB | 0.57 | 1.46 | 1.07 | schematic |
| | adc.fs_vpp, full scale from the fit | | 1.185 V | 1.178 V | 1.192 V | schematic |
| function_gates (project) | adc_gates.code_error_lsb, synthesised controller on transistors | at most 2 LSB | 8.32 (not converged, open) | | | schematic |
| power | adc_gates.power_mw | at most 3 mW | 2.28 | | | schematic |
| ref_ripple | ripple.ripple_uv, mid-scale pair | at most 586 uV | 157 | 131 | 202 | extracted core |
| ripple_worst (project) | ripple.ripple_worst_uv, code 160 after code 0 | at most 586 uV | 374 | 309 | 471 | extracted core |
| dac_settling (project) | ripple.top_error_lsb, against DAC edges 2 ns earlier | at most 0.1 LSB | 0.005 | 0.002 | 0.009 | extracted core |
| offset_trimmed | trim.offset_trimmed_uv | at most 586 uV | 267 | 242 | 327 | schematic |
| offset_untrimmed | trim.offset_untrimmed_mv (reported) | | 4.8 | 4.2 | 6.0 | schematic |
| trim_time | trim.trim_cycles | at most 64 | 44.2 | 44.2 | 44.2 | schematic |
| trim_range | trimdac.range_mv | at least 30 mV | 40.0 | 32.7 | 47.7 | schematic |
| | trimdac.step_uv, dnl_uv, half_fraction | | 635, 36, 0.49 | 519, 29, 0.49 | 757, 37, 0.49 | schematic |
| comparator_noise | noise.noise_uv, estimated from .noise | at most 350 uV | 86 | 62 | 123 | schematic |
| comparator_min_input (project) | comparator.min_input_uv, right decision after either sign | at most 293 uV | 7.0 | 7.3 | 30.3 | schematic |
| comparator_hysteresis (project) | comparator.hysteresis_uv | at most 117 uV | 1.6 | 1.6 | 3.0 | schematic |
| comparator_kick (project) | comparator.cm_kick_mv, common mode on the floating top plates | at most 100 mV | 18.3 | 12.6 | 32.6 | schematic |
| | comparator.decision_ns, 0.3 mV input (plan: 1.5 ns) | | 2.06 | 3.20 | 1.46 | schematic |
| stability_900, _600, _300 | stability.pm_*_deg | at least 60 deg | 90.9, 90.8, 91.8 | 91.0, 91.0, 91.7 | 90.8, 90.6, 92.0 | extracted core |
| logic_bench, logic_reset | logic.failures, unknown_outputs | 0, 0 | 0, 0 | | | RTL with the model |
| flow_violations, setup_slack, hold_slack | flow.violations, setup_slack_ns, hold_slack_ns, worst of the slow and fast libraries | 0, at least 0, at least 0 | 0, +0.027 ns, +0.117 ns | | | routed controller |

The ss_cold code error (1.46 LSB) holds its row with little margin. Its end
codes are 0 and 1023: the full scale there is 1.178 Vpp, just under the
staircase's 1.18 V span, because the buffers' offsets narrow vrefp - vrefn
(the stability bench reads vrefp 2.8 mV low and vrefn 8.1 mV high at
ss_cold). The bench's codes move by one here and there with small changes
of the deck: the previous run, with the routed loads of the controller's
first layout, read 0.71, 1.68 and 0.81 LSB.

All four planted faults are caught in the same run: the decap's two MIM
layers in series fails LVS in `signoff/refbuf.toml`; trimh on the wrong
integration node fails `offset_trimmed_quick` (767 uV against 527); C6
drawn as 32 units takes the model's SNDR to 15.6 dB (`sndr_quick`, at least
56); and a trim search that keeps the trial bit on the wrong decision fails
2112 checks of the controller bench.

The drawn core on its own (`signoff/refbuf.toml`) passes DRC (the kit's
KLayout deck and Magic's rules), LVS (452 devices and 8 ports), extraction
and its three stability rows at every corner, and its planted fault (the
900 mV decap's two MIM layers in series) fails LVS as it must. It measures
577 x 583 um (0.336 mm2). See `doc/refbuf_layout.rst`.

Rows that are not built, and figures that miss a target of the plan, are
listed with their reasons in `signoff/pending`, which CI prints. The
crossed corners (fast and hot at 1.71 V, slow and cold with R and C low,
fast and hot with R and C high, sf and fs) are in `doc/crossed_corners.md`,
made by `make crossed`: every block bench met every row there, the worst
being ripple_worst at 536 uV (fast and hot with R and C high). Those runs
hold the earlier trim bank and controller, and the present ones have not
been run at the crossed corners yet (listed in `signoff/pending`).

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
`freeze_margin_ns` moved by more than a tenth of its margin. The benches of
the present tree were not rerun this way. The gate-level bench is not converged at any setting that fits its time
allowance, and stands open in `signoff/pending`.

### Bench cost

Wall minutes a run, from the file times of the same CI run. Its first hour
shared the 8 cores with one run made outside CI (`make` on a second fresh
clone, which builds the views and runs the typical `adc` bench), and the
load stayed near 9 throughout.

| Bench | Runs | Minutes a run |
|---|---|---|
| adc | 3 | 57 to 62 |
| adc_gates | 1 | 53 |
| ripple (extracted core) | 3 | 28 to 31 |
| agreement | 3 | 26 to 29 |
| trimdac | 3 | 9 to 10 |
| flow | 1 | 7 |
| comparator | 3 | 3 to 4 |
| trim | 63 | 2.5 on average, at most 3.0 |
| model | 12 | 2 |
| noise, stability, logic | 3, 3, 1 | under 1 |
| faults (three, one after another) | 3 | 6 in all |
| `signoff/refbuf.toml`, whole run | 1 | about 3 |

The whole `.ci/run` took 108 minutes (6,450 s) of wall time, over the
30-minute aim and the 45-minute bound. signoff starts the runs in the order
of the rows (the locked rows first), so the three `adc` runs, the longest,
started 39 minutes in, after the ripple, trim, model and agreement runs. The
costs stand in `signoff/pending`.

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

Both were run on fresh clones of commit c8a6585 with an empty HOME: `make`
took 60 minutes, most of it the typical whole-ADC run (codes 1 to 1022,
0.57 LSB of code error), and `make test` (through `.ci/run`) gave the
results above.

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
| `tb/` | The controller's self-checking testbench around the model |
| `flow/` | The controller's configuration, constraints and hook for the stock OpenROAD flow |
| `benches/` | ngspice testbenches, one for each figure family, the model bench's block decks (`benches/model/`), and the routed wire loads that the flow writes |
| `scripts/` | Synthesis, the gate-netlist writer, the ripple stimulus, the code fit, the model, agreement, controller and flow benches, the spectrum measurement, the datasheet curves, and the convergence and crossed-corner runners (Tcl) |
| `signoff/` | The locked limits, the two configurations (`sar`, and `refbuf` for the drawn core), the crossed corners and the pending list |
| `tests/` | tcltest tests of the project's own measurements, and the planted faults |
| `doc/` | The datasheet and its curves, the design review table, the layout notes, the convergence record, the crossed corners, and notes on design failures |

## Datasheet

Ports, timing, the results over corners and the main curves are in
`doc/datasheet.md`.
