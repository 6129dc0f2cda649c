Logic came up without its reset values in the cosimulation
==========================================================

In the first d_cosim deck trim and nsel started at 0 instead of 4 and 2. The deck starts with rst_n
already low, so Verilator never saw a falling edge and the asynchronous reset branches did not run.

We build the library with `--x-initial-edge`, which makes Verilator treat the initial value as an
edge. The Icarus test checks the reset values on its own.
