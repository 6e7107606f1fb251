guelder-sar comparator trim: power-up search, then trip points at the kept code and at code 64

.param tper=7.8125n
.param trel=20n
* With trap, trtol 0.5 stops the run at its first step (timestep too small at
* 0.2 ps), so the tighter convergence run keeps trtol 1 (tight_tr_tol).
.param step_cap=50p rel_tol=1e-3 tr_tol=1 device_bypass=0 tight_tr_tol=1
.param diagnose=0
* The search ends near falling edge 53. The trip-point trials follow from edge
* 54 in the search's own timing: the top plates stay floating, and each trial
* is one bottom-plate move and one decision a clock.
.param tstart={1.05n + 54.5*tper} trials=21
.csparam tper={tper}
.csparam tstart={tstart}
.csparam trials={trials}
.csparam vddv={vdd}
.csparam half={dvdd/2}
.csparam diagnose={diagnose}
.csparam rel_tol={rel_tol}
.csparam tr_tol={tr_tol}
.csparam device_bypass={device_bypass}

* supplies
vsupply vdd 0 {vdd}
vss vss 0 0

* clock and reset
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {tper/2-100p} {tper})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
rrst rst_src rst_n 50
vlow low 0 0

* vcm as the buffer delivers it, and the DAC as its top-plate capacitance
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 10
vbotp botp_src 0 pulse(0.6 0.6 {tstart+0.45n} 100p 100p 1 2)
vbotn botn_src 0 pulse(0.6 0.6 {tstart+0.45n} 100p 100p 1 2)
rbotp botp_src botp 50
rbotn botn_src botn 50
xcapp topp botp sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1 m=1
xcapn topn botn sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1 m=1
* estimated wire load on each top plate
cwirep topp vss 40f
cwiren topn vss 40f

xresetp vdd vss top_short topp vcm top_reset
xresetn vdd vss top_short topn vcm top_reset

.include cells/sar_comp.spice
xcmp vdd vss clk comp_en topn topp trim_6 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 trimh comp sar_comp

* controller input on comp, as routed
.include $ROOT/benches/routed_comp.spice
xroute comp vss vdd routed_comp

* controller: Icarus through d_cosim, 50 ps bridge edges
aclk_in [clk rst_n low low low low low low low low]
+ [d_clk d_rst_n d_trim_ovr d_trim_in_6 d_trim_in_5 d_trim_in_4 d_trim_in_3 d_trim_in_2 d_trim_in_1 d_trim_in_0] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
* comp as the controller's registers take it, t_comp before the falling edge
.include $ROOT/benches/comp_capture.spice
acomp_in [comp] [d_comp] comp_capture
actrl
+ [d_clk d_rst_n d_comp d_trim_ovr d_trim_in_6 d_trim_in_5 d_trim_in_4 d_trim_in_3 d_trim_in_2 d_trim_in_1 d_trim_in_0]
+ [d_sample d_top_short d_comp_en d_trim_6 d_trim_5 d_trim_4 d_trim_3 d_trim_2 d_trim_1 d_trim_0
+ d_trimh d_dacp_hi_8 d_dacp_hi_7 d_dacp_hi_6 d_dacp_hi_5 d_dacp_hi_4 d_dacp_hi_3 d_dacp_hi_2
+ d_dacp_hi_1 d_dacp_hi_0 d_dacp_lo_8 d_dacp_lo_7 d_dacp_lo_6 d_dacp_lo_5 d_dacp_lo_4 d_dacp_lo_3
+ d_dacp_lo_2 d_dacp_lo_1 d_dacp_lo_0 d_dacn_hi_7 d_dacn_hi_6 d_dacn_hi_5 d_dacn_hi_4 d_dacn_hi_3
+ d_dacn_hi_2 d_dacn_hi_1 d_dacn_hi_0 d_dacn_lo_7 d_dacn_lo_6 d_dacn_lo_5 d_dacn_lo_4 d_dacn_lo_3
+ d_dacn_lo_2 d_dacn_lo_1 d_dacn_lo_0 d_dout_9 d_dout_8 d_dout_7 d_dout_6 d_dout_5 d_dout_4 d_dout_3
+ d_dout_2 d_dout_1 d_dout_0 d_dvalid d_trim_out_6 d_trim_out_5 d_trim_out_4 d_trim_out_3
+ d_trim_out_2 d_trim_out_1 d_trim_out_0 d_trim_done] null controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"]
aout [d_top_short d_comp_en d_trim_6 d_trim_5 d_trim_4 d_trim_3 d_trim_2 d_trim_1 d_trim_0 d_trimh
+ d_trim_out_6 d_trim_out_5 d_trim_out_4 d_trim_out_3 d_trim_out_2 d_trim_out_1 d_trim_out_0
+ d_trim_done] [q_top_short q_comp_en q_trim_6 q_trim_5 q_trim_4 q_trim_3 q_trim_2 q_trim_1
+ q_trim_0 q_trimh trim_out_6 trim_out_5 trim_out_4 trim_out_3 trim_out_2 trim_out_1 trim_out_0
+ trim_done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={dvdd} out_undef=0 t_rise=50p t_fall=50p)

