ring core at the top of the tuning window: band 0 with vtoi at vctrl 1.25 V, loaded as in the loop
.include header.spice
.include cells.spice

* vtop is the top of the pump's window.
.param vtop=1.25
.include params.spice

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vvtoi vdd_vtoi 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vbbpd vdd_bbpd 0 {vdd}
Voutbuf vdd_outbuf 0 {vdd}
Vload vdd_load 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* CONTROLS
Vband0 band0_src 0 0
Vband1 band1_src 0 0
Vband2 band2_src 0 0
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Vkick kick_src 0 0
Rkick kick_src kick 1k
Vpulse pulse_src 0 0
Rpulse pulse_src pulse 1k
Cw_pulse pulse 0 4f

* samp is held low, as through 9 of the 10 ns of a reference cycle. While it is high the samplers'
* input pairs conduct and load p1, n1, p3 and n3 more.
Vsamp samp_src 0 0
Rsamp samp_src samp 1k
Cw_samp samp 0 10f

* BIAS AND CONTROL VOLTAGE
* vctrl at the top of the pump's window is the largest starving current that vtoi delivers in
* the loop, the point at which the blocks bench reads f_high_mhz.
Xbias vdd_bias 0 en iref_cp iref_vtoi vmid bias
XMcp_load iref_cp iref_cp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_vmid vmid 0 10f
Vtune tune 0 {vtop}
Rtune tune vctrl 10k
Cripple vctrl 0 2.55p

* DEVICE UNDER TEST
Xvtoi vdd_vtoi 0 vctrl iref_vtoi pbias nbias vtoi
Xring vdd_ring 0 pbias nbias band0 band1 band2 pulse kick p0 p1 p2 p3 n0 n1 n2 n3 ringcore

* RING LOADS
* The output buffers and samplers are the blocks themselves, wired to the ring as in the top level.
* The divider is its input buffer's first stage with its next stage, as in the ring tuning table.
* The whole divider moved f_high_mhz by 0.02% at tt on the schematic and doubled the run's time.
.subckt divider_input vdd vss in
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
Cnext out vss 4f
.ends divider_input
Xdivider vdd_divider 0 p2 divider_input
Xbb vdd_bbpd 0 p3 n3 samp bb bbpd
Xbbpol vdd_bbpd 0 n1 p1 samp bbpol bbpd
Cw_bb bb 0 6f
Cw_bbpol bbpol 0 6f
Xout0 vdd_outbuf 0 p1 ph0 outbuf
Xout90 vdd_outbuf 0 p3 ph90 outbuf
Xout180 vdd_outbuf 0 n1 ph180 outbuf
Xout270 vdd_outbuf 0 n3 ph270 outbuf
Cspine0 ph0 0 100f
Cspine90 ph90 0 100f
Cspine180 ph180 0 100f
Cspine270 ph270 0 100f

* Every node starts partly switched, so that the starving devices start near their running
* current. From a full-swing snapshot their gate charge kicks pbias and vtoi needs 15 ns to recover.
.ic v(p0)={0.672*vdd} v(n0)={0.328*vdd} v(p1)={0.584*vdd} v(n1)={0.416*vdd}
+ v(p2)={0.447*vdd} v(n2)={0.553*vdd} v(p3)={0.341*vdd} v(n3)={0.659*vdd}

.control
set num_threads=1
option method=trap klu

* VECTORS
let vmid_v = 0
let tsettle = 5n
let fest = 2e9
let flow = 0.7e9
let tstep = 0
let tstop = 0
let f_high = 0
let fmhz = 0

* TOP OF THE WINDOW
* The point settles for tsettle, which covers vtoi's recovery from the start, then three periods
* of p0 - n0 are timed. A ring under about 650 MHz fails its measure, and the run with it.
let tstep = 1/(50*fest)
let tstop = tsettle + 4.5/flow
tran $&tstep $&tstop 0 $&tstep
let vmid_v = v(vmid)[0]
let diff = v(p0) - v(n0)
meas tran span trig diff val=0 td=$&tsettle rise=1 targ diff val=0 td=$&tsettle rise=4
let f_high = 3/span
let fmhz = f_high/1e6
echo "vmid_v = $&vmid_v"
echo "f_high_mhz = $&fmhz"

* VMID, FOR REFERENCE
alter Vtune dc = $&vmid_v
let fest = f_high
let flow = 0.7*f_high
let tstep = 1/(50*fest)
let tstop = tsettle + 4.5/flow
tran $&tstep $&tstop 0 $&tstep
let diff = v(p0) - v(n0)
meas tran span trig diff val=0 td=$&tsettle rise=1 targ diff val=0 td=$&tsettle rise=4
let fmhz = 3/span/1e6
echo "f_mid_mhz = $&fmhz"
.endc
.end
