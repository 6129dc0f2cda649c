pulsegen bench: width, centre and samp offset for every trim code
.include header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/refbuf.spice
.include ../spice/pulsegen.spice

.param code=0 inj=1 high=4.7n
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Vdd_pg vdd_pg 0 {vdd}

* REFERENCE PAD
Vpad pad 0 pulse(0 {vdd} 1n 300p 300p {high} 10n)
Rpad pad ref_in 100
Xref vdd_ref 0 ref_in refclk refbuf
Cclk refclk 0 25f $ pfd clock pin, logic bridge and wire

* LOGIC INPUTS THROUGH KIT BUFFERS
Vt0 t0 0 {vdd*bit0}
Vt1 t1 0 {vdd*bit1}
Vt2 t2 0 {vdd*bit2}
Vinj inj 0 {vdd*inj}
Xb0 t0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb1 t1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb2 t2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xbi inj 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2

X1 vdd_pg 0 refclk trim0 trim1 trim2 inj_en pulse samp tgate pulsegen

* LOADS
Cpulse pulse 0 15f $ injection switch gate
Csamp samp 0 24f $ two sampler clocks, 12 fF each
Ctgate tgate 0 10f $ tracking pump gate

.control
set num_threads=1

* every code, second reference edge
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  tran 2p 22n
  meas tran t_clk when v(refclk)=0.9 rise=2
  meas tran t_pr when v(pulse)=0.9 rise=2
  meas tran t_pf when v(pulse)=0.9 fall=2
  meas tran t_sr when v(samp)=0.9 rise=2
  meas tran t_sf when v(samp)=0.9 fall=2
  meas tran t_tr when v(tgate)=0.9 rise=2
  meas tran t_tf when v(tgate)=0.9 fall=2
  meas tran pulse_rise trig v(pulse) val=0.18 rise=2 targ v(pulse) val=1.62 rise=2
  meas tran samp_rise trig v(samp) val=0.18 rise=2 targ v(samp) val=1.62 rise=2
  meas tran i_pg avg i(Vdd_pg) from=10.5n to=20.5n
  let width_ps = (t_pf - t_pr) * 1e12
  let centre_ps = ((t_pr + t_pf) / 2 - t_clk) * 1e12
  let offset_ps = (t_sr - (t_pr + t_pf) / 2) * 1e12
  let tgate_ps = (t_tf - t_tr) * 1e12
  let samp_ns = (t_sf - t_sr) * 1e9
  let power_uw = -i_pg * 1.8e6
  let pulse_rise_ps = pulse_rise * 1e12
  let samp_rise_ps = samp_rise * 1e12
  echo "code $c width_ps $&width_ps centre_ps $&centre_ps samp_offset_ps $&offset_ps tgate_ps $&tgate_ps samp_high_ns $&samp_ns power_uw $&power_uw pulse_rise_ps $&pulse_rise_ps samp_rise_ps $&samp_rise_ps"
end

* refbuf figures at code 7
meas tran refbuf_rise_delay trig v(ref_in) val=0.9 rise=2 targ v(refclk) val=0.9 rise=2
meas tran refclk_rise_10_90 trig v(refclk) val=0.18 rise=2 targ v(refclk) val=1.62 rise=2
meas tran tgate_start trig v(refclk) val=0.9 rise=2 targ v(tgate) val=0.9 rise=2

* fifth edge against second, code 7
reset
tran 2p 52n
meas tran p2r when v(pulse)=0.9 rise=2
meas tran p2f when v(pulse)=0.9 fall=2
meas tran p5r when v(pulse)=0.9 rise=5
meas tran p5f when v(pulse)=0.9 fall=5
meas tran s2r when v(samp)=0.9 rise=2
meas tran s5r when v(samp)=0.9 rise=5
let width_drift_ps = ((p5f - p5r) - (p2f - p2r)) * 1e12
let offset_drift_ps = ((s5r - (p5r + p5f) / 2) - (s2r - (p2r + p2f) / 2)) * 1e12
echo "code 7 edge 5 against edge 2: width_drift_ps $&width_drift_ps offset_drift_ps $&offset_drift_ps"

* refclk high for only 1.5 ns, code 3
alterparam code=3
alterparam high=1.2n
reset
tran 2p 22n
meas tran t_clk when v(refclk)=0.9 rise=2
meas tran t_clkf when v(refclk)=0.9 fall=2
meas tran t_sr when v(samp)=0.9 rise=2
meas tran t_sf when v(samp)=0.9 fall=2
meas tran t_pr when v(pulse)=0.9 rise=2
meas tran t_pf when v(pulse)=0.9 fall=2
meas tran samp_count_max max v(samp) from=14n to=20n
let refclk_high_ns = (t_clkf - t_clk) * 1e9
let samp_ns = (t_sf - t_sr) * 1e9
let width_ps = (t_pf - t_pr) * 1e12
echo "short refclk: refclk_high_ns $&refclk_high_ns samp_high_ns $&samp_ns width_ps $&width_ps samp_max_late_v $&samp_count_max"

* injection off, code 7
alterparam high=4.7n
alterparam inj=0
alterparam code=7
reset
tran 2p 22n
meas tran pulse_max_off max v(pulse) from=10n to=22n
meas tran samp_max_off max v(samp) from=10n to=22n
.endc
.end
