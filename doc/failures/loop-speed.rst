Closed loop too slow to simulate
================================

The first whole transistor deck held about 640 transistors and took about 5 CPU minutes for each
100 ns at 5 ps steps on a loaded machine, which put the 1.5 us PLL run far past its 30 minutes.
About 1000 time points every 10 ns are set by the ring's and buffers' edges, so a longer step
alone gained little.

The loop deck uses a 10 ps step and the KLU solver, the logic's output buffers are drive 1, and the
pulse generator, divider, PFD and pump were redrawn with fewer devices.

On the drawn core the injection run was cut from 50 to 35 reference cycles. Recomputed on the
50-cycle runs of the CI run before the change, the lock drift over the last 10 cycles ending at
edge 35 was 0.55, 0.68 and 0.24 ps at tt, ss and ff (0.59, 0.72 and 0.47 ps at the end), and the
spur over the last 20 cycles was -32.9, -39.3 and -33.3 dBc (-33.1, -39.7 and -33.6 dBc).

The look-ups then took 353 to 414 CPU s a corner in CI against the plan's 180 s, because the
first of three free-running whole-deck runs, opened at the ring look-up's balance, landed 0.4 to
2.5 % off. They now open at the sampler offset deck's own balance and its last secant slope, the
PLL look-up ends 14.5 ns after the enable edge (the compared divided edge beyond it is carried on
by whole divided periods), and the ten-cycle PLL run ends 1.5 ns after its last reference edge.
Two `make loop CORNER=tt MODE=both` runs on the schematic core, one before and one after, on
this machine outside sign-off: the whole-deck look-ups took 383 and 226 CPU s (three runs against
two), the ten-cycle run 283 and 223 s, while the unchanged injection and settling runs differed
by 15 % between the two, which is this machine's spread. The figures moved by at most 4 ps in
start_error_ps (283.0 to 279.3 on the ten-cycle run, whose start moves with the look-up), 0.09 ps
in lock_drift_ps, 0.07 dB in spur_dbc and 0.4 in step_agreement_pct; samp_trim (14), the band
(3), power (4.024 mW), count and sign were the same.
