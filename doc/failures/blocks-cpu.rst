Blocks bench CPU time
=====================

The blocks bench took 659, 559 and 681 CPU s at tt, ss and ff in the last CI run, against the
300 s a corner that the plan allows it. We counted where the time goes with ngspice's own counts
(``rusage`` after every analysis), which are far steadier than CPU seconds on a shared machine.
The runs used the CI headers and netlists (drawn core) outside sign-off with the tool's start-up
file, which repeated the CI printout of tt to the last digit. At tt:

==================  ===========  ==========  =================================================
Deck runs           Time points  Iterations  Contents
==================  ===========  ==========  =================================================
samp                36072        130056      44 reference cycles at reltol 1e-5
offset, N = 6/7/8   45289        171136      3 or 4 counts of 17.5 ns, then 71 ns injected
beta                17383        72801       4 counts, then 26 injected cycles
tuning tables (5)   67906        373584      24 to 33 transients of 10 to 25 ns each
others              15544        62595       pump, divider, start, timing, bias, filter
==================  ===========  ==========  =================================================

Three findings shaped the changes:

- Every transient of the tuning deck starts with an operating point from the end of the run
  before. Newton's first attempt failed there every time, and dynamic gmin stepping took about
  600 iterations, a fifth of the deck's iterations and a quarter to a third at -40 C.
- Each look-up count costs nearly as much as two injected cycles, and the offset and beta
  runs at N = 8 looked up nearly the same balance from the same start.
- The offset deck runs at 84 time points a ns and the beta deck at 51, although both simulate
  the same ring, samplers and pulse generator with the same 20 ps step limit. The offset deck's
  copy of the search is event-driven, and with any event-driven instance in the circuit (a
  single adc_bridge was enough) ngspice held the step near 12 ps. The ring's frequency depends
  on the step, so taking the search out would move the balance, and the deck keeps it.

Changes kept
------------

- The tuning deck finds its operating points by source stepping (``noopiter gminsteps=0``),
  which takes about 270 iterations. The time points are unchanged and the frequencies moved by
  at most 18 ppm. That is the spread between two valid operating points, because classic gmin
  stepping in ten steps gave the same frequencies as source stepping.
- The offset and beta decks end each run once its last figure is measured. A count ends 1.5
  periods and 0.1 ns after its 10 ns window (it ran two periods past it). The offset deck reads
  the search's final code 6.5 ns after the last rising reference edge, once the falling edge
  that clocks the search has moved it (it read it at 10 ns). The beta run ends 3 ns after its last
  reference edge (it ran 11 ns). The simulation up to the new end is unchanged: the offset deck
  at tt, N = 8 repeated every line of its printout with 4 % fewer time points.
- The offset run at N = 8 goes first. The runs at N = 7 and 6 open their look-ups at the
  table's balance moved by as much as N = 8 moved, and the beta run opens at N = 8's balance
  with the KVCO of N = 8's look-up. The beta run then needs two counts in place of three. The
  offset runs gain a count only where the table's first guess was poorest (N = 7 at tt and
  ff), because the table's balance lies 11 to 15 mV above the deck's at tt but 19 to 27 mV
  above it at ss, so the moved start still lay 4 to 8 mV off there.

Before and after, on the same headers and netlists and run side by side with ``--jobs 1`` (CPU
seconds on a machine shared with other runs):

======  ==================  ===============  =================  ===========
Corner  Deck runs           Time points      Iterations         CPU s
======  ==================  ===============  =================  ===========
tt      samp                36072 / 36072    130056 / 130056    93 / 94
tt      offset, N = 6/7/8   45289 / 41480    171136 / 157461    357 / 344
tt      beta                17383 / 15925    72801 / 66417      134 / 146
tt      tuning tables (5)   67906 / 67906    373584 / 304960    310 / 225
tt      whole bench         182194 / 176927  810172 / 721489    958 / 880
ss      samp                32394 / 32394    115948 / 115948    78 / 87
ss      offset, N = 6/7/8   36590 / 35046    135518 / 130509    307 / 320
ss      beta                15925 / 14589    64667 / 59765      146 / 140
ss      tuning tables (4)   52600 / 52603    299243 / 240329    265 / 192
ss      whole bench         152555 / 149678  672906 / 604081    868 / 819
ff      samp                37532 / 37532    136827 / 136827    118 / 143
ff      offset, N = 6/7/8   51792 / 47223    200727 / 183055    464 / 498
ff      beta                18762 / 17205    82672 / 75267      158 / 191
ff      tuning tables (4)   58730 / 58728    320041 / 264353    248 / 289
ff      whole bench         182952 / 176824  810103 / 729338    1077 / 1228
======  ==================  ===============  =================  ===========

