* cp testbench: pump currents and mismatch over vctrl, tracking charge per gate pulse
.include header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/pfd.spice
.include ../spice/cp.spice

* SUPPLIES
Vdd vdd 0 1.8
Vss vss 0 0
Vhigh high 0 1.8

* TEST PULSES
* up and dn are high for 5 ns of each 10 ns period, tgate for 250 ps, all through kit buffers.
Vpulse pulse_src 0 pwl(0 0 1n 0 1.05n 1.8 6n 1.8 6.05n 0 11n 0) r=1n
Vpulse_b pulse_b_src 0 pwl(0 1.8 1n 1.8 1.05n 0 6n 0 6.05n 1.8 11n 1.8) r=1n
Vgate gate_src 0 pwl(0 0 7.5n 0 7.55n 1.8 7.75n 1.8 7.8n 0 17.5n 0) r=7.5n
Xpulse_buffer pulse_src vss vss vdd vdd test_on sky130_fd_sc_hd__buf_2
Xpulse_b_buffer pulse_b_src vss vss vdd vdd test_off sky130_fd_sc_hd__buf_2
Xgate_buffer gate_src vss vss vdd vdd tgate sky130_fd_sc_hd__buf_2

* LOCKED PFD
Vclock clock_src 0 pwl(0 0 1n 0 1.1n 1.8 6n 1.8 6.1n 0 11n 0) r=1n
Xref_buffer clock_src vss vss vdd vdd refclk sky130_fd_sc_hd__buf_2
Xdiv_buffer clock_src vss vss vdd vdd div sky130_fd_sc_hd__buf_2
Xpfd vdd vss refclk div high lock_up lock_upb lock_dn lock_dnb pfd

* PUMPS UNDER TEST
* up_pump: up pulses only; dn_pump: dn pulses only; lock_pump: driven by the PFD at zero offset;
* tu_pump and td_pump: lowcur high with up and dn both toggling, which must not reach vctrl.
* Pulsed currents are the charge of one 5 ns pulse over its width, so they include switching charge.
Iref_up iref_up 0 10u
Iref_dn iref_dn 0 10u
Iref_lock iref_lock 0 10u
Iref_tu iref_tu 0 10u
Iref_td iref_td 0 10u
Xup_pump vdd vss test_on test_off vss vdd vss vss tgate vss iref_up vctrl_up vc1_up cp
Xdn_pump vdd vss vss vdd test_on test_off vss vss tgate vss iref_dn vctrl_dn vc1_dn cp
Xlock_pump vdd vss lock_up lock_upb lock_dn lock_dnb vss vss tgate vss iref_lock vctrl_lock vc1_lock cp
Xtu_pump vdd vss test_on test_off test_on test_off high vss tgate high iref_tu vctrl_tu vc1_tu cp
Xtd_pump vdd vss test_on test_off test_on test_off vss high tgate high iref_td vctrl_td vc1_td cp
Vctrl_up vctrl_up 0 0.85
Vctrl_dn vctrl_dn 0 0.85
Vctrl_lock vctrl_lock 0 0.85
Vctrl_tu vctrl_tu 0 0.85
Vctrl_td vctrl_td 0 0.85
Vc1_up vc1_up 0 0.85
Vc1_dn vc1_dn 0 0.85
Vc1_lock vc1_lock 0 0.85
Vc1_tu vc1_tu 0 0.85
Vc1_td vc1_td 0 0.85

* STATIC PUMPS
Iref_su iref_su 0 10u
Iref_sd iref_sd 0 10u
Xstatic_up vdd vss high vss vss high vss vss vss vss iref_su vctrl_su vc1_su cp
Xstatic_dn vdd vss vss high high vss vss vss vss vss iref_sd vctrl_sd vc1_sd cp
Vctrl_su vctrl_su 0 0.85
Vctrl_sd vctrl_sd 0 0.85
Vc1_su vc1_su 0 0.85
Vc1_sd vc1_sd 0 0.85

.control
set num_threads=1
echo "vctrl_V static_up_uA static_dn_uA static_mismatch_pct pulsed_up_uA pulsed_dn_uA pulsed_mismatch_pct lock_net_fC trk_up_fC trk_dn_fC vctrl_leak_tu_fC vctrl_leak_td_fC tgate_ps"
foreach v 0.45 0.65 0.85 1.05 1.25
  alter Vctrl_up dc = $v
  alter Vctrl_dn dc = $v
  alter Vctrl_lock dc = $v
  alter Vctrl_tu dc = $v
  alter Vctrl_td dc = $v
  alter Vctrl_su dc = $v
  alter Vctrl_sd dc = $v
  alter Vc1_up dc = $v
  alter Vc1_dn dc = $v
  alter Vc1_lock dc = $v
  alter Vc1_tu dc = $v
  alter Vc1_td dc = $v
  alter Vc1_su dc = $v
  alter Vc1_sd dc = $v
  op
  let s_up = i(Vctrl_su)*1e6
  let s_dn = -i(Vctrl_sd)*1e6
  let s_mm = 200*(s_up-s_dn)/(s_up+s_dn)
  set static = "$&s_up $&s_dn $&s_mm"
  tran 5p 21n
  meas tran t_on when v(test_on)=0.9 rise=2
  meas tran t_off when v(test_on)=0.9 fall=2
  meas tran g_on when v(tgate)=0.9 rise=1
  meas tran g_off when v(tgate)=0.9 fall=1
  meas tran q_up integ i(Vctrl_up) from=10n to=20n
  meas tran q_dn integ i(Vctrl_dn) from=10n to=20n
  meas tran q_lock integ i(Vctrl_lock) from=10n to=20n
  meas tran q_tu integ i(Vc1_tu) from=10n to=20n
  meas tran q_td integ i(Vc1_td) from=10n to=20n
  meas tran q_tu_vctrl integ i(Vctrl_tu) from=10n to=20n
  meas tran q_td_vctrl integ i(Vctrl_td) from=10n to=20n
  let width = t_off - t_on
  let i_up = q_up/width*1e6
  let i_dn = -q_dn/width*1e6
  let mismatch = 200*(i_up-i_dn)/(i_up+i_dn)
  let q_lock_fc = q_lock*1e15
  let q_tu_fc = q_tu*1e15
  let q_td_fc = -q_td*1e15
  let leak_tu_fc = q_tu_vctrl*1e15
  let leak_td_fc = q_td_vctrl*1e15
  let gate_ps = (g_off-g_on)*1e12
  echo "$v $static $&i_up $&i_dn $&mismatch $&q_lock_fc $&q_tu_fc $&q_td_fc $&leak_tu_fc $&leak_td_fc $&gate_ps"
end
.endc
.end
