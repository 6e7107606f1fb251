guelder-sar reference ripple: a fixed SAR sequence, against references held at their settled values

.param tper=7.8125n
.include $ROOT/build/benches/ripple_stimulus.spice
.csparam tper={tper}
.csparam first_clock={first_clock}
.csparam conversions={conversions}
.csparam pair_first={pair_first}
.csparam zero={zero}
.csparam worst={worst}
.csparam half={vdd/2}

* The long-settled run moves the clock and the controls that follow it later
* by this much, so the DAC lines switch that much earlier against every decision.
.param settle_shift=2n
.csparam settle_shift={settle_shift}

* simulator settings; make converge reruns the deck with these tightened.
* ngspice lowers trtol to 1 by itself when a deck holds XSPICE devices.
.param step_cap=1n rel_tol=1e-3 tr_tol=1
.csparam rel_tol={rel_tol}
.csparam tr_tol={tr_tol}
.csparam step_cap={step_cap}

* supplies, clock, references at high impedance
vsupply vdd 0 {vdd}
vss vss 0 0
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {tper/2-100p} {tper})
rclk clk_src clk 50
vref900 ref900_src 0 0.9
vref600 ref600_src 0 0.6
vref300 ref300_src 0 0.3
rref900 ref900_src ref900 100k
rref600 ref600_src ref600 100k
rref300 ref300_src ref300 100k
rinp inp_src vinp 100
rinn inn_src vinn 100

.include cells/refbuf.spice
.include cells/cdac.spice
.include cells/sar_comp.spice

xref vdd vss ref900 ref600 ref300 vrefp_buf vcm_buf vrefn_buf refbuf

* The second and third runs swap the buffers for sources held at the
* references' settled values, so that what the buffers carry from one
* conversion into the next counts in the first run's error.
rbuf_p vrefp_buf vrefp 1m
rbuf_c vcm_buf vcm 1m
rbuf_n vrefn_buf vrefn 1m
rhold_p hold_p vrefp 1g
rhold_c hold_c vcm 1g
rhold_n hold_n vrefn 1g
vhold_p hold_p 0 pwl(0 0.9 1u 0.9)
vhold_c hold_c 0 pwl(0 0.6 1u 0.6)
vhold_n hold_n 0 pwl(0 0.3 1u 0.3)

xdac vdd vss vinp vinn vcm vrefp vrefn sample top_short dacp_hi_8 dacp_hi_7 dacp_hi_6 dacp_hi_5
+ dacp_hi_4 dacp_hi_3 dacp_hi_2 dacp_hi_1 dacp_hi_0 dacp_lo_8 dacp_lo_7 dacp_lo_6 dacp_lo_5
+ dacp_lo_4 dacp_lo_3 dacp_lo_2 dacp_lo_1 dacp_lo_0 dacn_hi_7 dacn_hi_6 dacn_hi_5 dacn_hi_4
+ dacn_hi_3 dacn_hi_2 dacn_hi_1 dacn_hi_0 dacn_lo_7 dacn_lo_6 dacn_lo_5 dacn_lo_4 dacn_lo_3
+ dacn_lo_2 dacn_lo_1 dacn_lo_0 topp topn cdac

* comparator as the DAC's load, at its balanced trim code
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
xcmp vdd vss clk comp_en topn topp trim_high trim_low trim_low trim_low trim_low trim_low trim_low trim_low
+ comp sar_comp
* comp as routed, from the controller's flow
.include $ROOT/benches/routed_comp.spice
xcomp_load comp vss vdd routed_comp

