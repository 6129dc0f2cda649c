Calibration drifts with leakage into the filter
===============================================

During SAMP_CAL the PFD is off and tracking is held off, so nothing drives the filter for the
3.4 us of the samp_trim search. A net leakage into vc1 then moves the ring by about 21 ppm/us for
each nA, and the search, whose last steps decide the code, lands on the drifted balance rather
than the samplers' own.

The logic bench on the model with the nominal tt parameter set (schematic figures) ran cold starts
at N = 8 with the leakage there from power-up. Without leakage the calibrated samp_trim sat 1.8 ps
from the samplers' balance. At 4 and 8 nA it sat 4.8 ps off, past the model's limit of half a step
plus twice the decision noise (3.5 ps). At 12 and 16 nA it sat 10.8 ps off, and the error before
the pulse settled near 11 to 12 ps, which is over 1000 ppm of free-running offset and past the
spur budget. At 20 nA it was 16.8 ps off, and at 24 nA the three attempts failed and the part
parked in PLL_LOCKED. Once locked, tracking held LOCKED up to 28 nA of leakage that rose after
lock, close to the 29.8 nA that it cancels with every step one way.

The calibration, not tracking, therefore sets the leakage that the loop tolerates, at a few nA.
The pump and filter leakage deck (vc1 held by the bench with the pump idle, in PLL mode and at
lowcur) read at most 0.056 nA, into vc1, at ss and at ff at 125 C and 1.71 V, and under 0.004 nA
at tt and at ss at -40 C, on the schematic. That is about seventy times below the first leakage
that moved the calibration, so the logic and pump stay as they are, and the blocks bench gives the
model the leakage measured at each corner.
