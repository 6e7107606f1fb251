Bench run time from the print step
==================================

The first whole-ADC bench took 17.7 CPU-minutes at tt, near the 20-minute
limit for a run, and the trim bench 2 minutes. ngspice caps every step at the
print step of ``.tran`` unless a maximum step is given, so a 20 ps or 50 ps
print step forced a few hundred points into every 7.8 ns clock cycle. The
long benches now give a maximum step of 1 ns apart from the print step. The
trim bench fell to 40 s with the same figures, and with the KLU solver as
well the whole-ADC bench runs in 13 to 15 CPU-minutes at each corner.
