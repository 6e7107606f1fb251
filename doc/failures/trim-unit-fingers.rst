Trim units drawn as fingers
===========================

The lean trim bank first drew each unary segment as one pfet_01v8 of
W = 6.72 um with nf = 16, and each binary bit as W = 0.42 um times its units
with as many fingers. ngspice picks the kit's model bin from the total
width, and at the unit length of 0.265 um the bins it picked for 3.36 and
6.72 um stop the model check (negative Drout, and negative Vsat and Pclm).
Devices of 0.84 and 1.68 um ran, but a line's capacitance a unit would then
change with the bin, which shows as DNL at every carry.

Every unit line is now one instance of W = 0.42 um and nf = 1 with ``mult``
set to its units, so every line uses the same bin. The kit scales each
mismatch term by sqrt(l*w*mult), so a 16-unit segment still draws the
mismatch of its whole gate area.
