PFD reset pulse too long
========================

A delay buffer and an and2 in the reset path gave a 361 ps reset pulse at tt, past the 300 ps
budget before any slow corner.

One gate of the two flip-flop states and pfd_en now forms the reset, with one inverter after it,
for 160 to 190 ps at tt. That leaves room for the slow corner to lengthen it.
