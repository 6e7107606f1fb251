Comparator with a freeze in the whole-ADC benches
=================================================

The comparator with a biased tail, a tail cut one gate after the latch
fires, a kick-cancel PMOS on each top plate and an SR latch frozen by a
replica of the tail (commit 75ad8ba, failure notes "Late comparator
decisions", "Kick of the biased comparator tail", "Comparator offset from
the tail-cut stack" and "Dead band and late runts of the comparator
freeze") met every comparator row in its own bench at tt, ss_cold and
ff_hot: freeze_ns 1.52, 2.00 and 1.26 ns against the controller's 2.4 ns
input delay, with 0.61 to 0.64 ns between the 10 uV move and the freeze. In
the first clean-clone CI run that held it, two whole-ADC rows failed, so the
comparator was taken back to the design of the last landing.

Dac settling in the ripple bench
--------------------------------

``ripple.top_error_lsb`` read 0.571 LSB at tt against its 0.1 LSB row. The
error sat only in the conversion at code 160 after code 0, as a steady 0.34
to 0.47 mV offset of the top plates from the first decision on, and the
mid-scale conversions read 0.07 LSB at most.

The bench's third run moves the comparator clock 2 ns later, so that the
DAC lines switch 2 ns earlier against each decision. comp_en comes from the
same sequence as the DAC lines, so in that run it rises 2.7 ns after a
rising clock edge, while the clock is still high, and the comparator
evaluates once at the sampling edge. The real controller moves comp_en on
the falling edge, so this never happens in the ADC. With the earlier
comparator that evaluation left almost nothing on the plates (0.005 LSB);
with the biased tail and a top-plate difference of 0.3 V it left 0.34 mV.
The bench, not the DAC, is at fault: the third run must move sample,
top_short and comp_en with the clock and only the DAC lines earlier.

Model agreement at ss_cold
--------------------------

``agreement.code_diff_lsb`` read 3 LSB at ss_cold against 2 (2 at tt, 1 at
ff_hot; 1 at every corner with the earlier comparator). The transistor codes
lay 2 to 3 codes nearer mid scale than the model's at both ends of the sine
(99 against 97, 920 against 922), a gain about 0.5% lower, at every corner.
The model bench measured the top-plate parasitic as 257 fF (the kick-cancel
devices and the pair), while its sampler deck holds the top plates with
their wire load alone. The cause was not found in the time left.

Fix
---

The comparator of the last landing is back, with its known gap: it decides
0.3 mV in 3.2 ns at ss_cold, later than the controller's 2.4 ns input delay,
and it has no freeze. Before the freeze comparator returns, the ripple
bench's third run must shift every line but the DAC's with the clock, and
the agreement miss must be explained, for example by a sampler deck that
holds the comparator's input on the top plates. The third run has since
taken sample, top_short and comp_en as late as its clock (failure note
"Comparator with a floating biased tail in the ripple bench").

With the comparator taken back, the clean-clone CI run of commit a8d8c2f read
``agreement.code_diff_lsb`` 2, 1 and 1 at tt, ss_cold and ff_hot (1 at every
corner at the last landing), with the same compression by one or two codes
at tt. Part of the miss therefore belongs to what else changed since the
last landing (the controller, the trim bank or the routed comp load), not to
the freeze comparator alone.
