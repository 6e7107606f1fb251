Model check on multi-finger nfets
=================================

An nfet_01v8 of L = 0.15 um with nf = 4 (1.68 um fingers) and sa = sb = sd = 0
stops the kit's BSIM4 model check with a negative u0 from its nshort bin.
Every nfet of the comparator cells is drawn with nf = 1.
