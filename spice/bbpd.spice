.subckt bbpd vdd vss inp inn samp out

* TAIL
XMtail tail samp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the pair, so the tail node settles within the samp edge

* INPUT PAIR
XMinp midp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring dummies copy this gate
XMinn midn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring dummies copy this gate

* CROSS-COUPLED LATCH
XMlnp latp latn midp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light latch nodes for early decision
XMlnn latn latp midn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light latch nodes for early decision
XMlpp latp latn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light latch nodes for early decision
XMlpn latn latp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light latch nodes for early decision

* REGENERATION BYPASS
* The bypass grounds both internal nodes 54 ps after samp rises, so the latch stops regenerating through the input pair.
* At 0.6 V common mode the pair carries about 8 uA, and without the bypass 10 mV did not resolve within a 2 ns samp pulse.
* The bypass also ends the sampling window: the sampler sees the input about 37 ps after the samp edge.
Xdelay1 samp vss vss vdd vdd sampb sky130_fd_sc_hd__inv_1
Xdelay2 sampb vss vss vdd vdd sampd sky130_fd_sc_hd__inv_1
XMbp midp sampd tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resolves 1 mV at 0.6 V common mode in 0.6 ns
XMbn midn sampd tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resolves 1 mV at 0.6 V common mode in 0.6 ns

* PRECHARGE
XMrlp latp samp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 7 ns to precharge
XMrln latn samp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 7 ns to precharge
XMrmp midp samp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 7 ns to precharge
XMrmn midn samp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 7 ns to precharge
Cw_latp latp vss 1f $ wire to the set-reset latch
Cw_latn latn vss 1f $ wire to the set-reset latch

* SET-RESET LATCH
* The inverters keep the latch nodes' load independent of the stored state. A NAND there loads its input
* differently with its other input high or low, which gave the sampler hysteresis of more than 1 mV.
Xinvp latp vss vss vdd vdd decp sky130_fd_sc_hd__inv_1
Xinvn latn vss vss vdd vdd decn sky130_fd_sc_hd__inv_1
Xnorq decn qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
Xnorqb decp q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1
Xdrive q vss vss vdd vdd out sky130_fd_sc_hd__buf_2
.ends bbpd