* The search runs from the controller. d_cosim cannot run a second
* transient, so the trip-point trials follow in the same transient, paused
* between trials, and bench sources take over these nodes through the
* resistors below.
rctrl_top_short q_top_short top_short 500
rctrl_comp_en q_comp_en comp_en 500
rctrl_trim_6 q_trim_6 trim_6 500
rctrl_trim_5 q_trim_5 trim_5 500
rctrl_trim_4 q_trim_4 trim_4 500
rctrl_trim_3 q_trim_3 trim_3 500
rctrl_trim_2 q_trim_2 trim_2 500
rctrl_trim_1 q_trim_1 trim_1 500
rctrl_trim_0 q_trim_0 trim_0 500
rctrl_trimh q_trimh trimh 500
rbench_top_short b_top_short top_short 1g
rbench_comp_en b_comp_en comp_en 1g
rbench_trim_6 b_trim_6 trim_6 1g
rbench_trim_5 b_trim_5 trim_5 1g
rbench_trim_4 b_trim_4 trim_4 1g
rbench_trim_3 b_trim_3 trim_3 1g
rbench_trim_2 b_trim_2 trim_2 1g
rbench_trim_1 b_trim_1 trim_1 1g
rbench_trim_0 b_trim_0 trim_0 1g
rbench_trimh b_trimh trimh 1g
vb_top_short b_top_short 0 0
vb_comp_en b_comp_en 0 {dvdd}
vb_trim_6 b_trim_6 0 0
vb_trim_5 b_trim_5 0 0
vb_trim_4 b_trim_4 0 0
vb_trim_3 b_trim_3 0 0
vb_trim_2 b_trim_2 0 0
vb_trim_1 b_trim_1 0 0
vb_trim_0 b_trim_0 0 0
vb_trimh b_trimh 0 0

* Trapezoidal integration: against gear at the same 50 ps cap it kept the same
* codes in four mismatch samples, moved the trimmed offsets by at most 17 uV,
* and took a third less time (73 s against 108 s a run at tt).
.options method=trap klu
* A step cap of its own, since ngspice caps every step at the print step
* otherwise. At 1 ns the trip points came out up to 60 uV off, because steps
* landed past the latch's regeneration. With XSPICE devices ngspice runs at
* trtol 1 unless xtrtol says otherwise, so tr_tol goes to xtrtol.
.tran 20p {tstart + (trials + 36*diagnose)*tper} 0 {step_cap}

