* Reference buffers for vrefp, vcm and vrefn

.subckt refbuf vdd vss ref900 ref600 ref300 vrefp vcm vrefn

* bias
xbias vdd vss nbias pbias pbias_vcm bias

* unity-gain buffers
* Both ota_p copies are the same cell. The bias cell gives the vcm copy its own
* gate voltage (pbias_vcm), so its tail runs at 150 uA instead of 400 uA.
x900 vdd vss ref900 vrefp_buf vrefp_buf nbias ota_n
x600 vdd vss ref600 vcm_buf vcm_buf pbias_vcm ota_p
x300 vdd vss ref300 vrefn_buf vrefn_buf pbias ota_p

* decaps, 301, 51 and 301 pF, dominant pole of each loop
xdecap900 vrefp_buf vss decap m=82
xdecap600 vcm_buf vss decap m=14
xdecap300 vrefn_buf vss decap m=82

* estimated wire load to the DAC
rwire900 vrefp_buf vrefp 10
rwire600 vcm_buf vcm 10
rwire300 vrefn_buf vrefn 10
cwire900 vrefp vss 60f
cwire600 vcm vss 60f
cwire300 vrefn vss 60f

.ends refbuf
