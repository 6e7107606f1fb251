* noise: input-referred noise of the comparator, estimated from .noise
.include cells/sar_comp.spice
.csparam vsupply = {vdd}
* .noise reads nan with KLU. The operating point of the noise analysis misses
* at ss_cold with the default gmin and falls back to a transient one.
.options sparse gmin=1e-11

Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 50

* Clocked copy: gives the integration time and the swing of the integration nodes
Vclk clk_drive 0 pulse(0 {vdd} 1n 100p 100p 3.80625n 7.8125n)
Rclk clk_drive clk 50
Vtr_inp tr_inp_drive 0 0.6
Vtr_inn tr_inn_drive 0 0.6
Rtr_inp tr_inp_drive tr_inp 100
Rtr_inn tr_inn_drive tr_inn 100
Ctr_inp tr_inp 0 0.7p
Ctr_inn tr_inn 0 0.7p
Vcode_hi code_hi 0 {vdd}
Rtrim_6 code_hi trim_6 50
Rtrim_5 0 trim_5 50
Rtrim_4 0 trim_4 50
Rtrim_3 0 trim_3 50
Rtrim_2 0 trim_2 50
Rtrim_1 0 trim_1 50
Rtrim_0 0 trim_0 50
Rtrimh 0 trimh 50
Xtr vdd 0 clk en tr_inp tr_inn trim_6 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 trimh tr_out sar_comp
Ctr_out tr_out 0 10f

* Biased copy: clock held high, integration nodes held by sources that sense their current
Vinp inp_drive 0 dc 0.6 ac 1
Vinn inn_drive 0 dc 0.6
Rinp inp_drive inp 100 noisy=0
Rinn inn_drive inn 100 noisy=0
XCinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=18.7 L=18.7 MF=1 m=1
XCinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=18.7 L=18.7 MF=1 m=1
Xcomp vdd 0 vdd en inp inn out nodep noden comparator
Xtrim vdd 0 nodep noden trim_6 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 trimh comp_trim
Cout out 0 10f
Vholdp nodep hold_p 0
Vholdn noden hold_n 0
Vbiasp hold_p 0 0.3
Vbiasn hold_n 0 0.3
* 1 V per A of integration current
Hsensep sense_p 0 Vholdp 1
Hsensen sense_n 0 Vholdn 1

.control
set num_threads=1
echo "noise_uv is an estimate from .noise"
save v(xtr.nodep) v(xtr.xcomp.rst) v(xtr.xcomp.latp) v(xtr.xcomp.latn) i(vholdp) v(sense_p) v(sense_n)
save v(xcomp.latp) v(xcomp.latn) v(xcomp.set) v(xcomp.reset) v(xcomp.tail)

* Integration time: from the tail switching on to the latch outputs leaving the supply
tran 10p 12n
let vhalf = vsupply/2
let vlatch = 0.9*vsupply
meas tran t_start when v(xtr.xcomp.rst)=vhalf fall=2
let latch_cm = (v(xtr.xcomp.latp) + v(xtr.xcomp.latn))/2
meas tran t_end when latch_cm=vlatch fall=2
set t_end = "$&t_end"
meas tran v_end find v(xtr.nodep) at=$t_end
let t_int = t_end - t_start
let v_int = v_end
let v_mid = v_int/2
set t_int = "$&t_int"
set v_int = "$&v_int"
set v_mid = "$&v_mid"

* Bias of the integration phase: both nodes held half way through their swing
delete all
alter vbiasp dc = $v_mid
alter vbiasn dc = $v_mid
op

* The biased copy must stand for the integration: the latch undecided, so the
* tail cut devices stay on. Abort if the operating point has a decided latch.
let latch_low = v(xcomp.latp)
if v(xcomp.latn) < latch_low
  let latch_low = v(xcomp.latn)
end
let cut_gate = v(xcomp.set)
if v(xcomp.reset) > cut_gate
  let cut_gate = v(xcomp.reset)
end
let tail_dc = v(xcomp.tail)
echo "biased copy: latch outputs at least $&latch_low V, tail cut gates at most $&cut_gate V, tail at $&tail_dc V"
if cut_gate > 0.2
  echo "biased copy: the latch has decided"
  quit 1
end
let i_dc = abs(i(vholdp))
set i_dc = "$&i_dc"
ac lin 1 1meg 1meg
let g_m = abs(v(sense_p) - v(sense_n))
set g_m = "$&g_m"

* Pair noise over the integration bandwidth
let f_top = 1/(2*$t_int)
set f_top = "$&f_top"
noise v(sense_p, sense_n) vinp dec 20 1k $f_top
let v_density = inoise_total
set v_density = "$&v_density"

* Node capacitance from the current of the held node. The held bias runs more
* current than the integration does, so the pair noise is scaled back to the
* integration current at the same gm/Id.
alter vinp acmag = 0
alter vbiasp acmag = 1
ac lin 1 1meg 1meg
let c_node = abs(imag(i(vholdp)))/(2*pi*1meg)
set c_node = "$&c_node"
let i_int = $c_node*$v_int/$t_int
let v_pair = $v_density*sqrt($i_dc/i_int)

* Reset noise of the integration nodes, divided by the integration gain
let kelvin = @rinp[temp] + 273.15
let gain = $g_m/$i_dc*$v_int
let v_reset = sqrt(2*boltz*kelvin/$c_node)/gain
let noise_uv = 1e6*sqrt(v_pair^2 + v_reset^2)
echo "integration $t_int s to $v_int V, node $c_node F, held bias $i_dc A, gm $g_m S"
echo "pair $&v_pair V, reset $&v_reset V, integration gain $&gain"
print noise_uv
.endc
.end
