* guelder-sar capacitive DAC with its sampling network
.subckt cdac vdd vss vinp vinn vcm vrefp vrefn sample top_short
+ dacp_hi_8 dacp_hi_7 dacp_hi_6 dacp_hi_5 dacp_hi_4 dacp_hi_3 dacp_hi_2 dacp_hi_1 dacp_hi_0
+ dacp_lo_8 dacp_lo_7 dacp_lo_6 dacp_lo_5 dacp_lo_4 dacp_lo_3 dacp_lo_2 dacp_lo_1 dacp_lo_0
+ dacn_hi_7 dacn_hi_6 dacn_hi_5 dacn_hi_4 dacn_hi_3 dacn_hi_2 dacn_hi_1 dacn_hi_0
+ dacn_lo_7 dacn_lo_6 dacn_lo_5 dacn_lo_4 dacn_lo_3 dacn_lo_2 dacn_lo_1 dacn_lo_0
+ topp topn

* estimated route from the reference core to the DAC
rroutep vrefp vrefp_dac 10
rroutem vcm vcm_dac 10
rrouten vrefn vrefn_dac 10
croutep vrefp_dac vss 60f
croutem vcm_dac vss 60f
crouten vrefn_dac vss 60f

* sampling sequence
Xphases vdd vss sample top_short tops_on boot_on rail_on sample_phases

* inputs onto the rails while tracking, vcm onto the rails while converting
Xbootp vdd vss boot_on vinp railp bootswitch
Xbootn vdd vss boot_on vinn railn bootswitch
Xrailp vdd vss rail_on railp vcm_dac rail_switch
Xrailn vdd vss rail_on railn vcm_dac rail_switch

* top plates held at vcm until the sampling instant
Xresetp vdd vss tops_on topp vcm_dac top_reset
Xresetn vdd vss tops_on topn vcm_dac top_reset

* P array
Xarrayp topp botp_7 botp_6 botp_5 botp_4 botp_3 botp_2 botp_1 botp_0 botp_d cap_array
* one dac_switch carries 4 units, so C7 takes 32 of them
Xswp7 vdd vss dacp_hi_7 dacp_lo_7 vrefp_dac railp vrefn_dac botp_7 dac_switch m=32
Xswp6 vdd vss dacp_hi_6 dacp_lo_6 vrefp_dac railp vrefn_dac botp_6 dac_switch m=16
Xswp5 vdd vss dacp_hi_5 dacp_lo_5 vrefp_dac railp vrefn_dac botp_5 dac_switch m=8
Xswp4 vdd vss dacp_hi_4 dacp_lo_4 vrefp_dac railp vrefn_dac botp_4 dac_switch m=4
Xswp3 vdd vss dacp_hi_3 dacp_lo_3 vrefp_dac railp vrefn_dac botp_3 dac_switch m=2
Xswp2 vdd vss dacp_hi_2 dacp_lo_2 vrefp_dac railp vrefn_dac botp_2 dac_switch m=1
Xswp1 vdd vss dacp_hi_1 dacp_lo_1 vrefp_dac railp vrefn_dac botp_1 dac_switch m=1
Xswp0 vdd vss dacp_hi_0 dacp_lo_0 vrefp_dac railp vrefn_dac botp_0 dac_switch m=1
Xswpd vdd vss dacp_hi_8 dacp_lo_8 vrefp_dac railp vrefn_dac botp_d dac_switch m=1

* N array, its dummy unit stays on railn
Xarrayn topn botn_7 botn_6 botn_5 botn_4 botn_3 botn_2 botn_1 botn_0 railn cap_array
Xswn7 vdd vss dacn_hi_7 dacn_lo_7 vrefp_dac railn vrefn_dac botn_7 dac_switch m=32
Xswn6 vdd vss dacn_hi_6 dacn_lo_6 vrefp_dac railn vrefn_dac botn_6 dac_switch m=16
Xswn5 vdd vss dacn_hi_5 dacn_lo_5 vrefp_dac railn vrefn_dac botn_5 dac_switch m=8
Xswn4 vdd vss dacn_hi_4 dacn_lo_4 vrefp_dac railn vrefn_dac botn_4 dac_switch m=4
Xswn3 vdd vss dacn_hi_3 dacn_lo_3 vrefp_dac railn vrefn_dac botn_3 dac_switch m=2
Xswn2 vdd vss dacn_hi_2 dacn_lo_2 vrefp_dac railn vrefn_dac botn_2 dac_switch m=1
Xswn1 vdd vss dacn_hi_1 dacn_lo_1 vrefp_dac railn vrefn_dac botn_1 dac_switch m=1
Xswn0 vdd vss dacn_hi_0 dacn_lo_0 vrefp_dac railn vrefn_dac botn_0 dac_switch m=1

* estimated top-plate wiring
Cwirep topp vss 40f
Cwiren topn vss 40f
.ends cdac
