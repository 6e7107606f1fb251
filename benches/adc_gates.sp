guelder-sar whole ADC with the synthesised controller on transistors: 1 + 8 conversions and power

.param tper=7.8125n tconv={16*tper}
.param trel=10n
* input staircase from -0.55 V to +0.55 V differential over conversions 1 to 8
.param vlo=-0.55 dv={1.1/7}
* falling edge n sits at 1.05n + (n + 0.5) tper; with trim_ovr high, reset
* release at 10 ns makes falling edge 16 the first sampling edge
.param tch0={1.05n + 8.5*tper} tread0={1.05n + 28.5*tper}
.param tpower0={1.05n + 26.5*tper}
.csparam tper={tper}
.csparam tconv={tconv}
.csparam tread0={tread0}
.csparam vlo={vlo}
.csparam dv={dv}
.csparam tpower0={tpower0}
.csparam vddv={vdd}
.csparam dvddv={dvdd}

* simulator settings; make converge reruns the deck with these tightened
* At trtol 7 the steps grow past the comparator's regeneration and some
* decisions are misread. trtol 1, as ngspice sets by itself in decks with
* XSPICE devices, took over 75 CPU-minutes, which CI cannot afford.
.param step_cap=1n rel_tol=1e-3 tr_tol=7 chg_tol=1e-14 device_bypass=1
.csparam rel_tol={rel_tol}
.csparam chg_tol={chg_tol}
.csparam tr_tol={tr_tol}
.csparam device_bypass={device_bypass}

* supplies: vdd for the analog core, dvdd for the controller's cells and
* dvdd_lines, at the same level, for its line drivers and the clock buffer
vsupply vdd 0 {vdd}
vdsupply dvdd 0 {dvdd}
vlsupply dvdd_lines 0 {dvdd}
vss vss 0 0

* clock through one clkbuf_8, reset and the trim override at code 64
vclk clk_src 0 pulse(0 {dvdd} 1n 100p 100p {tper/2-100p} {tper})
rclk clk_src clk_in 50
xclkbuf clk_in vss vss dvdd_lines dvdd_lines clk sky130_fd_sc_hd__clkbuf_8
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

* inputs, 100 ohm a side; conversions 0 and 1 see the same input
vinp inp_src 0 pwl(0 {0.6+vlo/2}
+ {tch0+2*tconv} {0.6+(vlo+0*dv)/2} {tch0+2*tconv+1n} {0.6+(vlo+1*dv)/2}
+ {tch0+3*tconv} {0.6+(vlo+1*dv)/2} {tch0+3*tconv+1n} {0.6+(vlo+2*dv)/2}
+ {tch0+4*tconv} {0.6+(vlo+2*dv)/2} {tch0+4*tconv+1n} {0.6+(vlo+3*dv)/2}
+ {tch0+5*tconv} {0.6+(vlo+3*dv)/2} {tch0+5*tconv+1n} {0.6+(vlo+4*dv)/2}
+ {tch0+6*tconv} {0.6+(vlo+4*dv)/2} {tch0+6*tconv+1n} {0.6+(vlo+5*dv)/2}
+ {tch0+7*tconv} {0.6+(vlo+5*dv)/2} {tch0+7*tconv+1n} {0.6+(vlo+6*dv)/2}
+ {tch0+8*tconv} {0.6+(vlo+6*dv)/2} {tch0+8*tconv+1n} {0.6+(vlo+7*dv)/2})
vinn inn_src 0 pwl(0 {0.6-vlo/2}
+ {tch0+2*tconv} {0.6-(vlo+0*dv)/2} {tch0+2*tconv+1n} {0.6-(vlo+1*dv)/2}
+ {tch0+3*tconv} {0.6-(vlo+1*dv)/2} {tch0+3*tconv+1n} {0.6-(vlo+2*dv)/2}
+ {tch0+4*tconv} {0.6-(vlo+2*dv)/2} {tch0+4*tconv+1n} {0.6-(vlo+3*dv)/2}
+ {tch0+5*tconv} {0.6-(vlo+3*dv)/2} {tch0+5*tconv+1n} {0.6-(vlo+4*dv)/2}
+ {tch0+6*tconv} {0.6-(vlo+4*dv)/2} {tch0+6*tconv+1n} {0.6-(vlo+5*dv)/2}
+ {tch0+7*tconv} {0.6-(vlo+5*dv)/2} {tch0+7*tconv+1n} {0.6-(vlo+6*dv)/2}
+ {tch0+8*tconv} {0.6-(vlo+6*dv)/2} {tch0+8*tconv+1n} {0.6-(vlo+7*dv)/2})
rinp inp_src vinp 100
rinn inn_src vinn 100

