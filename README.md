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

RESULTS_TABLE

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
