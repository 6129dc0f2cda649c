ringcore_track_tb: tracking error sign against free-running offsets with the calibrated samp_trim, and the reference spur
.include header.spice
.include cells.spice

* n: divide ratio; band: -1 looks the band up; lockpoint: 0 rising, 1 falling crossing of stage 0
* strim: calibrated code, or -1 to search it first; signs: 0 skips the sign runs;
* short: 1 runs only -1000 and +1000 ppm;
* spur: 1 adds the spur runs, for the offsets with index spur_first to spur_last
.param n=8 band=-1 width=4 lockpoint=0 lockdelay=0 tfirst=4n vc=0.85 strim=-1 inj=0 search=1 spur=0 signs=1 spur_first=0 spur_last=3 short=0
.param step=10p tmax=20p
.include params.spice
.csparam n_ratio={n}
.csparam strim_given={strim}
.csparam with_spur={spur}
.csparam with_signs={signs}
.csparam short_form={short}
.csparam spur_first_offset={spur_first}
.csparam spur_last_offset={spur_last}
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
* The pad edges repeat every 10 ns from tfirst, with 300 ps edges and 5 ns high.
Vpad pad 0 pulse(0 {vdd} {tfirst} 300p 300p 4.7n 10n)
Rpad pad ref_in 100
Xrefbuf vdd_ref 0 ref_in refclk refbuf
Crefclk refclk 0 16f $ pfd and logic clock pins with the top's wire estimate

* STATIC CODES FROM THE LOGIC
.param w0={width - 2*floor(width/2)} w1={floor(width/2) - 2*floor(width/4)} w2={floor(width/4)}
.param s0={n == 6 ? 0 : (n == 7 ? 1 : 0)} s1={n == 8 ? 1 : 0}
* With band below zero the bands step every 5 ns from 1 ns, for the band look-up.
.func band_now() {band < 0 ? min(floor(max(time - 1n, 0)/5n), 7) : band}
Bband0 band0_s 0 V={vdd}*(band_now() - 2*floor(band_now()/2))
Bband1 band1_s 0 V={vdd}*(floor(band_now()/2) - 2*floor(band_now()/4))
Bband2 band2_s 0 V={vdd}*floor(band_now()/4)
Vtrim0 trim0_s 0 {vdd*w0}
Vtrim1 trim1_s 0 {vdd*w1}
Vtrim2 trim2_s 0 {vdd*w2}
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

