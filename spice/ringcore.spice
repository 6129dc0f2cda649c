.subckt ringcore_stage vdd vss pbias nbias inp inn outp outn
* STARVING PAIR, SHARED BY BOTH HALVES
XMPS railp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ 16.8 um2 for flicker, and wide so that it adds little to the inverter when fully on
XMNS railn nbias vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.3 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ 8.4 um2 for flicker, half the pfet width

* DELAY INVERTERS
* Minimum length, because twice the length costs the ceiling at ss with res and cap low.
XMPP outp inp railp vdd sky130_fd_pr__pfet_01v8 w=9.1 l=0.15 nf=2 ad=1.3195 as=1.97925 pd=9.68 ps=14.52 $ 2.3x the nfet; 1.3x the first cut against mismatch, two fingers on one drain as drawn
XMNP outp inp railn vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=2 ad=0.5655 as=0.84825 pd=4.48 ps=6.72 $ 1.3x the first cut against mismatch, ceiling kept at ss; two fingers on one drain as drawn
XMPN outn inn railp vdd sky130_fd_pr__pfet_01v8 w=9.1 l=0.15 nf=2 ad=1.3195 as=1.97925 pd=9.68 ps=14.52 $ 2.3x the nfet; 1.3x the first cut against mismatch, two fingers on one drain as drawn
XMNN outn inn railn vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=2 ad=0.5655 as=0.84825 pd=4.48 ps=6.72 $ 1.3x the first cut against mismatch, ceiling kept at ss; two fingers on one drain as drawn

* LATCH
XMPLP outp outn railp vdd sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 nf=1 ad=0.6032 as=0.6032 pd=4.74 ps=4.74 $ quarter of the delay inverter, keeps p and n apart, widened with it
XMNLP outp outn railn vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 nf=1 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ quarter of the delay inverter, keeps p and n apart, widened with it
XMPLN outn outp railp vdd sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 nf=1 ad=0.6032 as=0.6032 pd=4.74 ps=4.74 $ quarter of the delay inverter, keeps p and n apart, widened with it
XMNLN outn outp railn vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 nf=1 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ quarter of the delay inverter, keeps p and n apart, widened with it
.ends ringcore_stage

.subckt ringcore_band vss node band0 band1 band2 bandb0 bandb1 bandb2 vhold
XC0 node bottom0 sky130_fd_pr__cap_mim_m3_1 w=1.9 l=2.43 $ 10 fF unit, so that band 7 covers 600 MHz at ff with the drawn wiring
XMS0 bottom0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1x unit, switch RC well under a stage delay
XMH0 bottom0 bandb0 vhold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 12 kOhm; at 1 um its loss held the drawn ring still in band 0 at ss after the kick
XC1 node bottom1 sky130_fd_pr__cap_mim_m3_1 w=2.73 l=3.38 $ 2x unit
XMS1 bottom1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x unit, switch RC well under a stage delay
XMH1 bottom1 bandb1 vhold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 12 kOhm; at 1 um its loss held the drawn ring still in band 0 at ss after the kick
XC2 node bottom2 sky130_fd_pr__cap_mim_m3_1 w=3.92 l=4.7 $ 4x unit
XMS2 bottom2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x unit, switch RC well under a stage delay
XMH2 bottom2 bandb2 vhold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 12 kOhm; at 1 um its loss held the drawn ring still in band 0 at ss after the kick
.ends ringcore_band

.subckt ringcore vdd vss pbias nbias band0 band1 band2 pulse kick p0 p1 p2 p3 n0 n1 n2 n3
* STAGES
Xstage0 vdd vss pbias nbias n3 p3 p0 n0 ringcore_stage
Xstage1 vdd vss pbias nbias p0 n0 p1 n1 ringcore_stage
Xstage2 vdd vss pbias nbias p1 n1 p2 n2 ringcore_stage
Xstage3 vdd vss pbias nbias p2 n2 p3 n3 ringcore_stage