* the SAR sequence from bench sources, through the controller's output drive
asequence [d_sample d_top_short d_comp_en d_dacp_hi_8 d_dacp_hi_7 d_dacp_hi_6 d_dacp_hi_5
+ d_dacp_hi_4 d_dacp_hi_3 d_dacp_hi_2 d_dacp_hi_1 d_dacp_hi_0 d_dacp_lo_8 d_dacp_lo_7 d_dacp_lo_6
+ d_dacp_lo_5 d_dacp_lo_4 d_dacp_lo_3 d_dacp_lo_2 d_dacp_lo_1 d_dacp_lo_0 d_dacn_hi_7 d_dacn_hi_6
+ d_dacn_hi_5 d_dacn_hi_4 d_dacn_hi_3 d_dacn_hi_2 d_dacn_hi_1 d_dacn_hi_0 d_dacn_lo_7 d_dacn_lo_6
+ d_dacn_lo_5 d_dacn_lo_4 d_dacn_lo_3 d_dacn_lo_2 d_dacn_lo_1 d_dacn_lo_0] sequence
.model sequence d_source(input_file="$ROOT/build/benches/ripple_sequence.txt")
aout [d_sample d_top_short d_comp_en d_dacp_hi_8 d_dacp_hi_7 d_dacp_hi_6 d_dacp_hi_5 d_dacp_hi_4
+ d_dacp_hi_3 d_dacp_hi_2 d_dacp_hi_1 d_dacp_hi_0 d_dacp_lo_8 d_dacp_lo_7 d_dacp_lo_6 d_dacp_lo_5
+ d_dacp_lo_4 d_dacp_lo_3 d_dacp_lo_2 d_dacp_lo_1 d_dacp_lo_0 d_dacn_hi_7 d_dacn_hi_6 d_dacn_hi_5
+ d_dacn_hi_4 d_dacn_hi_3 d_dacn_hi_2 d_dacn_hi_1 d_dacn_hi_0 d_dacn_lo_7 d_dacn_lo_6 d_dacn_lo_5
+ d_dacn_lo_4 d_dacn_lo_3 d_dacn_lo_2 d_dacn_lo_1 d_dacn_lo_0] [q_sample q_top_short q_comp_en
+ q_dacp_hi_8 q_dacp_hi_7 q_dacp_hi_6 q_dacp_hi_5 q_dacp_hi_4 q_dacp_hi_3 q_dacp_hi_2 q_dacp_hi_1
+ q_dacp_hi_0 q_dacp_lo_8 q_dacp_lo_7 q_dacp_lo_6 q_dacp_lo_5 q_dacp_lo_4 q_dacp_lo_3 q_dacp_lo_2
+ q_dacp_lo_1 q_dacp_lo_0 q_dacn_hi_7 q_dacn_hi_6 q_dacn_hi_5 q_dacn_hi_4 q_dacn_hi_3 q_dacn_hi_2
+ q_dacn_hi_1 q_dacn_hi_0 q_dacn_lo_7 q_dacn_lo_6 q_dacn_lo_5 q_dacn_lo_4 q_dacn_lo_3 q_dacn_lo_2
+ q_dacn_lo_1 q_dacn_lo_0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)
rdrv_sample q_sample sample 500
rdrv_top_short q_top_short top_short 500
rdrv_comp_en q_comp_en comp_en 500
rdrv_dacp_hi_8 q_dacp_hi_8 dacp_hi_8 500
rdrv_dacp_hi_7 q_dacp_hi_7 dacp_hi_7 500
rdrv_dacp_hi_6 q_dacp_hi_6 dacp_hi_6 500
rdrv_dacp_hi_5 q_dacp_hi_5 dacp_hi_5 500
rdrv_dacp_hi_4 q_dacp_hi_4 dacp_hi_4 500
rdrv_dacp_hi_3 q_dacp_hi_3 dacp_hi_3 500
rdrv_dacp_hi_2 q_dacp_hi_2 dacp_hi_2 500
rdrv_dacp_hi_1 q_dacp_hi_1 dacp_hi_1 500
rdrv_dacp_hi_0 q_dacp_hi_0 dacp_hi_0 500
rdrv_dacp_lo_8 q_dacp_lo_8 dacp_lo_8 500
rdrv_dacp_lo_7 q_dacp_lo_7 dacp_lo_7 500
rdrv_dacp_lo_6 q_dacp_lo_6 dacp_lo_6 500
rdrv_dacp_lo_5 q_dacp_lo_5 dacp_lo_5 500
rdrv_dacp_lo_4 q_dacp_lo_4 dacp_lo_4 500
rdrv_dacp_lo_3 q_dacp_lo_3 dacp_lo_3 500
rdrv_dacp_lo_2 q_dacp_lo_2 dacp_lo_2 500
rdrv_dacp_lo_1 q_dacp_lo_1 dacp_lo_1 500
rdrv_dacp_lo_0 q_dacp_lo_0 dacp_lo_0 500
rdrv_dacn_hi_7 q_dacn_hi_7 dacn_hi_7 500
rdrv_dacn_hi_6 q_dacn_hi_6 dacn_hi_6 500
rdrv_dacn_hi_5 q_dacn_hi_5 dacn_hi_5 500
rdrv_dacn_hi_4 q_dacn_hi_4 dacn_hi_4 500
rdrv_dacn_hi_3 q_dacn_hi_3 dacn_hi_3 500
rdrv_dacn_hi_2 q_dacn_hi_2 dacn_hi_2 500
rdrv_dacn_hi_1 q_dacn_hi_1 dacn_hi_1 500
rdrv_dacn_hi_0 q_dacn_hi_0 dacn_hi_0 500
rdrv_dacn_lo_7 q_dacn_lo_7 dacn_lo_7 500
rdrv_dacn_lo_6 q_dacn_lo_6 dacn_lo_6 500
rdrv_dacn_lo_5 q_dacn_lo_5 dacn_lo_5 500
rdrv_dacn_lo_4 q_dacn_lo_4 dacn_lo_4 500
rdrv_dacn_lo_3 q_dacn_lo_3 dacn_lo_3 500
rdrv_dacn_lo_2 q_dacn_lo_2 dacn_lo_2 500
rdrv_dacn_lo_1 q_dacn_lo_1 dacn_lo_1 500
rdrv_dacn_lo_0 q_dacn_lo_0 dacn_lo_0 500

