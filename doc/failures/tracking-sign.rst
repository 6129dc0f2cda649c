Tracking had no sign with samp on the pulse centre
==================================================

With samp on the centre of the injection pulse both samplers answered bb = 1, bbpol = 0 at -1000,
0 and +1000 ppm of free-running offset, so the tracking pump would have pushed the ring one way
for ever. The injection sets stage 0's phase almost alone, so its crossing moves only 0.24 ps per
100 ppm on the ring loaded by the real samplers, and the samplers' input pairs, which conduct
while samp is high, pull the crossing about 25 ps earlier than dummy gates do. A StrongARM also
decides about 50 ps after its clock edge on an input that slews about 10 mV/ps.

A ring deck with the real samplers put the flip between -1000 and +1000 ppm at samp 110 ps ahead
of the pulse centre with trim code 2 (247 ps), inside a window about 6 ps wide. In the closed loop
that setting still read 'late' at +1000 ppm and drove vc1 away from the balance, because the
locked crossing sat 85 ps after samp there, about 40 ps later than in the ring deck. A replay of
the loop's own stage-0 waveform into one sampler, with samp shifted in 0.5 ps steps, put the
decision 49 ps after samp, so samp then led the pulse centre by 72 ps.

The samplers now read stage 3 (bb) and stage 1 (bbpol) before the pulse acts, where the error
built up over the reference period is whole, and samp_trim is calibrated by the logic. The ring
tracking deck gives the right sign at -500 and +500 ppm and beyond (design review T1).