* BAND BANK
Xband_p0 vss p0 band0 band1 band2 bandb0 bandb1 bandb2 vhold ringcore_band
Xband_p1 vss p1 band0 band1 band2 bandb0 bandb1 bandb2 vhold ringcore_band
Xband_p2 vss p2 band0 band1 band2 bandb0 bandb1 bandb2 vhold ringcore_band
Xband_p3 vss p3 band0 band1 band2 bandb0 bandb1 bandb2 vhold ringcore_band
Xband_n0 vss n0 band0 band1 band2 bandb0 bandb1 bandb2 vhold ringcore_band
Xband_n1 vss n1 band0 band1 band2 bandb0 bandb1 bandb2 vhold ringcore_band
Xband_n2 vss n2 band0 band1 band2 bandb0 bandb1 bandb2 vhold ringcore_band
Xband_n3 vss n3 band0 band1 band2 bandb0 bandb1 bandb2 vhold ringcore_band

* PLATE HOLD
* vhold sits near a third of the supply, because a holder conducts more while its plate is below
* vhold, which lifts the plates' mean about 0.4 V above it, to mid-supply.
XMBP0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum local inverter
XMBN0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum local inverter
XMBP1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum local inverter
XMBN1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum local inverter
XMBP2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum local inverter
XMBN2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum local inverter
XMHP vhold vhold vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.5 nf=4 ad=1.827 as=2.7405 pd=13.76 ps=20.64 $ recharges the plates released from band 7 to band 0 within 20 ns at ss; short, because gate area on vhold slows it
XMHN vhold vhold vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 4.8 times the pfet's width for vhold at 0.35 of the supply, 43 uA at tt

* INJECTION SWITCH AND OFF COPIES
XMINJ p0 pulse n0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low Ron for beta, gate cap on pulse
XMINJ1 p1 vss n1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ junction copy of the switch
XMINJ2 p2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ junction copy of the switch
XMINJ3 p3 vss n3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ junction copy of the switch

* KICK
XMKI kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum local inverter
XMKIN kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum local inverter
XMKN p0 kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds p0 low against stage 0
XMKP n0 kickb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds n0 high against stage 0, weaker pfet
XMKN_n0 n0 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ junction copy of the kick nfet
XMKP_p0 p0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ junction copy of the kick pfet
XMKN_p1 p1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ junction copy of the kick nfet
XMKP_p1 p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ junction copy of the kick pfet
XMKN_p2 p2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ junction copy of the kick nfet
XMKP_p2 p2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ junction copy of the kick pfet
XMKN_p3 p3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ junction copy of the kick nfet
XMKP_p3 p3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ junction copy of the kick pfet
XMKN_n1 n1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ junction copy of the kick nfet
XMKP_n1 n1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ junction copy of the kick pfet
XMKN_n2 n2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ junction copy of the kick nfet
XMKP_n2 n2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ junction copy of the kick pfet
XMKN_n3 n3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ junction copy of the kick nfet
XMKP_n3 n3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ junction copy of the kick pfet

* BUFFER INPUT COPIES
XMBP_p0 dummy_p0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=0.725 pd=6.16 ps=0.58 $ buffer first stage in two fingers, drains outside
XMBN_p0 dummy_p0 p0 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 nf=2 ad=0.986 as=0.493 pd=4.56 ps=0.58 $ buffer first stage in two fingers, drains outside
XMBL_p0 vss dummy_p0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate of about 5 fF for a light next stage, because 35 fF costs 18% of ring power for 0.8 ps of spacing
XMBP_n0 dummy_n0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=0.725 pd=6.16 ps=0.58 $ buffer first stage in two fingers, drains outside
XMBN_n0 dummy_n0 n0 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 nf=2 ad=0.986 as=0.493 pd=4.56 ps=0.58 $ buffer first stage in two fingers, drains outside
XMBL_n0 vss dummy_n0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate of about 5 fF for a light next stage, because 35 fF costs 18% of ring power for 0.8 ps of spacing
XMBP_n2 dummy_n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=0.725 pd=6.16 ps=0.58 $ buffer first stage in two fingers, drains outside
XMBN_n2 dummy_n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 nf=2 ad=0.986 as=0.493 pd=4.56 ps=0.58 $ buffer first stage in two fingers, drains outside
XMBL_n2 vss dummy_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate of about 5 fF for a light next stage, because 35 fF costs 18% of ring power for 0.8 ps of spacing

* SAMPLER INPUT COPIES
XMSD_p0 vss p0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the sampler input device
XMSD_n0 vss n0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the sampler input device
XMSD_p2 vss p2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the sampler input device
XMSD_n2 vss n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the sampler input device

.ends ringcore