* The third run takes sample, top_short and comp_en from these copies, as
* late as its clock, so that only the DAC lines move earlier against it.
* With the lines on time comp_en would rise while the late clock is high,
* and the comparator would fire once at the sampling instant.
adelay_sample d_sample d_sample_late shift_by_clock
adelay_top_short d_top_short d_top_short_late shift_by_clock
adelay_comp_en d_comp_en d_comp_en_late shift_by_clock
.model shift_by_clock d_buffer(rise_delay={settle_shift} fall_delay={settle_shift})
alate [d_sample_late d_top_short_late d_comp_en_late] [q_sample_late q_top_short_late q_comp_en_late]
+ to_analog
rlate_sample q_sample_late sample 1g
rlate_top_short q_top_short_late top_short 1g
rlate_comp_en q_comp_en_late comp_en 1g

* Trapezoidal integration. At tt top_error_lsb read 0.021 LSB with gear at
* this 1 ns cap, 0.005 with trap, and 0.003 with trap at half the cap and
* tighter tolerances, the ripple figures within 1% in all three: gear's
* damping error does not cancel in the difference of two runs.
.options method=trap klu
.save v(topp) v(topn) v(vrefp) v(vcm) v(vrefn)
* a step limit of its own, since ngspice caps every step at the print step otherwise
.tran 20p {(first_clock + 16*conversions + 1)*tper} 0 {step_cap}

.control
option reltol=$&rel_tol trtol=$&tr_tol
run
let top_wave = v(topn) - v(topp)

* The settled references: their values at the first conversion's sampling
* instant, before any DAC line has moved. The second run holds them there.
let t_settled = 1.05e-9 + (first_clock + 5.5)*tper + 0.3e-9
meas tran settled_p find v(vrefp) at=$&t_settled
meas tran settled_c find v(vcm) at=$&t_settled
meas tran settled_n find v(vrefn) at=$&t_settled

* How far vrefp - vrefn has moved at each sampling instant, and between the
* last two conversions of the warm-up's code before the measured pair
let j = 0
while j < conversions
  let t = 1.05e-9 + (first_clock + 16*j + 5.5)*tper + 0.3e-9
  meas tran value_p find v(vrefp) at=$&t
  meas tran value_n find v(vrefn) at=$&t
  let drift_uv = ((value_p - value_n) - (settled_p - settled_n))*1e6
  echo "reference_drift $&j $&drift_uv"
  if j eq pair_first - 2
    let earlier_uv = drift_uv
  end
  if j eq pair_first
    let warmup_move_uv = abs(drift_uv - earlier_uv)
  end
  let j = j + 1
end
print warmup_move_uv

* top-plate difference at the decisions of the measured conversions: the
* mid-scale pair after the warm-up, code 160 after code 0, code 0 after
* 1000000000, and the first four conversions, the mid-scale pair from the
* start of conversion. The third run compares the first three alone.
let measured = 8
let pairs = vector(measured)
let pairs[0] = pair_first
let pairs[1] = pair_first + 1
let pairs[2] = worst
let pairs[3] = zero
let pairs[4] = 0
let pairs[5] = 1
let pairs[6] = 2
let pairs[7] = 3
let first = vector(10*measured)
let m = 0
while m < measured
  let start = first_clock + 16*pairs[m]
  let i = 1
  while i <= 10
    let t = 1.05e-9 + (start + 5 + i)*tper
    meas tran value find top_wave at=$&t
    let first[10*m + i - 1] = value
    let i = i + 1
  end
  let m = m + 1
end