.include cells/sar_analog.spice
.include cells/cdac.spice
.include cells/refbuf.spice
.include cells/sar_comp.spice
.include $ROOT/build/synth/sar_ctrl_gates.spice

xadc vdd vss vinp vinn ref900 ref600 ref300 clk sample top_short comp_en trim_6 trim_5 trim_4 trim_3
+ trim_2 trim_1 trim_0 trimh dacp_hi_8 dacp_hi_7 dacp_hi_6 dacp_hi_5 dacp_hi_4 dacp_hi_3 dacp_hi_2
+ dacp_hi_1 dacp_hi_0 dacp_lo_8 dacp_lo_7 dacp_lo_6 dacp_lo_5 dacp_lo_4 dacp_lo_3 dacp_lo_2
+ dacp_lo_1 dacp_lo_0 dacn_hi_7 dacn_hi_6 dacn_hi_5 dacn_hi_4 dacn_hi_3 dacn_hi_2 dacn_hi_1
+ dacn_hi_0 dacn_lo_7 dacn_lo_6 dacn_lo_5 dacn_lo_4 dacn_lo_3 dacn_lo_2 dacn_lo_1 dacn_lo_0 comp
+ sar_analog

xctrl dvdd dvdd_lines vss clk rst_n comp trim_ovr trim_in_6 trim_in_5 trim_in_4 trim_in_3 trim_in_2 trim_in_1
+ trim_in_0 sample top_short comp_en trim_6 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 trimh
+ dacp_hi_8 dacp_hi_7 dacp_hi_6 dacp_hi_5 dacp_hi_4 dacp_hi_3 dacp_hi_2 dacp_hi_1 dacp_hi_0
+ dacp_lo_8 dacp_lo_7 dacp_lo_6 dacp_lo_5 dacp_lo_4 dacp_lo_3 dacp_lo_2 dacp_lo_1 dacp_lo_0
+ dacn_hi_7 dacn_hi_6 dacn_hi_5 dacn_hi_4 dacn_hi_3 dacn_hi_2 dacn_hi_1 dacn_hi_0 dacn_lo_7
+ dacn_lo_6 dacn_lo_5 dacn_lo_4 dacn_lo_3 dacn_lo_2 dacn_lo_1 dacn_lo_0 dout_9 dout_8 dout_7 dout_6
+ dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 dvalid trim_out_6 trim_out_5 trim_out_4 trim_out_3
+ trim_out_2 trim_out_1 trim_out_0 trim_done sar_ctrl_gates

* The operating point starts the decaps charged, in place of the power-up
* ramp. The hints are only guesses: an .ic would hold them at the ideal levels,
* away from each buffer's own offset, and the references would then drift
* through the conversions.
.nodeset v(xadc.vrefp)=0.9 v(xadc.vcm)=0.6 v(xadc.vrefn)=0.3

* code as a voltage, for reading only
bcode code 0 v = (v(dout_9) > dvdd/2)*512 + (v(dout_8) > dvdd/2)*256 + (v(dout_7) > dvdd/2)*128
+ + (v(dout_6) > dvdd/2)*64 + (v(dout_5) > dvdd/2)*32 + (v(dout_4) > dvdd/2)*16 + (v(dout_3) > dvdd/2)*8
+ + (v(dout_2) > dvdd/2)*4 + (v(dout_1) > dvdd/2)*2 + (v(dout_0) > dvdd/2)

.options method=gear klu
.save v(code) i(vsupply) i(vdsupply) i(vlsupply)
* a step limit of its own, since ngspice caps every step at the print step otherwise
.tran 50p {tread0 + 8*tconv + tper} 0 {step_cap}

.control
option reltol=$&rel_tol trtol=$&tr_tol chgtol=$&chg_tol bypass=$&device_bypass
run

* power over conversions 1 to 8. The post script adds the controller's cells
* as the kit's Liberty gives them, because the cell netlists carry none of
* the wiring inside the cells; their own figure is printed beside it.
let t_stop = tpower0 + 8*tconv
meas tran i_analog avg i(vsupply) from=$&tpower0 to=$&t_stop
meas tran i_cells avg i(vdsupply) from=$&tpower0 to=$&t_stop
meas tran i_lines avg i(vlsupply) from=$&tpower0 to=$&t_stop
let analog_mw = -i_analog*vddv*1e3
let lines_mw = -i_lines*dvddv*1e3
let cells_netlist_mw = -i_cells*dvddv*1e3
print analog_mw
print lines_mw
print cells_netlist_mw

let k = 1
while k < 9
  let t = tread0 + k*tconv
  let volts = vlo + (k - 1)*dv
  meas tran code_value find v(code) at=$&t
  echo "conversion $&k $&volts $&code_value"
  let k = k + 1
end
.endc
.end
