guelder-sar whole ADC against the model: eight conversions of a near-Nyquist sine

.param tper=7.8125n tconv={16*tper}
.param trel=10n
* sine on each pin about 0.6 V, amp_v the differential peak
.param freq=3978515.625 amp_v=0.5346 phase=1.0
* falling edge n sits at 1.05n + (n + 0.5) tper; with trim_ovr high, reset
* release at 10 ns makes falling edge 16 the first sampling edge, and each
* code is read a clock and a half after the conversion's last decision
.param tsample0={1.05n + 16.5*tper} tread0={1.05n + 28.5*tper}
.csparam tper={tper}
.csparam tconv={tconv}
.csparam tread0={tread0}
.csparam tsample0={tsample0}
.csparam half={dvdd/2}
.csparam sine_freq_hz={freq}
.csparam sine_amp_v={amp_v}
.csparam sine_phase_rad={phase}

* simulator settings as in the adc bench
.param step_cap=1n rel_tol=1e-3 tr_tol=1
.csparam rel_tol={rel_tol}
.csparam tr_tol={tr_tol}

* supplies, started by the operating point
vsupply vdd 0 {vdd}
vdsupply dvdd 0 {dvdd}
vss vss 0 0

* clock, reset and the trim override at code 64
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {tper/2-100p} {tper})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trel} 0 {trel+100p} {dvdd})
rrst rst_src rst_n 50
vhigh high_src 0 {dvdd}
vlow low_src 0 0
rovr high_src trim_ovr 50
rtrimin6 high_src trim_in_6 50
rtrimin5 low_src trim_in_5 50
rtrimin4 low_src trim_in_4 50
rtrimin3 low_src trim_in_3 50
rtrimin2 low_src trim_in_2 50
rtrimin1 low_src trim_in_1 50
rtrimin0 low_src trim_in_0 50

* references at high impedance
vref900 ref900_src 0 0.9
vref600 ref600_src 0 0.6
vref300 ref300_src 0 0.3
rref900 ref900_src ref900 100k
rref600 ref600_src ref600 100k
rref300 ref300_src ref300 100k

* inputs, 100 ohm a side
vinp inp_src 0 sin(0.6 {amp_v/2} {freq} 0 0 {phase*180/3.141592653589793})
vinn inn_src 0 sin(0.6 {-amp_v/2} {freq} 0 0 {phase*180/3.141592653589793})
rinp inp_src vinp 100
rinn inn_src vinn 100

.include cells/sar_analog.spice
.include cells/cdac.spice
.include cells/refbuf.spice
.include cells/sar_comp.spice
* for sky130_fd_sc_hd__buf_4 with junction areas
.include $ROOT/build/synth/sar_ctrl_gates.spice

xadc vdd vss vinp vinn ref900 ref600 ref300 clk sample top_short comp_en trim_6 trim_5 trim_4 trim_3
+ trim_2 trim_1 trim_0 trimh dacp_hi_8 dacp_hi_7 dacp_hi_6 dacp_hi_5 dacp_hi_4 dacp_hi_3 dacp_hi_2
+ dacp_hi_1 dacp_hi_0 dacp_lo_8 dacp_lo_7 dacp_lo_6 dacp_lo_5 dacp_lo_4 dacp_lo_3 dacp_lo_2
+ dacp_lo_1 dacp_lo_0 dacn_hi_7 dacn_hi_6 dacn_hi_5 dacn_hi_4 dacn_hi_3 dacn_hi_2 dacn_hi_1
+ dacn_hi_0 dacn_lo_7 dacn_lo_6 dacn_lo_5 dacn_lo_4 dacn_lo_3 dacn_lo_2 dacn_lo_1 dacn_lo_0 comp
+ sar_analog

* comp as routed: the controller's cell inputs on it and its wire, from the flow
.include $ROOT/benches/routed_comp.spice
xcomp_load comp vss dvdd routed_comp

* controller: Icarus through d_cosim, 50 ps bridge edges
* The model's delay is the clock-to-output of the negative-edge flop
* (sky130_fd_sc_hd__dfrtn_1 into a buf_4, 0.70 ns falling and 0.82 ns rising
* in the slow library at -40 C and 1.60 V). It is used at every corner, so
* the DAC never gets more time than the synthesised controller would give it.

