Quadrature spread by device group
=================================

With the outputs on stages 1 and 3, the ring bench at tt on the schematic gave quad_error_deg of
3.86 deg mean + 3 sigma over 20 samples, against the specification's 4 deg, and 5.85 deg at ss over
5 samples. To find which devices set it, the bench was run with the kit's mismatch on one device
group at a time, and the buffer first stage was resized from the result.

Every figure below comes from the schematic core (``analysis.ring`` outside sign-off, the same
seeds as sign-off) at N = 8, 800 MHz, vctrl at the samplers' balance.

Mismatch on one group
---------------------

The kit puts mismatch into each device subcircuit as a threshold term scaled by
1/sqrt(l·w·mult). ``python3 -m analysis.ring_groups GROUP --corner tt --seed K`` gives every kit
device outside the group mult=1e12, which leaves a millionth of its mismatch, and
``python3 -m analysis.ring_groups sweep`` runs and tabulates the groups. Two hazards were met:

- ngspice drops an instance value of swx_vth or mismatch_factor on a kit device without a
  warning, because neither is a parameter of the subcircuit line. mult is the only one that takes
  effect. A test holds both facts on a small deck.
- Every device still evaluates its random draw, so the group's devices get exactly the offsets
  they get in the full run at the same seed. This was checked at seed 3 on the whole bench for
  eleven devices spread over all groups (delvto at the operating point).

The groups are the starving pair (XMPS, XMNS), the delay inverters (XMPP, XMNP, XMPN, XMNN), the
latch (XMPL*, XMNL*), the buffer first stage (outbuf XMn1 and XMp1, the core's copies XMBP_* and
XMBN_*, the divider's input stage and the bench's copy of it), the spine driver (outbuf XMn2 and
XMp2), and the rest (band switches and capacitors, injection switch, kick and its copies,
samplers, pulse generator, vtoi and bias).

Results before the change, 20 samples at tt, in degrees. The spacing sigma is the RMS over the 32
spacings of each spacing's sigma over the samples, and the pulse column counts the samples whose
worst spacing has an edge within one output period of the pulse:

===========  ====  =====  ==============  ==========  =========  =====  ==============
Group        Mean  Sigma  Mean + 3 sigma  Quiet mean  Quiet max  Pulse  Spacing sigma
===========  ====  =====  ==============  ==========  =========  =====  ==============
All          2.03  0.61   3.86            1.62        2.81       16     1.060
Starving     1.25  0.32   2.22            0.49        0.97       19     0.214
Inverters    1.43  0.43   2.71            0.74        1.22       17     0.422
Latch        1.20  0.27   2.02            0.56        0.81       20     0.255
First stage  1.77  0.46   3.16            1.33        2.42       16     0.881
Spine        1.17  0.10   1.48            0.40        0.51       20     0.094
Rest         1.27  0.24   1.98            0.34        0.48       20     0.105
===========  ====  =====  ==============  ==========  =========  =====  ==============

Without mismatch the bench gives 1.17 deg, quiet 0.35 deg. The most common worst spacing is the
one from ph90 to ph180 just after the pulse in every group. The buffer first stage dominates with
69 % of the spacing variance, then the delay inverters (16 %), the latch (6 %) and the starving pair
(4 %). The spacing variances of the groups add to 1.085 deg² against 1.125 deg² for all devices,
and the sum of the groups' deviations misses the full runs by 0.06 deg RMS, so the groups add
linearly. The variances of quad_error_deg itself do not add (0.64 against 0.37 deg²), because the
figure is the largest of 32 spacings on top of the injected cycle's own 1.17 deg.

The first stage's trip point moves by 0.59 of an nfet threshold shift and 0.41 of a pfet one (DC
sweep at tt), and the kit adds a short-channel factor to the nfet's mismatch (1.42 at 0.15 um, 1.11
at 0.25 um). An nfet of 3.4/0.25 um with a pfet of 5/0.15 um takes the trip-point sigma from 6.4 to
3.9 mV and keeps the trip point at 0.85 V. Widening both devices at 0.15 um costs more ceiling for
the same sigma, because the gate's Miller share grows with width, and 2/4 um at 0.3 um slowed the
spine's fall to 68 ps at tt.

Two attempts
------------

- Attempt 1: first stage as above, delay inverters and latch 1.3 times wider (3.9/9.1 and
  0.91/2.08 um). This is the design now.
- Attempt 2: first stage as above, inverters and latch as before.

quad_error_deg with every device, in degrees:

=========  ======  =======  ====  =====  ==============  ==========  =========  ===========
Sizes      Corner  Samples  Mean  Sigma  Mean + 3 sigma  Quiet mean  Quiet max  samp_trim 31
=========  ======  =======  ====  =====  ==============  ==========  =========  ===========
Before     tt      20       2.03  0.61   3.86            1.62        2.81       4
Before     ss      5        2.23  1.21   5.85            1.88        3.00       4
Before     ff      5        1.69  0.54   3.32            1.46        2.33       0
Attempt 1  tt      20       1.88  0.64   3.80            1.15        1.87       4
Attempt 1  ss      5        1.65  0.72   3.82            1.19        1.68       3
Attempt 1  ff      5        1.27  0.11   1.61            1.00        1.41       0
Attempt 2  tt      20       1.85  0.61   3.69            1.19        1.97       5
Attempt 2  ss      5        1.88  0.70   3.97            1.15        1.70       4
Attempt 2  ff      5        1.21  0.19   1.79            1.04        1.52       0
=========  ======  =======  ====  =====  ==============  ==========  =========  ===========

