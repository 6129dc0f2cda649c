Samplers' balance at the low end of samp_trim at ff
===================================================

The blocks bench at ff (``python3 -m analysis.blocks --corner ff``, schematic) found the samplers'
uncalibrated balance at samp_trim 0.5 for N = 8 and below code 0 for N = 6, where the offset deck
reported no balance inside the trim. The model, given these offsets, ended every SAMP_CAL search
of those two cold starts on an end code. After three failed attempts the part parked in PLL_LOCKED,
so the bench printed lock_time_us = 1000 for N = 6 and N = 8 at ff. N = 7 balanced at code 2.5
and locked in 14.2 us.

The same runs put the balance at codes 10.5, 15.5 and 13.5 at tt and 15.5, 15.5 and 22.5 at ss
(N = 6, 7, 8). Over the three corners the balance moves by about 23 codes, most of it from ff to
ss, and ff falls off the low end because the trim is centred on tt rather than on the middle of
the corner spread.

The fix lay in the pulse generator, which must place code 16 near the middle of the balances
over corners and N and keep its range at least 1.3 times their spread.

With samp timed against the pulse end, the 5-bit samp_trim, the N step and the samp window of
about 1 ns, the blocks bench run through signoff (schematic, one run per corner) puts the
balance at these codes:

======  ======  ======  ======  ====================
corner  N = 6   N = 7   N = 8   cold start lock (us)
======  ======  ======  ======  ====================
tt      13.5    17.5    16.5    15.6, 14.96, 15.6
ss      20.5    20.5    18.5    14.96, 14.96, 14.96
ff      1.5     3.5     3.5     14.8, 14.16, 14.96
======  ======  ======  ======  ====================

Every balance lies inside the trim and every cold start of the model locks. The spread over the
three corners is 19 codes, but its middle sits near code 11 rather than 16, so ff at N = 6 keeps
only 1.5 codes (about 4 ps) from the low end. The crossings were not run by this bench; the note
on the samp offset's spread covers them.
