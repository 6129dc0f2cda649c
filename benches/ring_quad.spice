ring_quad deck: quadrature at the spine with injection on at N times the reference, one mismatch sample
.include header.spice
.include cells.spice

* band -1 looks the band up, starting from first_band
* lockpoint 1 locks on the falling crossing of stage 0, 0 on the rising one
* delta is the error before the pulse at edges 10 and 11
* pulse_off 1 turns injection off before edge 10 and ends the run after it
* samp_shift moves samp_trim by that many codes from the lock point
* bb_offset sets the bench-only sources that the ring bench can put in front of bb's inputs
.param n=8 width=4 band=-1 first_band=0 lockpoint=0 tstep=15p gain=0.8 delta=5p pulse_off=0 bb_offset=0 samp_shift=0
.include params.spice
.csparam n_ratio={n}
.csparam band_given={band}
.csparam band_first={first_band}
.csparam lock_falling={lockpoint}
.csparam step_time={tstep}
.csparam gain_guess={gain}
.csparam delta_error={delta}
.csparam no_pulse={pulse_off}
.csparam code_shift={samp_shift}
.csparam supply={vdd}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k
Vpad pad 0 pulse(0 {vdd} 1n 300p 300p 4.7n 10n)
Rpad pad ref_in 100

* CODES
* Levels through 1 kOhm stand in for the logic's output buffers. The control section rewrites them.
.param w0={width - 2*floor(width/2)} w1={floor(width/2) - 2*floor(width/4)} w2={floor(width/4)}
.param s0={n == 7 ? 1 : 0} s1={n == 8 ? 1 : 0}
Vtrim0 trim0_s 0 {vdd*w0}
Vtrim1 trim1_s 0 {vdd*w1}
Vtrim2 trim2_s 0 {vdd*w2}
Vnsel0 nsel0_s 0 {vdd*s0}
Vnsel1 nsel1_s 0 {vdd*s1}
Vband0 band0_s 0 pwl(0 0 1n 0)
Vband1 band1_s 0 pwl(0 0 1n 0)
Vband2 band2_s 0 pwl(0 0 1n 0)
Vstrim0 strim0_s 0 pwl(0 0 1n 0)
Vstrim1 strim1_s 0 pwl(0 0 1n 0)
Vstrim2 strim2_s 0 pwl(0 0 1n 0)
Vstrim3 strim3_s 0 pwl(0 0 1n 0)
Vstrim4 strim4_s 0 pwl(0 0 1n 0)
Vinj inj_s 0 pwl(0 0 1n 0)
Vkick kick_s 0 0
Rtrim0 trim0_s trim0 1k
Rtrim1 trim1_s trim1 1k
Rtrim2 trim2_s trim2 1k
Rnsel0 nsel0_s nsel0 1k
Rnsel1 nsel1_s nsel1 1k
Rband0 band0_s band0 1k
Rband1 band1_s band1 1k
Rband2 band2_s band2 1k
Rstrim0 strim0_s strim0 1k
Rstrim1 strim1_s strim1 1k
Rstrim2 strim2_s strim2 1k
Rstrim3 strim3_s strim3 1k
Rstrim4 strim4_s strim4 1k
Rinj inj_s inj_en 1k
Rkick kick_s kick 1k

* CONTROL VOLTAGE
* vctrl sits on vmid for the band look-up, as the filter's preset holds it. Later runs drive it from
* a source of its own, because a step of a source stacked on vmid pulled vmid for 15 ns.
Vpreset preset_s vmid 0
Rpreset preset_s vctrl 1k
Vctrl ctrl_s 0 pwl(0 0 1n 0)
Rctrl ctrl_s vctrl 1e12
XC2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=35.57 l=35.57 $ 2.55 pF

* DEVICES UNDER TEST
Xtop vdd vdd vdd vdd vdd vdd vdd 0 en ref_in ph0 ph90 ph180 ph270 iref_cp vmid refclk
+ trim0 trim1 trim2 strim0 strim1 strim2 strim3 strim4 nsel0 nsel1 inj_en tgate vctrl
+ band0 band1 band2 kick p2 bb bbpol realock_ring_bench

* LOADS OF THE BLOCKS LEFT OUT
.subckt divider_input vdd vss clk
XMinn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMinp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMshn clki clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMshp clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cclki clki vss 10f $ wire and the clock gates of both prescaler flops
.ends divider_input
Xdivider_input vdd 0 p2 divider_input
XMiref iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pump's reference diode
Crefclk refclk 0 7f $ pfd arm and set gates, logic clock pins
Ctgate tgate 0 4f $ pump gate
Cbb bb 0 2f $ logic input
Cbbpol bbpol 0 2f $ logic input
Cspine0 ph0 0 100f
Cspine90 ph90 0 100f
Cspine180 ph180 0 100f
Cspine270 ph270 0 100f