aclk_in [clk rst_n trim_ovr trim_in_6 trim_in_5 trim_in_4 trim_in_3 trim_in_2 trim_in_1
+ trim_in_0] [d_clk d_rst_n d_trim_ovr d_trim_in_6 d_trim_in_5 d_trim_in_4 d_trim_in_3
+ d_trim_in_2 d_trim_in_1 d_trim_in_0] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
* comp as the controller's registers take it, t_comp before the falling edge
.include $ROOT/benches/comp_capture.spice
acomp_in [comp] [d_comp] comp_capture
actrl [d_clk d_rst_n d_comp d_trim_ovr d_trim_in_6 d_trim_in_5 d_trim_in_4 d_trim_in_3 d_trim_in_2
+ d_trim_in_1 d_trim_in_0] [d_sample d_top_short d_comp_en d_trim_6 d_trim_5 d_trim_4 d_trim_3
+ d_trim_2 d_trim_1 d_trim_0 d_trimh d_dacp_hi_8 d_dacp_hi_7 d_dacp_hi_6 d_dacp_hi_5 d_dacp_hi_4
+ d_dacp_hi_3 d_dacp_hi_2 d_dacp_hi_1 d_dacp_hi_0 d_dacp_lo_8 d_dacp_lo_7 d_dacp_lo_6 d_dacp_lo_5
+ d_dacp_lo_4 d_dacp_lo_3 d_dacp_lo_2 d_dacp_lo_1 d_dacp_lo_0 d_dacn_hi_7 d_dacn_hi_6 d_dacn_hi_5
+ d_dacn_hi_4 d_dacn_hi_3 d_dacn_hi_2 d_dacn_hi_1 d_dacn_hi_0 d_dacn_lo_7 d_dacn_lo_6 d_dacn_lo_5
+ d_dacn_lo_4 d_dacn_lo_3 d_dacn_lo_2 d_dacn_lo_1 d_dacn_lo_0 d_dout_9 d_dout_8 d_dout_7 d_dout_6
+ d_dout_5 d_dout_4 d_dout_3 d_dout_2 d_dout_1 d_dout_0 d_dvalid d_trim_out_6 d_trim_out_5
+ d_trim_out_4 d_trim_out_3 d_trim_out_2 d_trim_out_1 d_trim_out_0 d_trim_done] null controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"]
+ delay=0.8n
aout [d_sample d_top_short d_comp_en d_trim_6 d_trim_5 d_trim_4 d_trim_3 d_trim_2 d_trim_1 d_trim_0
+ d_trimh d_dacp_hi_8 d_dacp_hi_7 d_dacp_hi_6 d_dacp_hi_5 d_dacp_hi_4 d_dacp_hi_3 d_dacp_hi_2
+ d_dacp_hi_1 d_dacp_hi_0 d_dacp_lo_8 d_dacp_lo_7 d_dacp_lo_6 d_dacp_lo_5 d_dacp_lo_4 d_dacp_lo_3
+ d_dacp_lo_2 d_dacp_lo_1 d_dacp_lo_0 d_dacn_hi_7 d_dacn_hi_6 d_dacn_hi_5 d_dacn_hi_4 d_dacn_hi_3
+ d_dacn_hi_2 d_dacn_hi_1 d_dacn_hi_0 d_dacn_lo_7 d_dacn_lo_6 d_dacn_lo_5 d_dacn_lo_4 d_dacn_lo_3
+ d_dacn_lo_2 d_dacn_lo_1 d_dacn_lo_0 d_dout_9 d_dout_8 d_dout_7 d_dout_6 d_dout_5 d_dout_4 d_dout_3
+ d_dout_2 d_dout_1 d_dout_0 d_dvalid d_trim_out_6 d_trim_out_5 d_trim_out_4 d_trim_out_3
+ d_trim_out_2 d_trim_out_1 d_trim_out_0 d_trim_done] [q_sample q_top_short q_comp_en q_trim_6
+ q_trim_5 q_trim_4 q_trim_3 q_trim_2 q_trim_1 q_trim_0 q_trimh q_dacp_hi_8 q_dacp_hi_7 q_dacp_hi_6
+ q_dacp_hi_5 q_dacp_hi_4 q_dacp_hi_3 q_dacp_hi_2 q_dacp_hi_1 q_dacp_hi_0 q_dacp_lo_8 q_dacp_lo_7
+ q_dacp_lo_6 q_dacp_lo_5 q_dacp_lo_4 q_dacp_lo_3 q_dacp_lo_2 q_dacp_lo_1 q_dacp_lo_0 q_dacn_hi_7
+ q_dacn_hi_6 q_dacn_hi_5 q_dacn_hi_4 q_dacn_hi_3 q_dacn_hi_2 q_dacn_hi_1 q_dacn_hi_0 q_dacn_lo_7
+ q_dacn_lo_6 q_dacn_lo_5 q_dacn_lo_4 q_dacn_lo_3 q_dacn_lo_2 q_dacn_lo_1 q_dacn_lo_0 dout_9 dout_8
+ dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 dvalid trim_out_6 trim_out_5 trim_out_4
+ trim_out_3 trim_out_2 trim_out_1 trim_out_0 trim_done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={dvdd} out_undef=0 t_rise=50p t_fall=50p)
* routed wire of each analog output, from the controller's flow
.include $ROOT/benches/routed_loads.spice
* the controller's output buffers on transistors, as synthesised
xdrv_sample q_sample vss vss dvdd dvdd sample sky130_fd_sc_hd__buf_4
xdrv_top_short q_top_short vss vss dvdd dvdd top_short sky130_fd_sc_hd__buf_4
xdrv_comp_en q_comp_en vss vss dvdd dvdd comp_en sky130_fd_sc_hd__buf_4
xdrv_trim_6 q_trim_6 vss vss dvdd dvdd trim_6 sky130_fd_sc_hd__buf_4
xdrv_trim_5 q_trim_5 vss vss dvdd dvdd trim_5 sky130_fd_sc_hd__buf_4
xdrv_trim_4 q_trim_4 vss vss dvdd dvdd trim_4 sky130_fd_sc_hd__buf_4
xdrv_trim_3 q_trim_3 vss vss dvdd dvdd trim_3 sky130_fd_sc_hd__buf_4
xdrv_trim_2 q_trim_2 vss vss dvdd dvdd trim_2 sky130_fd_sc_hd__buf_4
xdrv_trim_1 q_trim_1 vss vss dvdd dvdd trim_1 sky130_fd_sc_hd__buf_4
xdrv_trim_0 q_trim_0 vss vss dvdd dvdd trim_0 sky130_fd_sc_hd__buf_4
xdrv_trimh q_trimh vss vss dvdd dvdd trimh sky130_fd_sc_hd__buf_4
xdrv_dacp_hi_8 q_dacp_hi_8 vss vss dvdd dvdd dacp_hi_8 sky130_fd_sc_hd__buf_4
xdrv_dacp_hi_7 q_dacp_hi_7 vss vss dvdd dvdd dacp_hi_7 sky130_fd_sc_hd__buf_4
xdrv_dacp_hi_6 q_dacp_hi_6 vss vss dvdd dvdd dacp_hi_6 sky130_fd_sc_hd__buf_4
xdrv_dacp_hi_5 q_dacp_hi_5 vss vss dvdd dvdd dacp_hi_5 sky130_fd_sc_hd__buf_4
xdrv_dacp_hi_4 q_dacp_hi_4 vss vss dvdd dvdd dacp_hi_4 sky130_fd_sc_hd__buf_4
xdrv_dacp_hi_3 q_dacp_hi_3 vss vss dvdd dvdd dacp_hi_3 sky130_fd_sc_hd__buf_4
xdrv_dacp_hi_2 q_dacp_hi_2 vss vss dvdd dvdd dacp_hi_2 sky130_fd_sc_hd__buf_4
xdrv_dacp_hi_1 q_dacp_hi_1 vss vss dvdd dvdd dacp_hi_1 sky130_fd_sc_hd__buf_4
xdrv_dacp_hi_0 q_dacp_hi_0 vss vss dvdd dvdd dacp_hi_0 sky130_fd_sc_hd__buf_4
xdrv_dacp_lo_8 q_dacp_lo_8 vss vss dvdd dvdd dacp_lo_8 sky130_fd_sc_hd__buf_4
xdrv_dacp_lo_7 q_dacp_lo_7 vss vss dvdd dvdd dacp_lo_7 sky130_fd_sc_hd__buf_4
xdrv_dacp_lo_6 q_dacp_lo_6 vss vss dvdd dvdd dacp_lo_6 sky130_fd_sc_hd__buf_4
xdrv_dacp_lo_5 q_dacp_lo_5 vss vss dvdd dvdd dacp_lo_5 sky130_fd_sc_hd__buf_4
xdrv_dacp_lo_4 q_dacp_lo_4 vss vss dvdd dvdd dacp_lo_4 sky130_fd_sc_hd__buf_4
xdrv_dacp_lo_3 q_dacp_lo_3 vss vss dvdd dvdd dacp_lo_3 sky130_fd_sc_hd__buf_4
xdrv_dacp_lo_2 q_dacp_lo_2 vss vss dvdd dvdd dacp_lo_2 sky130_fd_sc_hd__buf_4
xdrv_dacp_lo_1 q_dacp_lo_1 vss vss dvdd dvdd dacp_lo_1 sky130_fd_sc_hd__buf_4
xdrv_dacp_lo_0 q_dacp_lo_0 vss vss dvdd dvdd dacp_lo_0 sky130_fd_sc_hd__buf_4
xdrv_dacn_hi_7 q_dacn_hi_7 vss vss dvdd dvdd dacn_hi_7 sky130_fd_sc_hd__buf_4
xdrv_dacn_hi_6 q_dacn_hi_6 vss vss dvdd dvdd dacn_hi_6 sky130_fd_sc_hd__buf_4
xdrv_dacn_hi_5 q_dacn_hi_5 vss vss dvdd dvdd dacn_hi_5 sky130_fd_sc_hd__buf_4
xdrv_dacn_hi_4 q_dacn_hi_4 vss vss dvdd dvdd dacn_hi_4 sky130_fd_sc_hd__buf_4
xdrv_dacn_hi_3 q_dacn_hi_3 vss vss dvdd dvdd dacn_hi_3 sky130_fd_sc_hd__buf_4
xdrv_dacn_hi_2 q_dacn_hi_2 vss vss dvdd dvdd dacn_hi_2 sky130_fd_sc_hd__buf_4
xdrv_dacn_hi_1 q_dacn_hi_1 vss vss dvdd dvdd dacn_hi_1 sky130_fd_sc_hd__buf_4
xdrv_dacn_hi_0 q_dacn_hi_0 vss vss dvdd dvdd dacn_hi_0 sky130_fd_sc_hd__buf_4
xdrv_dacn_lo_7 q_dacn_lo_7 vss vss dvdd dvdd dacn_lo_7 sky130_fd_sc_hd__buf_4
xdrv_dacn_lo_6 q_dacn_lo_6 vss vss dvdd dvdd dacn_lo_6 sky130_fd_sc_hd__buf_4
xdrv_dacn_lo_5 q_dacn_lo_5 vss vss dvdd dvdd dacn_lo_5 sky130_fd_sc_hd__buf_4
xdrv_dacn_lo_4 q_dacn_lo_4 vss vss dvdd dvdd dacn_lo_4 sky130_fd_sc_hd__buf_4
xdrv_dacn_lo_3 q_dacn_lo_3 vss vss dvdd dvdd dacn_lo_3 sky130_fd_sc_hd__buf_4
xdrv_dacn_lo_2 q_dacn_lo_2 vss vss dvdd dvdd dacn_lo_2 sky130_fd_sc_hd__buf_4
xdrv_dacn_lo_1 q_dacn_lo_1 vss vss dvdd dvdd dacn_lo_1 sky130_fd_sc_hd__buf_4
xdrv_dacn_lo_0 q_dacn_lo_0 vss vss dvdd dvdd dacn_lo_0 sky130_fd_sc_hd__buf_4

