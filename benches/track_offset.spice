track_offset deck: the samplers' uncalibrated offset at N times the reference, injection on
.include header.spice
.include cells.spice

* band -1 looks the band up
* lockpoint 1 locks on the falling crossing of stage 0, 0 on the rising one
* lockdelay 0 aims the chosen crossing 50 ps plus T_out/8 after the first samp edge
* vstart above 0 opens the balance look-up there with a first step of kvco (MHz/V)
* settle is the free run from the DC start to each count of the balance look-up, in reference periods
.param n=8 band=-1 width=4 lockpoint=0 lockdelay=0 tfirst=4n vc=0.85 strim_start=16 inj=0 settle=4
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
.csparam settle_periods={settle}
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
* A bench copy of the logic's binary search, one decision per reference cycle. The
* token waits two cycles for the lock to settle, then tries bits 4 to 0. An error
* (bb xor bbpol) of 1 means samp is late, so the bit under trial is cleared.
Vsearch_en search_en 0 {vdd}
Aadc [bb bbpol refclk search_en] [bb_d bbpol_d refclk_d search_en_d] search_adc
Axor [bb_d bbpol_d] err_d search_xor
Anerr err_d nerr_d search_inv
Aclk [refclk_d search_en_d] sclk_d search_nand
Await0 zero_d sclk_d null null wait0_d null search_one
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
.param q4i={floor(strim_start/16) - 2*floor(strim_start/32)} q3i={floor(strim_start/8) - 2*floor(strim_start/16)}
.param q2i={floor(strim_start/4) - 2*floor(strim_start/8)} q1i={floor(strim_start/2) - 2*floor(strim_start/4)}
.param q0i={strim_start - 2*floor(strim_start/2)}
.model search_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model search_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model search_xor d_xor(rise_delay=1p fall_delay=1p)
.model search_inv d_inverter(rise_delay=1p fall_delay=1p)
.model search_and d_and(rise_delay=1p fall_delay=1p)
.model search_nand d_nand(rise_delay=1p fall_delay=1p)
.model search_or d_or(rise_delay=1p fall_delay=1p)
.model search_low d_pulldown(load=0)
.model search_one d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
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
* From its DC start the ring runs about 2000 ppm fast for some tens of ns, and after a step of
* vctrl it creeps for as long, so every point is a run of its own whose count waits settle
* reference periods, and the run at the balance goes on into the injected cycles. Each count
* spans one whole reference period, so the samplers' kickback is in it once, as it is in the
* locked loop. The search logic's clock is held, so samp stays at strim_start. Without a first
* guess the secant opens at 0.75 and 0.95 V.
let vlist = vector(8)*0
let flist = vector(8)*0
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
let tcount = tfirst + 1n + settle_periods*10n
alter vsearch_en dc = 0
while k < 8
  * Each run counts one period later than the last, so that its stop lies beyond the
  * paused run's time.
  let tend = tcount + 10n + 1.5*period + 0.1n
  let tlast = tend + 10n + 2*period + 80n
  let v = vlist[k]
  alter vctrl dc = $&v
  stop when time > $&tend
  tran $&tstep $&tlast 0 $&tmax
  delete all
  set lookup_plot = $curplot
  let diff = v(p0) - v(n0)
  set tcount_s = "$&const.tcount"
  meas tran ta when diff=0 rise=1 td=$tcount_s
  meas tran tp when diff=0 rise=2 td=$tcount_s
  let periods = floor(10n/(tp - ta) + 0.5)
  let count = periods + 1
  meas tran tb when diff=0 rise=$&count td=$tcount_s
  let f = periods/(tb - ta)
  set counted = "$&f"
  setplot const
  let flist[k] = $counted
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
  let tcount = tcount + 10n
  let k = k + 1
end
if found = 0
  echo "Error: the balance was not found within 20 ppm"
  quit
