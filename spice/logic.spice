.subckt logic vdd vss refclk div bb bbpol rst_n wr_en addr0 addr1 addr2 addr3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ band0 band1 band2 trim0 trim1 trim2 strim0 strim1 strim2 strim3 strim4
+ nsel0 nsel1 inj_en pfd_en lowcur trk_up trk_dn preset kick lock

* INPUT LOADS
Cw_refclk refclk vss 4f  $ flop clock pins and wire
Cw_div    div    vss 3f  $ counter clock pin and wire
Cw_bb     bb     vss 2f  $ flop pin and wire
Cw_bbpol  bbpol  vss 2f  $ flop pin and wire
Cw_rst_n  rst_n  vss 4f  $ reset tree estimate

* INPUT BRIDGES
* Thresholds straddle mid-supply. Every delay is set, because XSPICE
* defaults to 1 ns.
aadc [refclk div bb bbpol rst_n wr_en addr0 addr1 addr2 addr3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7]
+ [refclk_d div_d bb_d bbpol_d rst_n_d wr_en_d addr0_d addr1_d addr2_d addr3_d
+ wdata0_d wdata1_d wdata2_d wdata3_d wdata4_d wdata5_d wdata6_d wdata7_d] logic_adc
.model logic_adc adc_bridge in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12

* LOGIC
* The first node of each list drives the most significant bit of the
* wrapper's vector. The library is placed in the run folder by the bench.
acosim [refclk_d div_d bb_d bbpol_d rst_n_d wr_en_d addr0_d addr1_d addr2_d addr3_d
+ wdata0_d wdata1_d wdata2_d wdata3_d wdata4_d wdata5_d wdata6_d wdata7_d]
+ [band0_d band1_d band2_d trim0_d trim1_d trim2_d strim0_d strim1_d strim2_d strim3_d strim4_d
+ nsel0_d nsel1_d inj_en_d pfd_en_d lowcur_d trk_up_d trk_dn_d preset_d kick_d lock_d] logic_cosim
.model logic_cosim d_cosim simulation="./realock_cosim.so" delay=1e-12

* OUTPUT BRIDGES
adac [band0_d band1_d band2_d trim0_d trim1_d trim2_d strim0_d strim1_d strim2_d strim3_d strim4_d
+ nsel0_d nsel1_d inj_en_d pfd_en_d lowcur_d trk_up_d trk_dn_d preset_d kick_d lock_d]
+ [band0_a band1_a band2_a trim0_a trim1_a trim2_a strim0_a strim1_a strim2_a strim3_a strim4_a
+ nsel0_a nsel1_a inj_en_a pfd_en_a lowcur_a trk_up_a trk_dn_a preset_a kick_a lock] logic_dac
.model logic_dac dac_bridge out_low=0 out_high=1.8 out_undef=0 input_load=1e-15
+ t_rise=50e-12 t_fall=50e-12

* OUTPUT BUFFERS
* Drive 1 is enough for every load here, and each one keeps the loop's device count down.
* The lock pin leaves the macro through its own pad buffer, so the bridge drives it directly.
Xbuf_band0  band0_a  vss vss vdd vdd band0  sky130_fd_sc_hd__buf_1  $ drive 1, band bank switch gates
Xbuf_band1  band1_a  vss vss vdd vdd band1  sky130_fd_sc_hd__buf_1  $ drive 1, band bank switch gates
Xbuf_band2  band2_a  vss vss vdd vdd band2  sky130_fd_sc_hd__buf_1  $ drive 1, band bank switch gates
Xbuf_trim0  trim0_a  vss vss vdd vdd trim0  sky130_fd_sc_hd__buf_1  $ drive 1, pulsegen tap select
Xbuf_trim1  trim1_a  vss vss vdd vdd trim1  sky130_fd_sc_hd__buf_1  $ drive 1, pulsegen tap select
Xbuf_trim2  trim2_a  vss vss vdd vdd trim2  sky130_fd_sc_hd__buf_1  $ drive 1, pulsegen tap select
Xbuf_strim0 strim0_a vss vss vdd vdd strim0 sky130_fd_sc_hd__buf_1  $ drive 1, samp delay trim switches
Xbuf_strim1 strim1_a vss vss vdd vdd strim1 sky130_fd_sc_hd__buf_1  $ drive 1, samp delay trim switches
Xbuf_strim2 strim2_a vss vss vdd vdd strim2 sky130_fd_sc_hd__buf_1  $ drive 1, samp delay trim switches
Xbuf_strim3 strim3_a vss vss vdd vdd strim3 sky130_fd_sc_hd__buf_1  $ drive 1, samp delay trim switches
Xbuf_strim4 strim4_a vss vss vdd vdd strim4 sky130_fd_sc_hd__buf_1  $ drive 1, samp delay trim switches
Xbuf_nsel0  nsel0_a  vss vss vdd vdd nsel0  sky130_fd_sc_hd__buf_1  $ drive 1, divider select gates
Xbuf_nsel1  nsel1_a  vss vss vdd vdd nsel1  sky130_fd_sc_hd__buf_1  $ drive 1, divider select gates
Xbuf_inj_en inj_en_a vss vss vdd vdd inj_en sky130_fd_sc_hd__buf_1  $ drive 1, pulsegen enable
Xbuf_pfd_en pfd_en_a vss vss vdd vdd pfd_en sky130_fd_sc_hd__buf_1  $ drive 1, pfd reset gating
Xbuf_lowcur lowcur_a vss vss vdd vdd lowcur sky130_fd_sc_hd__buf_1  $ drive 1, pump mode switches
Xbuf_trk_up trk_up_a vss vss vdd vdd trk_up sky130_fd_sc_hd__buf_1  $ drive 1, pump steering, edges inside the gate
Xbuf_trk_dn trk_dn_a vss vss vdd vdd trk_dn sky130_fd_sc_hd__buf_1  $ drive 1, pump steering, edges inside the gate
Xbuf_preset preset_a vss vss vdd vdd preset sky130_fd_sc_hd__buf_1  $ drive 1, filter preset switches
Xbuf_kick   kick_a   vss vss vdd vdd kick   sky130_fd_sc_hd__buf_1  $ drive 1, ring kick devices

.ends logic
