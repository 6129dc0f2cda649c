.subckt pulsegen vdd vss refclk trim0 trim1 trim2 strim0 strim1 strim2 strim3 strim4 nsel0 nsel1
+ inj_en pulse samp tgate

* INPUT AND COMMON DELAY
XMi1n c1 refclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light on refclk
XMi1p c1 refclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light on refclk
XMi2n launch c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, common delay
XMi2p launch c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, common delay
XMi3n launchb launch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four branch drivers
XMi3p launchb launch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four branch drivers
Cw_launchb launchb vss 3f $ runs to every branch

* PULSE RAMP DELAY
* The ring's lock point follows the end of the pulse, not its centre, so samp is
* timed against the pulse end. This gate delay and the poly ramps below share the
* lead in the mix that spreads least against the ring over corners.
XMd1n pre1 launchb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulse-only delay
XMd1p pre1 launchb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.16 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulse-only delay
XMd2n launchd pre1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the pulse ramps
XMd2p launchd pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the pulse ramps

* TRIM COMPLEMENTS
XMt0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
XMt0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
XMt1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
XMt1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
XMt2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
XMt2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum

* SAMPLE RAMP
* Every edge is timed by a poly resistor charging pfet gates. A trim unit is a
* minimum pfet gate behind a minimum nfet switch on its gate side, so an unselected
* gate floats with no junction to forward-bias.
XMsdn sd launchb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset only
XMsdp sd launchb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a tenth of the ramp resistor
XRs sd sr vss sky130_fd_pr__res_high_po_0p35 l=1.8 $ about 3 kOhm, 3.2 ps per trim unit
XMs0 sr strim0 sg0 vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ one unit, wider to match the upper bits
XCs0 vdd sg0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.43 l=0.15 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ one unit, wider to match the upper bits
XMs1 sr strim1 sg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 $ two units
XCs1 vdd sg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 $ two units
XMs2 sr strim2 sg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 $ four units
XCs2 vdd sg2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 $ four units
XMs3 sr strim3 sg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 $ eight units
XCs3 vdd sg3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 $ eight units
XMs4 sr strim4 sg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 $ sixteen units
XCs4 vdd sg4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=15 $ one short, the last switch makes up most of it

* N STEP
* Two switches in parallel select the first group for N = 7 and 8, and the second
* is added for N = 8. The steps follow the ring's lock point, about 33 and 70 ps
* later at N = 7 and 6, a little more than T_out/8 alone.
XMna0 sr nsel0 sga vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=11 $ N = 7
XMna1 sr nsel1 sga vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=11 $ N = 8
XCna vdd sga vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=11 $ N = 7 against N = 6
XMnb sr nsel1 sgb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=9 $ N = 8
XCnb vdd sgb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=9 $ N = 8 against N = 7
Cw_sr sr vss 2f $ strap along the trim bank
XCsf vdd sr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ places the settled balance mid-range over corners and N

* SAMPLE CLOCK
* Four stages, one more than from the late ramp to the pulse end, so that the gate
* delays left in the lead spread with corners like the ring's lock point does.
XMsqn sampb sr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ squares the ramp, same as the late squarer
XMsqp sampb sr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ squares the ramp, same as the late squarer
XMs2n samp1 sampb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMs2p samp1 sampb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMs3n sampb2 samp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ taper to the output
XMs3p sampb2 samp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ taper to the output

* SAMPLE WINDOW
* samp falls again about 1 ns after it rises. While samp is high the samplers' input
* pairs conduct and load the ring nodes, and a samp held for half the reference
* period delayed the ring by about 58 ps every cycle, a reference spur of -27 dBc.
XMw1n sw1 sampb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ empties the window capacitor while refclk is low
XMw1p sw1 sampb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ charges the window capacitor, sets the window
XCw1 vss sw1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ window capacitor
XMw2n sw2 sw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ squares the window ramp
XMw2p sw2 sw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ squares the window ramp
XMw3n swe sw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMw3p swe sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMson1 samp sampb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two sampler clocks and wire
XMson2 samp swe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends the window
XMsop1 samp sampb2 sp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, twice the inverter's pfet
XMsop2 sp swe vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, twice the inverter's pfet

* EARLY RAMP
* The early edge moves earlier as the width code rises, so its units follow the complements.
XMedn ed launchd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset only
XMedp ed launchd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a tenth of the ramp resistor
XRe ed er vss sky130_fd_pr__res_high_po_0p35 l=7.7 $ about 8 kOhm, 21 ps per two units
XCef vdd er vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ earliest early edge
XMe0 er trim0b eg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 $ two units, half a width step
XCe0 vdd eg0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 $ two units, half a width step
XMe1 er trim1b eg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 $ four units
XCe1 vdd eg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 $ four units
XMe2 er trim2b eg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 $ eight units
XCe2 vdd eg2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 $ eight units
XMeqn eb er vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the slow ramp with gain to spare
XMeqp eb er vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ squares the slow ramp with gain to spare
XMeon early eb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one gate input
XMeop early eb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ one gate input

* LATE RAMP
XMldn ld launchd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset only
XMldp ld launchd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as the early driver
XRl ld lr vss sky130_fd_pr__res_high_po_0p35 l=7.7 $ same as the early ramp
XClf vdd lr vdd vdd sky130_fd_pr__pfet_01v8 w=2.43 l=2.43 ad=0.705 as=0.705 pd=5.44 ps=5.44 $ narrowest pulse
XMl0 lr trim0 lg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 $ same as the early bit
XCl0 vdd lg0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 $ same as the early bit
XMl1 lr trim1 lg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 $ same as the early bit
XCl1 vdd lg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 $ same as the early bit
XMl2 lr trim2 lg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 $ same as the early bit
XCl2 vdd lg2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 $ same as the early bit
XMlqn lateb lr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the slow ramp with gain to spare
XMlqp lateb lr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ squares the slow ramp with gain to spare

* PULSE
* The early ramp empties first when refclk falls, so the gate never opens a second time.
XMpan pulseb early pa vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series
XMpbn pa lateb pc vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series
XMpcn pc inj_en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ injection enable
XMpap pulseb early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the output stage
XMpbp pulseb lateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the output stage
XMpcp pulseb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the output stage
XMon pulse pulseb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 15 fF switch gate
XMop pulse pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 fF switch gate

* TRACKING GATE
XMtdn td launchb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset only
XMtdp td launchb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as the early driver
XRt td tr vss sky130_fd_pr__res_high_po_0p35 l=7.7 $ same as the early ramp
XCt vdd tr vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 250 ps gate
XMtqn trb tr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ squares the ramp, light on it
XMtqp trb tr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ squares the ramp, light on it
XMgap tgateb launch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ opens at refclk
XMgbp tgateb trb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ closes at the ramp
XMgan tgateb launch ga vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair
XMgbn ga trb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair
XMun tgate tgateb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ 10 fF pump gate
XMup tgate tgateb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 10 fF pump gate
.ends pulsegen
