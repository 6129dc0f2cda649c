* The timed edge on mid rises, so an off plate only swings upward and never
* forward-biases its switch. A falling timed edge pumped the off plates and made
* them load the node from the second cycle on.
.subckt pulsegen_trim vdd vss in mid out
XMin drive in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input inverter, light
XMip drive in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input inverter, light
XMdp mid drive vdd vdd sky130_fd_pr__pfet_01v8 w=1.66 l=0.15 ad=0.481 as=0.481 pd=3.9 ps=3.9 $ driver, sets delay per fF
XMdn mid drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset edge only
XMrn r1 mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ restore, timed falling edge
XMrp r1 mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restore, light on mid
XMbn out r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output gate
XMbp out r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output gate
.ends pulsegen_trim

.subckt pulsegen_slow vdd vss in mid out
XMdn mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twice minimum length, halves the fixed caps
XMdp mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset edge only
XMrn out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restore, light on mid
XMrp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ restore, timed rising edge
.ends pulsegen_slow

.subckt pulsegen_cell vdd vss node on
XC node plate sky130_fd_pr__cap_mim_m3_1 w=1 l=1.12 $ half step, smallest plate
XMsw plate on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, 5 ps with the plate
.ends pulsegen_cell

.subckt pulsegen_bank vdd vss node b0 b1 b2
X0a vdd vss node b0 pulsegen_cell
X0b vdd vss node b0 pulsegen_cell
X1a vdd vss node b1 pulsegen_cell
X1b vdd vss node b1 pulsegen_cell
X1c vdd vss node b1 pulsegen_cell
X1d vdd vss node b1 pulsegen_cell
X2a vdd vss node b2 pulsegen_cell
X2b vdd vss node b2 pulsegen_cell
X2c vdd vss node b2 pulsegen_cell
X2d vdd vss node b2 pulsegen_cell
X2e vdd vss node b2 pulsegen_cell
X2f vdd vss node b2 pulsegen_cell
X2g vdd vss node b2 pulsegen_cell
X2h vdd vss node b2 pulsegen_cell
.ends pulsegen_bank

.subckt pulsegen_halfbank vdd vss node
X0 vdd vss node vdd pulsegen_cell
X1 vdd vss node vdd pulsegen_cell
X2 vdd vss node vdd pulsegen_cell
X3 vdd vss node vdd pulsegen_cell
X4 vdd vss node vdd pulsegen_cell
X5 vdd vss node vdd pulsegen_cell
X6 vdd vss node vdd pulsegen_cell
X7 vdd vss node vss pulsegen_cell
X8 vdd vss node vss pulsegen_cell
X9 vdd vss node vss pulsegen_cell
X10 vdd vss node vss pulsegen_cell
X11 vdd vss node vss pulsegen_cell
X12 vdd vss node vss pulsegen_cell
X13 vdd vss node vss pulsegen_cell
.ends pulsegen_halfbank

.subckt pulsegen vdd vss refclk trim0 trim1 trim2 inj_en pulse samp tgate

* INPUT
Xin refclk vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Cw_clk clk vss 3f $ fan-out to three paths and tgate

* TRIM COMPLEMENTS
Xt0 trim0 vss vss vdd vdd trim0b sky130_fd_sc_hd__inv_1
Xt1 trim1 vss vss vdd vdd trim1b sky130_fd_sc_hd__inv_1
Xt2 trim2 vss vss vdd vdd trim2b sky130_fd_sc_hd__inv_1

* EARLY PATH
XEa vdd vss clk ema ea pulsegen_slow
XEb vdd vss ea emb eb pulsegen_slow
XEt vdd vss eb emt early pulsegen_trim
XEbank vdd vss emt trim0b trim1b trim2b pulsegen_bank

* LATE PATH
XLa vdd vss clk lma la pulsegen_slow
XLb vdd vss la lmb lb pulsegen_slow
XLt vdd vss lb lmt late pulsegen_trim
XLbank vdd vss lmt trim0 trim1 trim2 pulsegen_bank
XCLa lma vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=3.04 $ half the late offset
XCLb lmb vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=3.04 $ half the late offset

* CENTRE PATH
XSa vdd vss clk sma sa pulsegen_slow
XSb vdd vss sa smb sb pulsegen_slow
XSt vdd vss sb smt centre pulsegen_trim
XSbank vdd vss smt pulsegen_halfbank
XCSa sma vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.88 $ half the late offset, less the gate skew

* PULSE
XLinv1 lateb late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ late complement, fast
XLinv2 lateb late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ late complement, fast
Xpn early lateb inj_en vss vss vdd vdd pulseb sky130_fd_sc_hd__nand3_2
XMpn pulse pulseb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 15 fF switch gate
XMpp pulse pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 fF switch gate

* SAMPLE CLOCK
XMh1n h1 centre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light on centre
XMh1p h1 centre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light on centre
XMh2n h2 h1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, samp high time
XMh2p h2 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, samp high time
XMh3n sdb h2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, samp high time
XMh3p sdb h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, samp high time
Xsn centre sdb vdd vss vss vdd vdd sampb sky130_fd_sc_hd__nand3_2
XMsn samp sampb vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.386 as=0.386 pd=3.24 ps=3.24 $ pulse driver scaled to 20 fF
XMsp samp sampb vdd vdd sky130_fd_pr__pfet_01v8 w=2.66 l=0.15 ad=0.771 as=0.771 pd=5.9 ps=5.9 $ pulse driver scaled to 20 fF

* TRACKING GATE
XTa vdd vss clk tma ta pulsegen_slow
XCTa tma vss sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 $ sets the 250 ps gate
XTinv1 tb ta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ complement
XTinv2 tb ta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement
Xtn clk tb vss vss vdd vdd tgateb sky130_fd_sc_hd__nand2_1
XMtn tgate tgateb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ 10 fF pump gate
XMtp tgate tgateb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 10 fF pump gate
.ends pulsegen
