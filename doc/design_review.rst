Design review
=============

The plan was reviewed by reading before any circuit existed, and fixed. A second reading of the plan
and the specification added five cases (S1 to S5), and the first closed-loop simulations added
three more (T1 to T3). The plan's second revision was read once more against the first cut's
figures, which gave U1 to U5. Three changes that the design then needed (C1 to C3 below) were read
against the specification and the plan before work on them began, which gave V1 to V5. Every case
held for the plan as it then stood. The last column says which run covers it today and which run
is still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - R1
     - The switch shorts p0 to n0 whatever their sign, so injection locks on either crossing of
       stage 0. With one sampler the sign of the error flips between the two lock points, and the
       hand-over point spreads by more than half a period over corners and N.
     - high
     - A second sampler on stage 2 (bbpol). The tracking error is bb XOR bbpol.
     - Now: the loop bench's injection run at tt, ss (falling crossing) and ff
       (correction_sign), the ring tracking deck at both lock points, and the logic bench's cold
       starts with the hand-over swept over one output period.
   * - R2
     - Bands covering 430 to 1100 MHz at tt reach only 770 MHz at ss after a 30% shift.
     - high
     - Bands from 430 to 1200 MHz at tt, centres about 12% apart, 25% tuning each.
     - Now: rows range_low, range_high and band_overlap in the blocks bench at tt, ss and ff,
       and the tuning deck at the crossings.
   * - R3
     - A three-step binary search returns the bracketing band, not the nearest, and PLL_ACQ had
       no exit, so the loop can wait for ever. A reference beyond the extreme band raises no
       cal_fail.
     - high
     - One more count on the neighbouring band, 64-cycle counts, exits from PLL_ACQ and INJ_ON
       after 8 windows, restart on a write of N or band, cal_fail after two failed searches.
     - Now: the logic's Icarus test, and the logic bench's targets between every band pair, its
       writes of N while locked and its references outside every band.
   * - R4
     - About 450 to 600 transistors at 3 to 5 ps steps put the loop bench past its run limit.
     - high
     - The PLL run starts in lock and lasts 1.5 us, the injection run lasts 0.5 us, both run side
       by side, and each prints its CPU time.
     - Now: the CPU time of every loop bench run (see T3).
   * - R5
     - The crossover frequency was budgeted as the bandwidth, but the closed-loop -3 dB frequency
       is 1.47 times higher and leaves 4 MHz at the gain spread.
     - medium
     - pll_bw_mhz is the closed-loop -3 dB bandwidth, with Icp 28 uA, C1 51 pF, C2 2.55 pF and
       R 10 kOhm.
     - Now: row pll_bandwidth in the blocks bench at tt, ss and ff, for each N.
   * - R6
     - In lock the divided edge sits on the rising edge of refclk, so a rising-edge snapshot of the
       Gray count reads 63, 64 or 65 at random.
     - high
     - The snapshot is taken on the falling edge of refclk.
     - Now: the Icarus test, and the logic bench's divided edge swept over +-1 ns of refclk for
       10^4 cycles.
   * - R7
     - A delay-and-AND pulse moves only its trailing edge with the trim, so the injection instant
       moves while samp stays fixed.
     - high
     - Both pulse edges move symmetrically about a fixed centre tap, and samp comes from that tap.
     - Now: the pulse generator deck at every corner and crossing (centre drift under 18 ps over
       the width codes), the blocks bench's samp step and range, and row spur in the loop bench.
   * - R8
     - Each injection step lands on one spacing, and a bench without tracking lets the sample's
       free-running offset set the step.
     - high
     - quad_error_deg is the worst of the 32 spacings of one reference period, with vctrl at the
       samplers' balance.
     - Now: phase_spacing_deg of the loop bench's injection run, for comparison. Later: row
       quadrature in the ring bench.
   * - R9
     - A small buffer first stage adds 0.76 degrees of trip-point spread per phase.
     - high
     - Buffer first stage n 2/0.15, p 4/0.15.
     - Now: the output buffer as built. Later: the buffer's delay spread and row quadrature.
   * - R10
     - A tracking pulse through R lands on C2 and kicks the phase twenty times harder than the
       integral step.
     - medium
     - The tracking pump drives vc1, below R, for a fixed 250 ps gate.
     - Now: the pump tracking deck at every corner and crossing, and row lock at tt, ss and ff.
   * - R11
     - The injection-mode ring share of the jitter did not follow from the PLL-mode share.
     - medium
     - One Leeson fit serves both modes, with beta at least 0.5 and a flicker corner under 2 MHz.
     - Later: make budget and rows rj_ilcm and rj_pll.
   * - S1
     - LOCKED at 800 MHz, a 10 mV supply step moves the ring by 0.28%. Tracking needs about 510
       cycles to recentre, but a one-sided sign for 64 cycles dropped lock.
     - high
     - A one-sided sign ends lock only after 4096 cycles. The count check stays.
     - Now: the Icarus test (4000 one-sided cycles tolerated, 4097 not), and the logic bench's
       0.3% ring step while locked.
   * - S2
     - With tracking reversed at the pump, a 50-cycle injection run still shows a correction of
       the right sign, because injection alone removes the starting error.
     - high
     - The injection run starts 0.1% in frequency from the balance, and correction_sign is 1 only
       if vc1 also moves towards the balance.
     - Now: the loop bench's injection run at tt, ss and ff.
   * - S3
     - With p equal to n on every node the four inversions agree round the common-mode loop, and
       only the latches oppose it, so the ring can hold a static state.
     - high
     - A kick input forces stage 0 differential while the bias settles (BIAS_WAIT), and is
       released by the sequencer.
     - Now: ring_starts in the blocks bench at tt, ss and ff, and the start deck at the crossings.
   * - S4
     - A band chosen at -40 C leaves 6.5% of tuning for the drift to 125 C, about 390 ppm/C,
       less than the bias current's drift.
     - high
     - The band is selected at each temperature extreme and the target must lie inside the vctrl
       window at the other (see U3 for the per-side rule).
     - Now: the blocks bench's band held from one temperature extreme to the other, and the logic
       bench's temperature ramps while locked.
   * - S5
     - With the mode forced to PLL, lock rises only in LOCKED, which is reached only through
       INJ_ON. Repeated injection failure cycles for ever between PLL_ACQ and INJ_ON.
     - medium
     - A PLL_LOCKED state with lock high and a PLL-mode status bit, entered by the override or
       after three failed injection attempts, and left on a wrong count.
     - Now: the Icarus test of the forced-PLL entry, and the logic bench's injection that never
       holds.
   * - T1
     - With a shorting switch the injection sets stage 0's phase almost alone (beta 0.9 to 0.99 at
       every pulse width tried), so on the loaded ring the stage-0 crossing moves only 0.24 ps per
       100 ppm of free-running offset. With samp on the pulse centre both samplers gave the same
       decision at -1000, 0 and +1000 ppm, and tracking had no sign.
     - high
     - The samplers read stage 3 (bb) and stage 1 (bbpol) just before the pulse acts, where the
       error of the whole reference period is still there, and the logic calibrates samp_trim at
       each hand-over (SAMP_CAL).
     - Now: the ring tracking deck at tt, and the loop bench's injection run (correction_sign with
       vc1 moving towards the balance). Now also: the ring tracking deck at tt, ss, ff and ss_cold at N = 6, 7 and 8 and both lock
       points, and the loop bench at tt, ss and ff.
   * - T2
     - The ring's gain at the 800 MHz balance spread from 120 to 713 MHz/V over the corners, so no
       single pump current gave 1 to 4 MHz of bandwidth everywhere.
     - high
     - vtoi makes the ring current nearly proportional to vctrl (vctrl over 17.6 kOhm), and the
       pump current follows vctrl, so Icp R KVCO/N varies little with band, N and corner.
     - Now: KVCO, Icp and their product for each N in the blocks bench at tt, ss and ff, and rows
       pll_bandwidth and pll_phase_margin. The crossings were run once outside CI: the product
       stays within 0.73 to 1.32 of the budget, a spread of 1.81 (Ring, vtoi, pump and bias at the
       crossings).
   * - T3
     - The PLL-mode transistor run took 31 to 34 CPU minutes a corner, which would take CI past
       120 minutes on two cores once the other benches run.
     - high
     - PLL mode runs in two parts: a settling run with a behavioural phase accumulator in place of
       ring, divider and buffers, and ten reference cycles of the whole deck started in lock.
     - Now: the loop bench's settle and ten-cycle runs, each printing its CPU time, and the CPU
       time of every bench in CI.
   * - U1
     - The sampled crossing leads stage 0's lock point by T_out/8, which moves 52 ps between N = 8
       and N = 6, and a 4-bit samp trim could not cover that and the corner spread.
     - high
     - samp_trim of 5 bits with steps of 1.8 to 3.8 ps, and a coarse step chosen by N. A search
       that ends on an end code is a failed attempt with its own status bit (see C1).
     - Now: the pulse generator deck and the sampler offset deck at every corner and crossing
       (Tracking detector over corners and crossings), the blocks bench's offset for each N, and
       the logic bench's cases at and beyond both ends of the range. Unmet: the range does not
       reach the balance at ss on the falling lock point with N = 8 (loop bench look-up) or at
       ss_rc with N = 8 (offset deck), where SAMP_CAL fails and the part falls back to PLL mode
       (failure notes on the samp spread and on the samp range at ss).
   * - U2
     - A ring started fast and late reads late first, so a correct design failed "vc1 moves towards
       the balance from the first cycle", and the old agreement figure passed a wrong model.
     - high
     - The injection run starts with the phase error on the side to which the frequency offset
       drives it. correction_sign and step_agreement_pct follow the plan's new definitions.
     - Now: the loop bench's injection run at tt, ss and ff, and the logic bench's injection run
       from presets.
   * - U3
     - A band that met the total tuning rule fell 2.2% short above vmid with 6.5% drift, so
       tracking pinned vc1 in ordinary temperature drift.
     - high
     - The rule holds per side, from f(vmid) with vmid as built, at both supply extremes.
     - Now: the blocks bench's per-side margins at 1.71 and 1.89 V and its band held from one
       temperature extreme to the other, and the logic bench's two temperature ramps at targets
       half a band step from f(vmid).
   * - U4
     - The PLL passes both count windows 1.28 us after release with vc1 still 210 to 460 ppm from
       its final value, and SAMP_CAL would calibrate that error in.
     - medium
     - PLL_ACQ holds 3 us after its two good windows.
     - Now: the logic bench's earliest exit from a 1.4% start, and lock_time for each N in the
       blocks bench.
   * - U5
     - A settling run that keeps the output buffers is still timed by 800 MHz edges and would
       cost 20 to 24 CPU minutes a corner.
     - medium
     - The settling run replaces ring, divider and buffers by one phase accumulator fitted to the
       look-ups.
     - Now: cpu_settle_s of the loop bench at each corner.
   * - U6
     - A write to the mode override while locked did nothing, so a part put into PLL mode stayed
       there after the override was cleared.
     - medium
     - A write to the mode override restarts at PLL_ACQ.
     - Now: the Icarus test and the logic bench's case that forces PLL mode and releases it.

