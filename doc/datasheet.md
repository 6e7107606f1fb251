# guelder-sar datasheet

guelder-sar is a 10-bit, 8 MS/s differential SAR ADC for the column readout
of an image sensor, on SKY130 at 1.8 V. It samples on the bottom plates of
two binary MIM arrays through bootstrapped switches, converts with Vcm-based
switching against 900, 600 and 300 mV from three on-chip reference buffers
with MIM decaps, and trims the offset of its comparator, a dynamic
preamplifier followed by a StrongARM latch, at every power-up. The full scale is 1.2 Vpp differential (one LSB is 1.17 mV), and a
conversion takes 16 clocks of 128 MHz.

```
 vinp --[bootswitch]--> railp --[dac_switch x9]--> cap_array P --> topp --+
 vcm  --[rail_switch]--/                                                  +--[comparator + comp_trim]--> comp
 vinn --[bootswitch]--> railn --[dac_switch x8]--> cap_array N --> topn --+            |
                        [top_reset x2] joins each top plate to vcm                     |
 ref900/600/300 --[refbuf: bias, 3 OTAs, 3 decaps]--> vrefp, vcm, vrefn                |
 clk, rst_n, trim_ovr, trim_in[6:0] --[sar_ctrl]<--------------------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | Input pins, 0.3 to 0.9 V each about a 0.6 V common mode |
| ref900, ref600, ref300 | in | Reference inputs of the buffers, high impedance |
| clk | in | 128 MHz clock |
| rst_n | in | Asynchronous reset, active low, released through a two-flop synchroniser |
| trim_ovr, trim_in[6:0] | in | Trim override and its code, static |
| dout[9:0], dvalid | out | Offset-binary code (512 just above zero) and its one-clock strobe |
| trim_out[6:0], trim_done | out | Kept trim code and the end of the power-up search |
| vdd, dvdd, vss | supply | Analog and controller supplies, 1.71 to 1.89 V, and ground |

## Operation and timing

Reset must be held for at least 2 us after the supply is up, as the
`adc` bench holds it. The references have not yet settled by then, so
the trim search and the first codes after the release carry what is left of
their error. After `rst_n` rises the controller shorts both top
plates to vcm for eight clocks, then searches the 7-bit trim code from code
64, one bit for every five comparator decisions, with the half-step trimh
applied so that the kept code is the rounded one. Each bit takes six clocks,
because the search reads each decision a clock after it is taken and skips
the one taken at the old code. `trim_done` rises 51 to 52 clocks after the
release. With `trim_ovr` high the controller loads
`trim_in` instead and starts converting at once. Conversions then run
continuously.

| Clocks | Phase | Action |
|---|---|---|
| 0 to 5 | track | Each rail follows its pin through the bootstrapped switch, every bottom plate sits on its rail, and both top plates are held at vcm |
| 5 (falling edge) | sample | top_reset opens (the sampling instant), then the bootstrapped switch opens and the rail switch joins each rail to vcm |
| 6 to 15 | convert | Ten decisions on the rising edges; after decisions 1 to 8 the capacitor pair C7 to C0 moves, after decision 9 the P-side dummy moves by one LSB |
| next rising edge | output | `dout` takes the code and `dvalid` is high for one clock |

The comparator fires on the rising edge and the controller captures it and
moves the DAC on the falling edge, so the comparator has half a clock to
decide and the DAC and references have the other half to settle. The
controller's DAC, sample and enable outputs are constrained to be valid
within 1.5 ns of the falling edge at the slow library. top_short and the
trim lines act around the power-up search only and get 2.5 ns, which leaves
the trim capacitors and the top-plate release 1.4 ns before the comparator
fires.

Most of the controller's power goes into the clock pins of its flops, so
registers that hold still run on gated clocks. Each gate is one of the
kit's integrated clock gates, which latches its enable while its clock is
low: dlclkp_4 where it drives the DAC registers or more than ten flops,
dlclkp_1 elsewhere.

| Registers | Clocked on |
|---|---|
| Search counters and vote flags, reset synchroniser | every edge until conversion starts |
| Trim, top_short, trimh, trim_done | every edge until conversion starts, and while `trim_ovr` is high |
| DAC registers of each pair of capacitors | their two decisions and the clear, three edges of sixteen |
| DAC registers of the dummy | its decision and the clear |
| Code shift register | the edges of decisions 2 to 10 |
| `dout` | the rising edge after the last decision |
| State, phase, decision and the analog controls | every edge |

Every falling-edge register takes the rising edge of a gate on the
inverted clock, the busy ones through a gate that is always on, so that
before any clock tree is built they all see the same two cells of clock
delay. The DAC's decide lines are decoded from the phase counter instead
of being registered. Counted from the kit's Liberty with the activity of
200 conversions, the controller draws 0.343 mW at tt, against 0.68 mW
without the gates.

### Comparator

The comparator is a dynamic preamplifier followed by a StrongARM latch, an
SR latch and an output gate. The preamplifier is a 230 um pfet_01v8_lvt
pair at the top plates' 0.6 V common mode, whose drains integrate up from
vss through a current-limited tail (a 10/0.5 lvt device switched by the
clock), and the latch has 16/0.15 nfet_01v8_lvt inputs on those drains. A
plain StrongARM does not fit this common mode at 1.71 V: with PMOS inputs
the pair's Vsg and both latch thresholds add up to more than the supply,
and with NMOS inputs the pair sits at its threshold at ss_cold and takes
1.6 to 2.5 ns to reach the latch. In reset a diode-connected NMOS holds the
tail about one threshold above vss, some 0.3 V below where the pair
conducts, so each evaluation starts there. Once the latch has decided, two
devices in series with the tail cut its current, which bounds the kick on
the floating top plates, and the tail is pulled down to its preset, so the
pair is off before the DAC moves. The output gate is a NOR of the SR
latch's reset input and its qb, so the slower of the two paths from the
latch to `comp` is three gates long. The trim capacitors sit on the
preamplifier's drains. At tt the comparator and its trim bank draw 90 uA
from vdd when clocked at 128 MHz.

The controller captures `comp` in 35 flops (the 34 DAC registers and one
decision register). Port delays count from the mean arrival of the clock at
the controller's registers, and the comparator takes its clock from the same
point. The SDC gives `comp` a max input delay of 2.4 ns and a min input
delay of 0, and the routed controller accepts `comp` up to 2.461 ns after
that point at the slow library (ss_n40C_1v60 with the 5% derate). Its
longest path from the comp port to a register plus that register's setup
(t_comp) runs through a buf_8, a buf_12, a buf_4 and an o2bb2ai_1 into a dfrtp_2:

| Library | Stands for | t_comp |
|---|---|---|
| tt_025C_1v80 | tt | 0.73 ns |
| ss_n40C_1v76 | ss_cold | 1.11 ns |
| ff_100C_1v95 | ff_hot | 0.49 ns |
| ss_n40C_1v60 | the flow's slow corner | 1.49 ns |

The comparator moves `comp` for an input 10 uV past its trip point, after a
decision of the other sign, 1.08 ns after the clock at tt, 1.63 ns at
ss_cold and 0.79 ns at ff_hot (row `comparator_speed`, at most 2.4 ns), so
every such decision reaches the registers with 1.16 ns to spare at ss_cold.
The whole-ADC and trim benches read `comp` t_comp before the falling edge,
as these registers do. The comparator has no freeze, so an input closer to
its trip point regenerates for longer, and one within about 2e-16 V of it
(an extrapolation of the latch's 47 ps an e-fold at ss_cold) could be read
stale by some of the 35 flops and not by others. The freeze stands in
`signoff/pending`.

### References

The three references are five-transistor OTAs in unity feedback, each with
a MIM decap that sets its dominant pole. vrefp comes from an
nfet_01v8_lvt pair, vcm and vrefn from pfet_01v8_lvt pairs. The core is
drawn (`doc/refbuf_layout.rst`).

| Reference | Tail at tt | Input pair, each side | Decap |
|---|---|---|---|
| vrefp, 900 mV | 650 uA | 1600/0.5 | 130 units, 477 pF |
| vcm, 600 mV | 70 uA | 2000/1 | 14 units, 51 pF |
| vrefn, 300 mV | 570 uA | 2000/1 | 130 units, 477 pF |

Every conversion takes charge from vrefp and returns charge into vrefn.
Below its loop's unity gain a buffer's output impedance is 1/gm of its
pair, so under continuous conversion vrefp and vrefn settle below and above
their idle levels by the average DAC current times 1/gm, and the first
decisions after the MSB put that difference on the top plates. This steady
droop sets most of the ripple, and the decap only the part that each
conversion adds, so the two outer buffers get most of the current. vcm
moves both top plates alike and gets the least. The ripple rows hold the
top-plate error against the references' idle values after ten conversions
about mid scale, by which time vrefp - vrefn moves by under 3 uV from one
conversion to the next, and two more rows hold the cases that load the
buffers hardest.

The first conversions after the trim see more droop than later ones. When
conversion starts, vrefp droops and the ota_n pair's tail follows it, and
the pair's gate capacitance carries that step onto ref900, which has only
the source's 100 kohm behind it. vrefp droops furthest in the third and
fourth conversions and recovers over about five more. The mid-scale pair
over the first four conversions (`ripple_start`) holds 586 uV at tt,
ss_cold and ff_hot, but reads 646 uV slow and hot at 1.71 V with R and C
high. A conversion whose upper bits all go one way, code 0 after
1000000000 (`ripple_zero`), puts the whole array on the settled droop, so
it reads about twice the mid-scale pair's second decision: 604 uV at tt and
751 uV at ss_cold. Neither is met, and the failure note "References at the
start of conversion and at code 0" records three attempts on each. Only
more buffer current moves code 0, by about its own ratio, and 1.5 times the
present 1.32 mA would break the 3 mW power limit.

## Results

The transistor figures come from the schematic (leaf cells netlisted from
their xschem schematics with junction areas; of the estimated wire loads
only the comparator's and the trim bank's are in so far), with the
extracted reference core wherever a bench holds the reference buffers (the
reference rows and the whole-ADC benches `adc`, `adc_gates` and
`agreement`). The model figures come from the real-number model, whose
parameters the model bench measures on the same netlists at each corner and
sample. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, R and C
high) and ff_hot (1.89 V, 85 C, R and C low).

All figures below come from `make test` on a clean clone of commit 3804429
(`.ci/run`, which runs `signoff run` on both configurations). Offsets are
the worst of 20 fixed-seed mismatch samples at each corner, and SNDR the
worst of four. The whole-ADC and trim benches read `comp` t_comp before the
falling edge, as the routed controller's registers take it.

| Figure | Limit | tt | ss_cold | ff_hot | View | Bench |
|---|---|---|---|---|---|---|
| SNDR, 3.979 MHz at -1 dBFS, worst of 4 samples | at least 56 dB | 59.72 | 59.77 | 58.77 | model | `model` |
| SFDR, same runs, worst | | 74.6 | 67.9 | 77.1 | model | `model` |
| Model codes against transistor codes, 8 samples of a sine | at most 2 LSB | 1 | 2 | 1 | model against schematic with the extracted core | `agreement` |
| Code error after best-fit gain and offset, 16 steps | at most 2 LSB | 0.56 | 0.95 | 0.44 | schematic with the extracted core | `adc` |
| Full scale from the fit | | 1.187 V | 1.179 V | 1.196 V | schematic with the extracted core | `adc` |
| Power at 8 MS/s, the controller from the kit's Liberty | at most 3 mW | 2.98 | | | schematic with the extracted core | `adc_gates` |
| Reference core supply current | | 1.32 mA | 1.05 mA | 1.66 mA | extracted core | `stability` |
| Reference ripple, mid-scale pair | at most 586 uV | 305 | 409 | 244 | extracted core | `ripple` |
| Reference ripple, code 160 after code 0 | at most 586 uV | 441 | 528 | 431 | extracted core | `ripple` |
| Reference ripple, mid-scale pair in the first four conversions | at most 586 uV | 389 | 496 | 315 | extracted core | `ripple` |
| Reference ripple, code 0 after 1000000000 (open) | at most 586 uV | 605 | 749 | 563 | extracted core | `ripple` |
| DAC top-plate error at the decision instants | at most 0.1 LSB | 0.012 | 0.033 | 0.083 | extracted core | `ripple` |
| Trimmed comparator offset | at most 586 uV | 301 | 237 | 332 | schematic | `trim` |
| Untrimmed comparator offset (reported) | | 4.1 mV | 4.0 mV | 4.1 mV | schematic | `trim` |
| Trim search, clocks from reset release | at most 64 | 51.2 | 51.2 | 51.2 | schematic | `trim` |
| Trim range | at least 30 mV | 39.4 | 31.9 | 47.6 | schematic | `trimdac` |
| Trim step and its DNL | | 625, 26 uV | 506, 24 uV | 756, 33 uV | schematic | `trimdac` |
| Comparator noise, estimated from .noise | at most 350 uV | 102 | 68 | 145 | schematic | `noise` |
| Clock to comp, 10 uV past the trip point | at most 2.4 ns | 1.08 ns | 1.63 ns | 0.79 ns | schematic | `comparator` |
| Comparator decision time at 0.3 mV | | 1.04 ns | 1.47 ns | 0.78 ns | schematic | `comparator` |
| Comparator common-mode kick on the top plates | at most 100 mV | 18.6 | 11.4 | 34.9 | schematic | `comparator` |
| Buffer phase margins (900, 600, 300 mV) | at least 60 deg | 90.6, 90.2, 91.7 | 90.8, 90.5, 91.7 | 90.5, 89.7, 91.9 | extracted core | `stability` |
| Controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL with the model | `logic` |
| Routed controller: violations, worst setup and hold slack of the slow and fast libraries | 0, at least 0, at least 0 | 0, +0.061 ns, +0.115 ns | | | routed controller | `flow` |

The whole ADC with the synthesised controller on the kit's transistor
cells (`adc_gates`) reads 2.23 LSB of code error at tt in this run. That
bench runs at trtol 7, where ngspice steps over the comparator's
regeneration and misreads decisions, so the figure is the bench's and not
the circuit's (the RTL controller's benches above hold the same analog
core). It stands open in `signoff/pending`.

## Curves

The curves are drawn by `make plots` from the run folders of the
clean-clone CI run of commit 3804429, the run of the table above. The
model's output spectrum at its worst run, 4096 conversions of a 3.979 MHz
tone at -1 dBFS:

![spectrum](curves/spectrum.png)

The reference ripple at each decision instant: the top-plate error of the
run with the buffers against the same run with the references held at their
idle values, for the mid-scale pair in the first four conversions of a run,
the mid-scale pair and a conversion at code 160 after one at code 0 after
ten warm-up conversions about mid scale, and a conversion at code 0 after
1000000000, at the corner where code 0 reads worst (ripple bench, extracted
reference core). Code 0 crosses 586 uV, and stands open in
`signoff/pending`:

![ripple](curves/ripple.png)

The power-up trim search of the trim run with the largest untrimmed offset
over the three corners: the trial code at each clock and the comparator's
decision on it (trim bench, schematic):

![trim search](curves/trim_search.png)

The drawn reference core (`make layout_picture`): three decap arrays of
stacked MIM units, each with its buffer on the side that faces the DAC, and
the bias row between the two large arrays.

![reference core](refbuf_layout.png)