* second run, references held at their settled values
alter rbuf_p = 1g
alter rbuf_c = 1g
alter rbuf_n = 1g
alter rhold_p = 1m
alter rhold_c = 1m
alter rhold_n = 1m
let t_hold = (first_clock + 16*conversions + 2)*tper
alter @vhold_p[pwl] = [ 0 $&settled_p $&t_hold $&settled_p ]
alter @vhold_c[pwl] = [ 0 $&settled_c $&t_hold $&settled_c ]
alter @vhold_n[pwl] = [ 0 $&settled_n $&t_hold $&settled_n ]
let t_end = (first_clock + 16*conversions + 1)*tper
tran 20p $&t_end 0 $&step_cap
let top_wave = v(topn) - v(topp)

* the first run's vectors stay in its plot, tran1
let m = 0
let ripple_uv = 0
let ripple_worst_uv = 0
let ripple_zero_uv = 0
let ripple_start_uv = 0
while m < tran1.measured
  let start = tran1.first_clock + 16*tran1.pairs[m]
  let i = 1
  while i <= 10
    let t = 1.05e-9 + (start + 5 + i)*tran1.tper
    meas tran value find top_wave at=$&t
    let signed_uv = (tran1.first[10*m + i - 1] - value)*1e6
    let error_uv = abs(signed_uv)
    echo "decision_error $&m $&i $&signed_uv"
    if m < 2
      if error_uv > ripple_uv
        let ripple_uv = error_uv
      end
    end
    if m eq 2
      if error_uv > ripple_worst_uv
        let ripple_worst_uv = error_uv
      end
    end
    if m eq 3
      if error_uv > ripple_zero_uv
        let ripple_zero_uv = error_uv
      end
    end
    if m > 3
      if error_uv > ripple_start_uv
        let ripple_start_uv = error_uv
      end
    end
    let i = i + 1
  end
  let m = m + 1
end
print ripple_uv
print ripple_worst_uv
print ripple_zero_uv
print ripple_start_uv

let t_end = (tran1.first_clock + 16*tran1.conversions + 1)*tran1.tper

* top plates at each decision, references held
let held_top = vector(30)
let m = 0
while m < 3
  let start = tran1.first_clock + 16*tran1.pairs[m]
  let i = 1
  while i <= 10
    let t = 1.05e-9 + (start + 5 + i)*tran1.tper
    meas tran value find top_wave at=$&t
    let held_top[10*m + i - 1] = value
    let i = i + 1
  end
  let m = m + 1
end

* a top-plate LSB from C7's step in the pair's code 512, which is 256 LSB
let start = tran1.first_clock + 16*tran1.pairs[1]
let t_first = 1.05e-9 + (start + 6)*tran1.tper
let t_second = 1.05e-9 + (start + 7)*tran1.tper
meas tran v_first find top_wave at=$&t_first
meas tran v_second find top_wave at=$&t_second
let lsb_uv = abs(v_second - v_first)/256*1e6
print lsb_uv

* third run, references held, the clock and the controls that follow it later
* by settle_shift: the DAC has that much longer to settle before each
* decision, and the comparator still fires, resets and loads the top plates
* as in the second run
alter rdrv_sample = 1g
alter rdrv_top_short = 1g
alter rdrv_comp_en = 1g
alter rlate_sample = 500
alter rlate_top_short = 500
alter rlate_comp_en = 500
let clock_delay = 1e-9 + tran1.settle_shift
let clock_high = tran1.tper/2 - 100e-12
let clock_period = tran1.tper
let clock_high_level = tran1.half*2
alter @vclk[pulse] = [ 0 $&clock_high_level $&clock_delay 1e-10 1e-10 $&clock_high $&clock_period ]
let t_stop = t_end + tran1.settle_shift
let cap_third = tran1.step_cap
tran 20p $&t_stop 0 $&cap_third
let top_wave = v(topn) - v(topp)

let top_error_lsb = 0
let m = 0
while m < 3
  let start = tran1.first_clock + 16*tran1.pairs[m]
  let i = 1
  while i <= 10
    let t = 1.05e-9 + (start + 5 + i)*tran1.tper + tran1.settle_shift
    meas tran value find top_wave at=$&t
    let error_lsb = abs(tran2.held_top[10*m + i - 1] - value)*1e6/tran2.lsb_uv
    if error_lsb > top_error_lsb
      let top_error_lsb = error_lsb
    end
    let i = i + 1
  end
  let m = m + 1
end
print top_error_lsb
.endc
.end
