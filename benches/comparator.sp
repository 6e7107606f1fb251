guelder-sar comparator: top-plate kick, the input needed after a decision of each sign, decision and move times

.param tper=7.8125n
.param step_cap=40p rel_tol=1e-3 tr_tol=7
.csparam tper={tper}
.csparam vddv={vdd}
.csparam half={vdd/2}
.csparam step_cap={step_cap}
.csparam rel_tol={rel_tol}
.csparam tr_tol={tr_tol}

* supplies
vsupply vdd 0 {vdd}
vdsupply dvdd 0 {dvdd}
vss vss 0 0

* clock, rising edges at 1 ns + k tper
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {tper/2-100p} {tper})
rclk clk_src clk 50
ven en_src 0 {dvdd}
ren en_src comp_en 500

* The top plates float from falling edge 2 to 4 and from 5 to 7. Edges 3 and 6
* take the previous decision (high, then low), edges 4 and 7 the trial input.
vshort short_src 0 pwl(0 {dvdd} {1n+2.5*tper+0.1n} {dvdd} {1n+2.5*tper+0.2n} 0
+ {1n+4.5*tper+0.1n} 0 {1n+4.5*tper+0.2n} {dvdd} {1n+5.5*tper+0.1n} {dvdd} {1n+5.5*tper+0.2n} 0)
rshort short_src top_short 500

* vcm as the buffer delivers it
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 10

* DAC bottom plates, moved 0.5 ns after the falling edges as the switches do
vbotp botp_src 0 pwl(0 0.6)
vbotn botn_src 0 pwl(0 0.6)
rbotp botp_src botp 50
rbotn botn_src botn 50

* DAC: 256 kit units a side, with the estimated wire load
xdacp topp botp sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=256
xdacn topn botn sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=256
cwirep topp vss 40f
cwiren topn vss 40f
xresetp vdd vss top_short topp vcm top_reset
xresetn vdd vss top_short topn vcm top_reset

* code 64 with trimh low, as in a conversion
vcode_hi code_hi 0 {dvdd}
rtrim_6 code_hi trim_6 500
rtrim_5 vss trim_5 500
rtrim_4 vss trim_4 500
rtrim_3 vss trim_3 500
rtrim_2 vss trim_2 500
rtrim_1 vss trim_1 500
rtrim_0 vss trim_0 500
rtrimh vss trimh 500

.include cells/sar_comp.spice
xcmp vdd vss clk comp_en topp topn trim_6 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 trimh comp sar_comp

* load: the routed comp net of the controller, its cell inputs on transistors
.include $ROOT/benches/routed_comp.spice
xroute comp vss dvdd routed_comp

.options method=gear klu
.tran 10p {1n+7.5*tper} 0 {step_cap}

.control
option reltol=$&rel_tol trtol=$&tr_tol
save v(topp) v(topn) v(comp) v(clk)
let edge = vector(8)
let k = 0
while k < 8
  let edge[k] = 1e-9 + k*tper
  let k = k + 1
end
let t_read_high = edge[4] + tper/2 - 50e-12
let t_read_low = edge[7] + tper/2 - 50e-12

* previous decisions at 10 mV on the top plates, about 11 mV on the bottom plates
let previous = 11e-3
let move_high = edge[2] + tper/2 + 0.5e-9
let move_trial_high = edge[3] + tper/2 + 0.5e-9
let move_back = edge[4] + tper/2 + 0.5e-9
let move_low = edge[5] + tper/2 + 0.5e-9
let move_trial_low = edge[6] + tper/2 + 0.5e-9

* Both trip points by bisection of the trial input on the bottom plates, one
* run a step for both, over +/-4 mV to 2 uV
let low_high = -4e-3
let high_high = 4e-3
let low_low = -4e-3
let high_low = 4e-3
let kick = 0
let gain = 0
let step = 0
while step < 12
  let trial_high = (low_high + high_high)/2
  let trial_low = (low_low + high_low)/2
  let p1 = 0.6 + previous/2
  let p2 = 0.6 + trial_high/2
  let p3 = 0.6 - previous/2
  let p4 = 0.6 + trial_low/2
  let n1 = 0.6 - previous/2
  let n2 = 0.6 - trial_high/2
  let n3 = 0.6 + previous/2
  let n4 = 0.6 - trial_low/2
  let d1 = move_high + 100e-12
  let d2 = move_trial_high + 100e-12
  let d3 = move_back + 100e-12
  let d4 = move_low + 100e-12
  let d5 = move_trial_low + 100e-12
  alter @vbotp[pwl] = [ 0 0.6 $&move_high 0.6 $&d1 $&p1 $&move_trial_high $&p1 $&d2 $&p2 $&move_back $&p2 $&d3 0.6 $&move_low 0.6 $&d4 $&p3 $&move_trial_low $&p3 $&d5 $&p4 ]
  alter @vbotn[pwl] = [ 0 0.6 $&move_high 0.6 $&d1 $&n1 $&move_trial_high $&n1 $&d2 $&n2 $&move_back $&n2 $&d3 0.6 $&move_low 0.6 $&d4 $&n3 $&move_trial_low $&n3 $&d5 $&n4 ]
  run

  meas tran decision_high find v(comp) at=$&t_read_high
  meas tran decision_low find v(comp) at=$&t_read_low
  if decision_high > half
    let high_high = trial_high
  else
    let low_high = trial_high
  end
  if decision_low > half
    let high_low = trial_low
  else
    let low_low = trial_low
  end

  * top-plate gain of the bottom-plate step, from the previous input
  let t_before = move_high - 0.2e-9
  let t_after = edge[3] - 50e-12
  let diff = v(topp) - v(topn)
  meas tran diff_before find diff at=$&t_before
  meas tran diff_after find diff at=$&t_after
  let gain = (diff_after - diff_before)/previous

  * common-mode kick over each evaluation with floating plates
  let common = (v(topp) + v(topn))/2
  foreach e 3 4 6 7
    let t_edge = edge[$e]
    let t_ref = t_edge - 50e-12
    let t_end = t_edge + tper/2
    meas tran cm_ref find common at=$&t_ref
    meas tran cm_max max common from=$&t_edge to=$&t_end
    meas tran cm_min min common from=$&t_edge to=$&t_end
    if abs(cm_max - cm_ref) > kick
      let kick = abs(cm_max - cm_ref)
    end
    if abs(cm_min - cm_ref) > kick
      let kick = abs(cm_min - cm_ref)
    end
  end
  destroy all
  let step = step + 1