end
* samp from the first reference edge, at strim_start, for the injected run's first edge
setplot $lookup_plot
let t1 = tfirst - 0.5n
meas tran tsamp when v(samp)=0.9 rise=1 td=$&t1
let samp_delay = tsamp - tfirst
set samp_delay_s = "$&samp_delay"
setplot const
let vbalance = vlist[kfound]
let fbalance = flist[kfound]
let kvco_found = kvco_guess
if kfound > 0
  let kvco_found = (flist[kfound] - flist[0])/(vlist[kfound] - vlist[0])/1e6
end
* The last secant step spans a few hundred ppm, so its slope is the KVCO at the balance.
let kvco_local = kvco_found
if kfound > 0
  let kvco_local = (flist[kfound] - flist[kfound-1])/(vlist[kfound] - vlist[kfound-1])/1e6
end

* INJECTED RUN
* The same transient goes on at the balance. The next reference edge comes where samp leads
* the chosen crossing of stage 0 by the aimed delay, so that the ring starts near where it will
* lock, and injection and the search start with it. Cycle 7 only repeats the final code, which
* cycles 2 to 6 have judged unless every trial failed, so the run is taken on into cycle 7 only
* when the final code is one that no cycle judged. The search steps on the falling reference
* edge, so the final code stands 6.5 ns after the last rising one. The run waits for the
* reference to fall and leaves it low for at least 4 ns, because an edge soon after the last
* gives a runt pulse, and the search's clock gate opens while refclk is low.
let tlow = tcount + 14.5n
stop when time > $&tlow
resume
delete all
setplot $lookup_plot
let diff = v(p0) - v(n0)
let tnow = time[length(time) - 1]
set tnow_s = "$&tnow"
* A window of one and a half periods holds a crossing even when one falls on its end.
let t1 = tnow - 1.5*const.period
if lock_falling = 1
  meas tran tcross when diff=0 fall=1 td=$&t1
else
  meas tran tcross when diff=0 rise=1 td=$&t1
