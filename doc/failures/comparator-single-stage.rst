Slow decisions of the single-stage comparator
=============================================

The first comparator was a flipped single-stage StrongARM. With the inputs at
0.6 V, the pair's Vsg, the latch PMOS threshold and the latch NMOS threshold
added up to more than 1.71 V, so the latch engaged only when the integration
nodes reached about 1 V, with the pair already in triode. Decisions took
1.9 ns at ss_cold against 1.5 ns. The comparator is now a double-tail design:
the PMOS-input first stage charges the integration nodes, and a second latch
with an nfet_01v8_lvt input fires near Vtn. Decisions take 1.27 to 1.35 ns
at ss_cold for 0.3 mV.
