Reference spur from the samplers' load
======================================

The ring tracking deck reads the larger sideband at fout +- 100 MHz of ph0 at the spine over 20
settled reference cycles. At N = 8, width code 4 and the calibrated samp_trim it gave -27.7 dBc
at tt, -27.0 dBc at ss and -28.1 dBc at ff with the ring exactly at N times the reference, and
within 0.4 dB of that at 500, 1000 and 2000 ppm (schematic). A 10 ps sawtooth alone would give
about -42 dBc, and the loop bench's injection run read -26.8 dBc at tt.

We first took the pulse for the cause. Three runs of the same deck at tt and 0 ppm, reading every
stage as well as ph0, did not bear that out:

- width code 0 instead of 4: -30.1 dBc on ph0
- the injection switch at half its width (1.5 um): -27.0 dBc
- the switch at a quarter (0.75 um): -28.7 dBc

Every stage showed the spur within 3 dB of ph0, so the ring's phase was being moved once per
reference period by something other than the short. samp stayed high from its edge until refclk
fell, about 4 ns or five ring periods. While it is high both samplers' input pairs conduct, their
gates load p1, n1, p3 and n3, and the loop bench's look-ups found the ring delayed by 58 ps per
reference period at tt, 79 ps at ss and 41 ps at ff.

samp is now a window of about 0.9 ns at tt (0.72 ns at ff, 1.3 ns at ss and -40 C), ended by a
slow inverter and a NOR in the pulse generator. Its rising edge and the samp_trim ramp are
unchanged. With it the same deck gave -37.0 dBc on ph0 at tt and 0 ppm. A decision that has not
resolved when the window closes is precharged away, and the set-reset latch keeps the previous
one, which only happens for inputs of a few millivolts, near the balance.
