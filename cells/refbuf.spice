* Reference buffers for vrefp, vcm and vrefn

.subckt refbuf vdd vss ref900 ref600 ref300 vrefp vcm vrefn

* bias
xbias vdd vss nbias pbias pbias_vcm bias

* unity-gain buffers
* Both ota_p copies are the same cell. The bias cell gives the vcm copy its own
* gate voltage (pbias_vcm), so its tail runs at 70 uA instead of 570 uA. vcm
* moves both top plates alike, so its buffer gets the least current.
x900 vdd vss ref900 vrefp vrefp nbias ota_n
x600 vdd vss ref600 vcm vcm pbias_vcm ota_p
x300 vdd vss ref300 vrefn vrefn pbias ota_p

* decaps, 477, 51 and 477 pF, dominant pole of each loop
* Under continuous conversion the outer two references settle away from
* their idle values by the average DAC current times 1/gm of the pair, so
* the pairs' gm, not the decaps, sets most of the ripple.
xdecap900 vrefp vss decap m=130
xdecap600 vcm vss decap m=14
xdecap300 vrefn vss decap m=130

.ends refbuf
