Pulse generator trim capacitors pumped below ground
===================================================

The timed edge on a trim node was falling, so a switched-off capacitor plate went below ground,
forward-biased its switch and was pumped. From the second reference cycle on, code 0 gave no pulse
and code 7 gave 538 ps, while runs of one edge looked right.

The timed edge on that node now rises, driven by a pfet, and every pulse generator bench measures
the second edge.
