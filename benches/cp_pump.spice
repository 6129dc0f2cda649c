charge pump: up and down currents over vctrl, their mismatch, charge at lock and per tracking step
.include header.spice
.include cells.spice

* points=5 measures at vctrl 0.45 0.65 0.85 1.05 1.25, points=3 at 0.45 0.85 1.25.
.param points=5
.include params.spice

* SETTINGS
Vset_points set_points 0 {points}

* SUPPLIES
Vdd vdd 0 {vdd}
Vlow low 0 0

* DRIVERS
.subckt driver vdd vss in out
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver

* TEST PULSES
* The static currents come from an operating point with the dc values flipped. The transient
* has one 5 ns pulse at 3 ns and one 250 ps gate at 9 ns.
Von on_src 0 dc 0 pwl(0 0 3n 0 3.05n {vdd} 8n {vdd} 8.05n 0)
Voff off_src 0 dc {vdd} pwl(0 {vdd} 3n {vdd} 3.05n 0 8n 0 8.05n {vdd})
Vgate gate_src 0 pwl(0 0 9n 0 9.05n {vdd} 9.25n {vdd} 9.3n 0)
Vhigh high_src 0 {vdd}
Xon vdd 0 on_src test_on driver
Xoff vdd 0 off_src test_off driver
Xgate vdd 0 gate_src tgate driver
Xhigh vdd 0 high_src high driver

* LOCKED PFD
* A first edge pair at 1 ns sets the PFD's state, and the pair at 9 ns is measured.
Vclock clock_src 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 9n 0 9.1n {vdd})
Xref vdd 0 clock_src refclk driver
Xdiv vdd 0 clock_src div driver
Xpfd vdd 0 refclk div high lock_up lock_upb lock_dn lock_dnb pfd

* PUMPS UNDER TEST
* up_pump and dn_pump pulse one side each, lock_pump is driven by the PFD with no phase error,
* tu_pump and td_pump run in lowcur with the PLL switches toggling, which must not reach vctrl.
Iref_up iref_up 0 10u
Iref_dn iref_dn 0 10u
Iref_lock iref_lock 0 10u
Iref_tu iref_tu 0 10u
Iref_td iref_td 0 10u
Xup_pump vdd 0 test_on test_off low vdd low low tgate low iref_up vctrl_up vc1_up cp
Xdn_pump vdd 0 low vdd test_on test_off low low tgate low iref_dn vctrl_dn vc1_dn cp
Xlock_pump vdd 0 lock_up lock_upb lock_dn lock_dnb low low tgate low iref_lock vctrl_lock vc1_lock cp
Xtu_pump vdd 0 test_on test_off test_on test_off high low tgate high iref_tu vctrl_tu vc1_tu cp
Xtd_pump vdd 0 test_on test_off test_on test_off low high tgate high iref_td vctrl_td vc1_td cp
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

.control
set num_threads=1
option method=trap klu

* VECTORS
let grid = 0*vector(5)
let npoints = 0
let k = 0
let vk = 0
let worst = 0
let s_up = 0
let s_dn = 0
let s_mm = 0
let width = 0
let i_up = 0
let i_dn = 0
let mm = 0
let q_lock_fc = 0
let q_tu_fc = 0
let q_td_fc = 0
let leak_fc = 0
let gate_ps = 0
let vdd_v = 0

* SWEEP
op
let vdd_v = v(vdd)
let npoints = floor(v(set_points) + 0.5)
let grid[0] = 0.45
let grid[1] = 0.85
let grid[2] = 1.25
if npoints eq 5
  let grid[1] = 0.65
  let grid[2] = 0.85
  let grid[3] = 1.05
  let grid[4] = 1.25
end
while k < npoints
  set kk = $&k
  let vk = grid[k]
  alter Vctrl_up dc = $&vk
  alter Vctrl_dn dc = $&vk
  alter Vctrl_lock dc = $&vk
  alter Vctrl_tu dc = $&vk
  alter Vctrl_td dc = $&vk
  alter Vc1_up dc = $&vk
  alter Vc1_dn dc = $&vk
  alter Vc1_lock dc = $&vk
  alter Vc1_tu dc = $&vk
  alter Vc1_td dc = $&vk
  alter Von dc = $&vdd_v
  alter Voff dc = 0
  op
  let s_up = i(Vctrl_up)*1e6
  let s_dn = -i(Vctrl_dn)*1e6
  alter Von dc = 0
  alter Voff dc = $&vdd_v
  tran 20p 13n 0 20p
  let s_mm = 200*(s_up - s_dn)/(s_up + s_dn)
  meas tran width trig v(test_on) val=0.9 rise=1 targ v(test_on) val=0.9 fall=1
  meas tran gate trig v(tgate) val=0.9 rise=1 targ v(tgate) val=0.9 fall=1
  meas tran q_up integ i(Vctrl_up) from=2.5n to=12.5n
  meas tran q_dn integ i(Vctrl_dn) from=2.5n to=12.5n
  meas tran q_lock integ i(Vctrl_lock) from=8.5n to=12.9n
  meas tran q_tu integ i(Vc1_tu) from=8.5n to=12.5n
  meas tran q_td integ i(Vc1_td) from=8.5n to=12.5n
  meas tran q_leak_tu integ i(Vctrl_tu) from=2.5n to=12.5n
  meas tran q_leak_td integ i(Vctrl_td) from=2.5n to=12.5n
  let i_up = q_up/width*1e6
  let i_dn = -q_dn/width*1e6
  let mm = 200*(i_up - i_dn)/(i_up + i_dn)
  let q_lock_fc = q_lock*1e15
  let q_tu_fc = q_tu*1e15
  let q_td_fc = -q_td*1e15
  let leak_fc = 1e15*max(abs(q_leak_tu), abs(q_leak_td))
  let gate_ps = gate*1e12
  echo "vctrl_{$kk} = $&vk"
  echo "static_up_ua_{$kk} = $&s_up"
  echo "static_dn_ua_{$kk} = $&s_dn"
  echo "static_mismatch_pct_{$kk} = $&s_mm"
  echo "up_ua_{$kk} = $&i_up"
  echo "dn_ua_{$kk} = $&i_dn"
  echo "mismatch_pct_{$kk} = $&mm"
  echo "lock_net_fc_{$kk} = $&q_lock_fc"
  echo "track_up_fc_{$kk} = $&q_tu_fc"
  echo "track_dn_fc_{$kk} = $&q_td_fc"
  echo "track_leak_fc_{$kk} = $&leak_fc"
  echo "tgate_ps_{$kk} = $&gate_ps"
  if abs(mm) > worst
    let worst = abs(mm)
  end
  if abs(s_mm) > worst
    let worst = abs(s_mm)
  end
  let k = k + 1
end
echo "mismatch_worst_pct = $&worst"
.endc
.end