Changes read before design
--------------------------

Three changes of the plan were read against the specification and the plan before design work on
them began.

- C1. A samp_trim search fails only when it ends on an end code. A one-sided last count no longer
  fails it, because the last trial code lies within one code of the balance and its count is
  one-sided in most correct searches (failure note on the last count).
- C2. A coarse samp step chosen by N ahead of the 5-bit trim, so that the trim only has to span the
  corner spread.
- C3. vtoi makes the ring current nearly proportional to vctrl, and the pump current drops in
  proportion, so that Icp KVCO/N keeps the budgeted value.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - V1
     - With Icp from the beta multiplier, the pump current falls with temperature while KVCO rises
       with it, so the loop gain would spread with temperature again.
     - high
     - The pump current follows vctrl through the same conversion as the ring current.
     - Now: Icp and the gain product for each N in the blocks bench and at the crossings.
   * - V2
     - With the smaller pump current, the tracking step is about 1 uA for 250 ps, and leakage into
       vc1 at 125 C could outrun it.
     - medium
     - None needed: the leakage deck measured at most 0.056 nA into vc1 at 125 C, far below what
       tracking cancels.
     - Now: the leakage deck at ss, and the logic bench's leakage cases and sweeps, which print
       the leakage that lock still holds.
   * - V3
     - The coarse step must move samp the way the lock point moves with N. With the sign reversed
       the N step doubles the spread instead of removing it.
     - high
     - The N step moves samp later for smaller N, with the lock point.
     - Now: the pulse generator deck's N steps against the sampler offset deck's balance for each
       N at every corner.
   * - V4
     - A range judged by its end codes leaves half a step at each end, and a residual of one step
       with 1 ps of drift takes the offset to about +-12 ps, a spur of about -34 dBc.
     - medium
     - The range is judged inside codes 1 to 30, and the spur is measured with the calibrated
       code.
     - Now: the blocks bench's samp range and the ring tracking deck's spur against offset.
   * - V5
     - A vtoi whose current is vctrl over a resistor needs its amplifier to work with an input
       down to 0.45 V, below an nfet pair's range at ss and -40 C.
     - medium
     - A native-device input pair (failure note on the vtoi input range).
     - Now: the ring's tuning deck from 0.45 V at every corner and crossing.

