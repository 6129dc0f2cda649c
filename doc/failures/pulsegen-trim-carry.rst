Upper samp_trim bits heavier than binary
========================================

With every bit built from equal units, a minimum nfet switch in front of a minimum pfet gate, the
step from code 15 to 16 was 4.02 ps against 3.35 ps for the least bit at tt, and would have
passed 4 ps at ss. The switch's own channel and junctions make up about 60% of a unit, and the
upper groups load the ramp slightly more than their count.

The least bit now has units 0.43 um wide, and bit 4 has 15 pfet gates behind 16 switches. The
pulse generator bench gives steps of 1.8 to 3.8 ps over every corner and crossing, largest at
ss, and the code is monotonic everywhere. The step at the carry into bit 4 is the smallest one.
