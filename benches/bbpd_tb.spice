bbpd bench: decisions, delay, timing, kickback and power at 100 MHz sampling
.include header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bbpd.spice

* STATIC CASE, SIGN FLIPS EACH CYCLE
.subckt statcase vdd vss samp out cm=0.9 dv=1m
Vp sp vss pwl(0 {cm+dv/2} 9.9n {cm+dv/2} 10n {cm-dv/2} 19.9n {cm-dv/2} 20n {cm+dv/2} 29.9n {cm+dv/2} 30n {cm-dv/2})
Vn sn vss pwl(0 {cm-dv/2} 9.9n {cm-dv/2} 10n {cm+dv/2} 19.9n {cm+dv/2} 20n {cm-dv/2} 29.9n {cm-dv/2} 30n {cm+dv/2})
Rp sp inp 300
Rn sn inn 300
Cp inp vss 20f $ ring node
Cn inn vss 20f
Rs samp sampin 100
Xdut vdd vss inp inn sampin out bbpd
Cl out vss 10f $ logic input and wire
.ends statcase

* 800 MHZ SINE, INP RISING THROUGH INN AT TC
.subckt sinecase vdd vss samp out tc=5.02n
Bp sp vss v=0.9+0.8*sin(2*pi*800e6*(time-{tc}))
Bn sn vss v=0.9-0.8*sin(2*pi*800e6*(time-{tc}))
Rp sp inp 300
Rn sn inn 300
Cp inp vss 20f
Cn inn vss 20f
Rs samp sampin 100
Xdut vdd vss inp inn sampin out bbpd
Cl out vss 10f
.ends sinecase

* SUPPLY AND SAMP
Vdd vdd 0 1.8
Vddp vddp 0 1.8
Vsamp samp 0 pulse(0 1.8 5n 40p 40p 2n 10n) $ 50 % of the rising edge at 5.02 ns

* STATIC CASES
Xs1 vdd 0 samp o1 statcase cm=0.6 dv=2m
Xs2 vdd 0 samp o2 statcase cm=0.6 dv=6m
Xs3 vdd 0 samp o3 statcase cm=0.6 dv=20m
Xs4 vdd 0 samp o4 statcase cm=0.6 dv=200m
Xs5 vdd 0 samp o5 statcase cm=0.9 dv=2m
Xs6 vdd 0 samp o6 statcase cm=0.9 dv=6m
Xs7 vddp 0 samp o7 statcase cm=0.9 dv=20m
Xs8 vdd 0 samp o8 statcase cm=0.9 dv=200m
Xs9 vdd 0 samp o9 statcase cm=1.2 dv=2m
Xs10 vdd 0 samp o10 statcase cm=1.2 dv=6m
Xs11 vdd 0 samp o11 statcase cm=1.2 dv=20m
Xs12 vdd 0 samp o12 statcase cm=1.2 dv=200m

* SINE CASES, CROSSING FROM 10 PS BEFORE TO 70 PS AFTER THE SAMP EDGE
Xt1 vdd 0 samp t1 sinecase tc=5.01n
Xt2 vdd 0 samp t2 sinecase tc=5.02n
Xt3 vdd 0 samp t3 sinecase tc=5.03n
Xt4 vdd 0 samp t4 sinecase tc=5.04n
Xt5 vdd 0 samp t5 sinecase tc=5.05n
Xt6 vdd 0 samp t6 sinecase tc=5.06n
Xt7 vdd 0 samp t7 sinecase tc=5.07n
Xt8 vdd 0 samp t8 sinecase tc=5.08n
Xt9 vdd 0 samp t9 sinecase tc=5.09n

* KICKBACK, +-1 MV ON 20 FF THROUGH 2 KOHM
Vkp kps 0 pwl(0 0.901 9.9n 0.901 10n 0.899)
Vkn kns 0 pwl(0 0.899 9.9n 0.899 10n 0.901)
Rkp kps kinp 2k
Rkn kns kinn 2k
Ckp kinp 0 20f
Ckn kinn 0 20f
Rks samp ksamp 100
Xk vdd 0 kinp kinn ksamp kout bbpd
Ckl kout 0 10f

* KICKBACK CHARGE FROM IDEAL SOURCES
Vqp qinp 0 0.901
Vqn qinn 0 0.899
Rqs samp qsamp 100
Xq vdd 0 qinp qinn qsamp qout bbpd
Cql qout 0 10f

.control
set num_threads=1
tran 2p 40n

echo "STATIC: case cm dv_mV | out after samp 1..4 (expect 1 0 1 0) | samp-to-out fall rise ps"
set cms = ( 0.6 0.6 0.6 0.6 0.9 0.9 0.9 0.9 1.2 1.2 1.2 1.2 )
set dvs = ( 1 3 10 100 1 3 10 100 1 3 10 100 )
let errors = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran c1 find v(o$k) at=6.9n
  meas tran c2 find v(o$k) at=16.9n
  meas tran c3 find v(o$k) at=26.9n
  meas tran c4 find v(o$k) at=36.9n
  meas tran dfall trig v(samp) val=0.9 rise=2 targ v(o$k) val=0.9 fall=1 td=14n
  meas tran drise trig v(samp) val=0.9 rise=3 targ v(o$k) val=0.9 rise=1 td=24n
  let b1 = c1 gt 0.9
  let b2 = c2 gt 0.9
  let b3 = c3 gt 0.9
  let b4 = c4 gt 0.9
  let errors = errors + (b1 ne 1) + (b2 ne 0) + (b3 ne 1) + (b4 ne 0)
  let dfall_ps = dfall*1e12
  let drise_ps = drise*1e12
  echo "case $k cm $cms[$k] dv +-$dvs[$k] | $&b1 $&b2 $&b3 $&b4 | $&dfall_ps $&drise_ps"
end
echo "static wrong decisions: $&errors"

echo "SINE: crossing after samp edge ps | out (1 = inp above inn when sampled)"
set offsets = ( -10 0 10 20 30 40 50 60 70 )
foreach k 1 2 3 4 5 6 7 8 9
  meas tran s1 find v(t$k) at=6.9n
  let bit = s1 gt 0.9
  echo "crossing $offsets[$k] ps | $&bit"
end

echo "KICKBACK"
meas tran kmax max v(kinp) from=4.9n to=14.9n
meas tran kmin min v(kinp) from=4.9n to=14.9n
let kdiff = v(kinp) - v(kinn)
meas tran kdmax max kdiff from=4.9n to=9.9n
meas tran kdmin min kdiff from=4.9n to=9.9n
let kup_mv = (kmax - 0.901)*1e3
let kdown_mv = (0.901 - kmin)*1e3
let kdmax_mv = kdmax*1e3
let kdmin_mv = kdmin*1e3
echo "inp disturbance on 20 fF via 2 kOhm: +$&kup_mv mV -$&kdown_mv mV; differential $&kdmin_mv to $&kdmax_mv mV (rest 2 mV)"
meas tran qeval integ i(vqp) from=4.98n to=6.9n
meas tran qpre integ i(vqp) from=6.9n to=14.9n
let qeval_fc = qeval*1e15
let qpre_fc = qpre*1e15
echo "kickback charge at inp: evaluate $&qeval_fc fC, precharge $&qpre_fc fC"

echo "POWER"
meas tran iddp avg i(vddp) from=5n to=35n
let p_uw = -iddp*1.8*1e6
echo "power at 100 MHz, decision flipping each cycle: $&p_uw uW"
.endc
.end
