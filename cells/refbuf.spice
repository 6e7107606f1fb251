* Reference buffers for vrefp, vcm and vrefn

.subckt refbuf vdd vss ref900 ref600 ref300 vrefp vcm vrefn

* bias
xbias vdd vss nbias pbias pbias_vcm bias

* unity-gain buffers
* Both ota_p copies are the same cell. The bias cell gives the vcm copy its own
* gate voltage (pbias_vcm), so its tail runs at 150 uA instead of 400 uA.
x900 vdd vss ref900 vrefp vrefp nbias ota_n
x600 vdd vss ref600 vcm vcm pbias_vcm ota_p
x300 vdd vss ref300 vrefn vrefn pbias ota_p

* decaps, 367, 51 and 367 pF, dominant pole of each loop; the outer two hold
* the worst-code ripple at ff_hot 15% inside LSB/2
xdecap900 vrefp vss decap m=100
xdecap600 vcm vss decap m=14
xdecap300 vrefn vss decap m=100

.ends refbuf
