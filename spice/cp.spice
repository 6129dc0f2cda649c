.subckt cp vdd vss up upb dn dnb trk_up trk_dn tgate lowcur iref_cp vctrl vc1

* REFERENCE
* Every mirror device is the same unit (pfet 1/4, nfet 0.5/8), so the ratios hold across the kit's
* width bins.
XMref iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 units of 0.5 uA, long for output resistance

* MODE CONTROL
Xlowcur_inv lowcur vss vss vdd vdd pll_on sky130_fd_sc_hd__inv_1
XMpass_n iref_cp pll_on pll_pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bias pass gate, carries no current
XMpass_p iref_cp lowcur pll_pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bias pass gate, carries no current
XMkill_p pll_pbias pll_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks the up mirror off in tracking
XMkill_n pll_nbias lowcur vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks the down mirror off in tracking

* PLL BIAS
XMpll_feed pll_nbias pll_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA into the down diode
XMpll_ndiode pll_nbias pll_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 20 units of 0.5 uA, long for output resistance

* PLL SWITCH GATES
* Each switch gate passes through a NAND or NOR with the mode bit, so in tracking every PLL
* switch rests with its tail on the dump side and no charge reaches vctrl. NAND and NOR are sized
* for equal edges so that the two gates of a pair cross together.
XMup_out_gn1 up_out_gate up up_out_gs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice unit
XMup_out_gn2 up_out_gs pll_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice unit
XMup_out_gp1 up_out_gate up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up, unit
XMup_out_gp2 up_out_gate pll_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up, unit
XMup_dump_gp1 up_dump_gs upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, matches NAND pull-down
XMup_dump_gp2 up_dump_gate lowcur up_dump_gs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, matches NAND pull-down
XMup_dump_gn1 up_dump_gate upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ single pull-down, matches NAND pull-up
XMup_dump_gn2 up_dump_gate lowcur vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ single pull-down, matches NAND pull-up
XMdn_out_gp1 dn_out_gs dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, matches NAND pull-down
XMdn_out_gp2 dn_out_gate lowcur dn_out_gs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, matches NAND pull-down
XMdn_out_gn1 dn_out_gate dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ single pull-down, matches NAND pull-up
XMdn_out_gn2 dn_out_gate lowcur vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ single pull-down, matches NAND pull-up
XMdn_dump_gn1 dn_dump_gate dn dn_dump_gs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice unit
XMdn_dump_gn2 dn_dump_gs pll_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice unit
XMdn_dump_gp1 dn_dump_gate dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up, unit
XMdn_dump_gp2 dn_dump_gate pll_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up, unit

* PLL UP BRANCH
XMup_source up_tail pll_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=56 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 56 units, 28 uA
XMup_out vctrl up_out_gate up_tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 60 mV drop at 28 uA, small gate charge
XMup_dump pll_dump up_dump_gate up_tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of output switch

* PLL DOWN BRANCH
XMdn_source dn_tail pll_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=56 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 56 units, 28 uA
XMdn_out vctrl dn_out_gate dn_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 45 mV drop at 28 uA at vctrl 0.45 V
XMdn_dump pll_dump dn_dump_gate dn_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of output switch

* TRACKING GATES
* trk_up, trk_dn and lowcur are static around the gate pulse, so they are combined first and the
* pulse passes a single two-input NAND, which narrows it less than a three-input one.
Xtrk_up_enable trk_up lowcur vss vss vdd vdd tu_enable sky130_fd_sc_hd__and2_1
Xtrk_dn_enable trk_dn lowcur vss vss vdd vdd td_enable sky130_fd_sc_hd__and2_1
XMtu_nand_n1 tu_mid tgate tu_nand_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice unit
XMtu_nand_n2 tu_nand_s tu_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice unit
XMtu_nand_p1 tu_mid tgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up, unit
XMtu_nand_p2 tu_mid tu_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up, unit
XMtd_nand_n1 td_mid tgate td_nand_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice unit
XMtd_nand_n2 td_nand_s td_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice unit
XMtd_nand_p1 td_mid tgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up, unit
XMtd_nand_p2 td_mid td_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up, unit
XMtu_n tu tu_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small switch gates
XMtu_p tu tu_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice n for equal edges
XMtub_gn tub vdd tu_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass gate, delay matched to inverter
XMtub_gp tub vss tu_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pass gate, delay matched to inverter
XMtd_n td td_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small switch gates
XMtd_p td td_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice n for equal edges
XMtdb_gn tdb vdd td_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass gate, delay matched to inverter
XMtdb_gp tdb vss td_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pass gate, delay matched to inverter

* TRACKING BIAS
XMtrk_feed trk_nbias iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA into the tracking diode
XMtrk_ndiode trk_nbias trk_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 4 units, 2 uA

* TRACKING UP BRANCH
XMtu_source tu_tail iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 units, 3.5 uA
XMtu_out vc1 tub tu_tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 3.5 uA needs no more
XMtu_dump trk_dump tu tu_tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of output switch

* TRACKING DOWN BRANCH
XMtd_source td_tail trk_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=7 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 7 units, 3.5 uA
XMtd_out vc1 td td_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 3.5 uA needs no more
XMtd_dump trk_dump tdb td_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of output switch

* DUMP FOLLOWERS
* The off current goes to a dump node that follows the output, so a steering tail keeps its
* voltage through a switch-over and its junction charge stays off vctrl and vc1. The 5 uA
* follower holds only while up and dn pulses roughly balance; during a one-sided pulse train
* (acquisition) the dump node sags and each pulse carries a few fC of error.
XMpll_in_p pll_fold vctrl pll_ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for vctrl down to 0.45 V
XMpll_in_n pll_dump pll_dump pll_ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of input device
XMpll_load_d pll_fold pll_fold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um for load matching
XMpll_load_o pll_dump pll_fold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of load
XMpll_ota_tail pll_ota_tail pll_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=10 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 10 units, 5 uA, off in tracking
XCpll_dump pll_dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds the dump node through pulses
XMtrk_in_p trk_fold vc1 trk_ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for vc1 down to 0.45 V
XMtrk_in_n trk_dump trk_dump trk_ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of input device
XMtrk_load_d trk_fold trk_fold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um for load matching
XMtrk_load_o trk_dump trk_fold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of load
XMtrk_ota_tail trk_ota_tail trk_nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 4 units, 2 uA
XCtrk_dump trk_dump vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF holds the dump node through a gate pulse

* WIRE LOADS
Cw_pbias pll_pbias vss 5f $ mirror gate line
Cw_up_tail up_tail vss 1f $ source to switch pair
Cw_dn_tail dn_tail vss 1f $ source to switch pair
.ends
