guelder-sar comparator: top-plate kick, trip points after a decision of each sign, decision and move times, freeze window

.param tper=7.8125n
.param step_cap=40p rel_tol=1e-3 tr_tol=7
.param tight_cap=10p tight_rel_tol=1e-4 tight_tr_tol=1
.csparam tper={tper}
.csparam vddv={vdd}
.csparam half={vdd/2}
.csparam step_cap={step_cap}
.csparam rel_tol={rel_tol}
.csparam tr_tol={tr_tol}
.csparam tight_cap={tight_cap}
.csparam tight_rel_tol={tight_rel_tol}
.csparam tight_tr_tol={tight_tr_tol}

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
.include benches/routed_comp.spice
xroute comp vss dvdd routed_comp

.options method=gear klu
.tran 10p {1n+7.5*tper} 0 {step_cap}

.control
option reltol=$&rel_tol trtol=$&tr_tol
save v(topp) v(topn) v(comp) v(clk) v(xcmp.xcomp.open) v(xcmp.xcomp.set) v(xcmp.xcomp.reset)
save v(xcmp.xcomp.q) v(xcmp.xcomp.qb)
let edge = vector(8)
let k = 0
while k < 8
  let edge[k] = 1e-9 + k*tper
  let k = k + 1
end
let t_read_high = edge[4] + tper/2 - 50e-12
let t_read_low = edge[7] + tper/2 - 50e-12
let rail_band = 0.1*vddv

* previous decisions at 10 mV on the top plates, about 11 mV on the bottom plates
let previous = 11e-3
let move_high = edge[2] + tper/2 + 0.5e-9
let move_trial_high = edge[3] + tper/2 + 0.5e-9
let move_back = edge[4] + tper/2 + 0.5e-9
let move_low = edge[5] + tper/2 + 0.5e-9
let move_trial_low = edge[6] + tper/2 + 0.5e-9
let d1 = move_high + 100e-12
let d2 = move_trial_high + 100e-12
let d3 = move_back + 100e-12
let d4 = move_low + 100e-12
let d5 = move_trial_low + 100e-12
let p1 = 0.6 + previous/2
let p3 = 0.6 - previous/2
let n1 = 0.6 - previous/2
let n3 = 0.6 + previous/2

* figures kept over the runs
let t_from_fall = edge[4] - 0.3e-9
let t_from_rise = edge[7] - 0.3e-9
let move_fast_ns = 0
let gate_ns = 0
let sr_delay_ns = 0
let sr_tau_ns = 0
let sr_k = 4
let freeze_ns = 0
let decision_fall_ns = 0
let decision_rise_ns = 0
let decision_ns = 0
let move_small_fall_ns = 0
let move_small_rise_ns = 0
let move_small_ns = 0
let trip_high = 0
let trip_low = 0

* Large input: the earliest move of comp, and the freeze window's parts.
* About 0.35 V on the top plates against the previous decision, so that
* comp falls at edge 4 and rises at edge 7.
let trial = 0.48
let p2 = 0.6 - trial/2
let p4 = 0.6 + trial/2
let n2 = 0.6 + trial/2
let n4 = 0.6 - trial/2
alter @vbotp[pwl] = [ 0 0.6 $&move_high 0.6 $&d1 $&p1 $&move_trial_high $&p1 $&d2 $&p2 $&move_back $&p2 $&d3 0.6 $&move_low 0.6 $&d4 $&p3 $&move_trial_low $&p3 $&d5 $&p4 ]
alter @vbotn[pwl] = [ 0 0.6 $&move_high 0.6 $&d1 $&n1 $&move_trial_high $&n1 $&d2 $&n2 $&move_back $&n2 $&d3 0.6 $&move_low 0.6 $&d4 $&n3 $&move_trial_low $&n3 $&d5 $&n4 ]
run
meas tran clock_fall when v(clk)=$&half rise=1 from=$&t_from_fall
meas tran clock_rise when v(clk)=$&half rise=1 from=$&t_from_rise
meas tran comp_fall when v(comp)=$&half fall=1 from=$&t_from_fall
meas tran comp_rise when v(comp)=$&half rise=1 from=$&t_from_rise
meas tran gate_fall when v(xcmp.xcomp.open)=$&half fall=1 from=$&t_from_fall
meas tran gate_rise when v(xcmp.xcomp.open)=$&half fall=1 from=$&t_from_rise
meas tran reset_up when v(xcmp.xcomp.reset)=$&half rise=1 from=$&t_from_fall
meas tran set_up when v(xcmp.xcomp.set)=$&half rise=1 from=$&t_from_rise
meas tran q_down when v(xcmp.xcomp.q)=$&half fall=1 from=$&t_from_fall
meas tran qb_up when v(xcmp.xcomp.qb)=$&half rise=1 from=$&t_from_fall
meas tran qb_down when v(xcmp.xcomp.qb)=$&half fall=1 from=$&t_from_rise
meas tran q_up when v(xcmp.xcomp.q)=$&half rise=1 from=$&t_from_rise
let near_low = rail_band
let near_high = vddv - rail_band
meas tran comp_low when v(comp)=$&near_low fall=1 from=$&t_from_fall
meas tran comp_high when v(comp)=$&near_high rise=1 from=$&t_from_rise
let move_fast_ns = 1e9*(comp_fall - clock_fall)
if 1e9*(comp_rise - clock_rise) < move_fast_ns
  let move_fast_ns = 1e9*(comp_rise - clock_rise)
