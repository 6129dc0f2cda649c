Design review
=============

The plan was reviewed by reading before any circuit existed, and fixed. A second reading of the plan
and the specification added five cases (S1 to S5), and the first closed-loop simulations added one
more (T1). Every case below held for the plan as it then stood. The last column says which run
covers it today and which run is still to come.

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
     - Now: the loop bench's injection run on transistors at tt (correction_sign). Later: model
       cold starts with the hand-over swept over one period, and the injection run at the falling
       crossing at ss.
   * - R2
     - Bands covering 430 to 1100 MHz at tt reach only 770 MHz at ss after a 30% shift.
     - high
     - Bands from 430 to 1200 MHz at tt, centres about 12% apart, 25% tuning each.
     - Now: the ring's tuning deck at tt (477 to 1210 MHz). Later: rows range_high at ss and
       range_low at ff in the blocks bench.
   * - R3
     - A three-step binary search returns the bracketing band, not the nearest, and PLL_ACQ had
       no exit, so the loop can wait for ever. A reference beyond the extreme band raises no
       cal_fail.
     - high
     - One more count on the neighbouring band, 64-cycle counts, exits from PLL_ACQ and INJ_ON
       after 8 windows, restart on a write of N or band, cal_fail after two failed searches.
     - Now: the logic's Icarus test (band search, cal_fail beyond the fastest band). Later: the
       model bench's targets between every band pair and its writes of N while locked.
   * - R4
     - About 450 to 600 transistors at 3 to 5 ps steps put the loop bench past its run limit.
     - high
     - The PLL run starts in lock and lasts 1.5 us, the injection run lasts 0.5 us, both run side
       by side, and each prints its CPU time.
     - Now: cpu_ilcm_s and cpu_pll_s of the loop bench.
   * - R5
     - The crossover frequency was budgeted as the bandwidth, but the closed-loop -3 dB frequency
       is 1.47 times higher and leaves 4 MHz at the gain spread.
     - medium
     - pll_bw_mhz is the closed-loop -3 dB bandwidth, with Icp 28 uA, C1 51 pF, C2 2.55 pF and
       R 10 kOhm.
     - Later: row pll_bandwidth in the blocks bench.
   * - R6
     - In lock the divided edge sits on the rising edge of refclk, so a rising-edge snapshot of the
       Gray count reads 63, 64 or 65 at random.
     - high
     - The snapshot is taken on the falling edge of refclk.
     - Now: the Icarus test, 2000 cycles with div edges jittered by 0.1 ns about refclk and no loss
       of lock. Later: the logic bench over 1 ns and 10^4 cycles.
   * - R7
     - A delay-and-AND pulse moves only its trailing edge with the trim, so the injection instant
       moves while samp stays fixed.
     - high
     - Both pulse edges move symmetrically about a fixed centre tap, and samp comes from that tap.
     - Now: the pulse generator deck at tt. Later: samp_offset_ps for every code in the blocks
       bench, and row spur at every corner.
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
     - Now: the pump deck (charge per tracking step). Later: a pump, filter and vtoi bench at
       every corner, and row lock at ss.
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
     - Now: the Icarus test (4000 one-sided cycles tolerated, 4097 not). Later: a 0.3% ring step
       while locked in the model bench.
   * - S2
     - With tracking reversed at the pump, a 50-cycle injection run still shows a correction of
       the right sign, because injection alone removes the starting error.
     - high
     - The injection run starts 0.1% in frequency from the balance, and correction_sign is 1 only
       if vc1 also moves towards the balance.
     - Now: the loop bench's injection run at tt.
   * - S3
     - With p equal to n on every node the four inversions agree round the common-mode loop, and
       only the latches oppose it, so the ring can hold a static state.
     - high
     - A kick input forces stage 0 differential while the bias settles (BIAS_WAIT), and is
       released by the sequencer.
     - Now: the ring deck showed the equal-node state holding at tt and ss without the kick, and
       oscillation after it. Later: a start from the equal-node state at every corner in the
       blocks bench.
   * - S4
     - A band chosen at -40 C leaves 6.5% of tuning for the drift to 125 C, about 390 ppm/C,
       less than the bias current's drift.
     - high
     - To be sized: select the band at each temperature extreme and require the target within the
       vctrl window at the other.
     - Later: the blocks bench. Not built yet.
   * - S5
     - With the mode forced to PLL, lock rises only in LOCKED, which is reached only through
       INJ_ON. Repeated injection failure cycles for ever between PLL_ACQ and INJ_ON.
     - medium
     - A PLL_LOCKED state with lock high and a PLL-mode status bit, entered by the override or
       after three failed injection attempts, and left on a wrong count.
     - Now: the Icarus test of the forced-PLL entry. Later: the model bench's repeated-failure
       case.
   * - T1
     - With a shorting switch the injection sets stage 0's phase almost alone (beta 0.9 to 0.99 at
       every pulse width tried), so on the loaded ring the stage-0 crossing moves only 0.24 ps per
       100 ppm of free-running offset. With samp on the pulse centre both samplers gave the same
       decision at -1000, 0 and +1000 ppm, and tracking had no sign.
     - high
     - At tt the N = 8 code is 2 (247 ps) and samp leads the pulse centre by 72 ps, where a
       replay of the closed loop's own stage-0 waveform puts the samplers' balance near the
       free-running 800 MHz point. The window in which the decision still flips between 0 and
       +1000 ppm is about 2.4 ps wide, and it will not hold over corners. Stage 2's falling crossing before the
       pulse carries the whole error, about 10 ps per 1000 ppm whatever beta is, and is the
       candidate for a reviewed change of the plan.
     - Now: the ring tracking deck at tt, and the loop bench's injection run (correction_sign with
       vc1 moving towards the balance). Later: the same at ss and ff.
