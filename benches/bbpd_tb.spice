bbpd bench: hysteresis, aperture against a ring-like crossing, decision delay, kickback and power
.include header.spice
.include cells.spice

.include params.spice

* SUPPLIES AND SAMP
* Each case has its own samp inverter, like the pulse generator's output stage, loaded by
* its wire and the other sampler's clock input.
Vdd vdd 0 {vdd}
Vdd_power vdd_power 0 {vdd}
Vsamp_in samp_in 0 pulse({vdd} 0 5n 60p 60p 5n 10n)
.subckt samp_driver vdd vss in samp
XMcn samp in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp samp in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw samp vss 10f
Cother samp vss 9f $ clock input of the second sampler
.ends samp_driver

* STATIC INPUT, SIGN FLIPS EACH CYCLE
.subckt static_case vdd vss samp_in out cm=0.9 dv=1m
Vp sp vss pwl(0 {cm+dv/2} 9.9n {cm+dv/2} 10n {cm-dv/2} 19.9n {cm-dv/2} 20n {cm+dv/2} 29.9n {cm+dv/2} 30n {cm-dv/2})
Vn sn vss pwl(0 {cm-dv/2} 9.9n {cm-dv/2} 10n {cm+dv/2} 19.9n {cm+dv/2} 20n {cm-dv/2} 29.9n {cm-dv/2} 30n {cm+dv/2})
Rp sp inp 2k $ ring node output resistance
Rn sn inn 2k
Cp inp vss 40f $ ring node with its band bank
Cn inn vss 40f
Xclk vdd vss samp_in samp samp_driver
Xdut vdd vss inp inn samp out bbpd
Cl out vss 8f $ logic input and wire
.ends static_case
Xs1 vdd 0 samp_in o1 static_case cm=0.6 dv=2m
Xs2 vdd 0 samp_in o2 static_case cm=0.6 dv=20m
Xs3 vdd 0 samp_in o3 static_case cm=0.9 dv=2m
Xs4 vdd_power 0 samp_in o4 static_case cm=0.9 dv=20m
Xs5 vdd 0 samp_in o5 static_case cm=1.2 dv=2m
Xs6 vdd 0 samp_in o6 static_case cm=1.2 dv=20m

* RING-LIKE CROSSING
* Complementary edges of 330 ps (20 to 80%) cross at tc after 5.03 ns, as p3 and n3 do at 800 MHz.
.subckt crossing_case vdd vss samp_in out tc=40p
Bp sp vss V={vdd}/2*(1 + tanh((time - 5.03n - {tc})/120p))
Bn sn vss V={vdd}/2*(1 - tanh((time - 5.03n - {tc})/120p))
Rp sp inp 2k
Rn sn inn 2k
Cp inp vss 40f
Cn inn vss 40f
Xclk vdd vss samp_in samp samp_driver
Xdut vdd vss inp inn samp out bbpd
Cl out vss 8f
.ends crossing_case
Xc1 vdd 0 samp_in x1 crossing_case tc=-30p
Xc2 vdd 0 samp_in x2 crossing_case tc=-20p
Xc3 vdd 0 samp_in x3 crossing_case tc=-10p
Xc4 vdd 0 samp_in x4 crossing_case tc=0p
Xc5 vdd 0 samp_in x5 crossing_case tc=10p
Xc6 vdd 0 samp_in x6 crossing_case tc=20p
Xc7 vdd 0 samp_in x7 crossing_case tc=30p
Xc8 vdd 0 samp_in x8 crossing_case tc=40p
Xc9 vdd 0 samp_in x9 crossing_case tc=50p
Xc10 vdd 0 samp_in x10 crossing_case tc=60p
Xc11 vdd 0 samp_in x11 crossing_case tc=70p

* KICKBACK ON A RING NODE
Vkp kps 0 0.901
Vkn kns 0 0.899
Rkp kps kinp 2k
Rkn kns kinn 2k
Ckp kinp 0 40f
Ckn kinn 0 40f
Xkclk vdd 0 samp_in ksamp samp_driver
Xk vdd 0 kinp kinn ksamp kout bbpd
Ckl kout 0 8f

.control
set num_threads=1
option method=trap reltol=1e-4
tran 5p 42n 0 20p
meas tran vsup find v(vdd) at=1n
meas tran tsamp when v(xc1.samp)=0.9 rise=1

* HYSTERESIS AND DELAY
let errors = 0
let delay_max = 0
foreach k 1 2 3 4 5 6
  meas tran c1 find v(o$k) at=9n
  meas tran c2 find v(o$k) at=19n
  meas tran c3 find v(o$k) at=29n
  meas tran c4 find v(o$k) at=39n
  let errors = errors + ((c1 gt 0.9) ne 1) + ((c2 gt 0.9) ne 0) + ((c3 gt 0.9) ne 1) + ((c4 gt 0.9) ne 0)
  meas tran dfall trig v(xs1.samp) val=0.9 rise=2 targ v(o$k) val=0.9 fall=1 td=14n
  meas tran drise trig v(xs1.samp) val=0.9 rise=3 targ v(o$k) val=0.9 rise=1 td=24n
  let delay_max = (dfall gt delay_max)*dfall + (dfall le delay_max)*delay_max
  let delay_max = (drise gt delay_max)*drise + (drise le delay_max)*delay_max
end
let decision_delay_ps = delay_max*1e12

* APERTURE
* The crossing after the samp edge at which the decision turns from 1 to 0.
let aperture_ps = -1
let before = 1
foreach k 1 2 3 4 5 6 7 8 9 10 11
  meas tran bit find v(x$k) at=9n
  let now = bit gt 0.9
  if before = 1
    if now = 0
      let aperture_ps = -40 + 10*$k - 5 + (5.03n - tsamp)*1e12
    end
  end
  let before = now
end

* KICKBACK AND POWER
meas tran kick_max max v(kinp) from=4.9n to=14.9n
meas tran kick_min min v(kinp) from=4.9n to=14.9n
let kickback_mv = (kick_max - kick_min)*1e3
meas tran ipower avg i(Vdd_power) from=5n to=25n
let power_uw = -ipower*vsup*1e6

echo "hysteresis_errors = $&errors"
echo "decision_delay_ps = $&decision_delay_ps"
echo "aperture_ps = $&aperture_ps"
echo "kickback_mv = $&kickback_mv"
echo "power_uw = $&power_uw"

.endc
.end
