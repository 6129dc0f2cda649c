ringcore injection pull-in at tt, band 3 near 800 MHz
.include header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vtoi.spice
.include ../spice/ringcore.spice

.param vc=0.899 tdel=1u

* SUPPLIES AND CONTROLS
Vring vdd 0 {vdd}
Vload vddl 0 {vdd}
Vctrl vctrl 0 {vc}
Iref iref 0 10u
Vband0 band0 0 {vdd}
Vband1 band1 0 {vdd}
Vband2 band2 0 0
Vkick kick 0 0

* PULSE DRIVER
Vpwl pulse_in 0 PWL(0 0 50p 1.8 300p 1.8 350p 0 10n 0) r=0 td={tdel}
Xdriver pulse_in vss_cell vss_cell vddl vddl pulse sky130_fd_sc_hd__buf_2
Vcell vss_cell 0 0

* DEVICE UNDER TEST
Xvtoi vdd 0 vctrl iref pbias nbias vtoi
Xring vdd 0 pbias nbias band0 band1 band2 pulse kick p0 p1 p2 p3 n0 n1 n2 n3 ringcore

* BUFFER AND SAMPLER INPUT LOADS
.subckt load_buffer vdd vss in
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cnext out vss 5f
.ends load_buffer
.subckt load_sampler vss in
XMN vss in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends load_sampler
Xbuffer_p0 vddl 0 p0 load_buffer
Xbuffer_n0 vddl 0 n0 load_buffer
Xbuffer_p2 vddl 0 p2 load_buffer
Xbuffer_n2 vddl 0 n2 load_buffer
Xdivider_p1 vddl 0 p1 load_buffer
Xsampler_p0 0 p0 load_sampler
Xsampler_n0 0 n0 load_sampler
Xsampler_p2 0 p2 load_sampler
Xsampler_n2 0 n2 load_sampler
Cpulse_wire pulse 0 2f

.ic v(p0)=1.8 v(n0)=0 v(p1)=0 v(n1)=1.8 v(p2)=1.8 v(n2)=0 v(p3)=0 v(n3)=1.8

.control
set num_threads=1
option method=trap
let edges = 20
let error = unitvec(20)
let centre = unitvec(20)
let period = 0
let tfirst = 0

* FREE-RUNNING LOOK
tran 10p 20n 0 10p
let diff = v(p0) - v(n0)
meas tran tstart when diff=0 rise=5
meas tran tend when diff=0 rise=15
let period = (tend - tstart)/10
let fring = 1/period/1e6
let offset = 1e6*(fring - 800)/800
echo "free-running $&fring MHz, $&offset ppm from 800 MHz"

* Put the first pulse centre 250 ps after a rising crossing near 10 ns; the driver adds about 100 ps.
let cycles = ceil((10n - tend)/period)
let tfirst = tend + cycles*period + 250p - 100p - 175p
alterparam tdel = $&tfirst
reset

* INJECTED RUN
tran 10p 212n 0 10p
let diff = v(p0) - v(n0)
let j = 0
while j < 20
  let twindow = tfirst + j*10n
  meas tran tup when v(pulse)=0.9 rise=1 td=$&twindow
  meas tran tdown when v(pulse)=0.9 fall=1 td=$&twindow
  let centre[j] = (tup + tdown)/2
  let tlook = centre[j] - 2.5*period
  meas tran tcross when diff=0 rise=1 td=$&tlook
  let error[j] = tcross + 2*period - centre[j]
  let j = j + 1
end
let width = tdown - tup
echo "pulse width $&width s"

echo
echo "PHASE ERROR BEFORE EACH PULSE (ps)"
let j = 0
while j < 20
  let e = error[j]*1e12
  echo "edge $&j  $&e"
  let j = j + 1
end

* BETA
* The lock point sits after the pulse centre, so beta is taken against the settled error.
let settled = mean(error[15,19])
let beta_first = 1 - (error[1] - settled)/(error[0] - settled)
let beta_second = 1 - (error[2] - settled)/(error[1] - settled)
let drift = 10n - 8*period
echo "settled error $&settled s, beta first pulse $&beta_first, second pulse $&beta_second, drift $&drift s per reference"
.endc
.end
