Rails tracking the input during the trim
========================================

The first sample_phases formed tops_on = sample OR top_short at the head of
its ordered chain, so top_short also closed the bootswitches and opened the
rail switches. During the power-up trim the rails then followed the input
pins, and opening top_reset sampled the input onto the top plates, which the
search would have trimmed away as offset. The chain now starts from sample
alone, and top_short joins only at the tops_on driver, a NAND of tops_b and
the inverted top_short at the same logic depth as before. With top_short high
and sample low the rails sit on vcm and the bootswitches stay open, and at
the sampling edge tops_on still leads boot_on by 146 ps at tt and 197 ps at
ss_cold, with rail_on 250 to 350 ps later (scratch deck, 20 fF and 30 fF
loads).
