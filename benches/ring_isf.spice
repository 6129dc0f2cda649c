ring_isf deck: free-running ring at its balance in one band, loaded as in the loop, with charge kicks on its nodes
.include header.spice
.include cells.spice

* lookup 1 searches vctrl for N times 100 MHz from vstart with a first step of kvco (MHz/V), and
* prints the balance. lookup 0 runs the kicked transient at vstart for tstop and writes it out. The
* kick sources come from params.spice, one current source a node, and are absent in a look-up.
.param band=1 n=8 lookup=1 vstart=0.85 kvco=300 tstop=40n settle=15n tol=1e-3
.include params.spice
.csparam n_ratio={n}
.csparam look_up={lookup}
.csparam vstart_guess={vstart}
.csparam kvco_guess={kvco}
.csparam stop_time={tstop}
.csparam settle_time={settle}
.csparam tolerance={tol}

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
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)} b2={floor(band/4)}
Vband0 band0_src 0 {vdd*b0}
Vband1 band1_src 0 {vdd*b1}
Vband2 band2_src 0 {vdd*b2}
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Vkick kick_src 0 0
Rkick kick_src kick 1k
Vpulse pulse_src 0 0
Rpulse pulse_src pulse 1k
Cw_pulse pulse 0 4f

* samp is held low, as through 9 of the 10 ns of a reference cycle.
Vsamp samp_src 0 0
Rsamp samp_src samp 1k
Cw_samp samp 0 10f

* BIAS AND CONTROL VOLTAGE
* vctrl comes through the filter's 10 kOhm with its 2.55 pF ripple capacitor.
Xbias vdd_bias 0 en iref_cp iref_vtoi vmid bias
XMcp_load iref_cp iref_cp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_vmid vmid 0 10f
Vtune tune 0 {vstart}
Rtune tune vctrl 10k
Cripple vctrl 0 2.55p

* DEVICE UNDER TEST
Xvtoi vdd_vtoi 0 vctrl iref_vtoi pbias nbias vtoi
Xring vdd_ring 0 pbias nbias band0 band1 band2 pulse kick p0 p1 p2 p3 n0 n1 n2 n3 ringcore

* RING LOADS
* The output buffers and samplers are the blocks themselves, wired to the ring as in the top level.
* The divider is its input buffer's first stage with its next stage, as in the ring tuning table.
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
* current.
.ic v(p0)={0.672*vdd} v(n0)={0.328*vdd} v(p1)={0.584*vdd} v(n1)={0.416*vdd}
+ v(p2)={0.447*vdd} v(n2)={0.553*vdd} v(p3)={0.341*vdd} v(n3)={0.659*vdd}

.control
set num_threads=1
option method=trap klu
setplot const
let target = n_ratio*100e6
let period = 1/target
let tstep = period/200
let vdd_v = 0
let vnow = vstart_guess
let vlast = 0
let flast = 0
let fnow = 0
let slope = kvco_guess*1e6
let found = 0
let k = 0

* BALANCE LOOK-UP
* Each point settles for settle_time, which covers vtoi's recovery from the start, then four
* periods are timed. The secant stops within tol of the target, and fails at an end of the tuning
* window, 0.45 to 1.25 V.
if look_up > 0
  while k < 8
    alter Vtune dc = $&vnow
    let tstop = settle_time + 6*period
    tran $&tstep $&tstop 0 $&tstep
    let diff = v(p0) - v(n0)
    meas tran span trig diff val=0 td=$&settle_time rise=1 targ diff val=0 td=$&settle_time rise=5
    let counted = 4/span
    set counted_s = "$&counted"
    setplot const
    let fnow = $counted_s
    if abs(fnow/target - 1) < tolerance
      let found = 1
      break
    end
    if k > 0
      let slope = (fnow - flast)/(vnow - vlast)
    end
    let vlast = vnow
    let flast = fnow
    let vnow = vnow + (target - fnow)/slope
    if vnow < 0.45
      let vnow = 0.45
    end
    if vnow > 1.25
      let vnow = 1.25
    end
    if vnow = vlast
      echo "Error: N times the reference lies outside the band's tuning window, $&fnow Hz at $&vnow V"
      quit
    end
    let k = k + 1
  end
  if found = 0
    echo "Error: the balance was not found within the tolerance"
    quit
  end
  let fmhz = fnow/1e6
  echo "balance_v = $&vnow"
  echo "free_mhz = $&fmhz"
end

* KICKED RUN
if look_up = 0
  tran $&tstep $&stop_time 0 $&tstep
  let vdd_v = v(vdd_ring)[0]
  meas tran iring avg i(Vring) from=$&settle_time to=$&stop_time
  let ring_uw = -iring*vdd_v*1e6
  echo "ring_uw = $&ring_uw"
  set filetype=ascii
  write isf.raw v(p0) v(p1) v(p2) v(p3) v(n0) v(n1) v(n2) v(n3) v(pbias) v(nbias) v(vctrl)
end
.endc
.end
