# Real-number model

The model is the ADC with each analog block reduced to the equations that set its accuracy, around the controller RTL (`rtl/sar_ctrl.sv`) as it is. It is event driven. The arrays and the sampler act whenever the controller moves `sample`, `top_short` or a DAC line, and the comparator decides on each rising clock edge while `comp_en` is high. Between events nothing is integrated: every voltage is a closed-form function of time. The power-up trim search therefore runs on the same noisy comparator as the conversions, and 4096 conversions take about 17 CPU-seconds in Icarus.

We build and run it from the project root:

```
iverilog -g2012 -o build/model/sar_model.vvp model/*.sv rtl/sar_ctrl.sv
vvp -n build/model/sar_model.vvp +vcm_in=0.6 +ktc_uv=106 ... +codes_file=build/model/codes.txt
```

`$value$plusargs` takes the first match, so an override has to come before a base list of plusargs.

## Blocks

| File | Module | Holds |
|---|---|---|
| `sampler.sv` | `sampler` | the input pins, tracking pole, sampling delay and kT/C noise |
| `dac.sv` | `dac` | both capacitor arrays with their mismatch, the top plates and the charge taken from each reference |
| `references.sv` | `references` | the three buffers as DC levels behind their decaps |
| `comparator.sv` | `comparator` | offset, trim, trimh and input noise |
| `sar_model.sv` | `sar_model` | the blocks and `sar_ctrl`, and the order of events |
| `sar_model_tb.sv` | `sar_model_tb` | plusargs, the sine input, the codes file and the printed figures |

### Sampler

Each pin is driven with `vinp = vcm_in + vd(t)/2` and `vinn = vcm_in - vd(t)/2`, where

    vd(t) = offset + slope * t + amp_v * sin(2 pi freq_hz t + phase_rad)

(the model testbench uses the sine alone, the controller bench the offset and slope). On the falling edge that ends tracking, at t_edge, each side holds at its own instant

    t_hold = t_edge + delay(v),   delay(v) = delay0 + delay1 (v - vcm_in) + delay2 (v - vcm_in)^2

with v the pin voltage at t_hold (three fixed-point steps). The switch is one pole with `tau(v)` of the same form. Tracking lasts six clocks, hundreds of tau, so the held value is the pole's steady-state response with tau frozen at the pin's level:

    y = offset + slope (t - tau) + amp_v / sqrt(1 + (w tau)^2) * sin(w t + phase - atan(w tau))

A level-dependent tau or delay is what turns into distortion. kT/C noise is one Gaussian draw (`ktc_uv` rms, `ktc_seed`) added to the held difference, half on each side.

### Capacitor arrays

Each side has C7 to C0 and a dummy, built from unit capacitors that each take their own draw `Cu (1 + cu_sigma N(0,1))` from `dac_seed`, P side first. A group's capacitance is the sum of its units, and C_T is the sum over a side. Each bottom plate is thrown to vrefp, vrefn or its rail, which carries the pin while tracking and vcm after. The N side's dummy stays on its rail.

While a top plate floats it keeps the charge Q it had when `top_reset` opened, so

    V_top = (Q + sum_i C_i V_bottom,i) / (C_T + Cp)

with every bottom plate at the present (kicked) level of what it is thrown to. At the sampling edge Q = C_T (vcm - v_held) + Cp vcm, so after the rails join vcm the top plate holds vcm - C_T/(C_T + Cp) (v_held - vcm). The same attenuation C_T/(C_T + Cp) applies to every DAC step, so the full scale stays 2 (vrefp - vrefn) whatever Cp is.

A switching event takes `C_i (dV_bottom,i - dV_top)` from the reference that plate i is thrown to after the event, and a top plate held on vcm takes its own change of charge from vcm. The arrays keep the capacitance on each throw as a running sum, so an event costs one pass over the nine groups.

### References

Each buffer is its DC level minus a deficit that decays with tau = Cd/gm:

    V(t) = Vdc - dV exp(-(t - t_kick) / tau),   dV -> dV(t_kick) + Q / Cd at each event

The kick is taken at once because Cd is hundreds of times the array. With tau near 100 ns, part of one conversion's charge is still missing at the next sampling edge (architecture, section Budgets, inter-conversion memory).

### Comparator

The N array's top plate is the positive input, because the top plates hold minus the input. On a rising edge with `comp_en` high,

    comp = (V_top,N - V_top,P + offset(trim, trimh) + noise_uv N(0,1) > 0)
    offset(code, trimh) = offset_uv - (code - 64) trim_step_uv + trimh trimh_uv

so a higher code pushes the offset down, and trimh (about half a step) acts as the code minus one half. The controller keeps a trial bit while the comparator still reads positive, which leaves at most half a step after a noiseless search. Between decisions `comp` holds, as the SR latch does.

## Plusargs

Every plusarg is required except those marked optional, and a missing one stops the run. Voltages are in V.

