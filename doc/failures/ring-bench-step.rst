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

CPU time
--------

At 15 ps one sample on the schematic core took 30 to 49 CPU s (20 samples a corner, three runs
side by side on a shared machine). On the extracted core a sample took 33 to 71 CPU s, with means of
46, 42 and 59 s at tt, ss and ff. With a CPU reading after each analysis (ff sample 1), the band
sweep and start-up took 9 s, each free-running run 12 s and the injected part of the second run
23 s. The cost is about 0.45 CPU s per simulated ns at the 15 ps step, and most steps are set by
the truncation error: the same sample took 42.3 s at 20 ps and 41.9 s with reltol 2e-3, against
40.9 s at 15 ps in the same batch, so neither was kept.

The second run now stops 4.5 ns after the final reference edge, and the final period starts 7.5 ns
before that edge, which holds the same 32 spacings (within 0.01 deg and 0.07 ps on 24 runs). That
saves 3.5 of the 137 ns that a sample simulates. Sign-off runs of samples 1 to 3 (`signoff sim
signoff/realock.toml ring --corner C --samples 3 -j 3`), in CPU s a sample:

======  ==================  ==================  ================
Corner  Before              After               quad_error_deg
======  ==================  ==================  ================
tt      55.9, 57.6, 55.5    35.6, 35.0, 36.5    unchanged
ss      50.5, 49.7, 50.4    37.0, 32.4, 33.2    unchanged
ff      44.5, 48.1, 44.9    42.8, 46.1, 41.9    unchanged
======  ==================  ==================  ================

The two columns ran an hour apart under different loads. The change saves about 3 % by
construction, and the rest of the difference is the machine.

The 25 s a sample that CI needs is not reached. The injected part alone is 60 ns (capture, three
edges for the lock point, two for the samp_trim code), about 27 CPU s at ff. Shorter look-ups did
not hold the balance. Timing the slope over 3 to 9 ns before the first samp, or moving the
free-running reference edges so that injection could start 3 ns earlier, each put the balance at
ss 1.6 to 3.2 mV (1000 to 1900 ppm) low on three samples, against a free-running check that put
ss sample 1 at 800.00 MHz at the bench's balance. A vctrl step settles to 5 % in 10 ns at ss, so a
one-run look-up with two levels costs as much as two runs. Ending on the fifth injected edge saves
about 10 % and moved the figure by up to 0.8 deg at tt. The lock point cannot come from the first
three injected edges either: at tt sample 1 the lock moved 5.9, 5.6 and 1.8 ps over them, not on a
geometric approach.

Spread between samples
----------------------

The spread of CPU time between samples in CI (26 to 69 s) comes mostly from the machine's load,
not from the samples. Re-run outside sign-off with the CI headers and netlists of nine samples
(tt, ss and ff samples 1, 6 and 12), every sample reproduced its CI figures to the last digit,
while its CPU time moved by up to a factor of two: tt sample 12 took 32.1 s in CI and 56.0 s here,
ff sample 12 69.0 s in CI and 41.5 s here. ngspice's own counts (rusage all after each analysis)
vary far less:

======  ============  =================  =====================
Corner  Time points   Newton iterations  Iterations a point
======  ============  =================  =====================
tt      8554 to 8590  32800 to 33700     3.8 to 3.9
ss      8345 to 8375  30700 to 30900     3.7
ff      9398 to 9539  37700 to 38200     4.0
======  ============  =================  =====================

A time point costs about 4 ms, most of it in the device evaluation. The truncation error holds
the step near 14 ps, so the cost follows the simulated time. At ff sample 12 the band sweep took
1085 points, the first free-running run 2011, the second run's free part 1982, the injected part
up to the samp_trim code 2875 and the rest 1545, and each of the three operating points about
1 s.

Note that a local run needs the sign-off tool's start-up file (`set ngbehavior=hsa` and the
rest, through SPICE_USERINIT_DIR) to draw the same mismatch as CI. Without it the same header
gave other samples (tt sample 1: vmid 0.8498 V against 0.8569 V in CI).

