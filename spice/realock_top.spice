.subckt realock_top vdd_bias vdd_refbuf vdd_pulsegen vdd_pfd vdd_cp vdd_lpf vdd_vtoi
+ vdd_ring vdd_divider vdd_bbpd vdd_outbuf vdd_logic vss en ref_in rst_n wr_en addr0 addr1 addr2 addr3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ ph0 ph90 ph180 ph270 lock

* Each block has a supply pin of its own, so a bench can read the power of each.

* BIAS AND REFERENCE
Xbias vdd_bias vss en iref_cp iref_vtoi vmid bias
Xrefbuf vdd_refbuf vss ref_in refclk refbuf
Xpulsegen vdd_pulsegen vss refclk trim0 trim1 trim2 strim0 strim1 strim2 strim3 strim4 nsel0 nsel1
+ inj_en pulse samp tgate pulsegen

* PLL PATH
Xpfd vdd_pfd vss refclk div pfd_en up upb dn dnb pfd
Xcp vdd_cp vss up upb dn dnb trk_up trk_dn tgate lowcur iref_cp vctrl vc1 cp
Xlpf vdd_lpf vss vctrl vc1 vmid preset lpf
Xvtoi vdd_vtoi vss vctrl iref_vtoi pbias nbias vtoi

* OSCILLATOR AND DIVIDER
Xring vdd_ring vss pbias nbias band0 band1 band2 pulse kick p0 p1 p2 p3 n0 n1 n2 n3 ringcore
Xdivider vdd_divider vss p2 nsel0 nsel1 div divider

* SAMPLERS
Xbb vdd_bbpd vss p3 n3 samp bb bbpd
Xbbpol vdd_bbpd vss n1 p1 samp bbpol bbpd

* OUTPUT BUFFERS
Xout0 vdd_outbuf vss p1 ph0 outbuf
Xout90 vdd_outbuf vss p3 ph90 outbuf
Xout180 vdd_outbuf vss n1 ph180 outbuf
Xout270 vdd_outbuf vss n3 ph270 outbuf

* LOGIC
Xlogic vdd_logic vss refclk div bb bbpol rst_n wr_en addr0 addr1 addr2 addr3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ band0 band1 band2 trim0 trim1 trim2 strim0 strim1 strim2 strim3 strim4 nsel0 nsel1
+ inj_en pfd_en lowcur trk_up trk_dn preset kick lock logic

* WIRE ESTIMATES
* Routes across the macro, about 0.2 fF/um of metal 2 to 3.
Cw_refclk refclk vss 12f
Cw_samp samp vss 10f
Cw_pulse pulse vss 4f
Cw_tgate tgate vss 6f
Cw_div div vss 8f
Cw_bb bb vss 6f
Cw_bbpol bbpol vss 6f
Cw_vctrl vctrl vss 10f
Cw_vmid vmid vss 10f
.ends realock_top