Found on the drawn ring core
----------------------------

Putting the extracted ring core into every bench gave five more cases. W1 is a fault of the plan
and is not fixed. Its candidate fix moves the output buffers, which changes the plan and must be
read against the specification and the plan before design work on it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - W1
     - The quadrature budget held only β·δ for the injected cycle. With no frequency error the
       injection switch still holds p0 and n0 together at mid-supply for the whole pulse, and the
       ph0 and ph180 buffers on stage 0 resolve that plateau by their trip-point mismatch. The
       worst of the 32 spacings reached 20.7 to 23.7 degrees (mean + 3 sigma) against 4.
     - high
     - None yet. Outputs taken from stages that the pulse does not hold, or a narrower pulse, are
       the candidates; their first trials stand in the failure note on the injected cycle.
     - Now: the ring bench's quad_error_deg with 20 mismatch samples at tt, ss and ff, and its
       figure without the injected cycle.
   * - W2
     - About 11 fF of extracted wiring on every ring node moved the bands and narrowed their span.
       At ss the fastest band sat 17% below 800 MHz at vmid, more than half a band step, and the
       cold start at N = 8 ended in cal_fail.
     - high
     - vtoi's conversion resistor from 17.6 to 13.1 kOhm and band capacitors a fifth larger
       (failure note on the bands off centre).
     - Now: the blocks bench's tuning rows, per-side margins and cold starts at every corner on
       the drawn core.
   * - W3
     - The drawn core at ss needs about 2 ns of kick to leave the equal-node state, and the loop
       bench's look-up kicked it for 1 ns.
     - medium
     - The look-up holds the kick for 4 ns. The logic holds it through BIAS_WAIT (1 us).
     - Now: the loop bench's ring look-up at ss, and the blocks bench's start from the
       equal-node state at every corner.
   * - W4
     - At the supply and temperature ends the end bands lie 5 to 10% from N·100 MHz at vmid, and
       the half-step rule ended the search in CAL_FAIL.
     - high
     - A second window; kept within 13 of 128 counts.
     - Now: band_search_ends.
   * - W5
     - The offset deck counted a ring 2000 ppm fast after its DC start; the settled balance lay
       below code 0 at ff.
     - high
     - Settled counts; samp's fixed ramp load halved.
     - Now: samp_balance_margin.

