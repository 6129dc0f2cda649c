Look-up balance without the samplers' load
==========================================

The first cut's PLL run started from a look-up balance about 3 mV below the vc1 at which its
closed loop settled, so its phase step came with a frequency step of about 1000 ppm. Its look-up
timed the free-running ring over 22 ns in which no reference edge fell, so samp never fired. In
the loop samp fires at every reference edge, and while it is high the samplers' input pairs load
p1, n1, p3 and n3. In the whole deck at tt (band 3, vctrl 0.864 V) the two ring periods after each
samp edge were 7 and 13 ps longer than the 1246.9 ps between them, about 2300 ppm on average. With
the reworked pulse generator and ring the event lasts about five ring cycles and delays the ring by
58 ps at tt, 79 ps at ss and 41 ps at ff (PLL look-ups of the loop bench).

The look-ups now average the ring over one whole reference period whose ends lie where samp has
no effect left, and the runs start from the balance on a line through such look-ups. The PLL
ten-cycle runs, placed from them, started 270.9 ps (tt) and 267.1 ps (ff) from lock against an aim
of 265 ps.
