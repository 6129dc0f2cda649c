One beta cannot follow the transistors' capture
===============================================

The model removes the same share beta of the error at every pulse. On transistors the share
falls as the error shrinks. In the injection runs of the loop bench (N = 8, plates preset,
schematic) the first pulse removed 0.91 (tt) and 0.89 (ss) of the 230 ps distance to the fixed
point, while later pulses left 0.25 to 0.30 (tt) and about 0.5 (ss) of what remained. The
injection look-ups, which start within 60 ps of lock, give the same small-signal beta: 0.72 at tt
and 0.53 at ss.

At ff the order is the other way round: the first pulse removed 0.70 of the distance and the
next about 0.93.

The model now takes beta, the fixed point and the tracking charge per cycle from the injection run
itself, beta by least squares over edges 1 to 20. That took step_agreement_pct at tt from 42.1 to
22.3% (before the samp window), and with the samp window it reads 21.2% at tt, 26.9% at ss and
52.2% at ff, against 7.6% at N = 6 and 7 at tt, where the transistors close in within two pulses.
The worst edge is the third. No single beta does better than about 20% at tt (0.90) and 25% at
ss and ff (runs before the samp window), because a beta that follows the first pulse misses the
later ones and one that follows the later pulses misses the first.

Not fixed in the model. The ring model's injection needs a share that depends on the error, for
example the small-signal beta near lock and the first pulse's share for errors of a few hundred
ps, both of which the loop bench measures at its corner.

A capture depth was written into the model's injection and tested on the model alone: the pulse
first cuts a large error to a bounded residue and then removes beta of it. It can describe tt and
ss, where the first pulse removes more than later ones, but not ff, where the first pulse removes
0.70 and the later ones about 0.93. It was not fitted to the loop runs and was taken out again.

The attempts so far, on the loop bench at N = 8 (schematic against the model):

- parameters from the look-ups, with beta from the injection look-up: 42.1% at tt
- beta, fixed point and tracking charge from the injection run itself: 21.2% at tt, 26.9% at ss
  and 52.2% at ff outside CI, and 13.3%, 28.3% and 79.3% in the CI run, where the look-ups chose
  band 1 at tt instead of band 2
- the capture depth above, which cannot describe ff