* SEARCH OF SAMP_TRIM
* With search at 0 the code holds its start value. A bench copy of the logic's binary search, one decision per reference cycle. The
* token waits two cycles for the lock to settle, then tries bits 4 to 0. An error
* (bb xor bbpol) of 1 means samp is late, so the bit under trial is cleared.
Aadc [bb bbpol refclk] [bb_d bbpol_d refclk_d] search_adc
Axor [bb_d bbpol_d] err_d search_xor
Anerr err_d nerr_d search_inv
Aclk refclk_d sclk_d search_inv
Await0 zero_d sclk_d null null wait0_d null search_start
Await1 wait0_d sclk_d null null wait1_d null search_zero
Atry4 wait1_d sclk_d null null try4_d ntry4_d search_zero
Atry3 try4_d sclk_d null null try3_d ntry3_d search_zero
Atry2 try3_d sclk_d null null try2_d ntry2_d search_zero
Atry1 try2_d sclk_d null null try1_d ntry1_d search_zero
Atry0 try1_d sclk_d null null try0_d ntry0_d search_zero
Azero zero_d search_low
Akeep4 [try4_d nerr_d] keep4_d search_and
Ahold4 [ntry4_d q4_d] hold4_d search_and
Anext4 [keep4_d hold4_d] d4_d search_or
Akeep3 [try3_d nerr_d] keep3_d search_and
Ahold3 [ntry3_d ntry4_d q3_d] hold3_d search_and
Anext3 [try4_d keep3_d hold3_d] d3_d search_or
Akeep2 [try2_d nerr_d] keep2_d search_and
Ahold2 [ntry2_d ntry3_d q2_d] hold2_d search_and
Anext2 [try3_d keep2_d hold2_d] d2_d search_or
Akeep1 [try1_d nerr_d] keep1_d search_and
Ahold1 [ntry1_d ntry2_d q1_d] hold1_d search_and
Anext1 [try2_d keep1_d hold1_d] d1_d search_or
Akeep0 [try0_d nerr_d] keep0_d search_and
Ahold0 [ntry0_d ntry1_d q0_d] hold0_d search_and
Anext0 [try1_d keep0_d hold0_d] d0_d search_or
Aq4 d4_d sclk_d null null q4_d null search_q4
Aq3 d3_d sclk_d null null q3_d null search_q3
Aq2 d2_d sclk_d null null q2_d null search_q2
Aq1 d1_d sclk_d null null q1_d null search_q1
Aq0 d0_d sclk_d null null q0_d null search_q0
Adac [q0_d q1_d q2_d q3_d q4_d] [strim0_s strim1_s strim2_s strim3_s strim4_s] search_dac
Rstrim0 strim0_s strim0 1k
Rstrim1 strim1_s strim1 1k
Rstrim2 strim2_s strim2 1k
Rstrim3 strim3_s strim3 1k
Rstrim4 strim4_s strim4 1k
.param code0={strim < 0 ? 16 : strim}
.param q4i={floor(code0/16) - 2*floor(code0/32)} q3i={floor(code0/8) - 2*floor(code0/16)}
.param q2i={floor(code0/4) - 2*floor(code0/8)} q1i={floor(code0/2) - 2*floor(code0/4)}
.param q0i={code0 - 2*floor(code0/2)}
.model search_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model search_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model search_xor d_xor(rise_delay=1p fall_delay=1p)
.model search_inv d_inverter(rise_delay=1p fall_delay=1p)
.model search_and d_and(rise_delay=1p fall_delay=1p)
.model search_or d_or(rise_delay=1p fall_delay=1p)
.model search_low d_pulldown(load=0)
.model search_start d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic={search} rise_delay=1p fall_delay=1p)
.model search_zero d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model search_q4 d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic={q4i} rise_delay=1p fall_delay=1p)
.model search_q3 d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic={q3i} rise_delay=1p fall_delay=1p)
.model search_q2 d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic={q2i} rise_delay=1p fall_delay=1p)
.model search_q1 d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic={q1i} rise_delay=1p fall_delay=1p)
.model search_q0 d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic={q0i} rise_delay=1p fall_delay=1p)

* A snapshot of the running ring, stage 3 in mid transition.
.ic v(p0)={vdd} v(p1)=0 v(p2)={vdd} v(p3)={vdd/2} v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd/2}

.control
set num_threads=1
option method=trap reltol=1e-4
* Values that must outlive a run are kept in the const plot, and each run's
* results are carried across as strings.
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
  alterparam vc = 0.85
  reset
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
end
alterparam band = $&band

* BALANCE LOOK-UP
* Each count spans one whole reference period, so the samplers' kickback is in it
* once, as it is in the locked loop.
let vlist = vector(8)*0
let flist = vector(8)*0
let slist = vector(8)*0
let vlist[0] = 0.75
let vlist[1] = 0.95
let found = 0
let kfound = 0
let k = 0
while k < 8
  let v = vlist[k]
  let tstop = tfirst + 11n + 2*period
  set tfirst_s = "$&tfirst"
  set period_s = "$&period"
  let aimdelay = lock_delay + (lock_delay eq 0)*(50p + period/8)
  set lockdelay_s = "$&aimdelay"
  alterparam vc = $&v
  reset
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
  if k >= 1
    let error_ppm = (flist[k]/target - 1)*1e6
    if abs(error_ppm) < 20
      let found = 1
      let kfound = k
      break
    end
    if k < 7
      let slope = (flist[k] - flist[k-1])/(vlist[k] - vlist[k-1])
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
let kvco = (flist[kfound] - flist[kfound-1])/(vlist[kfound] - vlist[kfound-1])

* LOCK POINT
* The reference edges are moved so that the first pulse centre lands on the chosen
* crossing of stage 0; the count at the balance gave the shift.
let tfirst = tfirst + slist[kfound]
alterparam tfirst = $&tfirst
alterparam vc = $&vbalance
alterparam inj = 1

