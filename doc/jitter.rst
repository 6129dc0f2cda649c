Random jitter estimate
======================

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random
jitter of realock is an estimate from simulated sensitivities and device noise, made by the method
of "PLL Random Jitter Estimation Using Different VCO Phase Noise Simulation Methodologies" (SNUG
San Jose 2007), sections 2.1 to 2.2 and 4.1 to 4.3. Every figure below is such an estimate at tt,
800 MHz (N = 8), integrated from 10 kHz to 50 MHz. No figure comes from the timing spread of a
noiseless transient.

Method
------

The ring's sensitivity comes from charge kicks on the extracted ring core. A transient runs the
ring free at its 800 MHz balance in the band that the band search selects (band 1 at tt), with
vtoi and the bias block, the four output buffers into 100 fF of spine, both samplers and the
divider's input stage, as the core sits in the loop. The off band plates start at the level they
follow while running. One node at a time takes 48 kicks, 1 fC and 2 fC at each of 24 phases across
a period, two periods apart. The stage crossings of that one run, fitted to a common period with a
step and a change of rate at each kick, give the phase step of every kick, and so Γ(x), its rms
and DC value, and the node's qmax (the node capacitance from the voltage step of the kick times the
swing). The failure note on the kick fit explains the change of rate and the differential
crossings.

The device noise comes from one deck of ``.noise`` runs:

- one delay cell (ringcore_stage of the schematic, since the extracted core is flat) held at its
  switching point, inputs and outputs, with its starving gates on noiseless sources at vtoi's
  levels at the balance; the current that it delivers into one output is the noise of each ring
  node;
- vtoi and the bias at the balance vctrl, driving four cells at their switching point, with the
  relative frequency noise formed from the starving gates by gm/id of the starving pair and
  referred to vctrl;
- the filter as it sits in each mode, the pump idle in PLL mode or in lowcur for tracking;
- the pump with both sides on into vctrl, as through the PFD's reset pulse in lock, and one
  tracking branch at a time on into vc1.

The ring's free-running phase noise follows from each node's sensitivity: the cell noise near DC
reaches the phase through Γdc, the noise near the harmonics of the carrier through the rest of
Γrms, as in section 3.3's note on flicker noise. Leeson's model ("Lecture 37, Phase Noise in
VCOs", Leeson's model) is fitted to that profile, with the ring's supply power as the signal
power. The ISF profile has no floor of its own, and F and Q are only separate once the floor is
known, so the fit's profile adds the node floor (the cell's white current across the node
admittance at the carrier, against the node swing). The floor takes over only far above the
band's 50 MHz. One fit serves both modes.

Each source then passes through its transfer function:

- PLL mode: the linear loop of the pump's Icp and the ring's KVCO at the balance, and the filter's
  R, C1 and C2 from the block decks, with the ring and every voltage on vctrl through
  1/(1 + G), the reference through N·G/(1 + G) and the pump current through 2πN/Icp·G/(1 + G).
  Pump and PFD noise is weighted by the PFD's reset pulse over the reference period (section 4.1).
- Injection mode: after a pulse the ring keeps (1 - β) of its error, with β at the width code that
  N = 8 uses, and the correction holds until the next pulse. The output is the free-running phase
  less a held, filtered copy of its samples at the pulses, plus the same copy of the reference, so
  the ring's own offsets see \|1 - P·G\|² and the images of the sampled ring noise and the
  reference see \|P·G\|², with G the pulse recursion and P the hold. The tracking pump's noise
  lands on vc1 for tgate each cycle and reaches vctrl through the filter. The tracking loop's
  correction is left out, which can only overstate the noise at the lowest offsets, where injection
  has already removed most of it. Its steps are added as a source: their bang-bang dither, from the
  step in ppm and the pre-pulse spread that the other sources give.

The reference is -140 dBc/Hz at 10 kHz falling 20 dB a decade into a -155 dBc/Hz floor.

Where each device is counted
----------------------------

=====================  ===============================================  =========================
Source                 Devices                                          Run
=====================  ===============================================  =========================
ring                   every device of the four delay cells: starving    cell run, per node with
                       pair (its own channel noise), delay inverters,    its Γ
                       latch
vtoi and bias          vtoi (every device) and the bias block, through   vtoi run, and their part
                       the starving gates; the part that they put on     of vctrl in the filter run
                       vctrl
filter                 the two res_high_po segments and the preset       filter run of the mode
                       switches (the MIM capacitors are noiseless)
pump and PFD           pump and the bias's reference to it while on,     pump-on run, weighted;
                       copies of the PFD's output stage on the switch    filter run for idle
                       gates; the idle pump at vctrl
tracking pump          the tracking branches while on, half the cycles   tracking runs, weighted;
                       each; the idle pump in lowcur at vctrl            filter run for idle
reference              the profile above                                 none
tracking steps         the bang-bang steps of the tracking pump          budget
=====================  ===============================================  =========================

The starving pair's gates sit on noiseless sources in the cell run, and the four cells that load
vtoi in its run are left out of it, so the starving devices' own noise is counted only in the cell
run and their gate noise only in the vtoi run. Also left out: the 1 GOhm resistors that set the
filter's operating point, the 1 kOhm ties that stand in for the logic's drivers, and the bench's
own load on the bias output that vtoi does not use. A device of another island that added to an
output would fail the run. The correlation between a stage's two nodes, which share the starving
pair, and between the bias block's two outputs is ignored, as in section 2.2.2.

