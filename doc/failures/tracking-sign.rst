Tracking had no sign with samp on the pulse centre
==================================================

With samp on the centre of the injection pulse both samplers answered bb = 1, bbpol = 0 at -1000,
0 and +1000 ppm of free-running offset, so the tracking pump would have pushed the ring one way
for ever. The injection sets stage 0's phase almost alone, so its crossing moves only 0.24 ps per
100 ppm on the ring loaded by the real samplers, and the samplers' input pairs, which conduct
while samp is high, pull the crossing about 25 ps earlier than dummy gates do. A StrongARM also
decides about 50 ps after its clock edge on an input that slews about 10 mV/ps.

samp now leads the pulse centre by 110 ps and N = 8 uses trim code 2 (247 ps), where the decision
flips between -1000 and +1000 ppm inside a window about 6 ps wide at tt. The lasting fix is open
(design review T1).
