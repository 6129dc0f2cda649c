Ring gain spread over corners
=============================

The loop bench's free-running look-ups put the ring's gain at the 800 MHz balance at 120 MHz/V at
ss (band 1, vctrl 0.68 V), 263 MHz/V at tt (band 3, 0.86 V) and 713 MHz/V at ff (band 4, 0.84 V).
The loop budget allows Icp R KVCO / N to spread by 1.7, and this is about six. At ss the ring
runs near its speed ceiling, where the delay inverters rather than the starving devices set the
delay, and at ff the starving current rises steeply with vctrl.

The ring is now starved at every corner (the selected band's ceiling is at least 1.53 times the
target), vtoi forces vctrl across a kit resistor so that the ring current is vctrl/R with no offset,
and the pump's current follows vctrl through a copy of the same amplifier across segments of the
filter resistor. KVCO/N at the balance is then close to fref/vctrl, and Icp grows with vctrl as KVCO
falls, so Icp R KVCO / N is nearly a ratio of two resistors. The ring decks put it between 0.73 and
1.32 of the budget over tt, ss, ff, the four crossings and N = 6, 7, 8 (a spread of 1.81),
schematic, recorded in the crossing results of the ring.
