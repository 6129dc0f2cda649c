* Behavioural stand-ins for bring-up of the closed loop
* Each has the port list of its transistor block. They serve only while a block is swapped
* in; the loop bench includes them on request and never by default.

.param sb_slope=25

* BIAS
.subckt bias vdd vss en iref_cp iref_vtoi vmid
Bcp iref_cp vss I=10u*(0.5+0.5*tanh(sb_slope*(v(en,vss)-0.9)))
Bvtoi iref_vtoi vss I=10u*(0.5+0.5*tanh(sb_slope*(v(en,vss)-0.9)))
Bmid mid0 vss V=0.85
Rmid mid0 vmid 10k
.ends bias

* REFBUF
.subckt refbuf vdd vss ref_in refclk
Bsq sq vss V=0.9+0.9*tanh(sb_slope*(v(ref_in,vss)-0.9))
Rout sq refclk 200
Cout refclk vss 50f
.ends refbuf

* PULSEGEN
* Fixed width of the mid code (about 320 ps); neither trim is modelled.
.subckt pulsegen vdd vss refclk trim0 trim1 trim2 strim0 strim1 strim2 strim3 strim4 nsel0 nsel1
+ inj_en pulse samp tgate
Blead lead_in vss V=v(refclk,vss)
Rlead_in lead_in lead_line 1k
Tlead lead_line vss lead vss Z0=1k TD=240p
Rlead lead vss 1k
Bcentre centre_in vss V=v(refclk,vss)
Rcentre_in centre_in centre_line 1k
Tcentre centre_line vss centre vss Z0=1k TD=400p
Rcentre centre vss 1k
Btrail trail_in vss V=v(refclk,vss)
Rtrail_in trail_in trail_line 1k
Ttrail trail_line vss trail vss Z0=1k TD=560p
Rtrail trail vss 1k
Bgend gend_in vss V=v(refclk,vss)
Rgend_in gend_in gend_line 1k
Tgend gend_line vss gend vss Z0=1k TD=650p
Rgend gend vss 1k
Bsend send_in vss V=v(refclk,vss)
Rsend_in send_in send_line 1k
Tsend send_line vss send vss Z0=1k TD=2.4n
Rsend send vss 1k
.func st(x) {0.5+0.5*tanh(sb_slope*(x-0.45))}
Bpulse pulse0 vss V=1.8*st(v(lead,vss))*(1-st(v(trail,vss)))*st(v(inj_en,vss)/2)
Bsamp samp0 vss V=1.8*st(v(centre,vss))*(1-st(v(send,vss)))
Btgate tgate0 vss V=1.8*st(v(centre,vss))*(1-st(v(gend,vss)))
Rp pulse0 pulse 100
Rs samp0 samp 100
Rt tgate0 tgate 100
Cp pulse vss 20f
Cs samp vss 20f
Ct tgate vss 20f
.ends pulsegen

* PFD
.subckt pfd vdd vss refclk div pfd_en up upb dn dnb
Aadc [refclk div pfd_en] [r_d d_d en_d] sb_adc
Aone one_d sb_one
Aupff one_d r_d null rst_d up_d upb_d sb_dff
Adnff one_d d_d null rst_d dn_d dnb_d sb_dff
Aboth [up_d dn_d] both_d sb_and
Aoff en_d off_d sb_inv
Arst [both_d off_d] rst_d sb_or
Adac [up_d upb_d dn_d dnb_d] [up upb dn dnb] sb_dac
.model sb_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model sb_one d_pullup(load=0)
.model sb_dff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
.model sb_and d_and(rise_delay=150p fall_delay=150p)
.model sb_or d_or(rise_delay=1p fall_delay=1p)
.model sb_inv d_inverter(rise_delay=1p fall_delay=1p)
.ends pfd

