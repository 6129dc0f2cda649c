Ring bench time step and CPU time
=================================

The free-running frequency depends on the step limit. At tt in band 1 at 0.78 V the ring ran
801.17 MHz at 5 ps, 801.13 MHz at 10 ps, 800.00 MHz at 20 ps, 799.57 MHz at 25 ps and 795.99 MHz
at 50 ps. The look-ups and the injected run therefore share one step, so that the balance holds
in the run that it was found for.

The worst spacing depends on the step too, because the injected cycle holds stage 0 on a fast
plateau. Sample 1 of the local runner, on the schematic core with the final period at the seventh
injected edge (at the eighth for 15 ps), gave in degrees:

======  =====  =====  =====  =====
Corner  10 ps  15 ps  20 ps  25 ps
======  =====  =====  =====  =====
tt      3.08   3.00   2.88   2.78
ss      2.89   2.90   2.84   2.87
ff      2.75   2.94   3.26   3.18
======  =====  =====  =====  =====

At 25 ps the pulse generator's edges at ff moved by 2 ps from one reference edge to the next, and
the lock moved with them. The bench runs at 15 ps, within 0.2 deg of 10 ps at every corner.

At 15 ps one sample on the schematic core took 30 to 49 CPU s (20 samples a corner, three runs
side by side on a shared machine), against the plan's 30 s. On the extracted core with the
drawn core's 131 transistors a sample took 33 to 71 CPU s, with means of 46, 42 and 59 s at tt,
ss and ff. Of the 135 ns that a sample
simulates, 63 ns are the injected part, 53 ns the two free-running runs with their 15 ns of
settling each, and 18 ns the band look-up at three times the step. A 20 ps step saves about 15 %
and moved the figure by up to 0.5 deg at ff. Ending on the fifth injected edge saves about 10 %
and moved it by up to 0.8 deg at tt, because the samplers' kickback moves with samp_trim and the
figure takes two edges to settle after the code is set.
