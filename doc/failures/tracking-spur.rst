Reference spur from the pulse itself above the limit
====================================================

The ring tracking deck reads the larger sideband at fout +- 100 MHz of ph0 at the spine over 20
settled reference cycles. At N = 8, width code 4 and the calibrated samp_trim it gave -27.7 dBc
at tt, -27.0 dBc at ss and -28.1 dBc at ff with the ring exactly at N times the reference, and
within 0.4 dB of that at 500, 1000 and 2000 ppm (schematic). A 10 ps sawtooth alone would give
about -42 dBc, so nearly all of the spur comes from the pulse: while stage 0 is shorted, the ph0
edge next to the pulse is displaced against the other seven, by about 50 ps for a -28 dBc
sideband.

The spur falls with the pulse width. At tt and 0 ppm, band 2, it was -31.7 dBc at width code 0,
-29.7 dBc at code 2, -28.9 dBc at code 4 and -29.4 dBc at code 6,. Not fixed: the specification's -30 dBc needs either the
narrowest width codes, with the beta they give, or an output taken where the pulse does not act.