.save v(ref_in) v(xtop.samp) v(xtop.pulse) v(vctrl) v(vmid) v(ph0) v(ph90) v(ph180) v(ph270)
+ v(xtop.p0) v(xtop.n0) v(xtop.p1) v(xtop.n1) v(p2) v(xtop.n2) v(xtop.p3) v(xtop.n3) v(bb) v(bbpol)

* A snapshot of the running ring with every node partly switched, so that the starving devices
* start near their running current.
.ic v(xtop.p0)={0.672*vdd} v(xtop.n0)={0.328*vdd} v(xtop.p1)={0.584*vdd} v(xtop.n1)={0.416*vdd}
+ v(p2)={0.447*vdd} v(xtop.n2)={0.553*vdd} v(xtop.p3)={0.341*vdd} v(xtop.n3)={0.659*vdd}
* abstol and vntol are ten times the defaults. That saves about 5 % of the Newton iterations and
* moved quad_error_deg by at most 0.03 deg on three mismatch samples at tt.
.options method=trap noopiter klu abstol=1e-10 vntol=1e-5

.control
set num_threads=1
set filetype=ascii
let target = n_ratio*100e6
let rail = supply
let half = supply/2
set vdd_s = "$&rail"
set half_s = "$&half"
set step_s = "$&step_time"

* BAND LOOK-UP
* The band search keeps the band whose frequency at vmid is nearest the target. The bands are
* measured one at a time in one run at vmid, from first_band towards the target, until two
* neighbouring bands bracket it or an end band is reached. Each band is timed by whole periods of
* stage 0 in a window of three target periods, which starts 4 ns after the start for the first
* band and 2 ns after the switch for each later one. The first band steps in just after the start,
* as in the later runs. A bit switched off on the way releases its plates from ground, and the ring
* runs slow until the holders have lifted them (0.8 % over the first 10 ns from band 7 to band 0).
let bands = vector(8)*0
let b = band_given
if b lt 0
  let b = band_first
end
let level0 = rail*(b - 2*floor(b/2))
let level1 = rail*(floor(b/2) - 2*floor(b/4))
let level2 = rail*floor(b/4)
set pw0 = "0 0 0.1n 0 0.15n $&level0"
set pw1 = "0 0 0.1n 0 0.15n $&level1"
set pw2 = "0 0 0.1n 0 0.15n $&level2"
alter @vband0[pwl] = [ $pw0 ]
alter @vband1[pwl] = [ $pw1 ]
alter @vband2[pwl] = [ $pw2 ]
let window = 3/target
let t_end = window + 4n
let searching = 1
stop when time = $&t_end
tran $step_s 60n 0 $step_s
while searching gt 0
  let diff0 = v(xtop.p0) - v(xtop.n0)
  let t0 = t_end - window
  meas tran first when diff0=0 rise=1 td=$&t0
  meas tran second when diff0=0 rise=2 td=$&t0
  meas tran last when diff0=0 rise=last
  let count = floor((last - first)/(second - first) + 0.5)
  if count lt 1
    echo "Error: band $&b shows no whole period of stage 0 in its look-up window"
    quit 1
  end
  let bands[b] = count/(last - first)
  let f_mhz = bands[b]/1e6
  echo "band_mhz_$&b = $&f_mhz"
  let next = b + 1 - 2*(bands[b] lt target)
  let searching = (band_given lt 0)*(next ge 0)*(next le 7)
  if searching gt 0
    if bands[next] gt 0
      let searching = 0
    end
  end
  if searching gt 0
    let t_switch = t_end
    let t_end = t_end + window + 2n
    let t1 = t_switch + 50p
    let new0 = rail*(next - 2*floor(next/2))
    let new1 = rail*(floor(next/2) - 2*floor(next/4))
    let new2 = rail*floor(next/4)
    set pw0 = "$pw0 $&t_switch $&level0 $&t1 $&new0"
    set pw1 = "$pw1 $&t_switch $&level1 $&t1 $&new1"
    set pw2 = "$pw2 $&t_switch $&level2 $&t1 $&new2"
    alter @vband0[pwl] = [ $pw0 ]
    alter @vband1[pwl] = [ $pw1 ]
    alter @vband2[pwl] = [ $pw2 ]
    let level0 = new0
    let level1 = new1
    let level2 = new2
    let b = next
    stop when time = $&t_end
    resume
  end
