PLL charge reaching vctrl while tracking
========================================

In tracking mode the PLL sources were off but their switches still toggled, and about 15 fC a cycle
reached vctrl through the switch capacitances.

In tracking mode a series switch cuts each PLL source off, and in the loop up and dn stay low
because the PFD is held reset whenever lowcur is high.
