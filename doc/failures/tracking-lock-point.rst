Ring locks on the end of the injection pulse
============================================

The first ring runs of the offset deck put the sampled crossing of stage 3 123 ps ahead of the
pulse centre at width code 0, 55 ps ahead at code 4 and 23 ps behind it at code 7 (tt, N = 8,
schematic). Measured from the pulse end, the same crossing sat 200 to 229 ps earlier at every
code. While the switch shorts stage 0, its outputs hold at their common mode, and the ring
restarts from the release, so the lock point follows the trailing edge and moves by half a width
step for each code.

A samp timed against the pulse centre therefore carried half the pulse width in its offset, about
160 ps at code 4, and that half scales with the poly and MIM corners of the width ramps. samp is
now timed against the pulse end. Both edges still move symmetrically about the centre, as the
width trim requires, so the samplers' balance moves by about 21 ps, or 7 codes, per width code,
and the calibration must run with the width code that the part will use.
