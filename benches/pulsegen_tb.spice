pulsegen bench: samp delay for every samp_trim code, the N step, pulse width for every width code, tgate, power
.include header.spice
.include cells.spice

.param high=5n
.include params.spice

* CODE SEQUENCE
* Codes change 5 ns before each reference edge, while every ramp is empty. Cycle k
* holds samp_trim k for k < 32 at N = 8, then N = 7 and N = 6, then the width codes
* 0 to 7, then injection off.
Bcycle cycle 0 V=floor((time - 6n)/10n)
Bstrim strim 0 V=v(cycle) < 32 ? max(v(cycle), 0) : 16
Bwidth width 0 V=(v(cycle) >= 34 && v(cycle) <= 41) ? v(cycle) - 34 : (v(cycle) == 42 ? 7 : 4)
Bnsel nsel 0 V=v(cycle) == 32 ? 1 : (v(cycle) == 33 ? 0 : 2)
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Vdd_pg vdd_pg 0 {vdd}
Vdd_bb vdd_bb 0 {vdd}

* REFERENCE PAD
Vpad pad 0 pulse(0 {vdd} 1n 300p 300p {high} 10n)
Rpad pad ref_in 100
Xref vdd_ref 0 ref_in refclk refbuf
Cclk refclk 0 25f $ pfd clock pin, logic bridge and wire

* LOGIC OUTPUTS
* Code bits change while every ramp is empty, so a 1 kOhm source with a 20 ps edge serves.
.subckt codebit vdd vss value out
Rs value out 1k
Cs out vss 20f
.ends codebit
Bs0 s0 0 V={vdd}*bit(v(strim), 0)
Bs1 s1 0 V={vdd}*bit(v(strim), 1)
Bs2 s2 0 V={vdd}*bit(v(strim), 2)
Bs3 s3 0 V={vdd}*bit(v(strim), 3)
Bs4 s4 0 V={vdd}*bit(v(strim), 4)
Bw0 w0 0 V={vdd}*bit(v(width), 0)
Bw1 w1 0 V={vdd}*bit(v(width), 1)
Bw2 w2 0 V={vdd}*bit(v(width), 2)
Bn0 n0 0 V={vdd}*bit(v(nsel), 0)
Bn1 n1 0 V={vdd}*bit(v(nsel), 1)
Binj inj 0 V={vdd}*(v(cycle) == 42 ? 0 : 1)
Xcs0 vdd 0 s0 strim0 codebit
Xcs1 vdd 0 s1 strim1 codebit
Xcs2 vdd 0 s2 strim2 codebit
Xcs3 vdd 0 s3 strim3 codebit
Xcs4 vdd 0 s4 strim4 codebit
Xcw0 vdd 0 w0 trim0 codebit
Xcw1 vdd 0 w1 trim1 codebit
Xcw2 vdd 0 w2 trim2 codebit
Xcn0 vdd 0 n0 nsel0 codebit
Xcn1 vdd 0 n1 nsel1 codebit
Xcinj vdd 0 inj inj_en codebit

* DEVICE UNDER TEST
X1 vdd_pg 0 refclk trim0 trim1 trim2 strim0 strim1 strim2 strim3 strim4 nsel0 nsel1
+ inj_en pulse samp tgate pulsegen

* LOADS
* The injection switch gate, both samplers' clocks and the pump's gate inputs, with the top's wire estimates.
XMinj ring_p pulse ring_n 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vring_p ring_p 0 0.9
Vring_n ring_n 0 0.9
Cw_pulse pulse 0 4f
Vin_p in_p 0 0.91
Vin_n in_n 0 0.89
Xbb vdd_bb 0 in_p in_n samp bb bbpd
Xbbpol vdd_bb 0 in_n in_p samp bbpol bbpd
Cw_samp samp 0 10f
Cbb bb 0 5f
Cbbpol bbpol 0 5f
Ctgate tgate 0 10f $ pump steering gates
Cw_tgate tgate 0 6f

.control
set num_threads=1
option method=trap reltol=1e-5
tran 10p 436n 0 50p
meas tran vsup find v(vdd) at=0.5n
let half = vsup/2