end
set tcross_s = "$&tcross"
setplot const
let aimdelay = lock_delay + (lock_delay eq 0)*(50p + period/8)
let samp_lead = $samp_delay_s + aimdelay
let tfirst = $tcross_s + period*ceil(($tnow_s + 4n + samp_lead - $tcross_s)/period) - samp_lead
alter @vpad[pulse] = [ 0 $&vdd_value $&tfirst 300p 300p 4.7n 10n ]
alter vinj dc = $&vdd_value
alter vsearch_en dc = $&vdd_value
let cycles = 7
let judged = 0
while judged = 0
  setplot const
  let tend = tfirst + cycles*10n - 2.5n
  set cycles_s = "$&cycles"
  stop when time > $&tend
  resume
  delete all
  set tfirst_s = "$&tfirst"
  set period_s = "$&period"
  setplot $lookup_plot
  let diff3 = v(p3) - v(n3)
  let code = vector(8)*0
  let error = vector(8)*0
  let lead = vector(8)*0
  let aperture = vector(8)*0
  let trail = vector(8)*0
  let j = 0
  while j < $cycles_s
    let t0 = $tfirst_s + j*10n
    let tread = t0 + 4n
    meas tran vs0 find v(strim0) at=$&t0
    meas tran vs1 find v(strim1) at=$&t0
    meas tran vs2 find v(strim2) at=$&t0
    meas tran vs3 find v(strim3) at=$&t0
    meas tran vs4 find v(strim4) at=$&t0
    let code[j] = (vs0 gt 0.9) + 2*(vs1 gt 0.9) + 4*(vs2 gt 0.9) + 8*(vs3 gt 0.9) + 16*(vs4 gt 0.9)
    meas tran vbb find v(bb) at=$&tread
    meas tran vbbpol find v(bbpol) at=$&tread
    let error[j] = (vbb gt 0.9) ne (vbbpol gt 0.9)
    meas tran dup trig v(samp) val=0.9 rise=1 td=$&t0 targ v(pulse) val=0.9 rise=1 td=$&t0
    meas tran ddown trig v(samp) val=0.9 rise=1 td=$&t0 targ v(pulse) val=0.9 fall=1 td=$&t0
    let lead[j] = (dup + ddown)/2
    meas tran ts when v(samp)=0.9 rise=1 td=$&t0
    let tlook = ts - 0.5*$period_s
    if lock_falling = 1
      meas tran dx trig v(samp) val=0.9 rise=1 td=$&t0 targ diff3 val=0 fall=1 td=$&tlook
    else
      meas tran dx trig v(samp) val=0.9 rise=1 td=$&t0 targ diff3 val=0 rise=1 td=$&tlook
    end
    let aperture[j] = dx
    let tlook = ts - 0.5*$period_s
    if lock_falling = 1
      meas tran dtrail trig diff3 val=0 fall=1 td=$&tlook targ v(pulse) val=0.9 fall=1 td=$&t0
    else
      meas tran dtrail trig diff3 val=0 rise=1 td=$&tlook targ v(pulse) val=0.9 fall=1 td=$&t0
    end
    let trail[j] = dtrail
    let j = j + 1
  end

  let judged = 1
  if cycles < 8
    let t0 = $tfirst_s + 66.5n
    meas tran vs0 find v(strim0) at=$&t0
    meas tran vs1 find v(strim1) at=$&t0
    meas tran vs2 find v(strim2) at=$&t0
    meas tran vs3 find v(strim3) at=$&t0
    meas tran vs4 find v(strim4) at=$&t0
    let final = (vs0 gt 0.9) + 2*(vs1 gt 0.9) + 4*(vs2 gt 0.9) + 8*(vs3 gt 0.9) + 16*(vs4 gt 0.9)
    let judged = 0
    let j = 2
    while j < 7
      if code[j] = final
        let judged = 1
      end
      let j = j + 1
    end
    echo "final code $&final, judged before: $&judged"
    if judged = 0
      setplot const
      let cycles = 8
    end
  end
end

* BALANCE CODE
* The search's decisions after the two settling cycles bracket the balance.
let low = -1
let high = 32
let jlow = 0
let jhigh = 0
let j = 2
while j < $cycles_s
  if error[j] = 0
    if code[j] > low
      let low = code[j]
      let jlow = j
    end
  else
    if code[j] < high
      let high = code[j]
      let jhigh = j
    end
  end
  let j = j + 1
end
let j = 0
while j < $cycles_s
  let c = code[j]
  let e = error[j]
  let l = lead[j]*1e12
  let a = aperture[j]*1e12
  let r = trail[j]*1e12
  echo "cycle $&j code $&c error $&e, samp $&l ps ahead of the pulse centre, sampled crossing $&a ps after samp and $&r ps ahead of the pulse end"
  let j = j + 1
end
let in_range = (low ge 0)*(high le 31)
echo "band = $&const.band"
echo "vctrl_v = $&const.vbalance"
echo "lookup_kvco_mhz_per_v = $&const.kvco_found"
echo "local_kvco_mhz_per_v = $&const.kvco_local"
let residual_ppm = (const.fbalance/const.target - 1)*1e6
echo "residual_ppm = $&residual_ppm"
echo "offset_in_range = $&in_range"
if in_range
  let offset_code = low + 0.5
  let offset_lead_ps = (lead[jlow] + lead[jhigh])/2*1e12
  let aperture_ps = (aperture[jlow] + aperture[jhigh])/2*1e12
  echo "offset_code = $&offset_code"
  echo "offset_lead_ps = $&offset_lead_ps"
  let trail_ps = (trail[jlow] + trail[jhigh])/2*1e12
  echo "aperture_ps = $&aperture_ps"
  echo "crossing_to_pulse_end_ps = $&trail_ps"
else
  echo "offset_code_bound = $&low"
end
rusage totiter tranpoints
.endc
.end
