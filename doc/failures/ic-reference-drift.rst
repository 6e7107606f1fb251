References drifting after an .ic start
======================================

The bench with the synthesised controller started its decaps with an .ic at
the ideal 0.9, 0.6 and 0.3 V. Each buffer settles a few millivolts away from
its input (vrefn about 7 mV high), so after release the references drifted
with a time constant near 100 ns right through the eight conversions. The
gain moved by about 1%, and the codes fell up to 9 LSB off the best-fit line
at tt. The bench now gives these levels as .nodeset hints, and the operating
point starts each decap at its buffer's own level.
