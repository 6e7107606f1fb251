Tail finger width in the drawn core
===================================

The first drawing of the reference core re-fingered the ota_p tail from 82
fingers of 2.5 um to 6 fingers of 34.17 um, with the same total W, to keep the
extracted device count down. At the same gate voltage the wide pfet_01v8
fingers carry 37% less current than the 2.5 um diode in the bias (ratio 37.5
where 82 fingers give 59.2), and an nfet_01v8 tail of 6 fingers of 35 um
carries 5% more than 84 fingers of 2.5 um. Both were checked with one .op at
tt. The mirror ratio follows finger width, not total width.

The tails are now drawn with the schematic's 2.5 um fingers, in strips of 20
to 21 finger pairs. Only the input pairs and the OTA mirrors are re-fingered
(25 um), since both halves of each change together. The extracted core has
520 MOS devices (40 of them dummies) instead of the 250 that the plan
estimated, and 250 of them are tail fingers.
