Output error of the 900 mV buffer
=================================

With an L = 0.5 um lvt PMOS load the mirror diode's Vsd was 0.69 V against
0.9 V at the output, and the systematic offset was 5.6 mV at tt and 11.5 mV at
ff_hot. An L = 1 um load brings Vsg to 0.88 V and the error under 3.6 mV.