.control
option reltol=$&rel_tol xtrtol=$&tr_tol bypass=$&device_bypass
save v(rst_n) v(trim_done) v(comp) v(topp) v(topn)
save v(trim_out_6) v(trim_out_5) v(trim_out_4) v(trim_out_3) v(trim_out_2) v(trim_out_1) v(trim_out_0)
let t_pause = tstart - 1e-9
stop when time = $&t_pause
run
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(trim_done)=$&half rise=1
let trim_cycles = (t_done - t_release)/tper
print trim_cycles

* kept code, read from trim_out before the trials start
let kept = 0
meas tran bit_6 find v(trim_out_6) at=$&t_pause
let kept = kept + 64*(bit_6 gt half)
meas tran bit_5 find v(trim_out_5) at=$&t_pause
let kept = kept + 32*(bit_5 gt half)
meas tran bit_4 find v(trim_out_4) at=$&t_pause
let kept = kept + 16*(bit_4 gt half)
meas tran bit_3 find v(trim_out_3) at=$&t_pause
let kept = kept + 8*(bit_3 gt half)
meas tran bit_2 find v(trim_out_2) at=$&t_pause
let kept = kept + 4*(bit_2 gt half)
meas tran bit_1 find v(trim_out_1) at=$&t_pause
let kept = kept + 2*(bit_1 gt half)
meas tran bit_0 find v(trim_out_0) at=$&t_pause
let kept = kept + 1*(bit_0 gt half)
print kept

* the search clock by clock, for the datasheet: the code the comparator saw
* at each rising edge and its decision, read on the next falling edge
let clock = 0
let t_edge = 1.05e-9 + floor((t_release - 1.05e-9)/tper + 1)*tper
while t_edge < t_done
  let t_look = t_edge - 0.2e-9
  let t_catch = t_edge + 0.5*tper - 0.1e-9
  let code_now = 0
  meas tran bit_now find v(trim_out_6) at=$&t_look
  let code_now = code_now + 64*(bit_now gt half)
  meas tran bit_now find v(trim_out_5) at=$&t_look
  let code_now = code_now + 32*(bit_now gt half)
  meas tran bit_now find v(trim_out_4) at=$&t_look
  let code_now = code_now + 16*(bit_now gt half)
  meas tran bit_now find v(trim_out_3) at=$&t_look
  let code_now = code_now + 8*(bit_now gt half)
  meas tran bit_now find v(trim_out_2) at=$&t_look
  let code_now = code_now + 4*(bit_now gt half)
  meas tran bit_now find v(trim_out_1) at=$&t_look
  let code_now = code_now + 2*(bit_now gt half)
  meas tran bit_now find v(trim_out_0) at=$&t_look
  let code_now = code_now + (bit_now gt half)
  meas tran comp_now find v(comp) at=$&t_catch
  let decided = comp_now gt half
  echo "search_clock $&clock $&code_now $&decided"
  let clock = clock + 1
  let t_edge = t_edge + tper
end

* bench sources take over
alter rctrl_top_short = 1g
alter rbench_top_short = 50
alter rctrl_comp_en = 1g
alter rbench_comp_en = 50
alter rctrl_trim_6 = 1g
alter rbench_trim_6 = 50
alter rctrl_trim_5 = 1g
alter rbench_trim_5 = 50
alter rctrl_trim_4 = 1g
alter rbench_trim_4 = 50
alter rctrl_trim_3 = 1g
alter rbench_trim_3 = 50
alter rctrl_trim_2 = 1g
alter rbench_trim_2 = 50
alter rctrl_trim_1 = 1g
alter rbench_trim_1 = 50
alter rctrl_trim_0 = 1g
alter rbench_trim_0 = 50
alter rctrl_trimh = 1g
alter rbench_trimh = 50

