PFD reset pulse too long
========================

A delay buffer and an and2 in the reset path gave a 361 ps reset pulse at tt, past the 300 ps
budget before any slow corner.

A single a21oi gate forms the reset from both flip-flops and pfd_en, for 220 to 246 ps at tt.
