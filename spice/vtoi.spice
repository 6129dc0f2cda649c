.subckt vtoi vdd vss vctrl iref_vtoi pbias nbias
* REFERENCE AND OFFSET
XMPR iref_vtoi iref_vtoi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long diode for the 10 uA reference
XMPO nbias iref_vtoi vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5x reference, floor current keeps the ring running

* VOLTAGE TO CURRENT
XMVI tune vctrl source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt so it conducts from 0.45 V, long for matching
XRVI source vss vss sky130_fd_pr__res_high_po_0p35 l=25 $ degeneration sets the tuning slope
XMPT tune tune vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the tuning mirror
XMPM nbias tune vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5x tuning current into nbias

* RING BIAS DIODES
XMND nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 1:20 of the starving nfet, same length
XMNP pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ copies the nbias current to the pfet diode
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.3 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 1:20 of the starving pfet, same length
.ends vtoi
