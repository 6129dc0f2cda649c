Tuning points measured before vtoi had settled
==============================================

The tuning deck started each point from a full-swing snapshot of the ring. In the operating point
the starving pfets sat in deep triode with no current, and when the ring started their gate charge
pulled pbias down by about 8 mV. vtoi took 15 ns to recover, so frequencies timed over the first
cycles came out 1.5 to 3% fast, and KVCO from two points 60 mV apart moved by 4% between runs.

vtoi now drives pbias through a 2 kOhm resistor, so most of the kickback stays on the ring side,
and its amplifier runs at 10 uA for a loop of 55 to 165 MHz. The deck starts the ring with every
node partly switched, which leaves the starving devices near their running current. Frequencies
timed after 5 ns are then within 0.4% of those after 15 ns, and the balance points, timed after
9 ns, repeat to 0.4% in KVCO.
