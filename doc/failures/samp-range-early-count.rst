samp range centred on an early count
====================================

SAMP_CAL could not balance the samplers at ff for any N: every samp_trim code read early, the
search ended on code 0, and after three failed attempts the part stayed in PLL_LOCKED. The top
level at ff (ring core extracted, the other blocks as schematics, a kit buffer on the reference)
read early at every code from 0 to 31 with the ring settled.

Cause
-----

The offset deck's balance look-up counted the free-running ring 1 to 11 ns after its DC start.
The ring then still runs about 2000 ppm fast, so the look-up set vctrl about 2.4 mV low. In the
injected cycles that ring is slow by as much, and the samplers balance 8 to 18 codes (25 to 50 ps)
later than they would on a settled ring. The samp range had been centred on these early figures,
so it sat about ten codes late at every corner and left ff below code 0. The blocks bench's
offsets, the model fitted from them and the loop bench's samp_trim look-up all took the same
early figure.

On the extracted core, offset deck alone, tt, N = 8, band 1:

==============================================  ===========  ============  =========
Deck                                            vctrl (V)    offset_code   CPU (s)
==============================================  ===========  ============  =========
First reference edge at 4 ns, count at 5 ns     0.81600      27.5          89
First reference edge at 40 ns, count at 41 ns   0.82061      9.5           235
Mended, settle=4 (count at 45 ns)               0.82047      9.5           184
Mended, settle=10 (count at 105 ns)             0.82047      9.5           289
==============================================  ===========  ============  =========

The first two rows include the deck's own band look-up.

Fix
---

The deck now lets every count of its look-up wait four reference periods after the ring's DC
start (settle=4), and a later start no longer moves the figure (rows 3 and 4). After a step of
vctrl the ring creeps for about as long, so each secant point is a run of its own, one period
later than the last so that its stop lies beyond the paused run. A first try that stepped vctrl
inside one run, with 10 ns after each step, read the same vctrl 17 MHz apart at ss and did not
converge. The run at the balance goes on into the injected cycles: the reference is re-timed so
that samp leads the chosen crossing of stage 0 by the aimed delay, and the search logic's clock,
held during the look-up, starts with it. The reference stays low for at least 4 ns before that
edge, because an edge sooner after the last gave a runt pulse and no injection in the first
cycle.

The blocks bench prints the settled balance's distance from both end codes (row
samp_balance_margin, at least 2 codes for N = 6, 7 and 8).

The samp range then moved earlier at the cause. The pulse generator's fixed ramp load (XCsf) is
halved, which brings samp 14.6 ps (ff) to 23.7 ps (ss) earlier, 5.6 to 6.7 codes. The settled
balance from the blocks bench at each corner and crossing (`make blocks CORNER=`, extracted core,
committed netlists, outside CI), whose offset decks start from the band that the search keeps and
the tuning table's balance:

========  =====  =====  =====
Case      N = 6  N = 7  N = 8
========  =====  =====  =====
tt        16.5   14.5   15.5
ss        24.5   20.5   20.5
ff        4.5    4.5    5.5
ss_cold   20.5   21.5   23.5
ff_hot    14.5   11.5   10.5
ss_rc     7.5    4.5    4.5
ff_rc     28.5   27.5   29.5
========  =====  =====  =====

A balance holds to one code. At ff for N = 7, twelve offset decks that differ only in the
look-up's first guess, the first reference edge, the settling time, the stage 0 crossing aimed
at, the search's first code, the time step, reltol, the linear solver, ngspice's start-up file or
the maths library's code path read 3.5 four times and 4.5 eight times; at ss_rc for N = 7 seven
such runs all read 4.5, and at tt for N = 8 four read 15.5.

Every balance lies inside the range. The corners keep at least 4.5 codes at either end, but ff_rc
at N = 8 keeps only 1.5 codes from code 31, short of the plan's 2. The spread of 26 codes comes
mostly from the resistors (ff against ff_rc): samp's ramp (3 kOhm) carries a much smaller
resistor delay than the pulse end's late ramp (8 kOhm into a larger load), so resistors high or
low move the lock point against samp. A fixed load one code larger (XCsf
2.35/0.5 um) moved ff at N = 7 to 2.5 and left ff_rc at N = 8 on 29.5, so no single shift gives 2
codes at both ends. The crossing stands in the pending list.
