loop filter R, C1 and C2 from one AC point, idle pump on both nodes, vtoi on vctrl
.include header.spice
.include cells.spice

.param f_ac=1e6 v_hold=0.85
.include params.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* IDLE PUMP INPUTS
Rlow low 0 1k
Rhigh high vdd 1k

* BIAS, PUMP AND FILTER
Xbias vdd 0 en iref_cp iref_vtoi vmid bias
Xcp vdd 0 low high low high low low low low iref_cp vctrl vc1 cp
Xlpf vdd 0 vctrl vc1 vmid low lpf
Xvtoi vdd 0 vctrl iref_vtoi pbias nbias vtoi

* TEST CURRENT
* The filter has no DC path with the preset off, so 1 GOhm holds vc1, far above the
* filter's impedance at f_ac.
Vhold hold 0 {v_hold}
Rhold hold vc1 1G
Itest 0 vctrl dc 0 ac 1

.ac lin 1 {f_ac} {f_ac}

.control
set num_threads=1
run
let s = 2*pi*frequency*j(1)
let h = v(vctrl)/v(vc1)
let a = 1/(v(vctrl)*s)
let c1 = imag(a)/imag(1/h)
let c2 = real(a) - c1*real(1/h)
let r = imag(h)/(imag(s)*c1)
let r_kohm = real(r)/1e3
let c1_pf = real(c1)*1e12
let c2_pf = real(c2)*1e12
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
.endc
.end