* First trial: a 10 mV bottom-plate step gives the top-plate gain. The trip
* points are then bottom-plate inputs times that gain, so whatever the floating
* plates hold from the search counts as offset, as it does in a conversion.
let t_before = tstart + 0.3e-9
let t_move = tstart + 0.45e-9
let level_p = 0.6 - 0.005
let level_n = 0.6 + 0.005
alter @vbotp[pulse] = [ 0.6 $&level_p $&t_move 100p 100p 1 2 ]
alter @vbotn[pulse] = [ 0.6 $&level_n $&t_move 100p 100p 1 2 ]
let t_read = tstart + tper - 0.1e-9
stop when time = $&t_read
resume
let t_decide = tstart + 0.5*tper - 0.1e-9
let top_diff = v(topn) - v(topp)
meas tran diff_search find top_diff at=$&t_before
meas tran diff_step find top_diff at=$&t_decide
let top_gain = (diff_step - diff_search)/0.01
let last_p = level_p
let last_n = level_n
let trial = 1

* Bisection of the bottom-plate input, one trial a clock. Code offsets from
* the kept code with their trimh; code 64 last. With diagnose set, trimh high
* at the kept code and both neighbours are measured too.
let offsets = vector(6)
let halves = vector(6)
let offsets[0] = 0
let halves[0] = 0
let cases = 2
if diagnose > 0
  let offsets[1] = 0
  let halves[1] = 1
  let offsets[2] = -1
  let halves[2] = 0
  let offsets[3] = 1
  let halves[3] = 0
  let offsets[4] = 1
  let halves[4] = 1
  let cases = 6
end
let trips = vector(6)
let c = 0
while c < cases
  let code = kept + offsets[c]
  let trimh_level = vddv*halves[c]
  let search_low = -0.002
  let search_high = 0.002
  let steps = 9
  if c = cases - 1
    let code = 64
    let trimh_level = 0
    let search_low = -0.04
    let search_high = 0.04
    let steps = 11
  end
  alter vb_trimh dc = $&trimh_level
  let level = vddv*(floor(code/64) - 2*floor(code/128))
  alter vb_trim_6 dc = $&level
  let level = vddv*(floor(code/32) - 2*floor(code/64))
  alter vb_trim_5 dc = $&level
  let level = vddv*(floor(code/16) - 2*floor(code/32))
  alter vb_trim_4 dc = $&level
  let level = vddv*(floor(code/8) - 2*floor(code/16))
  alter vb_trim_3 dc = $&level
  let level = vddv*(floor(code/4) - 2*floor(code/8))
  alter vb_trim_2 dc = $&level
  let level = vddv*(floor(code/2) - 2*floor(code/4))
  alter vb_trim_1 dc = $&level
  let level = vddv*(floor(code/1) - 2*floor(code/2))
  alter vb_trim_0 dc = $&level
  let step = 0
  while step < steps
    let middle = (search_low + search_high)/2
    let level_p = 0.6 - middle/2
    let level_n = 0.6 + middle/2
    let t_move = tstart + trial*tper + 0.45e-9
    alter @vbotp[pulse] = [ $&last_p $&level_p $&t_move 100p 100p 1 2 ]
    alter @vbotn[pulse] = [ $&last_n $&level_n $&t_move 100p 100p 1 2 ]
    let last_p = level_p
    let last_n = level_n
    let t_read = tstart + (trial + 1)*tper - 0.1e-9
    stop when time = $&t_read
    resume
    meas tran decision find v(comp) at=$&t_read
    if decision > half
      let search_high = middle
    else
      let search_low = middle
    end
    let step = step + 1
    let trial = trial + 1
  end
  let trips[c] = top_gain*(search_low + search_high)/2
  if c < cases - 1
    let trip_code = code - 0.5*halves[c]
    let trip_now = trips[c]
    echo "trip point at code $&trip_code: $&trip_now V on the top plates"
  end
  let c = c + 1
end

if t_done > t_pause
  echo "trim search ran into the trip-point trials"
  quit 1
end
let offset_trimmed_uv = abs(trips[0])*1e6
let offset_untrimmed_mv = abs(trips[cases - 1])*1e3
print top_gain
print offset_trimmed_uv
print offset_untrimmed_mv
.endc
.end