end
meas tran vmid_v avg v(vmid) from=1n to=$&t_end
let best = b
let k = 0
while k lt 8
  if bands[k] gt 0
    if abs(bands[k] - target) lt abs(bands[best] - target)
      let best = k
    end
  end
  let k = k + 1
end
let f_band = bands[best]
let f_mhz = f_band/1e6
echo "band = $&best"
echo "band_mhz = $&f_mhz"
echo "vmid_v = $&vmid_v"
delete all
let offset = (target/f_band - 1)/gain_guess
let offset = offset + (offset gt 0.3)*(0.3 - offset) + (offset lt -0.3)*(-0.3 - offset)
let vctrl1 = vmid_v + offset
let new0 = rail*(best - 2*floor(best/2))
let new1 = rail*(floor(best/2) - 2*floor(best/4))
let new2 = rail*floor(best/4)
set vctrl1_s = "$&vctrl1"
set band0_s = "$&new0"
set band1_s = "$&new1"
set band2_s = "$&new2"

* FREE-RUNNING FREQUENCY
* Two runs from the start, the second a Newton step from the first. vtoi settles for about 10 ns
* after the start at ss and the ring for 15 ns after a step of vctrl, so each point is a run of its
* own, and its window, exactly one reference period with one samp event, starts at 15 ns. The band
* steps in from band 0 just after the start, so that every run starts from the same operating
* point. samp_trim is 0 at the first reference edge of the first run and 31 at that of the second,
* which gives the samp step.
alter @vband0[pwl] = [ 0 0 0.1n 0 0.15n $band0_s ]
alter @vband1[pwl] = [ 0 0 0.1n 0 0.15n $band1_s ]
alter @vband2[pwl] = [ 0 0 0.1n 0 0.15n $band2_s ]
alter rpreset 1e12
alter rctrl 100
set vctrl_s = "$vctrl1_s"
set edge_s = "0"
set point = 1
repeat 2
  alter @vctrl[pwl] = [ 0 $vctrl_s 1n $vctrl_s ]
  alter @vstrim0[pwl] = [ 0 $edge_s 6n $edge_s 6.05n 0 ]
  alter @vstrim1[pwl] = [ 0 $edge_s 6n $edge_s 6.05n 0 ]
  alter @vstrim2[pwl] = [ 0 $edge_s 6n $edge_s 6.05n 0 ]
  alter @vstrim3[pwl] = [ 0 $edge_s 6n $edge_s 6.05n 0 ]
  alter @vstrim4[pwl] = [ 0 $edge_s 6n $edge_s 6.05n $vdd_s ]
  if $point eq 1
    tran $step_s 27n 0 $step_s
  else
    stop when time = 26.5n
    tran $step_s 120n 0 $step_s
  end
  let diff0 = v(xtop.p0) - v(xtop.n0)
  let ta = 15n
  let tb = ta + 10n
  let tx = ta - 2n
  let count = 0
  let phase_a = -1
  let phase_b = -1
  meas tran previous when diff0=0 rise=1 td=$&tx
  while count lt 16
    let next = count + 2
    meas tran cx when diff0=0 rise=$&next td=$&tx
    if phase_a lt 0
      if cx gt ta
        let phase_a = count + (ta - previous)/(cx - previous)
      end
    end
    if cx gt tb
      let phase_b = count + (tb - previous)/(cx - previous)
      break
    end
    let previous = cx
    let count = count + 1
  end
  let f = (phase_b - phase_a)/10n
  meas tran ref1 when v(ref_in)=$half_s rise=1
  meas tran samp1 when v(xtop.samp)=$half_s rise=1 td=$&ref1
  let delay = samp1 - ref1
  if $point eq 1
    set delay0_s = "$&delay"
    set edge_s = "$vdd_s"
    set v1_s = "$vctrl_s"
    set f1_s = "$&f"
    let vnext = $vctrl_s + (target/f - 1)/gain_guess
    set vctrl_s = "$&vnext"
    set point = 2
  end