* code as a voltage, for reading only
bcode code 0 v = (v(dout_9) > dvdd/2)*512 + (v(dout_8) > dvdd/2)*256 + (v(dout_7) > dvdd/2)*128
+ + (v(dout_6) > dvdd/2)*64 + (v(dout_5) > dvdd/2)*32 + (v(dout_4) > dvdd/2)*16 + (v(dout_3) > dvdd/2)*8
+ + (v(dout_2) > dvdd/2)*4 + (v(dout_1) > dvdd/2)*2 + (v(dout_0) > dvdd/2)


* The operating point starts the decaps charged, in place of the power-up
* ramp, as in the gate-level bench.
.nodeset v(xadc.vrefp)=0.9 v(xadc.vcm)=0.6 v(xadc.vrefn)=0.3

.options method=gear klu
.save v(code) v(sample)
.tran 50p {tread0 + 8*tconv + tper} 0 {step_cap}

.control
option reltol=$&rel_tol trtol=$&tr_tol
run

* the sample line's delay after the falling clock edge, buffers included
meas tran t_sample_edge when v(sample)=$&half fall=1
let sample_delay_ns = (t_sample_edge - tsample0)*1e9
print sample_delay_ns

* the sine, for the model to see the same one
print sine_freq_hz sine_amp_v sine_phase_rad

let k = 0
while k < 9
  let t = tread0 + k*tconv
  let t_sample = tsample0 + k*tconv
  meas tran code_value find v(code) at=$&t
  echo "conversion $&k $&t_sample $&code_value"
  let k = k + 1
end
.endc
.end
