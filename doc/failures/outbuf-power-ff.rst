Output buffer power high at ff
==============================

The four output buffers draw 1.58 mW at tt in ``outbuf_tb`` (schematic), close to the 1.6 mW budget. At ff and
ff_rc (1.89 V, -40 C) they draw 1.72 mW. Of the 35 uW a buffer that ff adds over tt, 27 uW is
the spine's switching power, which rises with the square of the supply.

At ff the four spines take 1.14 mW of the budget, which leaves 114 uW a buffer for the first
stage and the driver. The 6/18 um driver alone costs about 118 uW there, close to 5 uW for every
um of gate width, so the budget holds a driver of about 4.5/13.5 um. That driver was tried and
draws 1.595 mW at ff and 1.46 mW at tt, but its edges at the spine reach 84.1 ps at ss, against
the 8.5/21 um that the 60 ps edges need, which draws 1.82 mW at ff. The three attempts and their
figures are in the failure note on the buffer edges at 1.71 V.

Not mended. The specification sets power at the typical corner, and a narrower driver would slow
the edges that already miss at 1.71 V.
