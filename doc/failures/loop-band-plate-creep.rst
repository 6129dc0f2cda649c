Ring speeds up while the off band capacitors charge
===================================================

The bottom plate of each switched-off band capacitor floats on its switch's drain. It follows the
ring node through the capacitor, dips below ground on every cycle and is pumped up by the switch,
so its load on the ring falls slowly and the ring speeds up for hundreds of nanoseconds.

On the reworked ring core at ss in band 0, where all three plates on every node float, the ring
look-up deck of the loop bench (ring, vtoi, bias, divider, samplers, buffers and spine, vctrl at
vmid, 150 ns from the kick) gave a period of 1222.5 ps over 20 to 30 ns and 1219.6 ps over 140 to
150 ns, 2400 ppm faster, while vtoi's sense node held within 0.01 mV. The mean of band 0's plate on
p0 rose from 0.39 to 0.48 V over the same time. On the first-cut ring at tt in band 3 the period
fell by 800 ppm in 175 ns. The same drift shows in the whole deck: in the PLL look-up at ss the
period away from samp fell by 1.4 ps in 15 ns.

The creep starts from the operating point. There a floating plate sits at ground while its node
sits at 0.3 to 0.7 of the supply, so its first dips reach 0.6 to 1.1 V below ground. A plate
deck (one band bank node driven at 800 MHz through 500 Ohm, plates started at ground under a node
at ground) shows that a plate follows its node by 0.91 to 0.92 at every corner and then holds its
level, falling by about 3 mV per us on its switch's leakage.

The loop bench now runs that plate deck at the corner and starts every plate of the whole deck,
and of the sampler offset deck, at that share of its node's starting voltage. In the PLL look-up
at tt the period away from samp then held at 1227.9 ps from 23 to 40 ns, against a fall from
1237.8 to 1237.3 ps before. This moved the figures as follows (schematic, loop bench, N = 8, before the samp window):

- At tt the errors of the injection run settled at -13 ps, where they had drifted from -8 to
  -27 ps over the run, and spur_dbc went from -26.8 to -29.2 dBc.
- The ten-cycle PLL runs at tt and ss had grown their errors in the first cycle, because the ring
  sped up by about 90 ppm (tt) and 500 ppm (ss) a reference cycle, as fast as the PLL pulled it
  back. At tt the run now corrects from the first cycle.
- At ss the injection run's errors had fallen by 5 ps a cycle after capture, which the bench had
  read as a small-signal beta of 0.15 to 0.18.

Not fixed in the ring core. In the part the creep follows every band change, so the band
search's counts right after a change read a ring that is still speeding up. In the ten-cycle PLL
run at ss, before the preset, the ring ran 3600 ppm faster than its vctrl gave at 110 ns than at
20 ns. A bottom plate held at a fixed voltage while its switch is off would remove it.
The floating plates also made the ring look-up deck slow (about 97 Newton iterations a time point
when started in band 1) and its operating point fragile, which is why that deck starts in band 0
from its equal-node state and is kicked. Its band frequencies still carry the creep, which only
the choice of band and the first guess of the balance take from it.
