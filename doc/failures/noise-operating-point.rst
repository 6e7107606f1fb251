Operating point of the noise bench
==================================

At ss_cold the operating point of the noise deck failed gmin and source
stepping and silently fell back to a transient operating point. The deck sets
gmin to 1e-11, and no corner uses a transient operating point now.
