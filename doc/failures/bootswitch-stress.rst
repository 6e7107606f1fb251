Overstress in the bootstrapped switch
=====================================

At turn-on boot_lo was dragged 0.49 V below vss, which put 2.36 V across the
control PMOS at ff_hot, because the bottom-plate device let go with clks_b
while the gate still drew charge from boot_hi. That device now has a slowly
falling, current-starved drive and is 4 um wide, and boot_lo dips 30 mV. At
turn-off the cascode saw 2.03 V, because the discharge device pulled the
middle node down faster than its gate followed; the cascode is now twice the
discharge device. In the run made after these changes no device saw more
than 1.948 V across any two terminals at ff_hot. The switch as built still
exceeds the 1.95 V limit between two terminals of one device at ff and
1.89 V, both at -20 C and at 85 C, and no bench of the project records it
yet (``signoff/pending``).
