.subckt divider vdd vss clk nsel0 nsel1 div

* INPUT BUFFER
XMinn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ copy of the output buffer's first stage, equal ring load
XMinp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of the output buffer's first stage, equal ring load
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
XMfpn fp q1b vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ drives eight counter clock gates
XMfpp fp q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ drives eight counter clock gates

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

* MODULO-3 COUNTER, NEXT count0 = NOR(count0, count1), NEXT count1 = count0
* States 00, 10, 01; 11 falls into 01 on the first clock, so no reset is needed.
Cw_fp fp vss 1f $ clock wire across both counter flops
XM3pa s3a count0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series, clock at most 720 MHz
XM3pb s3b count1 s3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series, clock at most 720 MHz
XM3pk x3 fp s3b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series, clock at most 720 MHz
XM3na x3 count0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, slows the hold race
XM3nb x3 count1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, slows the hold race
XM3py y3 fp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge within half a 720 MHz cycle
XM3ny y3 x3 s3d vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ evaluates ahead of the hold race
XM3nk s3d fp vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ evaluates ahead of the hold race
XM3pq count0 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives five gates
XM3nq count0 y3 s3e vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives five gates
XM3nr s3e fp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives five gates

* The second counter flop also takes its input through an inverter, to delay it past the hold race.
XMc0bn count0b count0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the delay is wanted
XMc0bp count0b count0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, the delay is wanted
XM4pa s4a count0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, clock at most 720 MHz
XM4pk x4 fp s4a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, clock at most 720 MHz
XM4na x4 count0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, slows the hold race
XM4py y4 fp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge within half a 720 MHz cycle
XM4ny y4 x4 s4d vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ evaluates ahead of the hold race
XM4nk s4d fp vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ evaluates ahead of the hold race
XM4pq count1 y4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output stage and four gates
XM4nq count1 y4 s4e vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ drives the output stage and four gates
XM4nr s4e fp vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ drives the output stage and four gates

* SWALLOW CONTROL, mc = nsel0 AND count0 OR nsel1 AND (count0 OR count1)
* mc high divides the next prescaler cycle by 3; it is high in nsel0 + 2*nsel1 counter states, two at most.
* mc settles two prescaler clocks after fp rises, so these gates are minimum size.
XM5na m1 nsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, two clocks to settle
XM5nb mcb count0 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, two clocks to settle
XM5nc m2 nsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, two clocks to settle
XM5nd mcb count0 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, two clocks to settle
XM5ne mcb count1 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, two clocks to settle
XM5pa m3 nsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n, two clocks to settle
XM5pb m4 count0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n, two clocks to settle
XM5pc m3 count1 m4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n, two clocks to settle
XM5pd mcb nsel0 m3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n, two clocks to settle
XM5pe mcb count0 m3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n, two clocks to settle
XMmcn mc mcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two gates of flop 1
XMmcp mc mcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives two gates of flop 1

* OUTPUT DRIVER
XMo1n divb count1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ light load on the dynamic count1, sets the div rise
XMo1p divb count1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the dynamic count1
XMo2n div divb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 20 fF of flop clock and bridge, 70 ps edges
XMo2p div divb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.7 times the n, rise as fast as the fall
.ends divider
