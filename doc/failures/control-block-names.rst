Control-block expressions
=========================

Two slips in ngspice control blocks gave silently wrong trim figures. In a
``let`` line, ``>`` and ``<`` redirect output, so ``let kept = kept +
64*(bit_6 > half)`` failed and the kept code read 0; such lines now use
``gt``. A ``let`` on a name that is also a node, such as ``low`` in the trim
bench, reads that node's whole waveform, which turned the search bounds into
vectors and made ``alter`` refuse its arguments. Control variables now have
names that no node uses (``search_low``). Neither ``par()`` in a measure nor
an indexed ``$&vector[i]`` works in a control block, so the benches measure
a difference vector made with ``let`` and copy indexed values into scalars
first.
