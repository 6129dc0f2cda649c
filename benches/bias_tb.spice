bias bench: supply ramp start-up, mirror currents, vmid, power
.include header.spice
.include ../spice/bias.spice

.param tramp=1u

* SUPPLY AND ENABLE
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Ven en 0 pwl(0 0 {tramp} {vdd} 8u {vdd} 8.01u 0 8.5u 0 8.51u {vdd})

X1 vdd 0 en iref_cp iref_vtoi vmid bias

* LOADS
Vm_cp load_cp iref_cp 0
Vm_vtoi load_vtoi iref_vtoi 0
XPcp load_cp load_cp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPvtoi load_vtoi load_vtoi vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
Rpreset vmid vc1 2k
C1 vc1 0 51p

.control
set num_threads=1
foreach tr 1u 10n
  alterparam tramp=$tr
  reset
  tran 2n 10u
  meas tran t_up when i(Vm_cp)=9u rise=1
  meas tran t_restart when i(Vm_cp)=9u rise=2
  meas tran icp_ua avg i(Vm_cp) from=7.5u to=8u
  meas tran ivtoi_ua avg i(Vm_vtoi) from=7.5u to=8u
  meas tran ioff_na avg i(Vm_cp) from=8.3u to=8.5u
  meas tran vmid_v avg v(vmid) from=7.5u to=8u
  meas tran t_vc1 when v(vc1)=0.8 rise=1
  meas tran isup avg i(Vdd) from=7.5u to=8u
  meas tran t_supply when v(vdd)=1.71 rise=1
  let start_us = (t_up - t_supply) * 1e6
  let restart_us = (t_restart - 8.51u) * 1e6
  let vc1_us = t_vc1 * 1e6
  let power_uw = -isup * 1.8e6
  let icp = icp_ua * 1e6
  let ivtoi = ivtoi_ua * 1e6
  let ioff = ioff_na * 1e9
  echo "ramp $tr"
  print start_us restart_us icp ivtoi ioff vmid_v vc1_us power_uw
end

* currents at the supply limits
foreach v 1.71 1.89
  alter Vdd dc=$v
  alter Ven dc=$v
  op
  let icp = i(Vm_cp) * 1e6
  let ivtoi = i(Vm_vtoi) * 1e6
  echo "vdd $v"
  print icp ivtoi v(vmid)
end
.endc
.end
