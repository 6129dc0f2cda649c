ring tuning table: frequency of each band at vmid and the window ends, balance, KVCO and ceiling for N = 6, 7, 8
.include header.spice
.include cells.spice

* points=3 measures every band at 0.45 V, vmid and 1.25 V, points=1 at vmid alone. balance=1 adds
* the balance, KVCO, ceiling and power of the band that the search selects for each N.
.param points=3 balance=1
.include params.spice

* SETTINGS
* The control section reads the parameters through these sources.
Vset_points set_points 0 {points}
Vset_balance set_balance 0 {balance}

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vvtoi vdd_vtoi 0 {vdd}
Vbias vdd_bias 0 {vdd}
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

* BIAS AND CONTROL VOLTAGE
* vctrl comes through the filter's 10 kOhm with its 2.55 pF ripple capacitor.
Xbias vdd_bias 0 en iref_cp iref_vtoi vmid bias
XMcp_load iref_cp iref_cp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_vmid vmid 0 10f
Vtune tune 0 0.85
Rtune tune vctrl 10k
Cripple vctrl 0 2.55p

* DEVICE UNDER TEST
* Rlink and Rforce switch the starving gates from vtoi to the rails for the ceiling.
Xvtoi vdd_vtoi 0 vctrl iref_vtoi pbias_vtoi nbias_vtoi vtoi
Rlink_p pbias_vtoi pbias 1
Rlink_n nbias_vtoi nbias 1
Rforce_p pbias 0 1e12
Rforce_n nbias vdd_ring 1e12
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

* Every node starts partly switched, so that the starving devices start near their running
* current. From a full-swing snapshot their gate charge kicks pbias and vtoi needs 15 ns to recover.
.ic v(p0)={0.672*vdd} v(n0)={0.328*vdd} v(p1)={0.584*vdd} v(n1)={0.416*vdd}
+ v(p2)={0.447*vdd} v(n2)={0.553*vdd} v(p3)={0.341*vdd} v(n3)={0.659*vdd}

.control
set num_threads=1
option method=trap klu
* Every operating point starts from the end of the run before, where Newton's first
* attempt fails and gmin stepping took about 600 iterations. Source stepping takes
* about 270 and lands within 5 ppm of the same frequencies.
option noopiter gminsteps=0

* VECTORS
* Every vector that outlives one analysis is made here, in the constant plot.
let points = 0
let balance = 0
let vdd_v = 0
let vmid_v = 0
let f_mid = 0*vector(8)
let f_low = 0*vector(8)
let f_high = 0*vector(8)
let i_ring_mid = 0*vector(8)
let i_vtoi_mid = 0*vector(8)
let f_ceil = 0*vector(8)
let band = 0
let level0 = 0
let level1 = 0
let level2 = 0
let vk = 0
let fest = 0
let flow = 0
let fm = 0
let ring_ua = 0
let vtoi_ua = 0
let span = 0
let tsettle = 5n
let tlong = 9n
let tstep = 0
let tstop = 0
let tto = 0
let target = 0
let nsel = 0
let best = 0
let vest = 0
let va = 0
let vb = 0
let fa = 0
let fb = 0
let ia_ring = 0
let ib_ring = 0
let ia_vtoi = 0
let ib_vtoi = 0
let vbal = 0
let kvco = 0
let fmhz = 0
let ratio = 0
let pring = 0
let pvtoi = 0

* OPERATING POINT
op
let points = floor(v(set_points) + 0.5)
let balance = floor(v(set_balance) + 0.5)
let vdd_v = v(vdd_ring)
let vmid_v = v(vmid)
echo "vdd_v = $&vdd_v"
echo "vmid_v = $&vmid_v"

* VMID PASS
* Bands run from fast to slow, so each step follows from the band before. Every point settles
* for tsettle, which covers vtoi's recovery from the ring's start, then three periods are timed.
* A point that does not oscillate fails its measure, and the run fails with it.
let band = 0
while band < 8
  set b = $&band
  let level0 = (band - 2*floor(band/2))*vdd_v
  let level1 = (floor(band/2) - 2*floor(band/4))*vdd_v
  let level2 = floor(band/4)*vdd_v
  alter Vband0 dc = $&level0
  alter Vband1 dc = $&level1
  alter Vband2 dc = $&level2
  alter Vtune dc = $&vmid_v
  let fest = 1.6e9
  let flow = 0.5e9
  if band > 0
    let fest = 0.97*f_mid[band-1]
    let flow = 0.75*f_mid[band-1]
  end
  let tstep = 1/(50*fest)
  let tstop = tsettle + 4.5/flow
  tran $&tstep $&tstop 0 $&tstep
  let diff = v(p0) - v(n0)
  meas tran span trig diff val=0 td=$&tsettle rise=1 targ diff val=0 td=$&tsettle rise=4
  let tto = tsettle + span
  meas tran iring avg i(Vring) from=$&tsettle to=$&tto
  meas tran ivtoi avg i(Vvtoi) from=$&tsettle to=$&tto
  let f_mid[band] = 3/span
  let i_ring_mid[band] = -iring
  let i_vtoi_mid[band] = -ivtoi
  let fmhz = f_mid[band]/1e6
  echo "f_mid_mhz_b{$b} = $&fmhz"
  let band = band + 1
end

