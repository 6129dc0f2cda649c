.subckt refbuf vdd vss ref_in refclk
XM1n mid ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pad input, light on the pad
XM1p mid ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pad input, light on the pad
XM2n refclk mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF in under 80 ps
XM2p refclk mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 fF in under 80 ps
Cw_mid mid vss 1f $ short internal net
.ends refbuf
