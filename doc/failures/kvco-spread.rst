Ring gain spread over corners
=============================

The loop bench's free-running look-ups put the ring's gain at the 800 MHz balance at 120 MHz/V at
ss (band 1, vctrl 0.68 V), 263 MHz/V at tt (band 3, 0.86 V) and 713 MHz/V at ff (band 4, 0.84 V).
The loop budget allows Icp R KVCO / N to spread by 1.7, and this is about six. At ss the ring
runs near its speed ceiling, where the delay inverters rather than the starving devices set the
delay, and at ff the starving current rises steeply with vctrl. Not fixed yet: vtoi needs a gain
that follows the corner, or the band plan must keep the balance on the steep part of the curve at
every corner.
