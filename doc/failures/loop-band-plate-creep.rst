Ring speeds up while the off band capacitors charge
===================================================

The bottom plate of each switched-off band capacitor floats on its switch's drain. It follows the
ring node through the capacitor, dips below ground on every cycle and is pumped up by the switch,
so its load on the ring falls slowly and the ring speeds up for hundreds of nanoseconds.

On the reworked ring core at ss in band 0, where all three plates on every node float, the ring
look-up deck of the loop bench (ring, vtoi, bias, divider, samplers, buffers and spine, vctrl at
vmid, 150 ns from the kick) gave a period of 1222.5 ps over 20 to 30 ns and 1219.6 ps over 140 to
150 ns, 2400 ppm faster, while vtoi's sense node held within 0.01 mV. The mean of band 0's plate on
p0 rose from 0.39 to 0.48 V over the same time. On the first-cut ring at tt in band 3 the period
fell by 800 ppm in 175 ns. The same drift shows in the whole deck: in the PLL look-up at ss the
period away from samp fell by 1.4 ps in 15 ns.

The creep starts from the operating point. There a floating plate sits at ground while its node
sits at 0.3 to 0.7 of the supply, so its first dips reach 0.6 to 1.1 V below ground. A plate
deck (one band bank node driven at 800 MHz through 500 Ohm, plates started at ground under a node
at ground) shows that a plate follows its node by 0.91 to 0.92 at every corner and then holds its
level, falling by about 3 mV per us on its switch's leakage.

Until the fix below, the loop bench ran that plate deck at the corner and started every plate of
the whole deck, and of the sampler offset deck, at that share of its node's starting voltage. In
the PLL look-up at tt the period away from samp then held at 1227.9 ps from 23 to 40 ns, against a
fall from 1237.8 to 1237.3 ps before. This moved the figures as follows (schematic, loop bench,
N = 8, before the samp window):

- At tt the errors of the injection run settled at -13 ps, where they had drifted from -8 to
  -27 ps over the run, and spur_dbc went from -26.8 to -29.2 dBc.
- The ten-cycle PLL runs at tt and ss had grown their errors in the first cycle, because the ring
  sped up by about 90 ppm (tt) and 500 ppm (ss) a reference cycle, as fast as the PLL pulled it
  back. At tt the run now corrects from the first cycle.
- At ss the injection run's errors had fallen by 5 ps a cycle after capture, which the bench had
  read as a small-signal beta of 0.15 to 0.18.

The preset hid the defect of the part, where the creep follows every band change, so the band
search's counts right after a change read a ring that is still speeding up. In the ten-cycle PLL
run at ss, before the preset, the ring ran 3600 ppm faster than its vctrl gave at 110 ns than at
20 ns. The floating plates also made the ring look-up deck slow (about 97 Newton iterations a
time point when started in band 1).

Fix: plates held by the ring core
---------------------------------

Each bottom plate now has a holder nfet (0.42/1 um, later 0.42/0.5 um, below) to a node vhold, gated by the inverse of its
band bit, so it conducts only while the bit is off. vhold comes from a diode-connected pfet
(12.6/0.5 um) and nfet (60/0.5 um) in series at 0.35 of the supply: 0.63 V and 43 uA at tt,
0.61 V and 61 uA at ss, 0.66 V and 38 uA at ff, 85 uA at ff_hot and 3.7 uA at ss_cold. A holder
conducts more while its plate is below vhold than above it, so the plates ride about 0.45 V above
vhold, near mid-supply. Running at 800 MHz in the band that the search keeps, the off plates swing
between 0.28 and 1.92 V at tt (band 3), 0.27 and 1.82 V at ss (band 1) and 0.21 and 1.86 V at ff
(band 5), inside the limits of -0.2 V and the supply plus 0.3 V.

The release of the plates at a band change forced two choices. We stepped the ring look-up deck
from band 7 to band 0, which releases all 24 plates in the band where they count most, and timed
stage 1 up to 150 ns after the change (schematic, outside the bench):

