Slow decisions of the single-stage comparator
=============================================

The first comparator was a flipped single-stage StrongARM. With the inputs at
0.6 V, the pair's Vsg, the latch PMOS threshold and the latch NMOS threshold
added up to more than 1.71 V, so the latch engaged only when the integration
nodes reached about 1 V, with the pair already in triode. Decisions took
1.9 ns at ss_cold against 1.5 ns. The comparator became a dynamic
preamplifier followed by a StrongARM latch: the PMOS-input preamplifier
charges the integration nodes from vss, and the latch, with nfet_01v8_lvt
inputs on those nodes, fires near Vtn. Decisions then took 1.27 to 1.35 ns
at ss_cold for 0.3 mV. The kick fix that followed (failure note "Comparator
kick on the floating top plates") made them 3.2 ns, and the biased tail of
"Late comparator decisions" brought them to about 1.1 ns.