* WINDOW ENDS
if points > 1
  let band = 0
  while band < 8
    set b = $&band
    let level0 = (band - 2*floor(band/2))*vdd_v
    let level1 = (floor(band/2) - 2*floor(band/4))*vdd_v
    let level2 = floor(band/4)*vdd_v
    alter Vband0 dc = $&level0
    alter Vband1 dc = $&level1
    alter Vband2 dc = $&level2

    alter Vtune dc = 1.25
    let fest = 1.4*f_mid[band]
    let flow = 1.1*f_mid[band]
    let tstep = 1/(50*fest)
    let tstop = tsettle + 4.5/flow
    tran $&tstep $&tstop 0 $&tstep
    let diff = v(p0) - v(n0)
    meas tran span trig diff val=0 td=$&tsettle rise=1 targ diff val=0 td=$&tsettle rise=4
    let f_high[band] = 3/span
    let fmhz = f_high[band]/1e6
    echo "f_high_mhz_b{$b} = $&fmhz"

    alter Vtune dc = 0.45
    let fest = 0.7*f_mid[band]
    let flow = 0.45*f_mid[band]
    let tstep = 1/(50*fest)
    let tstop = tsettle + 4.5/flow
    tran $&tstep $&tstop 0 $&tstep
    let diff = v(p0) - v(n0)
    meas tran span trig diff val=0 td=$&tsettle rise=1 targ diff val=0 td=$&tsettle rise=4
    let f_low[band] = 3/span
    let fmhz = f_low[band]/1e6
    echo "f_low_mhz_b{$b} = $&fmhz"
    let band = band + 1
  end
end

* BALANCE
* The search keeps the band whose vmid frequency is nearest N times 100 MHz. Two points 100 mV
* apart around the estimated balance give the balance by interpolation and KVCO as their slope.
* They settle for tlong, because a slope over 100 mV needs each frequency to about 0.1%.
if balance > 0
  let nsel = 6
  while nsel < 9
    set n = $&nsel
    let target = nsel*100e6
    let best = 0
    let band = 1
    while band < 8
      if abs(f_mid[band] - target) < abs(f_mid[best] - target)
        let best = band
      end
      let band = band + 1
    end
    let band = best
    set b = $&band
    let level0 = (band - 2*floor(band/2))*vdd_v
    let level1 = (floor(band/2) - 2*floor(band/4))*vdd_v
    let level2 = floor(band/4)*vdd_v
    alter Vband0 dc = $&level0
    alter Vband1 dc = $&level1
    alter Vband2 dc = $&level2

    let vest = vmid_v*(target/f_mid[band])^1.4
    if points > 1
      if target >= f_mid[band]
        let vest = vmid_v + (1.25 - vmid_v)*(target - f_mid[band])/(f_high[band] - f_mid[band])
      else
        let vest = vmid_v - (vmid_v - 0.45)*(f_mid[band] - target)/(f_mid[band] - f_low[band])
      end
    end
    let va = vest - 0.05
    let vb = vest + 0.05

    alter Vtune dc = $&vb
    let fest = 1.15*target
    let flow = 0.85*target
    let tstep = 1/(50*fest)
    let tstop = tlong + 4.5/flow
    tran $&tstep $&tstop 0 $&tstep
    let diff = v(p0) - v(n0)
    meas tran span trig diff val=0 td=$&tlong rise=1 targ diff val=0 td=$&tlong rise=4
    let tto = tlong + span
    meas tran iring avg i(Vring) from=$&tlong to=$&tto
    meas tran ivtoi avg i(Vvtoi) from=$&tlong to=$&tto
    let fb = 3/span
    let ib_ring = -iring
    let ib_vtoi = -ivtoi

    alter Vtune dc = $&va
    let fest = fb
    let flow = 0.8*fb
    let tstep = 1/(50*fest)
    let tstop = tlong + 4.5/flow
    tran $&tstep $&tstop 0 $&tstep
    let diff = v(p0) - v(n0)
    meas tran span trig diff val=0 td=$&tlong rise=1 targ diff val=0 td=$&tlong rise=4
    let tto = tlong + span
    meas tran iring avg i(Vring) from=$&tlong to=$&tto
    meas tran ivtoi avg i(Vvtoi) from=$&tlong to=$&tto
    let fa = 3/span
    let ia_ring = -iring
    let ia_vtoi = -ivtoi

    let vbal = va + (target - fa)*(vb - va)/(fb - fa)
    let kvco = (fb - fa)/(vb - va)/1e6
    let pring = 1e6*vdd_v*(ia_ring + (ib_ring - ia_ring)*(vbal - va)/(vb - va))
    let pvtoi = 1e6*vdd_v*(ia_vtoi + (ib_vtoi - ia_vtoi)*(vbal - va)/(vb - va))
    echo "band_n{$n} = $&band"
    echo "balance_v_n{$n} = $&vbal"
    echo "kvco_mhz_per_v_n{$n} = $&kvco"
    echo "ring_uw_n{$n} = $&pring"
    echo "vtoi_uw_n{$n} = $&pvtoi"

    if f_ceil[band] eq 0
      * With the gates on the rails nothing needs to settle.
      alter Rlink_p = 1e12
      alter Rlink_n = 1e12
      alter Rforce_p = 1
      alter Rforce_n = 1
      let fest = 2.5*target
      let flow = 1.2*target
      let tstep = 1/(50*fest)
      let tstop = 1n + 4.5/flow
      tran $&tstep $&tstop 0 $&tstep
      let diff = v(p0) - v(n0)
      meas tran span trig diff val=0 td=1n rise=1 targ diff val=0 td=1n rise=4
      let f_ceil[band] = 3/span
      alter Rlink_p = 1
      alter Rlink_n = 1
      alter Rforce_p = 1e12
      alter Rforce_n = 1e12
    end
    let fmhz = f_ceil[band]/1e6
    let ratio = f_ceil[band]/target
    echo "ceiling_mhz_n{$n} = $&fmhz"
    echo "ceiling_ratio_n{$n} = $&ratio"
    let nsel = nsel + 1
  end
end
.endc
.end
