* trimdac: trip points of sar_comp against the forced trim code
.include cells/sar_comp.spice
.csparam vsupply = {vdd}

Vdd vdd 0 {vdd}
Vclk clk_drive 0 pulse(0 {vdd} 1n 100p 100p 3.80625n 7.8125n)
Rclk clk_drive clk 50
Ven en_drive 0 {vdd}
Ren en_drive en 50

* DAC top plates
Vinp inp_drive 0 0.6
Vinn inn_drive 0 0.6
Rinp inp_drive inp 100
Rinn inn_drive inn 100
Cinp inp 0 0.7p
Cinn inn 0 0.7p

* forced trim code
Vt6 t6_drive 0 0
Vt5 t5_drive 0 0
Vt4 t4_drive 0 0
Vt3 t3_drive 0 0
Vt2 t2_drive 0 0
Vt1 t1_drive 0 0
Vt0 t0_drive 0 0
Vth th_drive 0 0
Rt6 t6_drive trim_6 50
Rt5 t5_drive trim_5 50
Rt4 t4_drive trim_4 50
Rt3 t3_drive trim_3 50
Rt2 t2_drive trim_2 50
Rt1 t1_drive trim_1 50
Rt0 t0_drive trim_0 50
Rth th_drive trimh 50

Xdut vdd 0 clk en inp inn trim_6 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 trimh out sar_comp
* controller input on comp, as routed
.include $ROOT/benches/routed_comp.spice
Xroute out 0 vdd routed_comp

.control
set num_threads=1
save out

* Trip point of each code by bisection of inp - inn, two decisions a run. The mid
* code and the ends are searched over +/-80 mV, the others over +/-5 mV about the
* line through the ends; both end on a 10 uV bracket. Each trial's transient
* steps at most 20 ps (its print step). At 50 ps the step stepped over the
* comparator's regeneration at ff_hot, and the worst carry read 85 uV where
* 20 ps gives 27 uV, with the same range and step.
foreach c 64 0 127 63 1 126 15 16 31 32 47 48 79 80 95 96 111 112
  let code = $c
  let rest = code
  let b6 = floor(rest/64)
  let rest = rest - 64*b6
  let b5 = floor(rest/32)
  let rest = rest - 32*b5
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let v6 = b6*vsupply
  let v5 = b5*vsupply
  let v4 = b4*vsupply
  let v3 = b3*vsupply
  let v2 = b2*vsupply
  let v1 = b1*vsupply
  let v0 = b0*vsupply
  alter vt6 dc = $&v6
  alter vt5 dc = $&v5
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0

  if (code = 64) | (code = 0) | (code = 127)
    let lo = -80m
    let hi = 80m
  else
    let guess = $trip_64 + (code - 64)*($trip_127 - $trip_0)/127
    let lo = guess - 5.12m
    let hi = guess + 5.12m
  end
  set lo = "$&lo"
  set hi = "$&hi"
  let span = hi - lo

  while span > 10.5u
    let mid = ($lo + $hi)/2
    let vp = 0.6 + mid/2
    let vn = 0.6 - mid/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 20p 12n
    let last = length(v(out)) - 1
    let decision = v(out)[last]
    if decision > vsupply/2
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
    let span = $hi - $lo
  end
  let trip = ($lo + $hi)/2
  set trip_$c = "$&trip"
  echo "trip point of code $c: $&trip V"
end

* trimh at code 64, searched about half a mean step below it
alter vt6 dc = $&vsupply
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vth dc = $&vsupply
let guess = $trip_64 - 0.5*($trip_127 - $trip_0)/127
let lo = guess - 1.28m
let hi = guess + 1.28m
set lo = "$&lo"
set hi = "$&hi"
let span = hi - lo
while span > 10.5u
  let mid = ($lo + $hi)/2
  let vp = 0.6 + mid/2
  let vn = 0.6 - mid/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 20p 12n
  let last = length(v(out)) - 1
  let decision = v(out)[last]
  if decision > vsupply/2
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
  let span = $hi - $lo
end
let trip_half = ($lo + $hi)/2
echo "trip point of code 64 with trimh: $&trip_half V"

* Range about the mid code, mean step, worst step at the carries
let down = abs($trip_0 - $trip_64)
let up = abs($trip_127 - $trip_64)
let range_mv = 1e3*down
if up < down
  let range_mv = 1e3*up
end
let step = ($trip_127 - $trip_0)/127
let step_uv = 1e6*abs(step)
let dnl = vector(9)
let dnl[0] = $trip_1 - $trip_0 - step
let dnl[1] = $trip_16 - $trip_15 - step
let dnl[2] = $trip_32 - $trip_31 - step
let dnl[3] = $trip_48 - $trip_47 - step
let dnl[4] = $trip_64 - $trip_63 - step
let dnl[5] = $trip_80 - $trip_79 - step
let dnl[6] = $trip_96 - $trip_95 - step
let dnl[7] = $trip_112 - $trip_111 - step
let dnl[8] = $trip_127 - $trip_126 - step
let dnl_uv = 1e6*vecmax(abs(dnl))
let half_step_uv = 1e6*abs($trip_64 - trip_half)
let half_fraction = abs(($trip_64 - trip_half)/step)
print range_mv
print step_uv
print dnl_uv
print half_step_uv
print half_fraction
.endc
.end