end

let trip_high = gain*(low_high + high_high)/2
let trip_low = gain*(low_low + high_low)/2

* Decision time for 0.3 mV on the top plates against the last decision: low
* after the high one at edge 4, high after the low one at edge 7, so comp
* moves both times. move_small_ns: the same for 10 uV beyond each trip point,
* the latest that comp moves for any input the ADC must resolve. Both are
* timed from the clock's midpoint at the pin, the clock point of the SDC.
let t_from_fall = edge[4] - 0.3e-9
let t_from_rise = edge[7] - 0.3e-9
let decision_fall_ns = 0
let decision_rise_ns = 0
let move_small_fall_ns = 0
let move_small_rise_ns = 0
foreach case 0 1
  if $case = 0
    let top_high = -0.3e-3
    let top_low = 0.3e-3
  else
    let top_high = trip_high - 10e-6
    let top_low = trip_low + 10e-6
  end
  let p2 = 0.6 + top_high/gain/2
  let p4 = 0.6 + top_low/gain/2
  let n2 = 0.6 - top_high/gain/2
  let n4 = 0.6 - top_low/gain/2
  alter @vbotp[pwl] = [ 0 0.6 $&move_high 0.6 $&d1 $&p1 $&move_trial_high $&p1 $&d2 $&p2 $&move_back $&p2 $&d3 0.6 $&move_low 0.6 $&d4 $&p3 $&move_trial_low $&p3 $&d5 $&p4 ]
  alter @vbotn[pwl] = [ 0 0.6 $&move_high 0.6 $&d1 $&n1 $&move_trial_high $&n1 $&d2 $&n2 $&move_back $&n2 $&d3 0.6 $&move_low 0.6 $&d4 $&n3 $&move_trial_low $&n3 $&d5 $&n4 ]
  run
  meas tran clock_fall when v(clk)=$&half rise=1 from=$&t_from_fall
  meas tran comp_fall when v(comp)=$&half fall=1 from=$&t_from_fall
  meas tran clock_rise when v(clk)=$&half rise=1 from=$&t_from_rise
  meas tran comp_rise when v(comp)=$&half rise=1 from=$&t_from_rise
  if $case = 0
    let decision_fall_ns = 1e9*(comp_fall - clock_fall)
    let decision_rise_ns = 1e9*(comp_rise - clock_rise)
  else
    let move_small_fall_ns = 1e9*(comp_fall - clock_fall)
    let move_small_rise_ns = 1e9*(comp_rise - clock_rise)
  end
  destroy all
end
let decision_ns = decision_fall_ns
if decision_rise_ns > decision_ns
  let decision_ns = decision_rise_ns
end
let move_small_ns = move_small_fall_ns
if move_small_rise_ns > move_small_ns
  let move_small_ns = move_small_rise_ns
end

let input_after_high_uv = 1e6*abs(trip_high)
let input_after_low_uv = 1e6*abs(trip_low)
let hysteresis_uv = 1e6*abs(trip_high - trip_low)
let min_input_uv = input_after_high_uv
if input_after_low_uv > min_input_uv
  let min_input_uv = input_after_low_uv
end
let cm_kick_mv = 1e3*kick
let top_gain = gain
echo "trip points on the top plates after a high and a low decision: $&trip_high $&trip_low V"
print top_gain
print cm_kick_mv
print input_after_high_uv
print input_after_low_uv
print hysteresis_uv
print min_input_uv
print decision_fall_ns
print decision_rise_ns
print decision_ns
print move_small_fall_ns
print move_small_rise_ns
print move_small_ns
.endc
.end
