# guelder-sar

guelder-sar is a 10-bit, 8 MS/s differential SAR ADC for the shared column
readout of an image sensor, on SKY130 at 1.8 V. It samples on the bottom
plates of two binary MIM arrays, converts with Vcm-based switching against
900, 600 and 300 mV from three on-chip reference buffers, and trims its
comparator's offset at every power-up before the first code. The full scale
is 1.2 Vpp differential, so one LSB is 1.17 mV, and a conversion takes 16
clocks of a 128 MHz clock.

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

Every figure below comes from the schematic: the leaf cells netlisted from
their xschem schematics, with junction areas and estimated wire loads, and
nothing drawn or extracted yet. They were made by `make test` (`signoff run
signoff/sar.toml`) on a clean clone of commit c7de30f, which ended SIGNOFF
OPEN after 36 minutes on 8 cores, at tt (1.8 V, 27 C),
ss_cold (1.71 V, -20 C, R and C high) and ff_hot (1.89 V, 85 C, R and C low).
Offsets are the worst of 20 fixed-seed mismatch samples at each corner.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt, function | adc.code_error_lsb, after a best-fit gain and offset | at most 2 LSB | 0.44 | 0.50 | 0.29 |
| | adc.fs_vpp, full scale from the fit | | 1.188 V | 1.186 V | 1.193 V |
| ref_ripple | ripple.ripple_uv, mid-scale pair | at most 586 uV | 163 | 167 | 204 |
| ripple_worst (project row) | ripple.ripple_worst_uv, code 160 after code 0 | at most 586 uV | 451 | 449 | 537 |
| | ripple.settle_ps, C7 to 0.1 LSB, references held | | 2723 | 1867 | 2870 |
| offset_trimmed | trim.offset_trimmed_uv | at most 586 uV | 382 | 330 | 579 |
| offset_untrimmed | trim.offset_untrimmed_mv (reported) | | 13.7 | 10.9 | 18.6 |
| trim_time | trim.trim_cycles | at most 64 | 44.2 | 44.2 | 44.2 |
| trim_range | trimdac.range_mv | at least 30 mV | 38.5 | 30.6 | 46.8 |
| | trimdac.step_uv, trimdac.dnl_uv | | 611, 22 | 486, 15 | 743, 26 |
| comparator_noise | noise.noise_uv, estimated from .noise | at most 350 uV | 114 | 81 | 163 |
| stability_900, _600, _300 | stability.pm_*_deg | at least 60 deg | 90.9, 90.9, 91.7 | 91.0, 91.1, 91.7 | 90.8, 90.7, 92.0 |
| power | adc_gates.power_mw, with the synthesised controller | at most 3 mW | 2.26 | | |
| sndr, sndr_stretch, model_agreement | on the real-number model | | not built | | |
| logic_bench, logic_reset, flow rows | controller bench and OpenROAD flow | | not built | | |

The power splits into 2.01 mW from vdd (buffers, comparator, DAC drivers) and
0.25 mW from dvdd (the controller). Rows that are not built, and figures that
miss a target of the plan, are listed with their reasons in
`signoff/pending`, which CI prints.

Two results deserve a word. The worst trimmed offset at ff_hot (579 uV) sits
close to its limit and well above half a trim step (371 uV), which points to
a search that can end on a neighbouring code. That is not analysed yet. With
the synthesised controller on transistors, the `adc_gates` codes lie up to
6.7 LSB from the fit line at tt, while the same analog core with the RTL
controller stays within 0.44 LSB. That cause is still open too, and is
listed in `signoff/pending`.

## Getting started

The build needs the tools of this machine's image (ngspice, xschem, Icarus
Verilog, Yosys, the SKY130 PDK under `$PDK_ROOT`) and `signoff`, the
project's sign-off command. Two commands do all the set-up and checking:

```
make        # netlists, controller views, and one typical whole-ADC conversion with its codes
make test   # everything from source, the measurement tests, signoff on every configuration, the pending list
```

`signoff` is a tool that the project needs, not part of it. Its last line is
its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics, and the SPICE levels above them (`cdac`, `refbuf`, `sar_comp`, `sar_analog`) |
| `rtl/` | The controller `sar_ctrl.sv` and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one for each figure family |
| `scripts/` | Synthesis, the gate-netlist writer, the ripple stimulus and the code fit (Tcl) |
| `signoff/` | The locked limits, the configuration and the pending list |
| `tests/` | tcltest tests of the project's own measurements |
| `doc/` | The design review table and notes on design failures |

## Operation

After `rst_n` rises (two-flop synchroniser) the controller shorts both top
plates to vcm for eight clocks with every bottom plate on vcm, then searches
the 7-bit trim code from code 64, one bit for every five decisions, with the
half-step trimh applied. `trim_done` rises 44 to 45 clocks after reset
release. With `trim_ovr` high the controller loads `trim_in` instead and
starts converting at once. Reset must be held for 2 us after the supply is
up, so that the 300 pF decaps are charged.

Each conversion tracks for six clocks, samples on the falling edge of clock
5 when top_reset opens, and takes ten decisions on the rising edges of
clocks 6 to 15. The comparator fires on the rising edge and the controller
captures it and moves the DAC on the falling edge. The code appears on
`dout` one clock later with a one-clock `dvalid`.

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | Input pins, 0.3 to 0.9 V about 0.6 V |
| ref900, ref600, ref300 | in | Reference inputs of the buffers, high impedance |
| clk | in | 128 MHz clock |
| rst_n | in | Asynchronous reset, active low |
| trim_ovr, trim_in[6:0] | in | Trim override and code |
| dout[9:0], dvalid | out | Offset-binary code (512 just above zero) and its strobe |
| trim_out[6:0], trim_done | out | Kept trim code and end of the power-up search |
| vdd, dvdd, vss | supply | Analog and controller supplies, 1.71 to 1.89 V |
