.subckt bias vdd vss en iref_cp iref_vtoi vmid

* ENABLE
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter

* BETA MULTIPLIER
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy
XM2 pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ratio 4 to XM1
XR1 nsrc vss vss sky130_fd_pr__res_high_po_0p69 l=27.5 $ sets the core current
XM3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for supply rejection
XM4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM3

* POWER DOWN
XMoffp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off switch, size irrelevant
XMoffn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off switch, size irrelevant

* START-UP
* The sense device holds start low once the core runs; the pull-up is weak so
* that a running core always wins.
XMsup start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
XMsense start nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM1, overpowers pull-up
XMsoff start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps start low when disabled
XMkick vdd start nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower, lifts nbias until the core runs

* OUTPUT MIRRORS
XMocp iref_cp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance
XMovi iref_vtoi nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance

* MIDPOINT DIVIDER
XMdiv dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 kOhm, small against the divider
XRtop dtop vmid vss sky130_fd_pr__res_high_po_0p69 l=66 $ upper leg
XRbot vmid vss vss sky130_fd_pr__res_high_po_0p69 l=62.5 $ lower leg

Cw_nbias nbias vss 5f $ mirror gate wiring to both outputs
.ends bias
