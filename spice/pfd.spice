.subckt pfd vdd vss refclk div pfd_en up upb dn dnb

* RESET
* The reset gate takes the active-low states, so pfd_en folds into one OAI without an inverter.
* Its pull-up is two half stacks in opposite order, so the pulse is the same whichever flop
* sets first. With one stack a leading reference precharged its middle node and cut the pulse
* at ff by 14 ps.
XMrst_na reset ref_state rst_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMrst_nb reset div_state rst_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMrst_ne rst_s pfd_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMrst_pa rst_m ref_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half stack, ref first
XMrst_pb reset div_state rst_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half stack, ref first
XMrst_pc rst_n div_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half stack, div first
XMrst_pd reset ref_state rst_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half stack, div first
XMrst_pe reset pfd_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, enable is static
XMrstb_n reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.70 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ narrow, holds the pulse above 150 ps at ff
XMrstb_p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ release edge is not timed

* REF FLIP-FLOP
* arm is high while the clock is low and is cleared once the state sets or while reset is
* high, so a rising edge that reset held off is dropped and pfd_en rising sets nothing.
XMref_arm_p ref_arm refclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 5 ns to charge
XMref_arm_nc ref_arm refclk ref_arm_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMref_arm_nq ref_arm_s ref_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disarms within the reset pulse
XMref_arm_nr ref_arm_s reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMref_set_nc ref_state refclk ref_set_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high stack, twice unit
XMref_set_na ref_set_s ref_arm ref_hold_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high stack, twice unit
XMref_hold_n ref_state ref_q ref_hold_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the set state
XMref_rst_n ref_hold_s reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ foot of the stack, twice unit
XMref_rst_p ref_state reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ clears the state, sets the pulse fall
XMref_keep_p ref_state ref_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, the set stack overrides it
XMref_q_n ref_q ref_state vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ slow fall, aligns upb rise with up fall
XMref_q_p ref_q ref_state vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives keeper, arm and upb stage

* UP DRIVERS
* The true output passes an always-on transmission gate in place of the complement's
* first inverter, so up and upb switch within a few ps of each other.
XMup_gn up_mid vdd ref_state vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate, delay matched to the state inverter
XMup_gp up_mid vss ref_state vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate, delay matched to the state inverter
XMup_n up up_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives switch gate and wire
XMup_p up up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice n for equal edges
XMupb_n upb ref_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of up output stage
XMupb_p upb ref_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ copy of up output stage

* DIV FLIP-FLOP
* arm is high while the clock is low and is cleared once the state sets or while reset is
* high, so a rising edge that reset held off is dropped and pfd_en rising sets nothing.
XMdiv_arm_p div_arm div vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 5 ns to charge
XMdiv_arm_nc div_arm div div_arm_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMdiv_arm_nq div_arm_s div_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disarms within the reset pulse
XMdiv_arm_nr div_arm_s reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMdiv_set_nc div_state div div_set_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high stack, twice unit
XMdiv_set_na div_set_s div_arm div_hold_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high stack, twice unit
XMdiv_hold_n div_state div_q div_hold_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the set state
XMdiv_rst_n div_hold_s reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ foot of the stack, twice unit
XMdiv_rst_p div_state reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ clears the state, sets the pulse fall
XMdiv_keep_p div_state div_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, the set stack overrides it
XMdiv_q_n div_q div_state vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ slow fall, aligns dnb rise with dn fall
XMdiv_q_p div_q div_state vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives keeper, arm and dnb stage

* DN DRIVERS
* The true output passes an always-on transmission gate in place of the complement's
* first inverter, so dn and dnb switch within a few ps of each other.
XMdn_gn dn_mid vdd div_state vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate, delay matched to the state inverter
XMdn_gp dn_mid vss div_state vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate, delay matched to the state inverter
XMdn_n dn dn_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives switch gate and wire
XMdn_p dn dn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice n for equal edges
XMdnb_n dnb div_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of dn output stage
XMdnb_p dnb div_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ copy of dn output stage

* WIRE LOADS
Cw_reset reset_b vss 3f $ reset net to both flops
Cw_up up vss 5f $ route to pump
Cw_upb upb vss 5f $ route to pump
Cw_dn dn vss 5f $ route to pump
Cw_dnb dnb vss 5f $ route to pump
.ends
