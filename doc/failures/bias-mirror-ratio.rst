Bias mirror ratios
==================

A 3 um NMOS sink against a 10 um diode gave 5.5 uA instead of 6 uA, so the
vcm buffer's tail ran at 133 uA. Every mirror is now built from the same
2.5 um finger, and the tails have about 5% more fingers (84 and 82) to make up
for their lower Vds.