| Plusarg | Meaning |
|---|---|
| `vcm_in` | input common mode of each pin (0.6) |
| `ktc_uv` | sampled kT/C noise, rms, differential, referred to the input |
| `delay0_ps`, `delay1_ps`, `delay2_ps` | sampling delay of one side after the falling edge, in ps, ps/V and ps/V^2 of the pin voltage about `vcm_in` |
| `tau0_ps`, `tau1_ps`, `tau2_ps` | tracking time constant of one side, same polynomial |
| `units_p`, `units_n` | unit counts of C7 to C0 and the dummy, as `128,64,32,16,8,4,2,1,1` |
| `cu_ff`, `cu_sigma`, `cp_ff` | unit capacitance, its relative sigma per unit, parasitic capacitance of each top plate |
| `dac_seed` | seed of the unit draws |
| `vrefp`, `vcm`, `vrefn` | the buffers' DC levels |
| `cd_p_pf`, `cd_m_pf`, `cd_n_pf` | decaps of vrefp, vcm and vrefn |
| `gm_p_ms`, `gm_m_ms`, `gm_n_ms` | transconductances of the three buffers |
| `offset_uv` | comparator offset at code 64 with trimh low, at the top plates, signed (positive reads high at zero input) |
| `trim_step_uv` | offset change per code |
| `trimh_uv` | offset added by trimh, a positive magnitude of about half a step |
| `noise_uv` | comparator input noise, rms, at the top plates |
| `comp_seed`, `ktc_seed` | seeds of the comparator and kT/C draws |
| `freq_hz`, `amp_v`, `phase_rad` | the sine, with `amp_v` the differential peak (0.535 V is -1 dBFS) |
| `conversions` | codes to write after `trim_done` |
| `codes_file` | path of the codes file |
| `trim_ovr`, `trim_in` | optional, 0 and 64 by default |
| `noiseless` | optional, 0 by default; 1 zeroes kT/C, comparator noise and the mismatch draws |

The clock runs at 128 MHz with its edges a quarter period off the microsecond grid, and `rst_n` is released at 2 us.

## Results

| Line | Meaning |
|---|---|
| `trim_code = N` | code kept by the search (or `trim_in`) |
| `trim_cycles = X` | clock periods from the release of `rst_n` to `trim_done` |
| `trim_residual_uv = X` | comparator offset left at the kept code with trimh low, signed |
| `conversions_written = N` | lines in the codes file |

The codes file has one line a conversion, `INDEX SAMPLE_TIME_S VDIFF_V CODE`. The time is the falling edge that ends tracking, and VDIFF is the ideal differential input at that edge, before any delay or pole.

With `noiseless=1`, zero delays and taus, offset 0 and references far stiffer than the arrays (decaps of 1 uF), the model gives exactly `code = 512 + floor(vd / (1.2 V / 1024))`, clamped to 0 and 1023. With the typical figures of the architecture's noise budget (kT/C 106 uV, comparator 250 uV, sigma 0.41%, Cd 300/50/300 pF, gm 3/1/3 mS, tau 20 ps) a tone in bin 2037 of 4096 at -1 dBFS gives 58.4 dB, and 58.0 to 58.2 dB over four seeds with kT/C at 132 uV, gm at 70% and a level-dependent tau and delay.

## Controller bench

`tb/logic_tb.sv` runs the model with ideal blocks (no noise, no mismatch, zero delays, 1 uF decaps) and checks the controller against the ideal transfer above. `tclsh scripts/logic.tcl` compiles and runs it, in `$SIGNOFF_DIR` or `build/logic`, and exits non-zero when the compile or run fails or a result line is missing. It takes about 11 CPU-seconds.

| Test | Checks |
|---|---|
| Trim search | Ten offsets of both signs, within a step of both ends of the range, at steps of 500, 600 and 800 uV: `trim_done` within 53 clocks, the kept code leaves at most half a step plus 2%, trimh is high at every search decision and low after, and the kept code stays applied. |
| trim_ovr | With trim_in 23, 0 and 127: no search decision, `trim_done` within 12 clocks, the comparator applies trim_in (its offset is offset_uv - (trim_in - 64) step), and a new trim_in in mid-conversion is applied on the next falling edge. |
| Ramp | A ramp from -530 to +530 LSB at half an LSB a conversion, a quarter LSB off the code edges: every code equals the ideal code and every code from 0 to 1023 appears. |
| Over-range | Inputs of +0.601, +0.65, +1.0, -0.6, -0.65 and -1.0 V give 1023 or 0, three conversions each. |
| Reset | Resets at decisions 1, 3, 9 and 10, released at several points of the clock period, with and without trim_ovr: the outputs take their reset values, `trim_done` comes back in time, and the first code after it is the ideal one. |

It prints `failures = N` and `unknown_outputs = N`. The second counts the controller outputs that are ever X or Z on a clock edge from 1 ns after `rst_n` first falls to the end of the run, and just after each reset.
