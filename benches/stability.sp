* Reference buffer loop gain and phase margin
.include cells/refbuf.spice

vdd vdd 0 {vdd}

* reference inputs, each through 100 kohm
vsrc900 src900 0 dc 0.9 ac 1
vsrc600 src600 0 dc 0.6 ac 1
vsrc300 src300 0 dc 0.3 ac 1
rsrc900 src900 ref900 100k
rsrc600 src600 ref600 100k
rsrc300 src300 ref300 100k

xref vdd 0 ref900 ref600 ref300 vrefp vcm vrefn refbuf

* estimated route to the DAC, as at the reference inputs of cdac
rroute900 vrefp route900 10
rroute600 vcm route600 10
rroute300 vrefn route300 10
croute900 route900 0 60f
croute600 route600 0 60f
croute300 route300 0 60f

* DAC bottom plates through 1 kohm of switches
* vrefp and vrefn each carry half the array at mid code, 257 units of 2.65 fF (681 fF)
* vcm carries the whole array of 514 units (1.36 pF), as right after sampling
xdac900 route900 dac900 sky130_fd_pr__cap_mim_m3_1 W=18.3 L=18.3 MF=1 m=1
xdac600 route600 dac600 sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1 m=1
xdac300 route300 dac300 sky130_fd_pr__cap_mim_m3_1 W=18.3 L=18.3 MF=1 m=1
rdac900 dac900 0 1k
rdac600 dac600 0 1k
rdac300 dac300 0 1k

.nodeset v(vrefp)=0.9 v(vcm)=0.6 v(vrefn)=0.3

.control
set num_threads=1
save vdd#branch ref900 ref600 ref300 vrefp vcm vrefn

op
let idd = abs(vdd#branch)*1e6
let err900 = abs(v(vrefp) - v(ref900))*1e6
let err600 = abs(v(vcm) - v(ref600))*1e6
let err300 = abs(v(vrefn) - v(ref300))*1e6
echo "idd_ua = $&idd"
echo "err_900_uv = $&err900"
echo "err_600_uv = $&err600"
echo "err_300_uv = $&err300"

* Drive one buffer at a time so that coupling through the shared bias stays out of H.
* H is the closed-loop gain from the input node and T = H/(1-H) the loop gain.
* 900 mV buffer
alter @vsrc900[acmag] = 1
alter @vsrc600[acmag] = 0
alter @vsrc300[acmag] = 0
ac dec 50 1k 1g
let loop = (v(vrefp)/v(ref900))/(1 - v(vrefp)/v(ref900))
let loopmag = mag(loop)
let lag = -180/pi*cph(loop)
meas ac ugf_900_hz when loopmag=1 fall=1
meas ac lag_900_deg find lag when loopmag=1 fall=1
let pm = 180 - lag_900_deg
if pm < 0
  let pm = 0
end
let gain = loopmag[0]
echo "pm_900_deg = $&pm"
echo "loop_gain_900 = $&gain"

* 600 mV buffer
alter @vsrc600[acmag] = 1
alter @vsrc900[acmag] = 0
alter @vsrc300[acmag] = 0
ac dec 50 1k 1g
let loop = (v(vcm)/v(ref600))/(1 - v(vcm)/v(ref600))
let loopmag = mag(loop)
let lag = -180/pi*cph(loop)
meas ac ugf_600_hz when loopmag=1 fall=1
meas ac lag_600_deg find lag when loopmag=1 fall=1
let pm = 180 - lag_600_deg
if pm < 0
  let pm = 0
end
let gain = loopmag[0]
echo "pm_600_deg = $&pm"
echo "loop_gain_600 = $&gain"

* 300 mV buffer
alter @vsrc300[acmag] = 1
alter @vsrc900[acmag] = 0
alter @vsrc600[acmag] = 0
ac dec 50 1k 1g
let loop = (v(vrefn)/v(ref300))/(1 - v(vrefn)/v(ref300))
let loopmag = mag(loop)
let lag = -180/pi*cph(loop)
meas ac ugf_300_hz when loopmag=1 fall=1
meas ac lag_300_deg find lag when loopmag=1 fall=1
let pm = 180 - lag_300_deg
if pm < 0
  let pm = 0
end
let gain = loopmag[0]
echo "pm_300_deg = $&pm"
echo "loop_gain_300 = $&gain"
.endc

.end