Change proposed for W1, read before design
------------------------------------------

- C4. The four output buffers move from stages 0 and 2 to stages 1 and 3 (ph0 from p1, ph90 from
  p3, ph180 from n1, ph270 from n3). The samplers stay on stages 3 and 1 and the divider on p1,
  every node gets dummy copies of all three loads, the quadrature budget gains an item for the
  pulse's effect on stages 1 and 3, and the buffer first stage (4/8 um) and the delay inverters
  (1.5 times) are widened against mismatch.

The change was read against the specification and the plan alone, and the reading found that the
samplers' timing (the sampled crossing still leads the pulse by T_out/8) and the phase order
survive it. It found four faults, so the change is not designed yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - X1
     - The widening is sized from the figure away from the pulse (5.1 degrees). With the buffers
       on stages 1 and 3 the trial gave up to 5.9 degrees, and widening the first stage twice and
       the inverters 1.5 times scales that by about 0.8, to 4.7. Three to five samples also leave
       sigma loose by a factor of 2.4 to 4.4.
     - high
     - Size from the worst trial figure, after finding the dominant device group with mismatch on
       one group at a time (starving devices, delay inverters, latches, buffer first stage).
       Judge only on 20 samples a corner.
     - Now: the ring bench with the kit's mismatch on one device group at a time, 20 samples at
       tt on the schematic core (analysis/ring_groups.py; failure note on the mismatch groups),
       which named the buffer first stage, then the delay inverters and the latch; the ring
       bench with 20 samples at tt, ss and ff in CI.
   * - X2
     - The spur budget lets delta reach 10 ps, so beta times delta is 9 to 9.9 ps (2.6 to 2.85
       degrees) in one spacing, against the 1 degree of the quadrature budget.
     - high
     - Keep beta times delta as its own line, sized from the delta that the spur budget allows,
       and balance the spur and quadrature budgets together. The new pulse item gets a measured
       number.
     - Now: the ring bench judges quad_error_deg with the error before the pulse at +5 ps and
       -5 ps (measured quadrature budget below).
   * - X3
     - With the divider kept on p1, every node carries a widened buffer first stage and a divider
       copy, three to four times the plan's first-stage gate, which costs the fastest band at ss
       (core_f_high) and ring power.
     - high
     - Take the divider's clock from p2, which carries no buffer after the change, so each node
       carries one first-stage copy, scale the latch with the inverters, and keep the injection
       switch's junction copies on every node.
     - Now: the divider reads p2. core_f_high in the ring core's sign-off and the blocks bench's
       tuning rows (range, overlap, per-side margins, loop-gain spread) on the redrawn core in CI.
   * - X4
     - samp lands on stage 3's crossing, which would now drive ph90 and ph270. The sampler's
       kickback moves that output edge once every reference period (3.5 ps for 14 mV at the
       ring's slew), and the pulse no longer removes it.
     - medium
     - Measure the ph90 edge with bb forced each way and budget the difference. If it is large,
       the samplers read stages 1 and 3 through small first-stage copies mirrored on every node.
     - Now: the ring bench's budget runs with bb forced each way (measured quadrature budget
       below).

