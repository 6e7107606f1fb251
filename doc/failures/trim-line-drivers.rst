Trim line drivers
=================

Each trim control line rises with the integration-node ramp through its
driver's resistance. Minimum NOR3 drivers on the nodep side gave 1.65 mV of
offset at code 64, and equal drivers still left -0.25 mV of DNL at every
segment carry, because a 16-unit line droops more than a 1-unit line. The
drivers are now sized with the units on their line, and the DNL is 15 to
26 uV.