* CP
.subckt cp vdd vss up upb dn dnb trk_up trk_dn tgate lowcur iref_cp vctrl vc1
.func st(x) {0.5+0.5*tanh(sb_slope*(x-0.9))}
Rref vdd iref_cp 70k
Bpll vss vctrl I=28u*(1-st(v(lowcur,vss)))*(st(v(up,vss))-st(v(dn,vss)))
Btrk vss vc1 I=3.5u*st(v(lowcur,vss))*st(v(tgate,vss))*(st(v(trk_up,vss))-st(v(trk_dn,vss)))
.ends cp

* LPF
.subckt lpf vdd vss vctrl vc1 vmid preset
R1 vctrl vc1 10k
C1 vc1 vss 51p
C2 vctrl vss 2.55p
Spre1 vctrl vmid preset vss sb_sw
Spre2 vc1 vmid preset vss sb_sw
.model sb_sw sw(vt=0.9 vh=0.1 ron=300 roff=1e12)
.ends lpf

* VTOI
* Passes vctrl on; the ring stand-in reads its frequency from nbias.
.subckt vtoi vdd vss vctrl iref_vtoi pbias nbias
Rref vdd iref_vtoi 70k
Bn nbias vss V=v(vctrl,vss)
Bp pbias vss V=1.8-v(vctrl,vss)
.ends vtoi

* RINGCORE
* A quadrature oscillator (x, y) whose angle is the ring's phase. While the injection pulse is
* high the angle is pulled to the nearer crossing of stage 0 (0 or pi).
.subckt ringcore vdd vss pbias nbias band0 band1 band2 pulse kick p0 p1 p2 p3 n0 n1 n2 n3
.param fslow=1200e6 kslope=0.3125 kinj=2.2e9
.func st(x) {0.5+0.5*tanh(sb_slope*(x-0.9))}
.func code() {st(v(band0,vss))+2*st(v(band1,vss))+4*st(v(band2,vss))}
.func fring() {fslow/pow(1.12,code())*(1+kslope*(v(nbias,vss)-0.85))}
.func rad() {sqrt(v(x)*v(x)+v(y)*v(y))+1e-9}
.func pull() {-kinj*st(v(pulse,vss))*2*v(x)*v(y)/(rad()*rad())}
Cx x 0 1p
Cy y 0 1p
Ikick 0 x PWL(0 1u 1n 1u 1.001n 0)
Bx 0 x I=1p*(-(6.2832*fring()+pull())*v(y)+2e9*(1-rad())*v(x))
By 0 y I=1p*((6.2832*fring()+pull())*v(x)+2e9*(1-rad())*v(y))
.func stage(k) {0.9+0.9*tanh(4*(v(y)*cos(k*0.7854)-v(x)*sin(k*0.7854))/rad())}
Bp0 p0 vss V=stage(0)
Bp1 p1 vss V=1.8-stage(1)
Bp2 p2 vss V=stage(2)
Bp3 p3 vss V=1.8-stage(3)
Bn0 n0 vss V=1.8-stage(0)
Bn1 n1 vss V=stage(1)
Bn2 n2 vss V=1.8-stage(2)
Bn3 n3 vss V=stage(3)
.ends ringcore

* DIVIDER
* Fixed divide by 8; nsel is not modelled.
.subckt divider vdd vss clk nsel0 nsel1 div
Aadc [clk] [clk_d] sb_adc
Adiv clk_d div_d sb_fdiv
Adac [div_d] [div] sb_dac
.model sb_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model sb_fdiv d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=100p fall_delay=100p)
.ends divider

* BBPD
.subckt bbpd vdd vss inp inn samp out
Bcmp cmp vss V=0.9+0.9*tanh(200*(v(inp,vss)-v(inn,vss)))
Aadc [cmp samp] [cmp_d samp_d] sb_adc
Aff cmp_d samp_d null null out_d null sb_dff
Adac [out_d] [out] sb_dac
.model sb_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model sb_dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p)
.ends bbpd

* OUTBUF
.subckt outbuf vdd vss in out
Bo o vss V=0.9+0.9*tanh(6*(v(in,vss)-0.9))
Ro o out 100
.ends outbuf