Ring core revision 2
--------------------

The plan's third revision took C4 with X1 to X4 fixed and added the held band plates (Y5), after a
review of the drawn core (Y) and a reading of the revision itself (Z). The rows that the ring core's
second revision answers:

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - Y5
     - The switched-off band plates float, the ring speeds up by up to 2400 ppm after a band
       change, and the benches preset the plates, which hid it.
     - high
     - One nfet holder per plate, on while its bit is off, ties the plate to vhold, a diode
       divider inside the core at about 0.35 of the supply; the holder's conduction below vhold
       puts the plates near mid-supply. Every bench starts the plates from the circuit's own
       level (failure note on the plate creep).
     - Now: band_drift_ppm of the loop bench's ring look-up (band 7 to band 0, 20 to 150 ns) at
       tt, ss and ff.
   * - Y6
     - The outputs were read from stage 0, whose nodes the pulse holds together.
     - high
     - ph0 from p1, ph90 from p3, ph180 from n1, ph270 from n3, the divider on p2, a buffer
       first-stage copy on p0, n0 and n2; the delay inverters and latches 1.3 times wider and the
       buffer first stage larger from the group runs (X1).
     - Now: the ring bench, 20 samples at tt, ss and ff, and its group runs at tt.
   * - Z1
     - At the balance the ring bench passes a part whose calibration has drifted.
     - high
     - The ring bench judges quad_error_deg with the error before the pulse at +5 and -5 ps and
       keeps the worse; the figure at the balance is printed beside it.
     - Now: quad_error_deg, quad_balance_deg and delta_ps_pos/neg of the ring bench in CI.
   * - Z4
     - The new runs push CI past its CPU budget.
     - medium
     - Each new run is measured: the drift run of the ring look-up and the two error periods of
       the ring bench.
     - Now: the CI time table of the README, and ci-cpu-time in the pending list.

