PLL charge reaching vctrl while tracking
========================================

In tracking mode the PLL sources were off but their switches still toggled, and about 15 fC a cycle
reached vctrl through the switch capacitances.

The switch gates are gated with lowcur, and the PLL switches rest on their dump side while tracking.