end

* freeze_ns: the gate shut time, the SR latch's delay from set or reset to
* comp within a tenth of the supply of its new rail at its load, and k time
* constants of the SR latch for a set cut short at the gate. The time
* constant is taken as the slower delay from one latch output to the other,
* which is longer than the small-signal C/gm.
let gate_ns = 1e9*(gate_fall - clock_fall)
if 1e9*(gate_rise - clock_rise) > gate_ns
  let gate_ns = 1e9*(gate_rise - clock_rise)
end
let sr_delay_ns = 1e9*(comp_low - reset_up)
if 1e9*(comp_high - set_up) > sr_delay_ns
  let sr_delay_ns = 1e9*(comp_high - set_up)
end
let sr_tau_ns = 1e9*(qb_up - q_down)
if 1e9*(q_up - qb_down) > sr_tau_ns
  let sr_tau_ns = 1e9*(q_up - qb_down)
end
let freeze_ns = gate_ns + sr_delay_ns + sr_k*sr_tau_ns
destroy all

* After freeze_ns comp must stay within a tenth of the supply of a rail up
* to the capture, in every evaluation of every later run. A run that breaks
* this leaves the bench without figures.
let late_fail = 0

* Both trip points by bisection of the trial input on the bottom plates, one
* run a step for both, over +/-2 mV to 1 uV
let low_high = -2e-3
let high_high = 2e-3
let low_low = -2e-3
let high_low = 2e-3
let kick = 0
let gain = 0
let step = 0
while step < 12
  let trial_high = (low_high + high_high)/2
  let trial_low = (low_low + high_low)/2
  let p2 = 0.6 + trial_high/2
  let p4 = 0.6 + trial_low/2
  let n2 = 0.6 - trial_high/2
  let n4 = 0.6 - trial_low/2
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

  * freeze check
  foreach e 3 4 6 7
    let t_from = edge[$e] - 0.3e-9
    meas tran clock_edge when v(clk)=$&half rise=1 from=$&t_from
    let t_frozen = clock_edge + 1e-9*freeze_ns
    let t_capture = edge[$e] + tper/2 - 50e-12
    meas tran comp_max max v(comp) from=$&t_frozen to=$&t_capture
    meas tran comp_min min v(comp) from=$&t_frozen to=$&t_capture
    if (comp_max > rail_band) & (comp_min < vddv - rail_band)
      let late_fail = 1
      echo "comp leaves its rail after freeze_ns at edge $e of trip step $&step"
    end
  end
  destroy all
  let step = step + 1
end
let trip_high = gain*(low_high + high_high)/2
let trip_low = gain*(low_low + high_low)/2

* Decision time for 0.3 mV on the top plates against the last decision: low
* after the high one at edge 4, high after the low one at edge 7, so comp
* moves both times. move_small_ns: the same for 10 uV beyond each trip point.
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
  let fall_ns = 1e9*(comp_fall - clock_fall)
  let rise_ns = 1e9*(comp_rise - clock_rise)
  let slower_ns = fall_ns
  if rise_ns > slower_ns
    let slower_ns = rise_ns
  end
  if $case = 0
    let decision_fall_ns = fall_ns
    let decision_rise_ns = rise_ns
    let decision_ns = slower_ns
  else
    let move_small_fall_ns = fall_ns
    let move_small_rise_ns = rise_ns
    let move_small_ns = slower_ns
  end
  foreach e 4 7
    let t_from = edge[$e] - 0.3e-9
    meas tran clock_edge when v(clk)=$&half rise=1 from=$&t_from
    let t_frozen = clock_edge + 1e-9*freeze_ns
    let t_capture = edge[$e] + tper/2 - 50e-12
    meas tran comp_max max v(comp) from=$&t_frozen to=$&t_capture
    meas tran comp_min min v(comp) from=$&t_frozen to=$&t_capture
    if (comp_max > rail_band) & (comp_min < vddv - rail_band)
      let late_fail = 1
      echo "comp leaves its rail after freeze_ns at edge $e of timing run $case"
    end
  end
  destroy all
