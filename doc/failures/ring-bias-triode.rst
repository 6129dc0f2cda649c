Ring bias mirrors in triode
===========================

A pfet diode of 0.7/0.3 pulled pbias to 0.3 V and put the nfet copy into triode, so the pfet side
stopped tracking vctrl. At high vctrl the tuning mirror's pfet diode dropped so much that the tuning
curve flattened.

The starving pfet is 28/0.3 with a 1.4/0.3 diode, which keeps pbias near 0.6 V, and the tuning
diode is 4/0.5.
