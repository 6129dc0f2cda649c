tracking step: one up and one down step of the pump at lowcur into the filter, with vtoi on vctrl
.include header.spice
.include cells.spice

.param vc=0.85
.include params.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* DRIVERS
.subckt driver vdd vss in out
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver

* CONTROLS
* The PFD is held off, as in tracking. trk_up is high around the gate at 20 ns and trk_dn around
* the gate at 60 ns, both changing on the reference's falling edge as the logic does.
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Vtrk_up trk_up_src 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0)
Vtrk_dn trk_dn_src 0 pwl(0 0 55n 0 55.05n {vdd} 65n {vdd} 65.05n 0)
Vgate gate_src 0 pwl(0 0 20n 0 20.05n {vdd} 20.25n {vdd} 20.3n 0 60n 0 60.05n {vdd} 60.25n {vdd} 60.3n 0)
Xlow vdd 0 low_src low driver
Xhigh vdd 0 high_src high driver
Xtrk_up vdd 0 trk_up_src trk_up driver
Xtrk_dn vdd 0 trk_dn_src trk_dn driver
Xgate vdd 0 gate_src tgate driver

* PUMP, FILTER AND VTOI
* Vprobe counts the charge that the pump puts into vc1. vctrl and vc1 start at vc.
Xbias vdd 0 en iref_cp iref_vtoi vmid bias
Xcp vdd 0 low high low high trk_up trk_dn tgate high iref_cp vctrl vc1_pump cp
Vprobe vc1_pump vc1 0
Xlpf vdd 0 vctrl vc1 vmid low lpf
Xvtoi vdd 0 vctrl iref_vtoi pbias nbias vtoi
Cw_pbias pbias 0 0.6p
Cw_nbias nbias 0 0.3p
.ic v(vctrl)={vc} v(vc1)={vc}

.control
set num_threads=1
option method=trap klu

tran 50p 100n 0 50p

* UP STEP
meas tran q_up integ i(Vprobe) from=19n to=40n
meas tran vc1_before_up avg v(vc1) from=17n to=19.5n
meas tran vc1_after_up avg v(vc1) from=38n to=40n
meas tran vctrl_before_up avg v(vctrl) from=17n to=19.5n
meas tran vctrl_peak_up max v(vctrl) from=19.5n to=40n
meas tran vctrl_after_up avg v(vctrl) from=38n to=40n

* DOWN STEP
meas tran q_dn integ i(Vprobe) from=59n to=80n
meas tran vc1_before_dn avg v(vc1) from=57n to=59.5n
meas tran vc1_after_dn avg v(vc1) from=78n to=80n
meas tran vctrl_before_dn avg v(vctrl) from=57n to=59.5n
meas tran vctrl_peak_dn min v(vctrl) from=59.5n to=80n
meas tran vctrl_after_dn avg v(vctrl) from=78n to=80n

* DRIFT WITHOUT A STEP
meas tran vc1_quiet_a avg v(vc1) from=88n to=90n
meas tran vc1_quiet_b avg v(vc1) from=98n to=100n

let track_up_fc = q_up*1e15
let track_dn_fc = -q_dn*1e15
let vc1_step_up_uv = 1e6*(vc1_after_up - vc1_before_up)
let vc1_step_dn_uv = 1e6*(vc1_before_dn - vc1_after_dn)
let vctrl_excursion_up_uv = 1e6*(vctrl_peak_up - vctrl_before_up)
let vctrl_excursion_dn_uv = 1e6*(vctrl_before_dn - vctrl_peak_dn)
let vctrl_step_up_uv = 1e6*(vctrl_after_up - vctrl_before_up)
let vctrl_step_dn_uv = 1e6*(vctrl_before_dn - vctrl_after_dn)
let drift_uv_per_us = 1e6*(vc1_quiet_b - vc1_quiet_a)/10e-3
echo "track_up_fc = $&track_up_fc"
echo "track_dn_fc = $&track_dn_fc"
echo "vc1_step_up_uv = $&vc1_step_up_uv"
echo "vc1_step_dn_uv = $&vc1_step_dn_uv"
echo "vctrl_excursion_up_uv = $&vctrl_excursion_up_uv"
echo "vctrl_excursion_dn_uv = $&vctrl_excursion_dn_uv"
echo "vctrl_step_up_uv = $&vctrl_step_up_uv"
echo "vctrl_step_dn_uv = $&vctrl_step_dn_uv"
echo "vc1_drift_uv_per_us = $&drift_uv_per_us"
.endc
.end
