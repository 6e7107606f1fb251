* guelder-sar analog core: references, DAC front end and comparator
.subckt sar_analog vdd vss vinp vinn ref900 ref600 ref300 clk
+ sample top_short comp_en trim_6 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 trimh
+ dacp_hi_8 dacp_hi_7 dacp_hi_6 dacp_hi_5 dacp_hi_4 dacp_hi_3 dacp_hi_2 dacp_hi_1 dacp_hi_0
+ dacp_lo_8 dacp_lo_7 dacp_lo_6 dacp_lo_5 dacp_lo_4 dacp_lo_3 dacp_lo_2 dacp_lo_1 dacp_lo_0
+ dacn_hi_7 dacn_hi_6 dacn_hi_5 dacn_hi_4 dacn_hi_3 dacn_hi_2 dacn_hi_1 dacn_hi_0
+ dacn_lo_7 dacn_lo_6 dacn_lo_5 dacn_lo_4 dacn_lo_3 dacn_lo_2 dacn_lo_1 dacn_lo_0
+ comp

xref vdd vss ref900 ref600 ref300 vrefp vcm vrefn refbuf

xdac vdd vss vinp vinn vcm vrefp vrefn sample top_short
+ dacp_hi_8 dacp_hi_7 dacp_hi_6 dacp_hi_5 dacp_hi_4 dacp_hi_3 dacp_hi_2 dacp_hi_1 dacp_hi_0
+ dacp_lo_8 dacp_lo_7 dacp_lo_6 dacp_lo_5 dacp_lo_4 dacp_lo_3 dacp_lo_2 dacp_lo_1 dacp_lo_0
+ dacn_hi_7 dacn_hi_6 dacn_hi_5 dacn_hi_4 dacn_hi_3 dacn_hi_2 dacn_hi_1 dacn_hi_0
+ dacn_lo_7 dacn_lo_6 dacn_lo_5 dacn_lo_4 dacn_lo_3 dacn_lo_2 dacn_lo_1 dacn_lo_0
+ topp topn cdac

* inp is the N top plate: the top plates hold minus the input
xcmp vdd vss clk comp_en topn topp trim_6 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 trimh comp sar_comp

.ends sar_analog
