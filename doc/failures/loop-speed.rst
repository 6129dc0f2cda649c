Closed loop too slow to simulate
================================

The first whole transistor deck held about 640 transistors and took about 5 CPU minutes for each
100 ns at 5 ps steps on a loaded machine, which put the 1.5 us PLL run far past its 30 minutes.
About 1000 time points every 10 ns are set by the ring's and buffers' edges, so a longer step
alone gained little.

The loop deck uses a 10 ps step and the KLU solver, the logic's output buffers are drive 1, and the
pulse generator, divider, PFD and pump were redrawn with fewer devices.