- The holders are short. At l = 4 um (about 100 kOhm) each holder added about 14 fF of channel to
  its plate, which slowed band 0 by 5 % at tt and moved the ring's period by 2 % per 100 mV of
  vhold. At l = 1 um (about 25 kOhm at tt, 43 kOhm at ss) band 0 loses 2 % and the period moves
  by 0.6 to 1.6 % per 100 mV. At l = 1.5 um the ring drifted 296 ppm at ss.
- vhold is stiff. The released plates draw about 0.6 pC from vhold within a few ns, and vhold dips
  by 130 to 210 mV. With a generator of 2, 14, 20 and 27 uA at tt the period moved by 41000, 310,
  80 and 30 ppm from 20 to 150 ns after the change. 27 uA left 119 ppm at ss, where vhold
  recovers more slowly, so the generator is 1.5 times that.

The loop bench's ring look-up now runs this band change beside its band points and prints
band_drift_ppm, the largest change of stage 1's period between the 10 ns window that starts
20 ns after the change and each later window up to 150 ns, negative when the ring speeds up. The
drift run uses a 20 ps step, because at ff band 0 runs at 1.6 GHz, where the truncation error cut
a 25 ps step unevenly and moved the period of a window by up to 90 ppm. At 20 ps the windows
scatter by about 10 ppm. Runs of ``python3 -m analysis.loop --corner C --lookups-only`` on the
schematic:

======  ==============  ===================  ==============================  ===================
Corner  band_drift_ppm  Band 0 after change  Drift run, CPU s (time points)  Band points, CPU s
======  ==============  ===================  ==============================  ===================
tt      -32.7           1286.9 MHz           107.7 (9617)                    74.3 (5585)
ss      -90.8           1014.1 MHz           110.0 (8282)                    38.6 (4849)
ff      -9.1            1615.9 MHz           173.4 (11059)                   93.6 (7046)
======  ==============  ===================  ==============================  ===================

At ss the period keeps falling by about 0.3 ppm per ns after 40 ns, also with vhold held by an
ideal source, so the figure there grows with the window. Before the fix the band points alone
took 39.7, 44.1 and 169.7 CPU s (5564, 4858 and 7148 time points); at ff the floating plates
needed 61779 Newton iterations against 32522 now. The same deck's CPU seconds varied by up to
1.9 times between runs on this shared machine.

The holders slow the ring in the selected band. Against the same look-ups before the fix, with
the plates preset, the whole-deck balance moved by 6.1 mV at tt (band 3, one plate off on each
node, about 0.4 % of frequency), 22.6 mV at ss (band 1, two plates off) and 17.0 mV at ff (band 5,
one plate off). The ring tuning deck of the blocks bench at tt puts the ring's power at the
balance for N = 8 at 1801 uW against 1678 uW with floating plates, of which the generator takes
77 uW and the holders' share of the plates' swing the rest. At tt the ring look-up's band
frequencies moved by -2.2 to +0.04 %. Bands 2, 4 and 6 release plates at their switch and are
timed 3 to 10 ns after it, while the plates still settle.

The ring bench at tt without mismatch (``python3 -m analysis.ring --corner tt --seed 0``,
schematic) kept band 3 and samp_trim 26 and gave quad_error_deg 1.65 against 1.17 before, quiet
0.34 against 0.35. Its balance moved by 5.7 mV, and in the final period stage 3 now crosses
1.88 ps after samp, against 0.78 ps before it (samp_lead_ps).

The benches no longer preset any plate, and the plate deck is gone. The drift was not run at
ss_cold, where the generator gives only 3.7 uA.

On the drawn core the 1 um holders held the ring still in band 0 at 1.25 V at ss after the kick,
and the holders are now 0.42/0.5 um, about 12 kOhm (failure note on the holders). The figures
above are those of the 1 um holders on the schematic. On the drawn core with the 0.5 um holders,
the loop bench's band_drift_ppm in the CI run of the ring core's second revision was 19.5 at tt,
61.0 at ss and 46.3 at ff, inside 100 ppm at every corner.
