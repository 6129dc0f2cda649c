ringcore and vtoi tuning table at tt
.include header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vtoi.spice
.include ../spice/ringcore.spice

.param vc=0.85 b0=0 b1=0 b2=0 cm=0 tkick=1u

* SUPPLIES AND CONTROLS
Vring vdd 0 {vdd}
Vload vddl 0 {vdd}
Vctrl vctrl 0 {vc}
Iref iref 0 10u
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}
Vband2 band2 0 {b2*vdd}
Vpulse pulse 0 0
Vkick kick_in 0 PWL(0 0 50p 1.8 2n 1.8 2.05n 0) td={tkick}
Xkick kick_in 0 0 vddl vddl kick sky130_fd_sc_hd__buf_2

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

* One stage out of step, so the ring starts at once; cm=1 gives the stuck common-mode state.
.ic v(p0)=1.8 v(n0)={1.8*cm} v(p1)=0 v(n1)={1.8*(1-cm)} v(p2)=1.8 v(n2)={1.8*cm} v(p3)=0 v(n3)={1.8*(1-cm)}

.control
set num_threads=1
option method=trap
let bands = 8
let vlist = vector(3)
let vlist[0] = 0.45
let vlist[1] = 0.85
let vlist[2] = 1.25
let freq = unitvec(24)
let idd = unitvec(24)
let fine = unitvec(9)
let ifine = unitvec(9)
let v800 = 0
let i800 = 0
let kvco = 0
let p800 = 0
let swing_none = unitvec(1)

* BAND TABLE
let k = 0
while k < 24
  let band = floor(k/3)
  let b0 = band - 2*floor(band/2)
  let b1 = floor(band/2) - 2*floor(band/4)
  let b2 = floor(band/4)
  let vcv = vlist[k - 3*band]
  alterparam b0 = $&b0
  alterparam b1 = $&b1
  alterparam b2 = $&b2
  alterparam vc = $&vcv
  reset
  let tstop = 12n + 1.6n*band
  tran 10p $&tstop 0 10p
  let diff = v(p0) - v(n0)
  meas tran tfirst when diff=0 rise=3
  meas tran tlast when diff=0 rise=9
  meas tran isupply avg i(Vring) from=tfirst to=tlast
  let freq[k] = 6/(tlast - tfirst)
  let idd[k] = -isupply
  let k = k + 1
end

echo
echo "TUNING TABLE (MHz)"
echo "band  vctrl=0.45  0.85  1.25  tuning%"
let band = 0
while band < 8
  let f1 = freq[3*band]/1e6
  let f2 = freq[3*band+1]/1e6
  let f3 = freq[3*band+2]/1e6
  let tuning = 100*(f3 - f1)/f2
  echo "$&band  $&f1  $&f2  $&f3  $&tuning"
  let band = band + 1
end

* BAND 3 FINE SWEEP
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 0
let k = 0
while k < 9
  let vcv = 0.45 + 0.1*k
  alterparam vc = $&vcv
  reset
  tran 10p 16n 0 10p
  let diff = v(p0) - v(n0)
  meas tran tfirst when diff=0 rise=3
  meas tran tlast when diff=0 rise=9
  meas tran isupply avg i(Vring) from=tfirst to=tlast
  let fine[k] = 6/(tlast - tfirst)
  let ifine[k] = -isupply
  let k = k + 1
end

echo
echo "BAND 3 (MHz, mA of ring and vtoi)"
let k = 0
while k < 9
  let vcv = 0.45 + 0.1*k
  let f = fine[k]/1e6
  let i = ifine[k]*1e3
  echo "vctrl $&vcv  $&f  $&i"
  let k = k + 1
end

* 800 MHZ POINT
let k = 0
while k < 8
  if fine[k] <= 800e6
    if fine[k+1] > 800e6
      let v800 = 0.45 + 0.1*(k + (800e6 - fine[k])/(fine[k+1] - fine[k]))
      let i800 = ifine[k] + (ifine[k+1] - ifine[k])*(800e6 - fine[k])/(fine[k+1] - fine[k])
      let kvco = (fine[k+1] - fine[k])/0.1/1e6
      let p800 = i800*1.8e3
    end
  end
  let k = k + 1
end
echo
echo "800 MHz at vctrl $&v800 V, KVCO $&kvco MHz/V, ring and vtoi $&i800 A, $&p800 mW"

* START-UP FROM THE COMMON-MODE STATE
alterparam vc = 0.85
alterparam cm = 1
reset
tran 10p 20n 0 10p
let diff = v(p0) - v(n0)
meas tran swing_free pp diff from=15n to=20n
let swing_none[0] = swing_free
alterparam tkick = 1n
reset
tran 10p 20n 0 10p
let diff = v(p0) - v(n0)
meas tran swing_kick pp diff from=15n to=20n
meas tran tkick_start when diff=0 rise=3
echo
echo "start-up, band 3, vctrl 0.85: p0-n0 swing over 15..20 ns without kick $&swing_none V, with kick $&swing_kick V"
.endc
.end