Measured quadrature budget
--------------------------

The plan budgets quadrature as the sum of the random 3 sigma, the load imbalance, the injection
step beta times delta at delta = 5 ps, the pulse's own effect on stages 1 and 3 at zero error and
the samplers' kickback on ph90 and ph270. The ring bench now judges quad_error_deg as the worse of
two reference periods in which the sampled crossing of stage 3 comes 5 ps later and 5 ps earlier
after its reference edge than at the balance (failure note on the error before the pulse). It
prints the error reached (delta_ps_pos, delta_ps_neg) and fails a run that lands more than
0.75 ps from 5 ps. The balance period gives quad_balance_deg and quiet_quad_error_deg.

Schematic core, no mismatch (seed 0), `python3 -m analysis.ring --corner C --seed 0`, in degrees:

======  ================  ============  ============  ==============  ===============
Corner  quad_balance_deg  quad_pos_deg  quad_neg_deg  quad_error_deg  Error (ps)
======  ================  ============  ============  ==============  ===============
tt      1.21              2.32          1.06          2.32            +4.85, -4.99
ss      1.73              2.55          1.00          2.55            +4.79, -4.88
ff      1.17              1.55          1.23          1.55            +5.07, -4.74
======  ================  ============  ============  ==============  ===============

The lines below were measured at tt on the schematic core without mismatch by::

    python3 -m analysis.ring --corner tt --seed 0 --budget --param samp_shift=-18

which runs the bench, the same run with injection off from reference edge 10 on at the same
vctrl, and three runs with bench-only sources in series with bb's inputs (differential offsets of
+60, -60 and +120 mV, half on each input). The bench puts samp on the sampled crossing, and bb then decides
the same way at 0 and +-5 ps. samp_shift -18 moves samp 18 codes earlier, to where bb balances as
SAMP_CAL would leave it, so that the forced decisions differ by a small offset and the kick lands
when it does in a part. The bench figures at samp_shift -18 differ from those with samp on the
crossing by 0.08 deg in quad_error_deg (2.24 against 2.32) and by 0.19 deg in quad_neg_deg (1.25
against 1.06).

In the injected cycle the kickback lands on the spacing from ph0 to ph90, because the ph90 edge
follows the sampled crossing of stage 3. The pulse and the step land on the spacing from ph90 to
ph180, because the ph180 edge (stage 1) is the first after the pulse.

