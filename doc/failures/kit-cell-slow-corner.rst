Kit cells that stop the simulation at the slow corner
=====================================================

sky130_fd_sc_hd__dlygate4sd3_1 (a high-threshold pfet of 0.42/0.5) and a pfet of 0.42/20 in the
bias start-up stop ngspice at ss and 125 C, because the model's Dsub and Pclm go negative.

The samp hold chain uses long-channel inverters of our own, and the start-up pull-up is 0.42/8.
