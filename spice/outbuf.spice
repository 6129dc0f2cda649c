.subckt outbuf vdd vss in out

* FIRST STAGE
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ longer against trip-point mismatch, the largest share of the buffers' skew; same gate on every ring node
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ trip point near mid-supply against the longer nfet
Cw_mid mid vss 1f $ wire between stages

* SPINE DRIVER
* One finger: the kit's model of a 3 um finger at this length stops ngspice at ff (negative u0).
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 54 ps fall into 100 fF, fanout 4 from the first stage
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.92 pd=18.9 ps=28.4 $ 51 ps rise into 100 fF; three times the nfet for the weak pfet
.ends outbuf
