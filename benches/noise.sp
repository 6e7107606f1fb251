* probe
Vdd vdd 0 {vdd}
R1 vdd 0 1k
.tran 1n 2n
.control
run
meas tran vv find v(vdd) at=1n
print vv
.endc
.end
