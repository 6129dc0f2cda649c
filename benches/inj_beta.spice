inj_beta deck: injection strength beta for every width code at N times the reference
.include header.spice
.include cells.spice

* band -1 looks the band up
* lockpoint 1 locks on the falling crossing of stage 0, 0 on the rising one
* lockdelay 0 aims the chosen crossing 50 ps plus T_out/8 after the first samp edge
* vstart above 0 opens the balance look-up there with a first step of kvco (MHz/V)
.param n=8 band=-1 lockpoint=0 lockdelay=0 tfirst=4n vc=0.85 strim=16 inj=0 shift=60p
.param vstart=0 kvco=0
.param step=10p tmax=20p
.include params.spice
.csparam n_ratio={n}
.csparam vdd_value={vdd}
.csparam vstart_guess={vstart}
.csparam kvco_guess={kvco}
.csparam band_start={band}
.csparam lock_falling={lockpoint}
.csparam lock_delay={lockdelay}
.csparam tfirst_guess={tfirst}
.csparam step_time={step}
.csparam tmax_time={tmax}

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vvtoi vdd_vtoi 0 {vdd}
Vpg vdd_pg 0 {vdd}
Vbb vdd_bb 0 {vdd}
Vload vdd_load 0 {vdd}
Vref vdd_ref 0 {vdd}

* REFERENCE
* Edges every 10 ns from tfirst, 300 ps edges and 5 ns high. From the third cycle on,
* every third edge comes shift late, so each width code sees one pulse on a phase
* error and two after it. tfirst comes in ns from a source, so that the control
* section can move it without a reset.
Vtfirst tfirst_ns 0 {tfirst/1n}
Bcycle cycle 0 V=floor((time - v(tfirst_ns)*1n + 2n)/10n)
Blate late_ps 0 V=(v(cycle) >= 2 && v(cycle) - 3*floor((v(cycle) - 2)/3) == 2) ? {shift/1p} : 0
Bphase phase_ns 0 V=(time - v(tfirst_ns)*1n - 10n*v(cycle) - v(late_ps)*1p)*1e9
Bpad pad 0 V={vdd}*max(0, min(1, min(v(phase_ns)/0.3, (5.3 - v(phase_ns))/0.3)))
Rpad pad ref_in 100
Xrefbuf vdd_ref 0 ref_in refclk refbuf
Crefclk refclk 0 16f $ pfd and logic clock pins with the top's wire estimate

* STATIC CODES FROM THE LOGIC
* The width code is 0 in the two settling cycles, then steps every three cycles from 0 to 7.
Bwidth width 0 V=v(inj_s) > {vdd/2} ? max(floor((v(cycle) - 2)/3), 0) : 0
.param s0={n == 6 ? 0 : (n == 7 ? 1 : 0)} s1={n == 8 ? 1 : 0}
* With band below zero the bands step every 5 ns from 1 ns, for the band look-up.
.func band_now() {band < 0 ? min(floor(max(time - 1n, 0)/5n), 7) : band}
Bband0 band0_s 0 V={vdd}*(band_now() - 2*floor(band_now()/2))
Bband1 band1_s 0 V={vdd}*(floor(band_now()/2) - 2*floor(band_now()/4))
Bband2 band2_s 0 V={vdd}*floor(band_now()/4)
Btrim0 trim0_s 0 V={vdd}*(v(width) - 2*floor(v(width)/2))
Btrim1 trim1_s 0 V={vdd}*(floor(v(width)/2) - 2*floor(v(width)/4))
Btrim2 trim2_s 0 V={vdd}*floor(v(width)/4)
.param q0={strim - 2*floor(strim/2)} q1={floor(strim/2) - 2*floor(strim/4)} q2={floor(strim/4) - 2*floor(strim/8)}
.param q3={floor(strim/8) - 2*floor(strim/16)} q4={floor(strim/16)}
Vstrim0 strim0_s 0 {vdd*q0}
Vstrim1 strim1_s 0 {vdd*q1}
Vstrim2 strim2_s 0 {vdd*q2}
Vstrim3 strim3_s 0 {vdd*q3}
Vstrim4 strim4_s 0 {vdd*q4}
Rstrim0 strim0_s strim0 1k
Rstrim1 strim1_s strim1 1k
Rstrim2 strim2_s strim2 1k
Rstrim3 strim3_s strim3 1k
Rstrim4 strim4_s strim4 1k
Vnsel0 nsel0_s 0 {vdd*s0}
Vnsel1 nsel1_s 0 {vdd*s1}
Vinj inj_s 0 {vdd*inj}
Rband0 band0_s band0 1k
Rband1 band1_s band1 1k
Rband2 band2_s band2 1k
Rtrim0 trim0_s trim0 1k
Rtrim1 trim1_s trim1 1k
Rtrim2 trim2_s trim2 1k
Rnsel0 nsel0_s nsel0 1k
Rnsel1 nsel1_s nsel1 1k
Rinj inj_s inj_en 1k
Cinj inj_en 0 5f
Vkick kick 0 0

