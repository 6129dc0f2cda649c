PLL run started short of its aim
================================

The first cut's PLL run aimed its reference step at 230 ps and started 195.9 ps from lock at ss.
The PFD was enabled at the reference edge just before the first compared one, and enabling it
delayed that divided edge by about 35 ps at ss, which the look-up, run with the PFD off, did not
show.

The ten-cycle run now enables the PFD about 10 ns before the first compared divided edge and
places that edge from the look-up, carried past the one samp event that the look-up lacks. The
settling run places its stand-in's first edge directly.
