Sampler output latch kept its old decision
==========================================

With the set-reset latch of NAND gates fed straight from the StrongARM nodes, the load on each node
depended on the stored state, and inputs of +-1 mV kept the previous decision.

A kit inverter now buffers each StrongARM node, and a NOR latch follows, so both nodes see the same
load every cycle.