* SAMP DELAY PER CODE
let delay = unitvec(32)
let k = 0
while k < 32
  let t0 = 6n + k*10n
  meas tran dsamp trig v(refclk) val=$&half rise=1 td=$&t0 targ v(samp) val=$&half rise=1 td=$&t0
  let delay[k] = dsamp*1e12
  let k = k + 1
end
let k = 0
let step_min = 1e3
let step_max = -1e3
while k < 31
  let step = delay[k+1] - delay[k]
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let k = k + 1
end
let k = 0
while k < 32
  let value = delay[k]
  echo "samp_delay_ps_$&k = $&value"
  let k = k + 1
end
let samp_range = delay[31] - delay[0]
let monotonic = step_min gt 0

* PULSE AND TGATE PER WIDTH CODE
let width = unitvec(8)
let centre = unitvec(8)
let k = 0
while k < 8
  let t0 = 6n + (34 + k)*10n
  meas tran dup trig v(samp) val=$&half rise=1 td=$&t0 targ v(pulse) val=$&half rise=1 td=$&t0
  meas tran ddown trig v(samp) val=$&half rise=1 td=$&t0 targ v(pulse) val=$&half fall=1 td=$&t0
  meas tran dgate trig v(tgate) val=$&half rise=1 td=$&t0 targ v(tgate) val=$&half fall=1 td=$&t0
  let width[k] = (ddown - dup)*1e12
  let centre[k] = (ddown + dup)/2*1e12
  let value = width[k]
  echo "pulse_width_ps_$&k = $&value"
  let value = centre[k]
  echo "centre_after_samp_ps_$&k = $&value"
  let value = dgate*1e12
  echo "tgate_ps_$&k = $&value"
  let k = k + 1
end
let centre_drift = maximum(centre) - minimum(centre)

* N STEP
let t0 = 6n + 16*10n
meas tran d8 trig v(refclk) val=$&half rise=1 td=$&t0 targ v(samp) val=$&half rise=1 td=$&t0
let t0 = 6n + 32*10n
meas tran d7 trig v(refclk) val=$&half rise=1 td=$&t0 targ v(samp) val=$&half rise=1 td=$&t0
let t0 = 6n + 33*10n
meas tran d6 trig v(refclk) val=$&half rise=1 td=$&t0 targ v(samp) val=$&half rise=1 td=$&t0
let step_8_7 = (d8 - d7)*1e12
let step_8_6 = (d8 - d6)*1e12

* EDGES, INJECTION OFF AND POWER AT CODE 16
let t0 = 6n + 16*10n
meas tran dstart trig v(refclk) val=$&half rise=1 td=$&t0 targ v(pulse) val=$&half rise=1 td=$&t0
meas tran pulse_10_90 trig v(pulse) val=0.18 rise=1 td=$&t0 targ v(pulse) val=1.62 rise=1 td=$&t0
meas tran samp_10_90 trig v(samp) val=0.18 rise=1 td=$&t0 targ v(samp) val=1.62 rise=1 td=$&t0
let t1 = t0 + 10n
meas tran ipg avg i(Vdd_pg) from=$&t0 to=$&t1
let t0 = 6n + 42*10n
let t1 = t0 + 10n
meas tran pulse_off_max max v(pulse) from=$&t0 to=$&t1
let early_ps = dstart*1e12
let pulse_edge_ps = pulse_10_90*1e12
let samp_edge_ps = samp_10_90*1e12
let power_uw = -ipg*vsup*1e6
let pulse_off_v = pulse_off_max

echo "samp_step_min_ps = $&step_min"
echo "samp_step_max_ps = $&step_max"
echo "samp_range_ps = $&samp_range"
echo "samp_monotonic = $&monotonic"
echo "samp_step_n8_n7_ps = $&step_8_7"
echo "samp_step_n8_n6_ps = $&step_8_6"
echo "centre_drift_ps = $&centre_drift"
echo "pulse_start_ps = $&early_ps"
echo "pulse_edge_ps = $&pulse_edge_ps"
echo "samp_edge_ps = $&samp_edge_ps"
echo "pulse_off_v = $&pulse_off_v"
echo "power_uw = $&power_uw"
.endc
.end
