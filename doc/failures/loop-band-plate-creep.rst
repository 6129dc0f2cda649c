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

Not fixed in the ring core yet. The loop's look-ups and runs share the same start, so they agree
at the first loop edge, but the free-running frequency keeps moving during the runs, faster than
tracking's step of a few ppm a cycle, and the ten-cycle PLL run at ss drifted 20 ps a cycle away
from lock. A bottom plate held at a fixed voltage while its switch is off would remove the drift.
The floating plates also made the ring look-up deck slow (about 97 Newton iterations a time point
when started in band 1) and its operating point fragile, which is why that deck starts in band 0
from its equal-node state and is kicked.