end

* Freeze boundary: both inputs bisected between 30 uV beyond the trip point,
* which moves comp, and 30 uV on the near side, which does not, with a
* smaller step cap and tighter tolerances. The bracket is wider than the
* 10 uV of move_small because the tighter tolerances move the trip point
* by up to 15 uV at ss_cold. A side is settled when two moves
* in a row differ by less than 5 ps, and the bisection stops when both are
* settled or after twelve steps.
option reltol=$&tight_rel_tol trtol=$&tight_tr_tol
let move_high_top = trip_high - 30e-6
let stay_high_top = trip_high + 30e-6
let move_low_top = trip_low + 30e-6
let stay_low_top = trip_low - 30e-6
let last_fall_ns = -1
let last_rise_ns = -1
let settled_fall = 0
let settled_rise = 0
let boundary_ns = 0
let boundary_steps = 0
while (boundary_steps < 12) & ((settled_fall = 0) | (settled_rise = 0))
  let top_high = (move_high_top + stay_high_top)/2
  let top_low = (move_low_top + stay_low_top)/2
  let p2 = 0.6 + top_high/gain/2
  let p4 = 0.6 + top_low/gain/2
  let n2 = 0.6 - top_high/gain/2
  let n4 = 0.6 - top_low/gain/2
  alter @vbotp[pwl] = [ 0 0.6 $&move_high 0.6 $&d1 $&p1 $&move_trial_high $&p1 $&d2 $&p2 $&move_back $&p2 $&d3 0.6 $&move_low 0.6 $&d4 $&p3 $&move_trial_low $&p3 $&d5 $&p4 ]
  alter @vbotn[pwl] = [ 0 0.6 $&move_high 0.6 $&d1 $&n1 $&move_trial_high $&n1 $&d2 $&n2 $&move_back $&n2 $&d3 0.6 $&move_low 0.6 $&d4 $&n3 $&move_trial_low $&n3 $&d5 $&n4 ]
  tran 10p $&t_read_low 0 $&tight_cap
  meas tran decision_high find v(comp) at=$&t_read_high
  meas tran decision_low find v(comp) at=$&t_read_low
  meas tran clock_fall when v(clk)=$&half rise=1 from=$&t_from_fall
  meas tran clock_rise when v(clk)=$&half rise=1 from=$&t_from_rise
  if decision_high < half
    let move_high_top = top_high
    meas tran comp_fall when v(comp)=$&half fall=1 from=$&t_from_fall
    let step_ns = 1e9*(comp_fall - clock_fall)
    if abs(step_ns - last_fall_ns) < 5e-3
      let settled_fall = 1
    end
    let last_fall_ns = step_ns
    if step_ns > boundary_ns
      let boundary_ns = step_ns
    end
  else
    let stay_high_top = top_high
  end
  if decision_low > half
    let move_low_top = top_low
    meas tran comp_rise when v(comp)=$&half rise=1 from=$&t_from_rise
    let step_ns = 1e9*(comp_rise - clock_rise)
    if abs(step_ns - last_rise_ns) < 5e-3
      let settled_rise = 1
    end
    let last_rise_ns = step_ns
    if step_ns > boundary_ns
      let boundary_ns = step_ns
    end
  else
    let stay_low_top = top_low
  end
  foreach e 4 7
    let t_from = edge[$e] - 0.3e-9
    meas tran clock_edge when v(clk)=$&half rise=1 from=$&t_from
    let t_frozen = clock_edge + 1e-9*freeze_ns
    let t_capture = edge[$e] + tper/2 - 50e-12
    meas tran comp_max max v(comp) from=$&t_frozen to=$&t_capture
    meas tran comp_min min v(comp) from=$&t_frozen to=$&t_capture
    if (comp_max > rail_band) & (comp_min < vddv - rail_band)
      let late_fail = 1
      echo "comp leaves its rail after freeze_ns at edge $e of boundary step $&boundary_steps"
    end
  end
  echo "boundary step $&boundary_steps: top inputs $&top_high $&top_low V, moves at $&last_fall_ns $&last_rise_ns ns"
  destroy all
  let boundary_steps = boundary_steps + 1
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
let freeze_margin_ns = freeze_ns - move_small_ns
echo "trip points on the top plates after a high and a low decision: $&trip_high $&trip_low V"
echo "freeze boundary after $&boundary_steps steps: top inputs $&move_high_top and $&move_low_top V move comp"
if late_fail > 0
  echo "comp moved or left its rail after freeze_ns"
  quit 1
end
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
print move_fast_ns
print gate_ns
print sr_delay_ns
print sr_k
print sr_tau_ns
print freeze_ns
print freeze_margin_ns
print boundary_ns
.endc
.end
