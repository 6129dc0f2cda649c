.subckt cp vdd vss up upb dn dnb trk_up trk_dn tgate lowcur iref_cp vctrl vc1

* REFERENCE
* Every mirror device is the same unit (pfet 2/4, nfet 0.5/8), so the ratios hold across the kit's
* width bins. iref_cp only biases the amplifier and the follower.
XMiref iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units of 0.5 uA
XMfix_feed fix_nbias iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA into the fixed diode
XMfix_ndiode fix_nbias fix_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 units, 2 uA

* VOLTAGE TO CURRENT
* The pump current follows vctrl over Rref, a string of the filter resistor's own segment. KVCO
* is close to f / vctrl at the balance and R tracks Rref, so Icp R KVCO / N holds at every corner.
* The amplifier copies vtoi's, with a native pair for the window at 1.71 V.
XMamp_fold_a amp_fold_a iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA
XMamp_fold_b amp_fold_b iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA
XMamp_tail amp_tail fix_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 uA
XRamp_cas vdd amp_cas_top vss sky130_fd_pr__res_high_po_0p69 l=200 $ 100 kOhm, 0.2 V at 2 uA
XMamp_cas_replica amp_cas amp_cas amp_cas_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the cascodes
XMamp_cas_sink amp_cas fix_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 uA
XMamp_in_sense amp_fold_a ref_sense amp_tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.6 um2, longest native length
XMamp_in_ctrl amp_fold_b vctrl amp_tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a gate on vctrl, no load on the filter
XMamp_cas_a amp_mirror amp_cas amp_fold_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 to 3 uA
XMamp_cas_b pref amp_cas amp_fold_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 to 3 uA
XMamp_mirror_a amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance
XMamp_mirror_b pref amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance
XMref ref_sense pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 24 units, 10.6 uA at vctrl 0.85 V
XRref_0 ref_sense ref_1 vss sky130_fd_pr__res_high_po_1p41 l=20.5 $ 16 of the filter's 5 kOhm segments
XRref_1 ref_1 ref_2 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_2 ref_2 ref_3 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_3 ref_3 ref_4 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_4 ref_4 ref_5 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_5 ref_5 ref_6 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_6 ref_6 ref_7 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_7 ref_7 ref_8 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_8 ref_8 ref_9 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_9 ref_9 ref_10 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_10 ref_10 ref_11 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_11 ref_11 ref_12 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_12 ref_12 ref_13 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_13 ref_13 ref_14 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_14 ref_14 ref_15 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRref_15 ref_15 vss vss sky130_fd_pr__res_high_po_1p41 l=20.5
XCpref pref vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds pref through the switches' kicks

* PUMP MIRRORS
XMpll_feed pll_nbias pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of Icp into the down diode
XMpll_ndiode pll_nbias pll_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 12 units
XMtrk_feed trk_nbias pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Icp/6 into the tracking diode
XMtrk_ndiode trk_nbias trk_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 units

* PLL PARKING
* In lowcur both PLL sources are cut off at their switch pairs, so the tails left floating are
* small and nothing reaches vctrl even if up or dn toggle.
XMup_park up_tail lowcur up_source_d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series with the up source, a few mV
XMdn_park dn_tail pll_on dn_source_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series with the down source, a few mV
XMmode_n pll_on lowcur vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static mode bit
XMmode_p pll_on lowcur vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static mode bit

* PLL UP BRANCH
* The switches take the PFD outputs directly; the PFD aligns up and upb.
XMup_source up_source_d pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 24 units, Icp
XMup_out vctrl upb up_tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drop at 16 uA, small gate charge
XMup_dump dump up up_tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of output switch

* PLL DOWN BRANCH
XMdn_source dn_source_d pll_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=24 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 24 units, Icp
XMdn_out vctrl dn dn_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small drop at vctrl 0.45 V
XMdn_dump dump dnb dn_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of output switch

* TRACKING GATES
* trk_up and trk_dn are low outside lowcur, so the gate pulse needs no mode term. The up pulse is
* stretched on purpose, because the up steering pair loses charge at its edges. With the down gate
* at unit size the two steps match at vctrl 0.85 V and part towards the window's ends.
XMtu_nand_n1 tu_mid tgate tu_nand_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice unit
XMtu_nand_n2 tu_nand_s trk_up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice unit
XMtu_nand_p1 tu_mid tgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak and long: stretches the up pulse, which loses charge at its edges
XMtu_nand_p2 tu_mid trk_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pull-up, unit
XMtd_nand_n1 td_mid tgate td_nand_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice unit
XMtd_nand_n2 td_nand_s trk_dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice unit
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
XMtu_source tu_tail pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 units, Icp/8
XMtu_out vc1 tub tu_tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 2 uA needs no more
XMtu_dump dump tu tu_tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of output switch

* TRACKING DOWN BRANCH
XMtd_source td_tail trk_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 3 units, Icp/8
XMtd_out vc1 td td_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 2 uA needs no more
XMtd_dump dump tdb td_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of output switch

* DUMP FOLLOWER
* The off current of both pumps goes to one dump node that follows vctrl, so a steering tail keeps
* its voltage through a switch-over and its junction charge stays off vctrl and vc1. In lowcur no
* current flows in R, so vctrl sits at vc1 for the tracking pump too. The follower is a copy of
* the reference amplifier, because a plain or lvt pair stops following near either end of the
* window at 1.71 V. It holds the dump node only while up and dn roughly balance. During a
* one-sided pulse train the node drifts on Cdump, by 75 mV in 5 ns at 15 uA.
XMfol_fold_a fol_fold_a iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA
XMfol_fold_b fol_fold_b iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA
XMfol_tail fol_tail fix_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 uA, on in both modes
XMfol_in_ctrl fol_fold_a vctrl fol_tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the reference amplifier
XMfol_in_dump fol_fold_b dump fol_tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the reference amplifier
XMfol_cas_a fol_mirror amp_cas fol_fold_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 to 3 uA
XMfol_cas_b dump amp_cas fol_fold_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 to 3 uA
XMfol_mirror_a fol_mirror fol_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance
XMfol_mirror_b dump fol_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, the follower's only compensation

* WIRE LOADS
Cw_up_tail up_tail vss 1f $ source to switch pair
Cw_dn_tail dn_tail vss 1f $ source to switch pair
Cw_dump dump vss 3f $ dump node to both pumps
Cw_pref pref vss 5f $ reference gate line to the sources
.ends