Not simulated: the reference buffer, the pulse generator, the divider, the samplers and the output
buffers. The divider's and the samplers' noise is gated (section 4.1), and in injection mode the
pulse generator's edge noise acts like reference noise. The PFD's own edge timing is a switching
path that ``.noise`` cannot bias, so only its output stage is counted. The band plates' slow
frequency change after a kick is not a source either (failure note on the kick fit).

A check outside the benches put 2 µA into each starving gate node of the free-running ring (band 1,
0.7942 V, ``benches/ring_isf.spice`` with an added current source): the ring's relative frequency
moved by 2.09 per volt of pbias and 2.51 per volt of nbias, against 2.24 and 3.0 from gm/id. The
vtoi share is therefore high by about 4 % in jitter, after the referral to vctrl through the
measured KVCO takes out the common scale.

Results
-------

``make budget CORNER=tt`` ran ``make isf CORNER=tt`` (every node, 24 phases) and the block decks
it needs, on the extracted ring core with the other blocks as schematics. The blocks bench in
``signoff sim signoff/realock.toml blocks --corner tt`` kicks p0 alone at 12 phases to hold CI's
time, and gives the other seven nodes p0's sensitivity. p0 carries the larger DC part (stages 0
and 2 drive the output buffers), so this errs towards more noise.

The ring runs at 799.53 MHz at 0.7942 V in band 1 (the look-up's tolerance is 0.1 %). The loop
values come from the block decks of the same run: Icp 10.18 µA and KVCO 635 MHz/V at the
balance, R 10.0 kOhm, C1 51.0 pF, C2 2.57 pF, β 0.78 at width code 4, a PFD reset pulse of
194 ps, tgate 260 ps and 0.31 fC a tracking step (4.8 ppm).

=====================  =========================  =========================
Sensitivity            ``make isf``, 8 nodes      blocks bench, p0
=====================  =========================  =========================
Γrms                   0.347 to 0.357             0.374
Γdc                    -0.027 to -0.025 (stages   -0.027
                       0 and 2), -0.001 to 0.002
                       (stages 1 and 3)
qmax                   115 to 119 fC (63 to 65    121 fC
                       fF, 1.83 V)
Γrms of 1 fC against   within 0.73 %              within 0.03 %
2 fC kicks
fit residual           13 to 15 fs rms            14 fs rms
=====================  =========================  =========================

The cell's current noise at its switching point is 1.27e-21 A²/Hz at 1 MHz and 2.75e-23 A²/Hz at
the carrier. Flicker noise of the delay inverters' nfets dominates it (84 % at 1 MHz, the latch
16 %, the starving pair under 1 %). The ISF estimate of the free-running ring is -83.3, -105.5 and
-125.9 dBc/Hz at 100 kHz, 1 MHz and 10 MHz. The Leeson fit gives F 28.8, Q 0.95 and a 1/f³ corner
of 50 kHz with the ring's 1.57 mW, within 0.38 dB rms of the profile (floor -158.1 dBc/Hz).

vtoi and the bias put 1.05 µV/√Hz at 10 kHz, 394 nV/√Hz at 100 kHz and 158 nV/√Hz at 1 MHz on
vctrl, three quarters of it the flicker noise of vtoi's nbias diode (Mdiode, 3.5/0.3 µm), which
sets all four starving nfets through an eightfold mirror. The filter gives 12.3 nV/√Hz.

==================  ============  ============  ============  ============
Source              PLL (ps)      share         injection     share
                                                (ps)
==================  ============  ============  ============  ============
ring                1.88          0.6 %         0.40          1.3 %
vtoi and bias       24.28         98.8 %        3.43          97.5 %
filter              1.79          0.5 %         0.21          0.4 %
pump and PFD        0.81          0.1 %
tracking pump                                   0.04          0.0 %
reference           0.07          0.0 %         0.21          0.4 %
tracking steps                                  0.21          0.4 %
total               24.43                       3.47
==================  ============  ============  ============  ============

These are the figures of ``make budget CORNER=tt``, run again on a fresh clone after the PFD's
reset pulse was lengthened from 164 ps (the pump and PFD share was 0.74 ps before). The blocks
bench in the CI run gave rj_pll_ps 24.44 ps and rj_ilcm_ps 3.48 ps, with its coarser ISF of p0 (ring 2.00 and 0.42 ps). Both modes meet the
specification's limits (30 ps and 9 ps, and the 7 ps stretch of injection mode). The PLL-mode
figure is 81 % of its limit, and vtoi's nbias diode makes nearly all of it, because the loop's
1.8 MHz bandwidth leaves the ring side's flicker noise near that offset. The same source gives
3.4 ps in injection mode, whose correction reaches far higher offsets. A larger nbias diode, or a
smaller mirror ratio, is where PLL-mode margin would come from. The pre-pulse error that
the free-running sources build up over a reference period is 4.8 ps rms, which sets the tracking
loop's gain to about 130 kHz of bandwidth.

.. image:: phase_noise.png

``doc/phase_noise.png`` is drawn by ``make noise-plot`` from the budget run's output.

CPU time
--------

The kicked runs of ``make isf`` took 81 to 106 CPU s a node, the look-up 34 s and the noise deck
42 s, 800 CPU s with the corner's tuning table left out. In the blocks bench the look-up, the
noise deck and the run on p0 took 42, 57 and 78 CPU s, 178 CPU s in all, in the final
``signoff sim`` run. That machine was shared, and the bench's other decks took 1.3 to 2 times
their CPU time of the last CI run (1466 CPU s for the whole bench against 659). An earlier run of
the same code gave 139 CPU s.