The band search that replaced the sweep costs about as much (8224 to 9482 points a sample, within
1.5 % of before, on the same nine samples), so the CPU time a sample is unchanged. Run side by side with the old deck at a load of about 2.5, tt sample 1, ss sample 1 and ff sample
12 took 46.0, 46.7 and 52.0 s against 42.7, 45.9 and 49.2 s.

We tried starting each free-running window at 9.5 ns and the first injected edge 5.5 ns earlier,
with the first injected edge still 4.6 ns after the step to the balance. That saved 9 to 10 % of
the time points, but at ss balance_v moved by 0.28 to 0.45 mV and quad_error_deg by up to 0.7 deg
(ss sample 12, 11.07 to 11.77), and tt sample 1 moved by 0.23 deg, so it was dropped. A first
version of it stopped the second run at 21.5 ns, after the third free-running reference edge had
risen at 21 ns. The change of the pad source then cut that pulse to 0.5 ns, the deck counted it
as the first injected edge, the final period fell on the fifth injected edge, and lock_step_ps
rose to 6.7 ps at ff sample 12. A free-running run must therefore stop before its next reference
edge.

The 25 s a sample is out of reach with the present measurement. The injected part after its first
edge is 54.5 ns, about 3800 points and 16 s on an idle machine, and the two free-running points
need 15 ns of settling each at ss.

Periods with an error before the pulse
--------------------------------------

The two periods with the error before the pulse at +5 ps and -5 ps (failure note on the error
before the pulse) add 21 ns to a sample. With a CPU reading after each analysis (tt, seed 0,
schematic core, before the two savings below), a sample took:

==============================================  ========  ===========  ======
Part                                            Sim (ns)  Time points  CPU s
==============================================  ========  ===========  ======
Start-up and band search (three bands)          about 19  1329         13.9
First free-running run                          27        1852         18.1
Second free-running run, to 26.5 ns             26.5      1818         19.2
Capture, to the samp_trim code                  about 39  2636         18.8
Two settling edges and the balance period       about 22  1505         8.7
Error period at +5 ps                           10        691          4.9
Error period at -5 ps                           10        686          5.3
==============================================  ========  ===========  ======

Parsing takes 1.6 s once, and each of the three runs from the start 1.3 s for its operating point.
The rest follows the time points, 7 to 9 ms each, and the step sits at its 15 ps limit almost
throughout.

Two savings were kept. The band search now starts from the band that the bench keeps without
mismatch (3, 1 and 5 at tt, ss and ff), so it measures two bands in place of three. abstol and
vntol are ten times the defaults, which took about 5 % of the Newton iterations. quad_error_deg
of samples 1 to 3 at tt (schematic, two runs side by side, the first two columns together):

======  ===================  ===================  ========================
Sample  Before the savings   With the savings     Also balance at edge 8
======  ===================  ===================  ========================
1       2.920 (97.1 s)       2.905 (92.6 s)       2.589 (79.4 s)
2       1.438 (97.2 s)       1.471 (87.4 s)       1.351 (73.5 s)
3       2.616 (88.9 s)       2.618 (80.8 s)       2.453 (64.9 s)
======  ===================  ===================  ========================

The savings moved the figure by at most 0.033 deg and the CPU time by 8 %. At seed 0 they moved
it by 0.04 deg at ff (1.59 to 1.55) and by 0.16 deg at ss (2.71 to 2.55), where the lock still
moves 2.3 ps into the balance period. Taking the balance period one edge earlier (edge 8, with
the error periods at 9 and 10) saves one reference period but moved sample 1 by 0.33 deg, so it
was dropped. Its CPU column ran alone and later, under another load. Device bypass
(`.options bypass=1`) saved about 18 % on a 20 ns free-running run but moved its frequency by
1500 ppm, and was not tried further.

Seed 0, the bench before the error periods (19e0ded) and after, run side by side at each corner:

======  ==========  =========  ============================
Corner  Before (s)  After (s)  quad_error_deg before, after
======  ==========  =========  ============================
tt      94.9        102.2      1.17 (balance), 2.32
ss      71.2        80.7       1.88 (balance), 2.55
ff      94.2        106.7      1.15 (balance), 1.55
======  ==========  =========  ============================

The error periods cost 8 to 13 % net of the savings. 30 CPU s a sample is out of reach with this
measurement: the three runs from the start alone take about 50 s at tt.
