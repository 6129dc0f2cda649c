.subckt lpf vdd vss vctrl vc1 vmid preset

* ZERO RESISTOR
XRzero_a vctrl r_mid vss sky130_fd_pr__res_high_po_1p41 l=20.5 $ 5 kOhm with its contacts, 1.41 um wide for matching
XRzero_b r_mid vc1 vss sky130_fd_pr__res_high_po_1p41 l=20.5 $ 5 kOhm with its contacts, 1.41 um wide for matching

* INTEGRATING CAPACITOR
XC1_0 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_2 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_3 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_4 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_5 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_6 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_7 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_8 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_9 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_10 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_11 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_12 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_13 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_14 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles
XC1_15 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77 $ 3.19 pF, one of 16 tiles

* RIPPLE CAPACITOR
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=35.57 l=35.57 $ 2.55 pF, one tile

* PRESET SWITCHES
Xpreset_inv preset vss vss vdd vdd preset_b sky130_fd_sc_hd__inv_1
XMpreset_ctrl_n vctrl preset vmid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 770 Ohm with the pfet at vmid, small next to 20 kOhm
XMpreset_ctrl_p vctrl preset_b vmid vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice n, helps above vmid
XMpreset_c1_n vc1 preset vmid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of vctrl switch
XMpreset_c1_p vc1 preset_b vmid vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of vctrl switch

* WIRE LOADS
Cw_vmid vmid vss 10f $ route from bias
.ends