* CONTROL VOLTAGE AND BIAS
Vctrl vctrl 0 {vc}
Iref iref 0 10u $ sunk by the bias block

* DEVICES UNDER TEST
Xvtoi vdd_vtoi 0 vctrl iref pbias nbias vtoi
Xring vdd_ring 0 pbias nbias band0 band1 band2 pulse kick p0 p1 p2 p3 n0 n1 n2 n3 ringcore
Xpulsegen vdd_pg 0 refclk trim0 trim1 trim2 strim0 strim1 strim2 strim3 strim4 nsel0 nsel1
+ inj_en pulse samp tgate pulsegen
Xbb vdd_bb 0 p3 n3 samp bb bbpd
Xbbpol vdd_bb 0 n1 p1 samp bbpol bbpd
Cw_pulse pulse 0 4f
Cw_samp samp 0 10f
Cw_bb bb 0 8f $ wire and logic input
Cw_bbpol bbpol 0 8f $ wire and logic input
Ctgate tgate 0 16f $ pump gate and wire

* RING LOADS
.subckt divider_input vdd vss clk
XMinn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMinp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMshn clki clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMshp clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cclki clki vss 10f $ wire and the clock gates of both prescaler flops
.ends divider_input
Xout0 vdd_load 0 p1 ph0 outbuf
Xout90 vdd_load 0 p3 ph90 outbuf
Xout180 vdd_load 0 n1 ph180 outbuf
Xout270 vdd_load 0 n3 ph270 outbuf
Cspine0 ph0 0 100f
Cspine90 ph90 0 100f
Cspine180 ph180 0 100f
Cspine270 ph270 0 100f
Xdivin vdd_load 0 p2 divider_input

* A snapshot of the running ring, stage 3 in mid transition.
.ic v(p0)={vdd} v(p1)=0 v(p2)={vdd} v(p3)={vdd/2} v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd/2}

.control
set num_threads=1
* reltol stays at its default of 1e-3. A reset drops every option set here, so
* the runs that made this deck's figures never had a tighter one.
option method=trap
* Values that must outlive a run are kept in the const plot, and each run's
* results are carried across as strings. Runs change sources by alter, not by
* alterparam, because a reset reloads the kit models (about 3 s a run).
setplot const
let target = n_ratio*100e6
let period = 1/target
let tfirst = tfirst_guess
let tstep = step_time
let tmax = tmax_time

* BAND LOOK-UP
* One run steps through the bands at the middle of the window and keeps the one
* nearest the target, as the logic's search does.
let band = band_start
if band < 0
  alter vctrl dc = 0.85
  tran $&tstep 43n 0 $&tmax
  let diff = v(p0) - v(n0)
  let best = 0
  let error_best = 1e12
  let k = 0
  while k < 8
    let t1 = 1n + 5n*k + 1.5n
    meas tran ta when diff=0 rise=1 td=$&t1
    meas tran tb when diff=0 rise=2 td=$&t1
    let error_now = abs(1/(tb - ta) - n_ratio*100e6)
    if error_now < error_best
      let error_best = error_now
      let best = k
    end
    let k = k + 1
  end
  set best_s = "$&best"
  setplot const
  let band = $best_s
  alterparam band = $&band
  reset
end

* BALANCE LOOK-UP
* Each count spans one whole reference period, so the samplers' kickback is in it
* once, as it is in the locked loop. Without a first guess the secant opens at
* 0.75 and 0.95 V.
let vlist = vector(8)*0
let flist = vector(8)*0
let slist = vector(8)*0
let first = 1
let vlist[0] = 0.75
let vlist[1] = 0.95
if vstart_guess > 0
  if kvco_guess <= 0
    echo "Error: a first guess of the balance needs a KVCO"
    quit
  end
  let first = 0
  let vlist[0] = vstart_guess
