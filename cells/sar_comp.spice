* sar_comp: comparator with its offset-trim DAC on the integration nodes

.subckt sar_comp vdd vss clk en inp inn trim_6 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 trimh out
Xcomp vdd vss clk en inp inn out nodep noden comparator
Xtrim vdd vss nodep noden trim_6 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 trimh comp_trim

* wires between the leaves, estimated
Cclk_wire clk vss 50f
Cnodep_wire nodep vss 8f
Cnoden_wire noden vss 8f
.ends sar_comp
