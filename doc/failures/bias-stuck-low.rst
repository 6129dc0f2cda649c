Bias stuck at low current
=========================

The first start-up, an nfet shorting pbias to nbias, left the beta multiplier at about 0.5 uA at ff
with vdd at 1.71 V.

The start-up is now a source follower that lifts nbias and turns off once the core runs.
