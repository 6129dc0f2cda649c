ringcore tracking sign: bbpd on stages 0 and 2 under injection at tt, band 3
.include header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vtoi.spice
.include ../spice/ringcore.spice
.include ../spice/bbpd.spice

* vc800 gives 800.001 MHz free running at this step size; 236 MHz/V around it
.param vc800=0.89333 kvco=236e6 ppm=1000
.param vc={vc800 + ppm*800e6*1e-6/kvco}

* The pulse centre sits 266 ps after tdel for every width, so the ring locks on the rising crossing of stage 0.
* width is the pulse width at 0.9 V on the switch gate; the driver stretches its input by 26 ps.
.param tdel=9.163n width=250p
.param pulse_start={tdel + 162.8p - width/2} pulse_length={width + 24.4p}
* The samp edge at 0.9 V lands sampdel - 106 ps from the pulse centre, here 110.5 ps before it. The sampler
* decides about 52 ps after that edge, so the decision flips with the sign of the stage 0 crossing, which moves
* only 4.8 ps between -1000 and +1000 ppm. A samp edge 4.5 ps earlier or later gives one sign at both offsets.
.param sampdel=-4.9p

* SUPPLIES AND CONTROLS
Vring vdd 0 {vdd}
Vload vddl 0 {vdd}
Vsampler vdds 0 {vdd}
Vctrl vctrl 0 {vc}
Iref iref 0 10u
Vband0 band0 0 {vdd}
Vband1 band1 0 {vdd}
Vband2 band2 0 0
Vkick kick 0 0

* PULSE AND SAMP DRIVERS
* Periodic trapezoids from behavioural sources: a PULSE or PWL source here stopped with
* "timestep too small" at the fourth pulse edge with a 4 ps step limit.
.func wrap(t, start) {t - start - 10n*floor((t - start)/10n)}
Bpulse pulse_in 0 V=1.8*max(0, min(1, min(wrap(time, pulse_start)/50p, (pulse_length - wrap(time, pulse_start))/50p)))*(time > pulse_start)
Bsamp samp_in 0 V=1.8*max(0, min(1, min(wrap(time, tdel + sampdel)/40p, (2.04n - wrap(time, tdel + sampdel))/40p)))*(time > tdel + sampdel)
Vcell vss_cell 0 0
Xdriver pulse_in vss_cell vss_cell vddl vddl pulse sky130_fd_sc_hd__buf_2
Xsamp_driver samp_in vss_cell vss_cell vddl vddl samp sky130_fd_sc_hd__buf_2
Cpulse_wire pulse 0 2f
Csamp_wire samp 0 5f

* DEVICE UNDER TEST
Xvtoi vdd 0 vctrl iref pbias nbias vtoi
Xring vdd 0 pbias nbias band0 band1 band2 pulse kick p0 p1 p2 p3 n0 n1 n2 n3 ringcore

* SAMPLERS
Xbb vdds 0 p0 n0 samp bb bbpd
Xbbpol vdds 0 p2 n2 samp bbpol bbpd
Cbb bb 0 5f $ logic input and wire
Cbbpol bbpol 0 5f $ logic input and wire

* BUFFER INPUT LOADS
.subckt load_buffer vdd vss in
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cnext out vss 5f
.ends load_buffer
Xbuffer_p0 vddl 0 p0 load_buffer
Xbuffer_n0 vddl 0 n0 load_buffer
Xbuffer_p2 vddl 0 p2 load_buffer
Xbuffer_n2 vddl 0 n2 load_buffer
Xdivider_p1 vddl 0 p1 load_buffer

.ic v(p0)=1.8 v(n0)=0 v(p1)=0 v(n1)=1.8 v(p2)=1.8 v(n2)=0 v(p3)=0 v(n3)=1.8

.control
set num_threads=1
option method=trap
let tdel = 9.163n $ keep equal to the tdel parameter

* LOCKED CYCLES PER OFFSET
foreach offset -1000 1000
  alterparam ppm = $offset
  reset
  tran 4p 162n 0 4p
  let diff0 = v(p0) - v(n0)
  let common0 = (v(p0) + v(n0))/2
  echo
  echo "OFFSET $offset PPM: last 5 reference cycles"
  echo "cycle | pulse width, samp edge, p0-n0 rising crossing (ps, edges from pulse centre) | p0/n0 common mode at centre (V) | bb bbpol error"
  let j = 11
  while j < 16
    let twindow = tdel + j*10n - 1n
    meas tran tup when v(pulse)=0.9 rise=1 td=$&twindow
    meas tran tdown when v(pulse)=0.9 fall=1 td=$&twindow
    meas tran tsamp when v(samp)=0.9 rise=1 td=$&twindow
    let tc = (tup + tdown)/2
    let tlook = tc - 400p
    meas tran tcross when diff0=0 rise=1 td=$&tlook
    meas tran vcm find common0 at=$&tc
    let tread = tsamp + 1.5n
    meas tran vbb find v(bb) at=$&tread
    meas tran vbbpol find v(bbpol) at=$&tread
    let bit = vbb gt 0.9
    let pol = vbbpol gt 0.9
    let error = bit ne pol
    let width_ps = (tdown - tup)*1e12
    let samp_ps = (tsamp - tc)*1e12
    let cross_ps = (tcross - tc)*1e12
    echo "$&j | $&width_ps $&samp_ps $&cross_ps | $&vcm | $&bit $&pol $&error"
    let j = j + 1
  end
end
.endc
.end