* CALIBRATION
* The search of the logic runs at the balance; its last code is the calibrated one.
let code = strim_given
if code < 0
  let tstop = tfirst + 8*10n + 1n
  set tfirst_s = "$&tfirst"
  reset
  tran $&tstep $&tstop 0 $&tmax
  let t0 = $tfirst_s + 70n
  meas tran vs0 find v(strim0) at=$&t0
  meas tran vs1 find v(strim1) at=$&t0
  meas tran vs2 find v(strim2) at=$&t0
  meas tran vs3 find v(strim3) at=$&t0
  meas tran vs4 find v(strim4) at=$&t0
  let found = (vs0 gt 0.9) + 2*(vs1 gt 0.9) + 4*(vs2 gt 0.9) + 8*(vs3 gt 0.9) + 16*(vs4 gt 0.9)
  set code_s = "$&found"
  setplot const
  let code = $code_s
end
alterparam strim = $&code
alterparam search = 0
echo "calibrated_code = $&code"

* ERROR SIGN
* Each offset runs six reference cycles; the error of the last three must agree.
let offsets = vector(6)
let offsets[0] = -2000
let offsets[1] = -1000
let offsets[2] = -500
let offsets[3] = 500
let offsets[4] = 1000
let offsets[5] = 2000
let wrong = 0
let k = 0
if with_signs = 0
  let k = 6
end
while k < 6
  if short_form = 1
    if k = 0
      let k = 1
    end
    if k = 2
      let k = 4
    end
    if k = 5
      break
    end
  end
  let ppm = offsets[k]
  let v = vbalance + ppm*1e-6*target/kvco
  let tstop = tfirst + 6*10n + 1n
  set tfirst_s = "$&tfirst"
  set ppm_s = "$&ppm"
  alterparam vc = $&v
  reset
  tran $&tstep $&tstop 0 $&tmax
  let early = 0
  let late = 0
  let j = 3
  while j < 6
    let tread = $tfirst_s + j*10n + 4n
    meas tran vbb find v(bb) at=$&tread
    meas tran vbbpol find v(bbpol) at=$&tread
    if (vbb gt 0.9) ne (vbbpol gt 0.9)
      let early = early + 1
    else
      let late = late + 1
    end
    let j = j + 1
  end
  let expect_early = $ppm_s gt 0
  let right = (early eq 3)*expect_early + (late eq 3)*(1 - expect_early)
  set early_s = "$&early"
  set right_s = "$&right"
  setplot const
  let wrong = wrong + 1 - $right_s
  echo "offset $&ppm ppm: early decisions $early_s of 3, sign right $right_s"
  let k = k + 1
end
echo "sign_errors = $&wrong"

* REFERENCE SPUR
* The larger sideband at fout +- 100 MHz of ph0, over 20 settled reference cycles.
if with_spur = 1
  let spur_offsets = vector(4)
  let spur_offsets[0] = 0
  let spur_offsets[1] = 500
  let spur_offsets[2] = 1000
  let spur_offsets[3] = 2000
  let k = spur_first_offset
  while k le spur_last_offset
    let ppm = spur_offsets[k]
    let v = vbalance + ppm*1e-6*target/kvco
    let tstop = tfirst + 24*10n + 1n
    set tfirst_s = "$&tfirst"
    set target_s = "$&target"
    alterparam vc = $&v
    reset
    tran $&tstep $&tstop 0 $&tmax
    let t1 = $tfirst_s + 4*10n
    let t2 = t1 + 200n
    set t1_s = "$&t1"
    set t2_s = "$&t2"
    linearize v(ph0)
    let inside = (time ge $t1_s)*(time lt $t2_s)
    let fc = $target_s
    let wave = v(ph0)*inside
    let ac = mean(wave*cos(2*pi*fc*time))
    let as = mean(wave*sin(2*pi*fc*time))
    let lc = mean(wave*cos(2*pi*(fc - 100e6)*time))
    let ls = mean(wave*sin(2*pi*(fc - 100e6)*time))
    let uc = mean(wave*cos(2*pi*(fc + 100e6)*time))
    let us = mean(wave*sin(2*pi*(fc + 100e6)*time))
    let carrier = sqrt(ac*ac + as*as)
    let lower = sqrt(lc*lc + ls*ls)
    let upper = sqrt(uc*uc + us*us)
    let larger = (lower gt upper)*lower + (lower le upper)*upper
    let spur = 20*log10(larger/carrier)
    set spur_s = "$&spur"
    setplot const
    echo "spur_dbc_$&ppm = $spur_s"
    let k = k + 1
  end
end
echo "band = $&band"
echo "vctrl_v = $&vbalance"
let residual_ppm = (fbalance/target - 1)*1e6
echo "residual_ppm = $&residual_ppm"
.endc
.end
