pump and filter leakage: vc1 held by the bench with the pump idle, current read at three points
.include header.spice
.include cells.spice

.param lowc=0
.include params.spice

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vlow low 0 0
Vhigh high 0 {vdd}
Vlowcur lowcur 0 {lowc*vdd}

* PUMP, FILTER AND VTOI
* Any current into vctrl reaches vc1 through the zero resistor, so Vhold reads the net leakage.
* A negative figure is leakage into vc1.
Xbias vdd 0 en iref_cp iref_vtoi vmid bias
Xcp vdd 0 low high low high low low low lowcur iref_cp vctrl vc1 cp
Xlpf vdd 0 vctrl vc1 vmid low lpf
Xvtoi vdd 0 vctrl iref_vtoi pbias nbias vtoi
Vhold vc1 0 0.85

.control
set num_threads=1
let points = vector(3)
let points[0] = 0.45
let points[1] = 0.85
let points[2] = 1.25
let k = 0
while k < 3
  let vhold = points[k]
  alter Vhold dc = $&vhold
  op
  let leak = -i(Vhold)*1e9
  echo "leak_na_$&k = $&leak"
  destroy all
  let k = k + 1
end
.endc
.end
