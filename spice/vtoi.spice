.subckt vtoi vdd vss vctrl iref_vtoi pbias nbias

* REFERENCE
XMref iref_vtoi iref_vtoi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long diode for the 10 uA reference
XMfold_a fold_a iref_vtoi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 uA, above the tail so the cascodes never starve
XMfold_b fold_b iref_vtoi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 uA, above the tail so the cascodes never starve
XMtail_feed tail_bias iref_vtoi vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 4 uA
XMtail_diode tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low saturation voltage for the tail
XMtail tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA sets the loop near 100 MHz

* CASCODE BIAS
* The replica sets the fold nodes one resistor drop below vdd, so the fold sources stay saturated
* at 1.71 V while the native pair sees vctrl up to 1.25 V.
XRcas vdd cas_top vss sky130_fd_pr__res_high_po_0p69 l=100 $ 48 kOhm, 0.2 V at 4 uA
XMcas_replica cas_bias cas_bias cas_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the cascodes
XMcas_sink cas_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA

* INPUT PAIR
* Native devices, so that the tail keeps its headroom at vctrl 0.45 V and the drains stay
* saturated at 1.25 V. A plain or lvt pair covers only one end of the window at 1.71 V.
XMin_sense fold_a sense tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.6 um2, longest length of the native bins
XMin_ctrl fold_b vctrl tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ only a gate on vctrl, no load on the filter

* FOLDED CASCODE
XMcas_a mirror cas_bias fold_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 to 15 uA
XMcas_b amp cas_bias fold_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 to 15 uA
XMmirror_a mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance
XMmirror_b amp mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance

* VOLTAGE TO CURRENT
* The amplifier holds sense at vctrl, so the ring current is vctrl over Rconv with no threshold
* in it. Mconv copies the ring's starving pfet at one eighth.
XMconv sense amp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 1:8 of the starving pfet, 2.1 um2 for flicker
XRconv sense vss vss sky130_fd_pr__res_high_po_1p41 l=48 $ 11.2 kOhm, 76 uA at vctrl 0.85 V, so that 800 MHz lies within half a band step of the drawn ring's fastest band at vmid at ss, with the larger loads of its second revision

* RING SIDE
* Riso keeps most of the starving pfets' kickback off the loop. With the ring gates behind it the
* loop needs no compensation capacitor, 80 to 110 MHz and over 90 degrees at tt.
XRiso amp pbias vss sky130_fd_pr__res_high_po_1p41 l=8 $ 2 kOhm

* NBIAS
XMcopy nbias amp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as Mconv
XMdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1:8 of the starving nfet, 1.05 um2
XCnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against the rails' kickback, small for a fast start

* WIRE ESTIMATE
Cw_pbias pbias vss 10f $ route to the four stages
Cw_nbias nbias vss 10f $ route to the four stages
.ends vtoi