end
let found = 0
let kfound = 0
let k = 0
while k < 8
  let v = vlist[k]
  * The last counted crossing comes at most one and a half periods after 11 ns.
  let tstop = tfirst + 11n + 1.5*period + 0.1n
  set tfirst_s = "$&tfirst"
  set period_s = "$&period"
  let aimdelay = lock_delay + (lock_delay eq 0)*(50p + period/8)
  set lockdelay_s = "$&aimdelay"
  alter vctrl dc = $&v
  tran $&tstep $&tstop 0 $&tmax
  let diff = v(p0) - v(n0)
  let t1 = $tfirst_s + 1n
  meas tran ta when diff=0 rise=1 td=$&t1
  meas tran tp when diff=0 rise=2 td=$&t1
  let periods = floor(10n/(tp - ta) + 0.5)
  let count = periods + 1
  meas tran tb when diff=0 rise=$&count td=$&t1
  let f = periods/(tb - ta)
  let t1 = $tfirst_s - 0.5n
  meas tran tsamp when v(samp)=0.9 rise=1 td=$&t1
  let aim = tsamp + $lockdelay_s - 0.5*$period_s
  if lock_falling = 1
    meas tran tcross when diff=0 fall=1 td=$&aim
  else
    meas tran tcross when diff=0 rise=1 td=$&aim
  end
  let shift = tcross - tsamp - $lockdelay_s
  set counted = "$&f"
  set shift_s = "$&shift"
  setplot const
  let flist[k] = $counted
  let slist[k] = $shift_s
  if k >= first
    let error_ppm = (flist[k]/target - 1)*1e6
    if abs(error_ppm) < 20
      let found = 1
      let kfound = k
      break
    end
    if k < 7
      let slope = kvco_guess*1e6
      if k >= 1
        let slope = (flist[k] - flist[k-1])/(vlist[k] - vlist[k-1])
      end
      let vlist[k+1] = vlist[k] + (target - flist[k])/slope
    end
  end
  let k = k + 1
end
if found = 0
  echo "Error: the balance was not found within 20 ppm"
  quit
end
let vbalance = vlist[kfound]
let fbalance = flist[kfound]

* LOCK POINT
* The reference edges are moved so that the chosen crossing of stage 0 falls near
* where it will lock, as found in the count at the balance.
let tfirst = tfirst + slist[kfound]
let tfirst_value = tfirst/1n
alter vtfirst dc = $&tfirst_value
alter vctrl dc = $&vbalance
alter vinj dc = $&vdd_value

* INJECTED RUN
* The run ends 3 ns after the last reference edge, when its pulse has ended.
let cycles = 26
let tstop = tfirst + (cycles - 1)*10n + 3n
set tfirst_s = "$&tfirst"
set period_s = "$&period"
tran $&tstep $&tstop 0 $&tmax
let diff0 = v(p0) - v(n0)
let x = vector(26)*0
let tend = vector(26)*0
let tcentre = vector(26)*0
let j = 0
while j < 26
  let t0 = $tfirst_s + j*10n - 1n
  meas tran tup when v(pulse)=0.9 rise=1 td=$&t0
  meas tran tdown when v(pulse)=0.9 fall=1 td=$&t0
  let tlook = tup - 2.5*$period_s
  if lock_falling = 1
    meas tran tx when diff0=0 fall=1 td=$&tlook
  else
    meas tran tx when diff0=0 rise=1 td=$&tlook
  end
  let tend[j] = tdown
  let tcentre[j] = (tup + tdown)/2
  let x[j] = tx + 2*$period_s - tdown
  let j = j + 1
end

* BETA PER WIDTH CODE
* After a pulse the ring keeps the fraction 1 - beta of its error to the lock point.
* Two pulses after the late edge give it without knowing the lock point.
let code = 0
while code < 8
  let a = 2 + 3*code
  let ua = tend[a+1] - tend[a] - 10n
  let ub = tend[a+2] - tend[a+1] - 10n
  let yb = x[a+1] + ua
  let yc = x[a+2] + ub
  let beta = 1 - (yb - yc)/(x[a] - x[a+1])
  let lock_end = (yc - (1 - beta)*x[a+1])/beta*1e12
  let lock_centre = lock_end + (tend[a+2] - tcentre[a+2])*1e12
  let step_ps = (x[a] - x[a+1])*1e12
  echo "beta_$&code = $&beta"
  echo "code $&code: error step $&step_ps ps, lock point $&lock_end ps from the pulse end, $&lock_centre ps from its centre"
  let code = code + 1
end
echo "band = $&const.band"
echo "vctrl_v = $&const.vbalance"
let residual_ppm = (const.fbalance/const.target - 1)*1e6
echo "residual_ppm = $&residual_ppm"
.endc
.end
