.subckt divider vdd vss clk nsel0 nsel1 div

* INPUT BUFFER
XMinn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the output buffer's first stage, equal ring load
XMinp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the output buffer's first stage, equal ring load
XMshn clki clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 8 clock gates, 30 ps edges
XMshp clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n for equal edges
Cw_clki clki vss 2f $ clock wire across both flops

* PRESCALER FLOP 1, NEXT q1 = NOR(q1, q2 AND mc)
XM1pa s1a q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, 1.44 GHz margin
XM1pb s1b q2 s1a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, 1.44 GHz margin
XM1pc s1b mc s1a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, 1.44 GHz margin
XM1pk x1 clki s1b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, 1.44 GHz margin
XM1na x1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, x1 held only through clock high
XM1nb x1 q2 s1c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, x1 held only through clock high
XM1nc s1c mc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, x1 held only through clock high
XM1py y1 clki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a 1.44 GHz cycle
XM1ny y1 x1 s1d vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ evaluates ahead of the hold race
XM1nk s1d clki vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ evaluates ahead of the hold race
XM1pq q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives flop gates and the buffer
XM1nq q1 y1 s1e vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ drives flop gates and the buffer
XM1nr s1e clki vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ drives flop gates and the buffer

* PRESCALER OUTPUT BUFFER
XMq1bn q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the dynamic q1
XMq1bp q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the dynamic q1
XMfpn fp q1b vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ drives two kit flop clocks
XMfpp fp q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ drives two kit flop clocks

* PRESCALER FLOP 2, NEXT q2 = q1
* Its input comes from q1b, not q1: the inverter's delay keeps x2 from discharging while y2 still evaluates after an edge that makes q1 fall.
XM2pa s2a q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, 1.44 GHz margin
XM2pk x2 clki s2a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, 1.44 GHz margin
XM2na x2 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, slows the hold race
XM2py y2 clki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a 1.44 GHz cycle
XM2ny y2 x2 s2d vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ evaluates ahead of the hold race
XM2nk s2d clki vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ evaluates ahead of the hold race
XM2pq q2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two gates of flop 1
XM2nq q2 y2 s2e vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two gates of flop 1
XM2nr s2e clki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two gates of flop 1

* MODULO-3 COUNTER
* States 00, 10, 01; 11 falls into 01 on the first clock, so no reset is needed.
Xnext count0 count1 vss vss vdd vdd next sky130_fd_sc_hd__nor2_1
Xcount0 fp next vss vss vdd vdd count0 sky130_fd_sc_hd__dfxtp_1
Xcount1 fp count0 vss vss vdd vdd count1 sky130_fd_sc_hd__dfxtp_1

* SWALLOW CONTROL
* mc high divides the next prescaler cycle by 3; it is high in nsel0 + 2*nsel1 counter states, two at most.
Xany nsel0 nsel1 vss vss vdd vdd nsel_any sky130_fd_sc_hd__or2_1
Xmc count0 nsel_any count1 nsel1 vss vss vdd vdd mc sky130_fd_sc_hd__a22o_1

* OUTPUT DRIVER
Xdrive count1 vss vss vdd vdd div sky130_fd_sc_hd__buf_4 $ 20 fF of flop clock and bridge, 90 ps edges
.ends divider
