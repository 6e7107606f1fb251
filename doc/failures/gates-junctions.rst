Kit cells without junction areas
================================

The kit's standard-cell netlists give their transistors no junction areas,
and the gate-level netlist had no wire load, so every cell's internal node
switched in a few picoseconds. The bench with the synthesised controller
overran 20 CPU-minutes. The gate-netlist writer now emits run-time copies of
the cells it uses with junction areas added (a 0.29 um diffusion beside each
gate, as in the project's own cells), and an estimated wire load of 1 fF plus
1 fF a pin on every net.
