Low loop gain of the PMOS-input buffers
=======================================

The first ota_p used a pfet_01v8_lvt pair of L = 0.35 um. Its loop gain was
only 6 and vrefn sat 32 mV off, because at 0.25 V of Vsd the short devices
have a gds/Id of about 2 /V, and the diode-side pair device had only 0.2 V.
The pair is now L = 1 um (W = 1000 um) with its body on vdd for more Vsg, over
an lvt NMOS mirror at 1 uA/um. The loop gain is about 30 and the error 7 mV.
