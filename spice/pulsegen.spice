* Every trim ramp times on its rising edge, so an off plate only swings upward
* from vss and never forward-biases its switch.
.subckt pulsegen vdd vss refclk trim0 trim1 trim2 inj_en pulse samp tgate

* INPUT
XMin clkb refclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light on refclk
XMip clkb refclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light on refclk

* TRIM COMPLEMENTS
XMt0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
XMt0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
XMt1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
XMt1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
XMt2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
XMt2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum

* BULK DELAY
* The reset runs through a resistor so that launchb stays low about 1.5 ns after
* refclk falls; samp then ends on its own hold even when refclk falls early.
XMbp bulk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ timed edge with Cbulk
XMbn bulkr clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset edge only
XRb bulk bulkr vss sky130_fd_pr__res_high_po w=0.35 l=80 $ slow reset, about 75 kOhm
XCbulk bulk vss sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04 $ tgate width and common delay
XMkn launchb bulk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the bulk ramp
XMkp launchb bulk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives three ramps, tgate and hold
Cw_launchb launchb vss 2f $ runs to every branch

* EARLY EDGE
XMep early launchb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the centre ramp, 6.5 ps per fF
XMen early launchb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset edge only
XCef early vss sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37 $ widest pulse position
XCe0 early e0 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 $ one step, 21 ps
XMe0 e0 trim0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XCe1 early e1 sky130_fd_pr__cap_mim_m3_1 w=1.68 l=1.68 $ two steps
XMe1 e1 trim1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice bit 0, same time constant
XCe2 early e2 sky130_fd_pr__cap_mim_m3_1 w=2.44 l=2.44 $ four steps
XMe2 e2 trim2b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ four times bit 0, same time constant
XMeap earlyb early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ squares the early ramp
XMebp earlyb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds earlyb high without injection
XMean earlyb early ea vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ squares the early ramp
XMebn ea inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ injection enable
XMfn earlyd earlyb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ drives one pulse gate input
XMfp earlyd earlyb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives one pulse gate input

* LATE EDGE
* The late ramp starts at the early edge, so its ramp is the pulse width and its
* bank carries twice the early steps.
XMlp late earlyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the early ramp
XMln late earlyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset edge only
XClf late vss sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72 $ narrowest pulse
XCl0 late l0 sky130_fd_pr__cap_mim_m3_1 w=1.69 l=1.69 $ two early steps, 43 ps of width
XMl0 l0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same time constant as XMe0
XCl1 late l1 sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46 $ four early steps
XMl1 l1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ same time constant as XMe1
XCl2 late l2 sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54 $ eight early steps
XMl2 l2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ same time constant as XMe2
XMlan lateb late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ squares the late ramp
XMlap lateb late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ squares the late ramp

* PULSE
XMpap pulseb earlyd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the output stage
XMpbp pulseb lateb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the output stage
XMpan pulseb earlyd pa vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stacked pair, drives the output stage
XMpbn pa lateb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stacked pair, drives the output stage
XMon pulse pulseb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 15 fF switch gate, 75 ps edges
XMop pulse pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 fF switch gate, 75 ps edges

* CENTRE
XMcp centre launchb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the early ramp
XMcn centre launchb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset edge only
* samp leads the pulse centre by about 72 ps at tt, where the samplers balance in
* the closed loop: the locked stage-0 crossing sits about 25 ps ahead of the
* centre and a sampler decides about 49 ps after its clock edge. samp moves about
* 6 ps later per fF added on this node.
XCc centre vss sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 $ samp 72 ps ahead of the pulse centre
XCoffset centre vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ offset knob at its smallest

* SAMPLE CLOCK
* The hold reset is weaker than the centre reset, so holdb rises only after the
* centre ramp has fallen and samp cannot fire twice.
XMhp holdd launchb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light, the resistor sets the time
XRh holdd hold vss sky130_fd_pr__res_high_po w=0.35 l=92 $ samp high time with Chold
XChold hold vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ samp high time
XMhn hold launchb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, slow rearm
XMin3 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ squares the hold ramp
XMip3 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ squares the hold ramp
XMsap sampb centre vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ squares the centre ramp
XMsbp sampb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ ends samp
XMsan sampb centre sa vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ stacked pair, fast samp rise
XMsbn sa holdb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ stacked pair, ends samp
XMtn samp sampb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two sampler clocks, 95 ps edges
XMtp samp sampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two sampler clocks, 95 ps edges

* TRACKING GATE
XMgap tgateb refclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light on refclk
XMgbp tgateb launchb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ends tgate at the bulk tap
XMgan tgateb refclk ga vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, light on refclk
XMgbn ga launchb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, ends tgate
XMun tgate tgateb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ 10 fF pump gate
XMup tgate tgateb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 10 fF pump gate
.ends pulsegen