Both attempts halve the spread of the quiet spacings (spacing sigma 1.06 to 0.69 and 0.71 deg at
tt) and take ss and ff well down, but the tt figure hardly moves, and neither attempt meets 4 deg
with margin. The group runs of attempt 1 show why:

===========  ==============  ==================================
Group        Spacing sigma   Sigma of the spacing after the pulse
===========  ==============  ==================================
All          0.688           1.05 (0.92 before)
Starving     0.307           0.65 (0.37 before)
Inverters    0.363           0.45 (0.52 before)
Latch        0.233           0.25 (0.33 before)
First stage  0.402           0.36 (0.76 before)
Spine        0.094           0.11 (0.11 before)
Rest         0.100           0.41 (0.40 before)
===========  ==============  ==================================

The worst spacing now lies in the injected cycle in 17 to 18 of 20 samples. There the samplers
balance the ring at stage 3's crossing, while the pulse resets stage 0, so any mismatch of the stage
delays between the two turns into a step at the pulse. Wider inverters leave more of each stage's
delay to the starving pair, whose share of that step nearly doubled, and cost 150 uW of ring power at
tt in the same band. Attempt 2 drops them and gains 0.11 deg at tt but loses 0.15 deg at ss on five
samples. The core was redrawn with attempt 1, whose ceiling estimate keeps 800 MHz at ss. On the
drawn core, with the error periods of the bench, CI gave 4.92, 4.82 and 3.46 deg mean + 3 sigma at
tt, ss and ff (3.54, 3.79 and 3.40 at the balance), and core_f_high 873 MHz at ss. The starving pair cannot grow on its own, because it mirrors vtoi's
XMconv and XMdiode at 0.3 um (a longer starving pair alone moved the ring's current by 17 % and its
gain by half). The rest group's share at the pulse comes from the samplers: in 4 to 5 of 20 samples
at tt and 3 to 4 of 5 at ss samp_trim ends at code 31, samp then sits up to 26 ps from the sampled
crossing, and these samples carry the largest figures (3.83 deg at tt sample 13).

Cost
----

From the core bench at ss (``analysis.core``), the tuning deck at tt (``ring_tune``, N = 8) and
the buffer deck (``outbuf_tb``), all on the schematic. The last ceiling column adds 18.4 fF to every
ring node, which brings the schematic to the old drawn core's 850 MHz, and is an estimate of the
drawn ceiling, not an extraction:

=========  ===============  =============  ====  =========  =========  ============  ============
Sizes      core_f_high ss   With 18.4 fF   Band  Ring uW    vtoi uW    Buffers (4)   Spine edges
=========  ===============  =============  ====  =========  =========  ============  ============
Before     1220 MHz         851 MHz        3     1678       333        1.577 mW      52 / 54 ps
Attempt 1  1130 MHz         837 MHz        2     1749       308        1.604 mW      52 / 52 ps
Attempt 2  1089 MHz         785 MHz        2     1597       306        1.604 mW      52 / 52 ps
=========  ===============  =============  ====  =========  =========  ============  ============

The heavier first stage lowers every band at tt by 5 to 12 % (band 2 at vmid 881 to 807 MHz), so
the band search picks band 2 at tt and switches less band capacitance, which is why the ring's
power falls. At a fixed band it would rise. The gain at the balance rises from 536 MHz/V (band 3) to 638 MHz/V (band 2)
at tt. The spine's edges at ss are 62 and 67 ps (63 and 69 ps before). Attempt 2 leaves the
schematic ceiling 36 % above 800 MHz, but the estimate with 18.4 fF a node falls 8 % to 785 MHz,
below 800 MHz, so the redrawn core's core_f_high is the check that decides these sizes.

Not fixed
---------

The injected cycle now sets the figure: 1.24 deg without mismatch, and a random step set by the
stage-delay mismatch between stages 3 and 0 and by the samplers' trim range. The starving pair
could shrink its share only together with vtoi's mirror devices (four times the area halves it),
and the trim range is the samplers' own fix. The group runs of attempt 2 and the bench with the
calibration error of 5 ps were not run.

Runs and CPU time
-----------------

======================================================  =====  ========
Runs (ngspice, one thread each, four side by side)      Runs   CPU s
======================================================  =====  ========
Groups and all, tt, samples 1 to 20, before             140    11118
Groups and all, tt, samples 1 to 20, attempt 1          140    13734
All, ss and ff, samples 1 to 5, before                  10     702
All, ss and ff, samples 1 to 5, attempt 1               10     1067
All, tt 1 to 20, ss and ff 1 to 5, attempt 2            30     2450
Sample 0 (no mismatch), tt, before and both attempts    3      228
Core, tuning and buffer decks for the sizing            72     about 870
======================================================  =====  ========
