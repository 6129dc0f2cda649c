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
