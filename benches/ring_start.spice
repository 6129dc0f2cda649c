ring start: from the equal-node state with the kick held for 1 us, then released, at both ends of the bias
.include header.spice
.include cells.spice

.param tkick=1u
.include params.spice

* SETTINGS
Vset_tkick set_tkick 0 {tkick}

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vvtoi vdd_vtoi 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vload vdd_load 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* CONTROLS
* The kick comes through two inverters with real edges and is released at tkick.
.subckt driver vdd vss in out
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver
Vkick kick_src 0 pwl(0 {vdd} {tkick} {vdd} {tkick+50p} 0)
Xkick vdd_load 0 kick_src kick driver

* STEP AFTER THE RELEASE
* The grid's corners hold the step to 10 ps from the release on, because at the 2 ns step of the
* held kick the start from the equal-node state was damped and read as no start.
Vgrid grid 0 pulse(0 1 {tkick} 10p 10p 0 20p)
Rgrid grid 0 1k
Vband0 band0_src 0 0
Vband1 band1_src 0 0
Vband2 band2_src 0 0
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Vpulse pulse_src 0 0
Rpulse pulse_src pulse 1k

* BIAS AND CONTROL VOLTAGE
Xbias vdd_bias 0 en iref_cp iref_vtoi vmid bias
XMcp_load iref_cp iref_cp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_vmid vmid 0 10f
Vtune tune 0 0.85
Rtune tune vctrl 10k
Cripple vctrl 0 2.55p

* DEVICE UNDER TEST
Xvtoi vdd_vtoi 0 vctrl iref_vtoi pbias nbias vtoi
Xring vdd_ring 0 pbias nbias band0 band1 band2 pulse kick p0 p1 p2 p3 n0 n1 n2 n3 ringcore

* RING LOADS
* First stages of the four output buffers and the divider's input buffer with their next
* stages, and the input pairs of both samplers.
.subckt buffer_stage vdd vss in
.param cnext=35f
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
Cnext out vss {cnext}
.ends buffer_stage
.subckt sampler_input vss in
XMn drain in tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ctail tail vss 4f
Cdrain drain vss 4f
.ends sampler_input
Xbuffer_p1 vdd_load 0 p1 buffer_stage
Xbuffer_n1 vdd_load 0 n1 buffer_stage
Xbuffer_p3 vdd_load 0 p3 buffer_stage
Xbuffer_n3 vdd_load 0 n3 buffer_stage
Xdivider_p2 vdd_load 0 p2 buffer_stage cnext=4f
Xbb_p3 0 p3 sampler_input
Xbb_n3 0 n3 sampler_input
Xbbpol_p1 0 p1 sampler_input
Xbbpol_n1 0 n1 sampler_input

* EQUAL-NODE STATE
* p equals n on every node, the static state that the four inversions round the common-mode
* loop can hold.
.ic v(p0)={vdd} v(n0)={vdd} v(p1)=0 v(n1)=0 v(p2)={vdd} v(n2)={vdd} v(p3)=0 v(n3)=0

.control
set num_threads=1
option method=trap klu

* VECTORS
let vdd_v = 0
let tkick = 0
let case = 0
let level = 0
let vk = 0
let tend = 0
let tfrom = 0
let swing = 0
let started = 0
let every = 1

* OPERATING POINT
op
let vdd_v = v(vdd_ring)
let tkick = v(set_tkick)
echo "vdd_v = $&vdd_v"

* CASES
* Case 0 is the fastest corner of the bias (band 0 at 1.25 V), case 1 the slowest (band 7 at
* 0.45 V). The ring has 30 ns after the release, and it has started when p0 - n0 swings by more
* than vdd over the last 10 ns.
while case < 2
  set c = $&case
  let level = case*vdd_v
  alter Vband0 dc = $&level
  alter Vband1 dc = $&level
  alter Vband2 dc = $&level
  let vk = 1.25 - 0.8*case
  alter Vtune dc = $&vk
  let tend = tkick + 30n
  let tfrom = tend - 10n
  tran 2n $&tend 0 2n
  let diff = v(p0) - v(n0)
  meas tran swing pp diff from=$&tfrom to=$&tend
  let started = swing gt vdd_v
  let every = every*started
  echo "start_swing_v_{$c} = $&swing"
  echo "start_{$c} = $&started"
  let case = case + 1
end
echo "start = $&every"
.endc
.end
