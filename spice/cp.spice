.subckt cp vdd vss up upb dn dnb trk_up trk_dn tgate lowcur iref_cp vctrl vc1

* REFERENCE
* Every mirror device is the same unit (pfet 1/4, nfet 0.5/8), so the ratios hold across the kit's
* width bins.
XMref iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 units of 0.5 uA, long for output resistance
XMpll_feed pll_nbias iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA into the down diode
XMpll_ndiode pll_nbias pll_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 20 units of 0.5 uA, long for output resistance
XMtrk_feed trk_nbias iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA into the tracking diode
XMtrk_ndiode trk_nbias trk_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 units, 2 uA

* PLL PARKING
* In lowcur both PLL sources are cut off at their switch pairs, so the tails left floating are
* small and nothing reaches vctrl even if up or dn toggle.
XMup_park up_tail lowcur up_source_d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series with the up source, 10 mV at 28 uA
XMdn_park dn_tail pll_on dn_source_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series with the down source, 8 mV at 28 uA
XMmode_n pll_on lowcur vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static mode bit
XMmode_p pll_on lowcur vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static mode bit

* PLL UP BRANCH
* The switches take the PFD outputs directly; the PFD aligns up and upb.
XMup_source up_source_d iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=56 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 56 units, 28 uA
XMup_out vctrl upb up_tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 60 mV drop at 28 uA, small gate charge
XMup_dump dump up up_tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of output switch

* PLL DOWN BRANCH
XMdn_source dn_source_d pll_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=56 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 56 units, 28 uA
XMdn_out vctrl dn dn_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 45 mV drop at 28 uA at vctrl 0.45 V
XMdn_dump dump dnb dn_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of output switch

* TRACKING GATES
* trk_up and trk_dn are low outside lowcur, so the gate pulse needs no mode term. The up
* and down pulses are skewed on purpose: the up steering pair loses about 0.15 fC per pulse
* and the down pair gains up to 0.15 fC, so equal gate widths would not give equal charge.
XMtu_nand_n1 tu_mid tgate tu_nand_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice unit
XMtu_nand_n2 tu_nand_s trk_up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice unit
XMtu_nand_p1 tu_mid tgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak and long: stretches the up pulse, which loses charge at its edges
XMtu_nand_p2 tu_mid trk_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pull-up, unit
XMtd_nand_n1 td_mid tgate td_nand_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak and long: delays the down pulse, which gains charge at its edges
XMtd_nand_n2 td_nand_s trk_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, with n1
XMtd_nand_p1 td_mid tgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pull-up, unit
XMtd_nand_p2 td_mid trk_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pull-up, unit
XMtu_n tu tu_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small switch gates
XMtu_p tu tu_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n for equal edges
XMtub_gn tub vdd tu_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate, delay matched to inverter
XMtub_gp tub vss tu_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pass gate, delay matched to inverter
XMtd_n td td_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small switch gates
XMtd_p td td_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n for equal edges
XMtdb_gn tdb vdd td_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate, delay matched to inverter
XMtdb_gp tdb vss td_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pass gate, delay matched to inverter

* TRACKING UP BRANCH
XMtu_source tu_tail iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 units, 3.5 uA
XMtu_out vc1 tub tu_tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 3.5 uA needs no more
XMtu_dump dump tu tu_tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of output switch

* TRACKING DOWN BRANCH
XMtd_source td_tail trk_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=7 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 7 units, 3.5 uA
XMtd_out vc1 td td_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 3.5 uA needs no more
XMtd_dump dump tdb td_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of output switch

* DUMP FOLLOWER
* The off current of both pumps goes to one dump node that follows vctrl, so a steering tail keeps
* its voltage through a switch-over and its junction charge stays off vctrl and vc1. In lowcur no
* current flows in R, so vctrl sits at vc1 for the tracking pump too. The 5 uA follower holds only
* while up and dn pulses roughly balance; during a one-sided pulse train (acquisition) the dump
* node sags and each pulse carries a few fC of error.
XMfol_in_p fol_fold vctrl fol_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for vctrl down to 0.45 V
XMfol_in_n dump dump fol_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of input device
XMfol_load_d fol_fold fol_fold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short and wide, so the follower holds vctrl up to 1.25 V
XMfol_load_o dump fol_fold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of load
XMfol_tail fol_tail trk_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 10 units, 5 uA, on in both modes
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds the dump node through pulses

* WIRE LOADS
Cw_up_tail up_tail vss 1f $ source to switch pair
Cw_dn_tail dn_tail vss 1f $ source to switch pair
Cw_dump dump vss 3f $ dump node to both pumps
.ends
