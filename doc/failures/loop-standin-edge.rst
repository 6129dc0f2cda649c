Stand-in divider edge jittered by the time step
===============================================

The first stand-in for the ring and divider in the PLL settling run was a phase integrator driving
a steep analog edge. With a 50 ps step limit the simulator stepped over that edge, and the settled
phase error wandered by up to 15 ps from one reference cycle to the next, so lock_drift_ps read
13 ps after 150 cycles.

The stand-in is now ngspice's controlled digital oscillator (d_osc), whose edges are events at
exact times, followed by a buffer for the divider's delay and a dac_bridge with the divider's
70 ps edge. The same run then settled to 1.4 ps.
