Netlist measures beside a control block
=======================================

A deck with ``.meas`` lines in the netlist and ``run`` in a ``.control`` block
evaluated each measure twice, and the second evaluation failed. Under signoff
such a run then hung without using any CPU. Every deck now measures inside its
control block only, with netlist parameters passed in by ``.csparam``.
