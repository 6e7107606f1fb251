References at the start of conversion and at code 0
====================================================

The ripple rows used to read only conversions after ten warm-up conversions
about mid scale, and no conversion whose upper bits all go one way. The
ripple bench now also holds the first four conversions of a run (the
mid-scale pair from the start of conversion, ``ripple_start``) and a
conversion at code 0 after 1000000000 (``ripple_zero``) to 586 uV. Both
conversions were already in its sequence. On the core of commit 89e7f4d
(extracted) they read:

=======================  =====  =======  ====================
Figure                   tt     ss_cold  ss_hot_lowv_rc_high
=======================  =====  =======  ====================
ripple_start_uv          388    496      646
ripple_zero_uv           604    751      1046
ripple_uv                305    409      538
ripple_worst_uv          442    530      718
=======================  =====  =======  ====================

ss_hot_lowv_rc_high is slow transistors with R and C high at 1.71 V and
85 C, a crossed corner.

Start of conversion
-------------------

A copy of the bench's first run that also saved the buffer inputs showed
the cause at ss_hot_lowv_rc_high. When conversion starts, vrefp droops and
the ota_n pair's tail follows it down. The pair's Cgs carries that step onto
ref900, which sits behind the source's 100 kohm with nothing else on it.
ref900 fell by about 200 uV over the first two conversions and took about
three more to recover, and vrefp followed it: 614 uV below idle at the
fourth conversion's sampling instant, against 380 uV once settled.

A 51 pF MIM filter (14 decap units) on each reference input was drawn and
taken back. In the ripple bench it removed the overshoot, and
``ripple_start`` read 316, 405 and 532 uV at tt, ss_cold and
ss_hot_lowv_rc_high. It cost elsewhere, because without it ref900 also
follows the ripple within each conversion, which at the decision instants
partly offsets vrefp's droop: ``ripple_zero`` read 635, 777 and 586.14 uV
at tt, ss_cold and ff_hot, and ``ripple_worst`` 574 uV at ss_cold. The
clean-clone CI run of commit 0858709 then failed ``function_tt`` and
``function`` (36.6 LSB at tt, 30 to 41 LSB at the three corners): the
codes' step shrank from 78 to 73 codes across the staircase, because in the
``adc`` bench the references charge up from the supply ramp and the 2 us
reset no longer settles them through 100 kohm and 51 pF. A filter needs a
start-up that charges the inputs, or a reset long enough for them, before
it can come back.

Two more changes were run on the schematic core, which reads 640 uV at
ss_hot_lowv_rc_high where the extracted core reads 646 uV (ripple bench,
``signoff sim --schematic``):

=========================================  =====  ======  =====  =====
Change, at ss_hot_lowv_rc_high (uV)        start  zero    mid    worst
=========================================  =====  ======  =====  =====
none (schematic core)                      640.0  1049.1  540.8  726.6
ota_n pair 1600/0.25 (half the gate area)  611.0  1056.0  541.2  732.7
11 pF (3 decap units) on ref900 only       579.9  1082.2  560.3  765.9
=========================================  =====  ======  =====  =====

Halving the pair's gate area cuts the Cgs that carries the step, but only
by a twentieth of the figure, and it costs the 900 mV loop's DC gain (52
down to 37.5 at tt, 1.13 to 1.59 mV of static error). It read 368 and
462 uV at tt and ss_cold against 389 and 491 uV. The small filter passes
the start by 6 uV and costs the other three figures 20 to 39 uV, as the
51 pF filter did, and it still needs about 10 us of reset to charge
through 100 kohm (a time constant near 1.1 us). With three attempts on
record, ``ripple_start`` stays open at that corner.

Code 0
------

Under continuous conversion vrefp and vrefn settle away from idle by the
DAC's average current times the closed-loop output impedance of each
buffer, about 1/gm of its pair. A mid-scale code puts half the array on
that difference at its second decision; code 0 puts the whole array on it
by its last, so the figure is about twice as large. Three changes were
tried, each scored by a scratch deck that replays the DAC's reference
currents from a bench run into the schematic core alone (its drift matched
the bench's within 1%). Changes are given against the core with the
filters, at ss_hot_lowv_rc_high:

==================================================  ===============
Change                                              ripple_zero
==================================================  ===============
ota_p pairs 4000/1 (twice as wide)                  -4%
ota_p pairs 8000/1 (four times as wide)             -7%
ota_n pair 3200/0.5 (twice as wide)                 0%
outer decaps 260 units (twice the capacitance)      -2%
every tail 1.5 times, 0.66 mA more at tt            -28%
==================================================  ===============

The ota_n pair is in weak inversion already, so its gm follows its current
and not its width. The ota_p pair is in moderate inversion, and four times
the width gains a tenth of its gm. The decap sets only the part that each
conversion adds, not the steady droop. A ripple bench run at ss_cold of the
schematic core with the filters and ota_p pairs of 8000/1 read 750 uV,
against 777 uV for the extracted core with the filters.

Only current moves the figure, by about its own ratio, and 0.66 mA more
would add about 1.2 mW at tt to a power row that already stands near its
3 mW limit. ``ripple_zero`` therefore stays open in ``signoff/pending`` with
its best figures, 604 and 751 uV at tt and ss_cold without the filters,
and ``ripple_start`` misses at ss_hot_lowv_rc_high (646 uV).
