d_cosim does not restart
========================

The trim bench first ran the controller's search and then, in later
transients of the same deck, searched for trip points. The later transients
got no output from d_cosim: the Icarus simulation keeps its time and state
and cannot run a second transient. The trim bench now drives the comparator's
enable, trim code and top_reset from bench sources in the later transients,
switched in by resistors that the control block alters after the search.
