References droop under continuous conversion
=============================================

The ripple bench used to compare the run with the buffers against a second
run whose references were held at the first run's values at each
conversion's own sampling instant. With bottom-plate sampling, vrefp and
vrefn at the sampling instant do not enter the sampled charge, so whatever
droop a conversion starts with reaches the top plates in full. That
comparison subtracted it, and the bench could not see it.

Measured against the references' settled values before the first
conversion, after six warm-up conversions about mid scale, the same core
read (commit 00a4221, extracted core):

=================================  =====  =======  ======
Figure                             tt     ss_cold  ff_hot
=================================  =====  =======  ======
ripple_uv, mid-scale pair          507    682      384
ripple_worst_uv, 160 after 0       720    895      668
=================================  =====  =======  ======

so ``ref_ripple`` failed at ss_cold and ``ripple_worst`` at every corner.

Cause
-----

Below its loop's unity gain each buffer's output impedance is 1/gm of its
input pair, 275 ohm on vrefp and 355 ohm on vrefn at ss_cold (small-signal, schematic core). Each
conversion draws about 265 fC from vrefp and returns about 290 fC into
vrefn at tt (a copy of the bench's held-reference run that recorded the
reference currents), and at 8 MS/s that is an average of 2.1 and 2.3 uA. Under
continuous conversion the references therefore settle away from their idle
values, and at ss_cold vrefp - vrefn stood 1.34 mV low at every sampling
instant. The first decision after the MSB puts half of the array on that
difference, which with the top-plate gain of 0.82 gives most of the 682 uV.

The decaps do not set this part. In steady state the droop is the average
current times 1/gm whatever the decap, and a smaller decap only trades it
for more ripple within the conversion. To see which sizes mattered, the
reference currents that the DAC draws in the ideal-reference run were
replayed into the schematic core alone (a scratch deck, not kept). Its
figures came within 3% of the ripple bench at all three corners. At
ss_cold it gave:

==========================================================  ================
Change from the core above                                  ripple_worst_uv
==========================================================  ================
none                                                        891
outer decaps halved                                         1013
outer tails doubled, 1.43 mA in the buffers at ss_cold      567
outer tails doubled, decaps 1.5 times                       525
==========================================================  ================

Doubling the tails would have taken power at tt past 3 mW. A 7 pF MIM
capacitor on each reference input, tried on a resized core, raised
ripple_worst_uv in the replay from 530 to 565 uV, so the inputs were left
as they are.

Fix
---

The buffers get more gm for the power that is left, and the vcm buffer
gives up current, since vcm moves both top plates alike:

======================  ========================  ========================
Device                  Was                       Now
======================  ========================  ========================
ota_n tail              400 uA                    650 uA (tt)
ota_n pair              200/0.5                   1600/0.5, gm 7.8 mS
ota_n mirror            40/1                      80/1
ota_p tail              400 uA, vcm copy 150 uA   570 uA, vcm copy 70 uA
ota_p pair              1000/1                    2000/1, gm 4.6 mS
ota_p mirror            200/1                     400/1
outer decaps            100 units, 367 pF         130 units, 477 pF
======================  ========================  ========================

The wider mirrors keep each mirror's diode near its output's drain voltage,
so the buffers' offsets, and with them the full scale, stay where they were.
The bench now runs ten warm-up conversions, after which vrefp - vrefn moves
by 1 to 3 uV between the last two conversions of one code. With six, it
still moved by 110 uV at ss_cold, because the resized core takes longer to
settle from idle, but twelve moved the figures by under 1% (schematic
core).

The clean-clone CI run of commit b8aadad (extracted core) read:

=================================  =====  =======  ======
Figure                             tt     ss_cold  ff_hot
=================================  =====  =======  ======
ripple_uv, mid-scale pair          305    409      244
ripple_worst_uv, 160 after 0       442    530      432
top_error_lsb                      0.012  0.032    0.083
adc fs_vpp                         1.187  1.179    1.196
stability idd_ua, core current     1320   1051     1660
=================================  =====  =======  ======

Power at tt rose from 2.31 to 2.90 mW, 3% under its limit, so more gm can
only come from elsewhere in the power budget.

The crossed corners (``make crossed``) hold ``ref_ripple`` everywhere, at
451 uV at most, but ``ripple_worst`` reads 593 uV fast and hot at 1.71 V and
642 uV fast and hot with R and C high. At 85 C the pairs' gm/Id falls by
about a tenth while the bias current stays flat with temperature, so the
droop grows. A bias current that rose with temperature would take gm away
at ss_cold, where the row reads 530 uV. These corners stand open in
``signoff/pending``.
