Ring bench error before the pulse
=================================

The ring bench judges quadrature with the error before the pulse at +5 ps and at -5 ps, the
largest that the reference spur budget leaves after calibration and drift. In a part the error
comes from tracking, which settles the ring where the samplers balance, with its free-running
frequency about delta/T_ref (500 ppm) off N times the reference. The bench gets the same state at
the pulse more cheaply. After the balance period (reference edge 9) it places edge 10 so that the
sampled crossing of stage 3 comes 5 ps later after its reference edge than at the balance, and
edge 11 so that it comes 5 ps earlier. Each costs one reference period, against about 15 ns for
the ring to settle after a step of vctrl (note on the look-ups) and the lock's own settling after
that. The error that the run reaches is measured from the
sampled crossing against the balance period and printed (delta_ps_pos, delta_ps_neg), and a run
that lands more than 0.75 ps from 5 ps fails.

Three things had to be found on the way (tt and ss, schematic, no mismatch):

- The ring's phase is not a straight line between pulses. At tt it loses about 3.5 ps against
  800 MHz over the first cycle after the pulse and gains it back over the rest of the reference
  period. A line through the crossings after the pulse missed the next sampled crossing by 6 ps,
  and a lock point taken from such lines put the balance itself 8 ps off. The deck now predicts
  the sampled crossing from the last crossing before its stop plus the time from the same crossing
  after pulse 8 to the sampled crossing at edge 9.
- At ss the pulse starts about 120 ps before the sampled crossing, so that crossing moves by
  about 5 % of the error with its own pulse. Taking the tail from the period just before gave
  -4.37 ps for edge 11. The tail now always comes from the period that ends at edge 9, and the aim for edge 11
  is scaled by what edge 10 reached against the crossing one period before it. On the runs made
  since (seed 0 at tt, ss and ff, samples 1 to 3 at tt, 1 and 2 at ss, 1 at ff) both edges landed
  within 0.35 ps of 5 ps. Edge 10 falls short at ss by up to 0.34 ps, because its own pulse moves
  it before the scale is known, so the bench accepts 0.75 ps.
- The bench puts samp on the sampled crossing, in place of the logic's search for the code at
  which bb balances. bb then decided 1 at the balance and at both errors (tt). The samplers
  balance with the crossing about 52 ps after the samp edge, 18 codes earlier (samp_lead_ps 55.2
  gave 0, 50.4 gave 1). quad_error_deg moved by 0.08 deg between the two positions (2.32 deg on
  the crossing, 2.24 deg at samp_shift -18), so the bench keeps samp on the crossing, and the
  runs of the quadrature budget use samp_shift -18.

A bench-only offset of +-20 mV on each of bb's inputs did not hold the decision at samp_shift -19,
where the crossing sits up to 5 ps from the balance. The budget runs use +-30 mV at samp_shift -18,
which held it both ways.
