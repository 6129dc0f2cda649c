Injected cycle moves ph0 or ph180 at the spine
==============================================

The ring bench (ring core, pulse generator, both samplers, the four buffers on 100 fF of spine,
bias and vtoi) runs injection at 800 MHz with vctrl at the balance and samp_trim on the sampled
crossing, and takes the worst of the 32 spacings in one reference period. quad_error_deg over 20
mismatch samples a corner (`signoff sim signoff/realock.toml ring --samples 20`), in degrees:

=========================  ======  ====  =====  ================  ==========  =========
Ring core                  Corner  Mean  Sigma  Mean + 3 sigma    Quiet mean  Quiet max
=========================  ======  ====  =====  ================  ==========  =========
Extracted                  tt      8.4   4.6    22.3              2.0         3.1
Extracted                  ss      9.0   3.9    20.7              2.3         3.7
Extracted                  ff      9.7   4.7    23.7              1.7         2.6
Schematic, earlier bank    tt      5.7   4.6    19.4              1.4         2.5
Schematic, earlier bank    ss      5.8   4.1    18.0              1.7         3.5
Schematic, earlier bank    ff      8.4   5.2    23.9              1.3         2.0
=========================  ======  ====  =====  ================  ==========  =========

The extracted rows come from the drawn core with the band capacitors a fifth larger, the schematic
rows from the core before that change. The specification allows 4 deg. The quiet columns give the
same figure over the spacings more than one output period from the pulse (quiet_quad_error_deg).
The worst spacing lies in the injected cycle in 59 of the 60 extracted samples, on the ph0 edge
when injection holds the rising crossing of stage 0 (tt, ff) and on the ph180 edge when it holds
the falling one (ss). Without mismatch the schematic core gave 5.5, 4.9 and 9.4 deg at tt, ss and
ff with every other spacing within 0.25 deg.

During the pulse the injection switch shorts p0 to n0, so both nodes sit near mid-supply for most
of the 325 ps pulse (width code 4), around the crossing that injection holds. The buffer reads one
of them single-ended, and its trip point lies on that plateau. In the injected cycle the
differential crossing of stage 0 comes 25 to 38 deg early, the buffer on the held node takes 20 to
90 ps longer than in the other cycles, and what is left at the spine depends on where the buffer's
trip point sits on the plateau. The plan's budget for the injected cycle holds only the correction
of the error that the ring builds up between pulses (1 deg for beta times delta), and the pulse's
own effect at zero error was not in it.

Not fixed, since it lies in the ring core, the pulse generator, the buffers and the layout. A
narrower pulse at N = 8 shortens the plateau at the cost of beta. Taking ph0 and ph180 from nodes
that the pulse does not hold, or injecting on a stage that drives no buffer, changes the
architecture and needs the review of the plan.

Two attempts on the injected cycle
----------------------------------

Both attempts ran as analysis experiments on throw-away copies of the ring bench, on the extracted
ring core and the sign-off corner headers and cells, with the same mismatch seeds as `signoff sim`
(samples 1 to 5 at tt, 1 to 3 at ss and ff). Nothing in the product was changed. The bench as it is
gave on the same samples:

======  =======  ====  =====  ===============
Corner  Samples  Mean  Sigma  Mean + 3 sigma
======  =======  ====  =====  ===============
tt      5        6.4   4.0    18.3
ss      3        9.6   4.7    23.8
ff      3        9.1   2.9    17.7
======  =======  ====  =====  ===============

Attempt A sets the pulse width code to 0, the narrowest code, with everything else as the bench has
it. The pulse at the switch was 143 to 168 ps wide at tt, 172 to 199 ps at ss and 125 to 142 ps at
ff, against 268 to 418 ps at code 4. The beta of 0.83 to 0.95 at codes 0 and 1 comes from the blocks
bench and was not measured here.

Attempt B moves the four output buffers to stages 1 and 3 (ph0 from p1, ph90 from p3, ph180 from n1,
ph270 from n3), so that no buffer reads a node that the pulse holds. The samplers stay on stages 3
and 1 and the divider's buffer copy and the dummies stay where they are. The buffer delay spread and
the ring figure were taken on stages 1 and 3 for this attempt.

quad_error_deg, in degrees:

=======  ======  ====  =====  ===============  =========  ====================  ===========
Attempt  Corner  Mean  Sigma  Mean + 3 sigma   Quiet max  Injected cycle worst  Ring figure
=======  ======  ====  =====  ===============  =========  ====================  ===========
A        tt      3.4   1.0    6.4              3.1        2.2 to 4.5            3.7 to 7.4
A        ss      2.9   0.9    5.7              3.2        2.3 to 4.0            2.1 to 7.6
A        ff      2.8   1.0    5.9              2.8        2.1 to 4.0            4.1 to 7.7
B        tt      2.4   1.2    5.9              2.8        1.0 to 3.9            1.0 to 2.2
B        ss      2.6   0.7    4.7              2.9        1.4 to 3.3            1.5 to 2.4
B        ff      3.0   0.7    5.1              2.4        2.4 to 3.8            1.3 to 1.5
=======  ======  ====  =====  ===============  =========  ====================  ===========

The injected cycle column is the worst spacing with an edge within one output period of the pulse.
With 3 to 5 samples the sigma is loose, and neither attempt shows the row met. What each shows:

- A takes the plateau down to the level of the quiet spacings. The worst spacing is still in the
  injected cycle in most samples, but the quiet spacings (up to 3.2 deg) are now as large. At ff the
  lock point moved so far ahead that samp_trim ran out at code 0 in samples 1 and 2 (samp 4 and
  22 ps after the sampled crossing), so the samplers were not on the crossing there. The narrower
  pulse's beta and lock range at N = 6 and 7 were not run.
- B removes the plateau from the spine. The injected cycle then looks like the rest, and the
  ring's own spacing at the buffered stages falls from about 30 deg to 1 to 2.4 deg. It does this
  with stages 1 and 3 loaded by a buffer and a sampler each and p1 also by the divider copy, while
  stages 0 and 2 carry only their dummies, and the extracted core still has the buffer routes on
  p0, n0, p2 and n2. The samplers' kickback now lands on the nodes that the buffers read. samp_trim
  ran out at 31 at ss, as it does in the bench.
- In both, the band search picked band 2 at ff sample 2, where the bench picked band 3, so that
  sample is not like for like.

Second revision of the ring core
--------------------------------

The core now drives the buffers from stages 1 and 3 and the divider from stage 2, holds its off
band plates, and carries the resized delay inverters, latches and buffer first stage (failure note
on the mismatch groups). The ring bench judges quad_error_deg with the error before the pulse at
+5 and -5 ps and keeps the worse (failure note on the error before the pulse). The plateau no
longer reaches the spine, but the pulse still pulls stage 1: the measured budget in the design
review puts 1.39 deg on the spacing from ph90 to ph180 at zero error, and beta times delta adds
1.07 deg to the same spacing at +5 ps.

Trials on the schematic core without mismatch (seed 0), ring bench with the error periods,
`python3 -m analysis.ring --corner C --seed 0 [--param width=W]`, in degrees of quad_error_deg
(quad_balance_deg in brackets):

==========================================================  =============  =============  =============
Core                                                        tt             ss             ff
==========================================================  =============  =============  =============
Outputs on stages 1 and 3, plates preset, width code 4      2.32 (1.21)    2.55 (1.73)    1.55 (1.17)
Same, width code 2                                          1.62 (1.13)    1.62 (1.55)    2.31 (0.92)
Same, width code 1                                          2.01 (0.96)
Same, sampler input pair 1 um instead of 2 um               3.00 (1.87)
Plates held by the 0.42/1 um holders, width code 4          2.89 (1.75)
Same, 1 pF on vhold                                         2.84 (1.66)
Holders and the resized devices (band 2 at tt)              3.22 (2.11)
Same, plates held through 250/125/62.5 kOhm resistors       2.98 (1.91)
==========================================================  =============  =============  =============

- A narrower pulse trades the pulse's own pull against beta times delta: code 2 helps at tt and
  ss and costs at ff, so the worst corner barely moves (2.55 to 2.31), and a width code change
  reaches the logic's reset values, the loop bench and the model. Not taken.
- The samplers' kickback lands on ph90 early enough to offset part of the pulse's pull on ph180,
  so a smaller input pair made the spacing from ph90 to ph180 worse. Not taken.
- The holders cost about 0.6 deg without mismatch. The decoupling of vhold did not change it, and
  ideal resistors in series with the holder switches, sized for a time constant of 2.3 ns on every
  plate, gave back only 0.24 deg. The holders stay.

With the kit's mismatch the schematic gave 3.80 deg mean + 3 sigma over 20 samples at tt at the
balance with the resized devices (5 samples: 3.82 at ss, 1.61 at ff), before the error periods
were added. The row stays unmet; the pulse's effect on stage 1 is the largest remaining term, and
the random 3 sigma left for it is under 1.5 deg.