end
let v1 = $v1_s
let f1 = $f1_s
let v2 = $vctrl_s
let f2 = f
let slope = (f2 - f1)/(v2 - v1)
let balance = v2 + (target - f2)/slope
let samp_step = (delay - $delay0_s)/31
let samp_delay = ($delay0_s + delay)/2
let pad_delay = ref1 - 1n
let f1_mhz = f1/1e6
let f2_mhz = f2/1e6
let step_ps = samp_step*1e12
echo "free_mhz_1 = $&f1_mhz"
echo "free_mhz_2 = $&f2_mhz"
echo "vctrl_v_1 = $&v1"
echo "vctrl_v_2 = $&v2"
echo "balance_v = $&balance"
echo "samp_step_ps = $&step_ps"
if slope le 0
  echo "Error: the free-running frequency does not rise with vctrl"
  quit 1
end
if samp_step le 0
  echo "Error: samp does not move later with samp_trim"
  quit 1
end

* INJECTION ON
* The second run goes on at the balance with injection on. Its reference edges are moved so that
* samp at code 16 falls on a crossing of stage 3, which captures the ring at the first edge; from an
* arbitrary phase it took more than three. The first injected edge comes 5 ns after the last
* free-running one ends, because 1 ns after it the pulse generator gave a runt pulse and no samp.
let diff3 = v(xtop.p3) - v(xtop.n3)
if lock_falling eq 1
  meas tran cross_a when diff3=0 fall=1 td=23.5n
  meas tran cross_b when diff3=0 fall=2 td=23.5n
else
  meas tran cross_a when diff3=0 rise=1 td=23.5n
  meas tran cross_b when diff3=0 rise=2 td=23.5n
end
let period = cross_b - cross_a
let earliest = 31n + pad_delay + samp_delay
let aim = cross_a + ceil((earliest - cross_a)/period)*period
let first_edge = aim - samp_delay - pad_delay
alter @vctrl[pwl] = [ 0 $&v2 26.5n $&v2 26.7n $&balance ]
alter @vinj[pwl] = [ 0 0 26.5n 0 26.55n $vdd_s ]
alter @vpad[pulse] = [ 0 $vdd_s $&first_edge 3e-10 3e-10 4.7e-09 1e-08 ]
set first_edge_s = "$&first_edge"
let stop_lock = first_edge + 33.5n
stop when time = $&stop_lock
resume

* SAMP TRIM AND LOCK
* In place of the logic's calibration, which searches samp_trim for the code at which the samplers'
* decisions balance, samp is moved onto the lock point, taken from the sampled crossings of the
* second to fourth edges on a geometric approach. At ss each edge removed only half of the error
* left, so the reference edges are also moved by what is left. The samplers' kickback moves with
* samp, and the figures settle within two edges, so they come from the sixth.
let diff3 = v(xtop.p3) - v(xtop.n3)
let lock = vector(3)
let k = 0
while k lt 3
  let rise = 5 + k
  meas tran ref_k when v(ref_in)=$half_s rise=$&rise
  meas tran samp_k when v(xtop.samp)=$half_s rise=1 td=$&ref_k
  let look = samp_k - 0.3n
  meas tran cross_k when diff3=0 cross=1 td=$&look
  let lock[k] = cross_k - ref_k
  let k = k + 1
end
let ratio = 0
if abs(lock[1] - lock[0]) gt 0.3p
  let ratio = (lock[2] - lock[1])/(lock[1] - lock[0])
end
let ratio = ratio + (ratio lt 0)*(0 - ratio) + (ratio gt 0.85)*(0.85 - ratio)
let point = lock[2] + (lock[2] - lock[1])*ratio/(1 - ratio)
let shift = ratio*(lock[2] - point)
let lead = (point - (samp_k - ref_k))*1e12
let code = 16 + floor(lead*1e-12/samp_step + 0.5) + code_shift
let in_range = (code ge 0)*(code le 31)
let code = code + (code lt 0)*(0 - code) + (code gt 31)*(31 - code)
let shift_ps = shift*1e12
echo "lock_ratio = $&ratio"
echo "lock_shift_ps = $&shift_ps"
echo "samp_lead_code16_ps = $&lead"
echo "samp_trim = $&code"
echo "samp_trim_in_range = $&in_range"
let c0 = rail*(code - 2*floor(code/2))
let c1 = rail*(floor(code/2) - 2*floor(code/4))
let c2 = rail*(floor(code/4) - 2*floor(code/8))
let c3 = rail*(floor(code/8) - 2*floor(code/16))
let c4 = rail*floor(code/16)
let t0 = stop_lock
let t1 = t0 + 50p
alter @vstrim0[pwl] = [ 0 $vdd_s 6n $vdd_s 6.05n 0 $&t0 0 $&t1 $&c0 ]
alter @vstrim1[pwl] = [ 0 $vdd_s 6n $vdd_s 6.05n 0 $&t0 0 $&t1 $&c1 ]
alter @vstrim2[pwl] = [ 0 $vdd_s 6n $vdd_s 6.05n 0 $&t0 0 $&t1 $&c2 ]
alter @vstrim3[pwl] = [ 0 $vdd_s 6n $vdd_s 6.05n 0 $&t0 0 $&t1 $&c3 ]
alter @vstrim4[pwl] = [ 0 $vdd_s $&t0 $vdd_s $&t1 $&c4 ]
let moved = first_edge + shift
alter @vpad[pulse] = [ 0 $vdd_s $&moved 3e-10 3e-10 4.7e-09 1e-08 ]
let t_balance = moved + 55.6n
stop when time = $&t_balance
resume

