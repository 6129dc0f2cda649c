pulsegen bench: width, centre and samp offset for every trim code
.include header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/refbuf.spice
.include ../spice/pulsegen.spice

.param code=0 inj=1
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Vdd_pg vdd_pg 0 {vdd}

* REFERENCE PAD
Vpad pad 0 pulse(0 {vdd} 1n 300p 300p 4.7n 10n)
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
Csamp samp 0 20f $ two sampler clocks
Ctgate tgate 0 10f $ tracking pump gate

.control
set num_threads=1
let codes = vector(8)
let width_ps = vector(8)
let centre_ps = vector(8)
let offset_ps = vector(8)
let tgate_ps = vector(8)
let samp_ns = vector(8)
let ref_samp_ps = vector(8)
let power_uw = vector(8)
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  tran 2p 22n 
  meas tran t_ref when v(ref_in)=0.9 rise=2
  meas tran t_clk when v(refclk)=0.9 rise=2
  meas tran t_pr when v(pulse)=0.9 rise=2
  meas tran t_pf when v(pulse)=0.9 fall=2
  meas tran t_sr when v(samp)=0.9 rise=2
  meas tran t_sf when v(samp)=0.9 fall=2
  meas tran t_tr when v(tgate)=0.9 rise=2
  meas tran t_tf when v(tgate)=0.9 fall=2
  meas tran i_pg avg i(Vdd_pg) from=10.5n to=20.5n
  let k = $c
  let width_ps[k] = (t_pf - t_pr) * 1e12
  let centre_ps[k] = ((t_pr + t_pf) / 2 - t_clk) * 1e12
  let offset_ps[k] = (t_sr - (t_pr + t_pf) / 2) * 1e12
  let tgate_ps[k] = (t_tf - t_tr) * 1e12
  let samp_ns[k] = (t_sf - t_sr) * 1e9
  let ref_samp_ps[k] = (t_sr - t_ref) * 1e12
  let power_uw[k] = -i_pg * 1.8e6
  let codes[k] = k
end
echo "per code"
print codes width_ps centre_ps offset_ps tgate_ps samp_ns ref_samp_ps power_uw

* refbuf figures at code 0
meas tran refbuf_rise_delay trig v(ref_in) val=0.9 rise=2 targ v(refclk) val=0.9 rise=2
meas tran refbuf_fall_delay trig v(ref_in) val=0.9 fall=2 targ v(refclk) val=0.9 fall=2
meas tran refclk_rise_10_90 trig v(refclk) val=0.18 rise=2 targ v(refclk) val=1.62 rise=2
meas tran refclk_fall_90_10 trig v(refclk) val=1.62 fall=2 targ v(refclk) val=0.18 fall=2
meas tran i_ref avg i(Vdd_ref) from=10.5n to=20.5n
meas tran tgate_start trig v(refclk) val=0.9 rise=2 targ v(tgate) val=0.9 rise=2
let refbuf_power_uw = -i_ref * 1.8e6
print refbuf_power_uw

* injection off
alterparam inj=0
alterparam code=7
reset
tran 2p 22n
meas tran pulse_max_off max v(pulse) from=10n to=22n
meas tran samp_max_off max v(samp) from=10n to=22n
.endc
.end
