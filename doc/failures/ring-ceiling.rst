Ring inverter-limited at slow corners
=====================================

The first cut's band 0 reached only 1026 MHz at ss with its starving devices fully on, so the
800 MHz balance sat near the ceiling and the ring was set by its inverters. With a vtoi current of
vctrl over a resistor the margin is least at ss with res and cap low, because the low resistor
gives more current at the same vctrl and the search then picks a slower band.

The delay inverters are n 3 / p 7 um (from 1.8 / 4.2) with the latch at a quarter of them, and the
starving devices are 56 / 28 um at 0.3 um, so that fully on they add little to the inverters. The
selected band's ceiling is now at least 1.53 times the target at every corner and crossing, the
least at ss with res and cap low for N = 7.