* BALANCE PERIOD
let diff3 = v(xtop.p3) - v(xtop.n3)
meas tran ref_final when v(ref_in)=$half_s rise=9
meas tran samp_final when v(xtop.samp)=$half_s rise=1 td=$&ref_final
let look = samp_final - 0.3n
meas tran cross_final when diff3=0 cross=1 td=$&look
meas tran cross_up when diff3=0 rise=1 td=$&look
let lead = (cross_final - samp_final)*1e12
echo "samp_lead_ps = $&lead"

* ERROR BEFORE THE PULSE
* Edge 10 is placed so that the sampled crossing of stage 3 comes delta_error later after its
* reference edge than at the balance, and edge 11 so that it comes delta_error earlier. The ring's
* phase is not a straight line between pulses, so the sampled crossing is predicted from the last
* crossing before the stop plus the time from the same crossing after pulse 8 to the sampled
* crossing at edge 9. Where the pulse starts ahead of the sampled crossing (ss), that crossing
* moves by a few percent of the error with its own pulse, so the error at edge 11 is scaled by
* what edge 10 reached against the crossing before it. Each stop is 5.6 ns after the reference
* edge, where the pad is low again.
if abs(cross_up - cross_final) lt 1p
  set dir_s = "rise"
else
  set dir_s = "fall"
end
let t_back = cross_final - 1.5/target
meas tran cross_before when diff3=0 $dir_s=1 td=$&t_back
let pad_delay = ref_final - moved - 50n
let lead_balance = cross_final - ref_final
let lead_before = cross_before - ref_final
let aim = (1 - no_pulse)*delta_error
let edge = 9
repeat 2
  let diff3 = v(xtop.p3) - v(xtop.n3)
  meas tran cross_last when diff3=0 $dir_s=last
  let t_back = cross_last - (edge - 8)*10n - 0.5/target
  meas tran cross_back when diff3=0 $dir_s=1 td=$&t_back
  let ref_next = cross_last + cross_final - cross_back - lead_balance - aim
  let td = ref_next - pad_delay - (edge - 3)*10n
  alter @vpad[pulse] = [ 0 $vdd_s $&td 3e-10 3e-10 4.7e-09 1e-08 ]
  if no_pulse eq 1
    let t_off = ref_next - 4n
    let t_off1 = t_off + 50p
    alter @vinj[pwl] = [ 0 0 26.5n 0 26.55n $vdd_s $&t_off $vdd_s $&t_off1 0 ]
  end
  let t_stop = ref_next + 5.6n
  stop when time = $&t_stop
  resume
  if no_pulse eq 1
    break
  end
  let diff3 = v(xtop.p3) - v(xtop.n3)
  let edge = edge + 1
  meas tran ref_now when v(ref_in)=$half_s rise=$&edge
  meas tran samp_now when v(xtop.samp)=$half_s rise=1 td=$&ref_now
  let look = samp_now - 0.3n
  meas tran cross_now when diff3=0 cross=1 td=$&look
  let t_back = cross_now - 1.5/target
  meas tran cross_before when diff3=0 $dir_s=1 td=$&t_back
  let gain = (cross_now - ref_now - lead_balance)/(cross_before - ref_now - lead_before)
  let gain = gain + (gain lt 0.8)*(0.8 - gain) + (gain gt 1.2)*(1.2 - gain)
  let aim = -delta_error/gain
end
write out.raw v(ref_in) v(xtop.samp) v(xtop.pulse) v(vctrl) v(ph0) v(ph90) v(ph180) v(ph270)
+ v(xtop.p0) v(xtop.n0) v(xtop.p1) v(xtop.n1) v(p2) v(xtop.n2) v(xtop.p3) v(xtop.n3) v(bb) v(bbpol)
.endc
.end