Injection step
~~~~~~~~~~~~~~

Stage 0 is the shift of its crossings after the pulse against the balance period, and the step is
that shift less the error, the share that the pulse took out (beta about 0.75).

=========  ==========  =============  =========  =======================  ==================
Period     Error (ps)  Stage 0 (ps)   Step (ps)  ph90 to ph180 (deg)      Worst spacing (deg)
=========  ==========  =============  =========  =======================  ==================
Balance    0           0              0          -1.18                    1.21
+5 ps      +4.84       +1.22          -3.62      -2.24                    2.24
-5 ps      -4.91       -1.26          +3.66      -0.11                    1.25
=========  ==========  =============  =========  =======================  ==================

beta times delta is 1.06 deg at +5 ps and 1.07 deg at -5 ps. The worse sign is +5 ps, a ring that
comes late, because the step then adds to the pulse's own pull on ph180.

Pulse at zero error
~~~~~~~~~~~~~~~~~~~

The spacings of the injected cycle at the balance against the same spacings with injection off at
the same vctrl, in degrees. The spacings away from the pulse lie between -0.10 and +0.29
(quiet_quad_error_deg 0.29).

==============  =======  =========  ======
Spacing         Pulse    Pulse off  Change
==============  =======  =========  ======
ph0 to ph90     +1.20    +0.97      +0.23
ph90 to ph180   -1.18    +0.20      -1.39
ph180 to ph270  +0.14    +0.34      -0.20
ph270 to ph0    -0.25    -0.28      +0.03
==============  =======  =========  ======

The pulse pulls the ph180 edge about 4.8 ps early (1.39 deg, pulse_effect_deg).

Kickback
~~~~~~~~

With injection off the spacing from ph0 to ph90 still stands at +0.97 deg, against -0.09 to +0.11
deg (mean -0.01) for the same spacing in the other cycles. The supplies are ideal and the pulse is
off, so only the samplers act on the ring at samp, and we take the difference, 0.98 deg (3.4 ps),
as their kickback with bb deciding 0. Forced each way, in ps from the reference edge:

=================================  =======  =======  ==========
Figure                             bb 1     bb 0     Difference
=================================  =======  =======  ==========
First ph90 edge after samp         1157.36  1157.00  +0.34
First ph270 edge after samp        1778.53  1778.65  +0.12
Largest change of a spacing (deg)                    0.07
=================================  =======  =======  ==========

The difference column takes out the offset's own shift, read from the run at twice the offset on
the assumption that it is linear (0.01 ps on ph90 and -0.11 ps on ph270). The decision adds at most
0.07 deg to the 0.98 deg.

Sum
~~~

====================  ==========  ==============  ===================
Line                  Plan (deg)  Measured (deg)  Spacing
====================  ==========  ==============  ===================
Random 3 sigma        2.5                         any
Load imbalance        0.5         0.29            away from the pulse
beta times delta      1.4         1.07            ph90 to ph180
Pulse at zero error   measured    1.39            ph90 to ph180
Kickback              measured    1.05            ph0 to ph90
====================  ==========  ==============  ===================

The random 3 sigma line comes from the ring bench with mismatch, 20 samples at each corner, in the
CI run of the drawn core's second revision: mean + 3 sigma of quad_error_deg 4.92, 4.82 and 3.46
deg at tt, ss and ff (3.54, 3.79 and 3.40 at the balance), so the random part adds about 2 deg at
tt and ss on top of the injected cycle's own figure. In the plan's form the measured lines sum to 3.80 deg and leave
0.20 deg of the 4 deg for the random 3 sigma, against the plan's 2.5 deg, so the row cannot be met
as budgeted. Taken spacing by spacing, ph90 to ph180 carries the pulse and the step at +5 ps and
stands at -2.24 deg without mismatch, which leaves 1.76 deg for the random 3 sigma on that
spacing.