Each cell gives before / after. The iterations fell by 10 to 11 % and the time points by 2 to 3 %
at every corner. The CPU seconds follow the machine's load more than the counts (the ff pair did
not run at the same time, and the after run shared the machine with a sign-off run). Scaling the
last CI run's figures by the counts of each group of runs, weighted by its share of the old run's
CPU time, gives about 592, 511 and 619 CPU s at tt, ss and ff, against 659, 559 and 681.

Figures that moved, out of the 157 that the bench prints:

======  ===============================================================================
Corner  Figures that moved (before to after)
======  ===============================================================================
tt      tuning tables and what follows from them by at most 58 ppm (band_overlap_pct
        64.6175 to 64.6205, pll_bw_mhz at N = 8 1.81372 to 1.81375), samp_offset_code_n8
        16.5 to 17.5 (samp_offset_ps_n8 1.58 to 4.67 ps)
ss      tuning tables by at most 18 ppm (each band's drift by at most 0.0015 % of frequency),
        beta_0 to beta_6 by at most 0.0016
ff      tuning tables by at most 18 ppm, loop gain and pll_bw_mhz by at most 101 ppm, beta_0
        to beta_7 by at most 0.0063 (beta_6 0.7237 to 0.7300)
======  ===============================================================================

f_low_mhz, f_high_mhz, pll_pm_deg, lock_time_us and the other offset codes printed the same
values. The offset code at tt, N = 8 lies on a decision edge. The old deck opened with a KVCO of
635.00 MHz/V in place of 634.99 (which is what the tuning deck's source stepping gives), found
the balance 1 uV higher at 0.801560 V and also put the code at 17.5. The new deck with the old
start repeated 16.5 and the old balance. A sub-ppm change of the balance therefore moves that
code by one. The beta figures moved because their look-up ended on another balance inside its
20 ppm target: at ss 0.872167 V at -6 ppm against 0.872203 V at +14 ppm, at ff 0.948223 V at
-18 ppm against 0.948240 V at -6 ppm. Beta at ff moves by about 0.0006 a ppm of balance, so the
look-up's own target leaves it about 0.01 of noise.

Tried and dropped
-----------------

- The samp deck at reltol 1e-4 halved its time points (17969), but the samp delays moved by
  0.4 to 1.2 ps and the pulse edge by 2.1 ps. A step limit of 100 ps in place of 50 ps saved
  6 % of the points and moved no figure by more than 0.07 ps. Neither was kept, because the
  deck's points lie in its edges (about 450 of the 600 points of a cycle come within 1.5 ns of
  the two reference edges), not in the idle parts.
- Source stepping in the pump deck, whose seven operating points are half its iterations. The
  worst mismatch moved from 1.088 to 1.073 % and the net charge at lock by up to 0.035 fC, so
  the pump keeps gmin stepping.
- One transient for the three offset runs, stepping nsel, the band and vctrl by alter. An
  operating point costs about 620 iterations of a 7400-iteration count and the model load less
  than a second, so merging saves little, while the band capacitors' floating plates would carry
  each band's history into the next and move the balance by up to 2400 ppm (note "Ring speeds
  up while the off band capacitors charge").

What is left
------------

The bench still takes about twice the 300 s a corner. Most of what is left is inherent to the
figures as measured now: the samp deck's edges at reltol 1e-5, the offset deck's step under the
event-driven search, the injected cycles of the offset and beta runs, and 24 operating points and
settled windows for each of the four extreme tables. A looser reltol moved the samp delays here,
and shorter settling moved the balance in the ring bench (note "Ring bench time step and CPU
time"). The extreme tables' points and windows were not cut. A further cut needs a cheaper offset
deck (the search without event-driven instances, with its balance then found again at the new
step), or fewer extreme tables.
The CI run after these changes gave the samplers' balance at tt for N = 8 as code 17.5, where
the CI run before them gave 16.5 (N = 6 and 7 and the other corners were unchanged). The offset
deck as it stood before its runs were shortened, run again on that CI run's folder at tt, N = 8
(same header, netlist and look-up start), also gave 17.5, so the shorter runs did not move it.
What remains is the look-up's start, which now comes from a tuning table found by source
stepping, whose balances moved by up to 18 ppm. A search that ends at another vctrl within its
tolerance (this one ended at -8.8 ppm) can move a balance that lies near a code edge by one
code. The old table's start was not run again to confirm this.
