d_cosim output wider than 32 bits
=================================

The first controller wrapper gave d_cosim one 64-bit output port. In ngspice
with Icarus, none of its outputs ever changed, so the trim never finished.
Icarus's bridge carries at most 32 bits a port: a 32-bit port worked and a
33-bit one did not. The wrapper now splits the 64 output bits into two 32-bit
ports, which the deck still lists as one output vector, upper word first.
