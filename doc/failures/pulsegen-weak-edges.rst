Pulse generator outputs with slow edges
=======================================

The first compact pulse generator drove its outputs from NOR gates with two pfets in series, which
gave 160 to 190 ps edges into 15 and 24 fF. The outputs now come from a NAND and an inverter, with 75
and 95 ps edges. The samp hold first shared its charge and reset path through one resistor, so
samp's high time depended on the voltage left from the cycle before. A separate reset nfet now
empties the hold every cycle.
