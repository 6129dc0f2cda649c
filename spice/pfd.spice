.subckt pfd vdd vss refclk div pfd_en up upb dn dnb

* STATE FLIP-FLOPS
Xref_flop refclk vdd reset_b vss vss vdd vdd up_state sky130_fd_sc_hd__dfrtp_1
Xdiv_flop div vdd reset_b vss vss vdd vdd dn_state sky130_fd_sc_hd__dfrtp_1

* RESET PATH
* No delay cells: the gate and the flops' own reset-to-Q already give about 250 ps of overlap.
Xenable_inv pfd_en vss vss vdd vdd disable sky130_fd_sc_hd__inv_1
Xreset up_state dn_state disable vss vss vdd vdd reset_b sky130_fd_sc_hd__a21oi_2

* UP DRIVERS
* The complement branch passes through an always-on transmission gate in place of the
* first inverter, so up and upb switch within a few ps of each other.
XMup1n up_mid up_state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, first stage
XMup1p up_mid up_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice n for equal edges
XMup2n up up_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives switch gates and wire
XMup2p up up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice n for equal edges
XMupgn upb_mid vdd up_state vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass gate, delay matched to first inverter
XMupgp upb_mid vss up_state vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pass gate, delay matched to first inverter
XMupbn upb upb_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copy of up output stage
XMupbp upb upb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ copy of up output stage

* DOWN DRIVERS
XMdn1n dn_mid dn_state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, first stage
XMdn1p dn_mid dn_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice n for equal edges
XMdn2n dn dn_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives switch gates and wire
XMdn2p dn dn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice n for equal edges
XMdngn dnb_mid vdd dn_state vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass gate, delay matched to first inverter
XMdngp dnb_mid vss dn_state vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pass gate, delay matched to first inverter
XMdnbn dnb dnb_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copy of dn output stage
XMdnbp dnb dnb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ copy of dn output stage

* WIRE LOADS
Cw_reset reset_b vss 3f $ reset net to both flops
Cw_up up vss 5f $ route to pump
Cw_upb upb vss 5f $ route to pump
Cw_dn dn vss 5f $ route to pump
Cw_dnb dnb vss 5f $ route to pump
.ends
