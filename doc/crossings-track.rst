Tracking detector over corners and crossings
============================================

The samplers read the ring before the injection pulse acts, so that they see the whole timing
error built up over a reference period. bb samples stage 3 (p3 against n3), whose crossing leads
stage 0's lock point by about T_out/8, and bbpol samples stage 1 the other way round (n1 against
p1). Stage 1 sits at its high peak at the rising lock point of stage 0 and at its low peak at the
falling one, so bb XOR bbpol is 1 whenever the ring runs early, at either lock point, and the
logic then pulses trk_dn. With p1 against n1 instead, the sign would be wrong at both.

The pulse generator times samp, both pulse edges and tgate with poly resistors charging pfet
gates. samp_trim (strim4..strim0, a larger code is later) and the N step (nsel1, nsel0) switch
pfet gates onto the samp ramp. The ring locks about 220 to 270 ps after the sampled crossing,
counted to the end of the pulse rather than its centre, so samp is timed against the pulse end.
A two-inverter delay ahead of the pulse ramps and one extra stage in the samp path share the lead
between gate delay and poly ramp in the mix that spreads least against the ring. samp is a window
of about 0.9 ns (0.72 ns at ff, 1.3 ns at ss and -40 C), because the samplers load the ring while
it is high (failure note on the spur).

Every figure below comes from the schematic (junction areas and estimated wire loads, nothing
drawn), from the decks named in each section, run one corner at a time with
``python3 -m analysis.spicerun benches/DECK.spice --corner CORNER [--param NAME=VALUE]``. Two
revisions of the pulse generator were run. The first held samp high until refclk fell; the
second, the one in the repository, has the samp window and a samp ramp with one fixed capacitor
less. Each section says which one it ran on. The window does not move the samp edge or the pulse,
so the pulse, beta and sampler tables of the first revision stand for the second. The ring decks look up their band (nearest N times the reference at
0.85 V) and the vctrl that puts the free-running ring within 20 ppm of N times the reference, with
its real loads: four output buffers with 100 fF of spine each on p0, n0, p2 and n2, the divider's
input stages on p1, and both samplers.

samp_trim
---------

From ``pulsegen_tb``: the samp edge after refclk at five codes (N = 8), the smallest and largest
step between adjacent codes, the range from code 0 to 31, and the N steps (samp at N = 8 against
N = 7 and N = 6, all at code 16). The rows tt, ss and ff ran on the second revision, the crossings
on the first, whose samp ramp had one fixed capacitor more (about 12 ps later at tt).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (ps)
     - 8
     - 16
     - 24
     - 31
     - Step min / max (ps)
     - Monotonic
     - Range (ps)
     - N = 7 / N = 6 step (ps)
   * - tt
     - 779.1
     - 803.9
     - 828.1
     - 853.1
     - 875.0
     - 2.37 / 3.23
     - yes
     - 95.9
     - 28.9 / 71.3
   * - ss
     - 995.1
     - 1024.0
     - 1052.2
     - 1081.2
     - 1106.7
     - 2.73 / 3.78
     - yes
     - 111.6
     - 33.5 / 83.7
   * - ff
     - 600.0
     - 621.0
     - 641.1
     - 662.0
     - 680.4
     - 1.80 / 2.72
     - yes
     - 80.3
     - 24.1 / 59.1
   * - ss_cold
     - 977.7
     - 1001.6
     - 1024.8
     - 1048.9
     - 1070.0
     - 2.27 / 3.16
     - yes
     - 92.3
     - 27.7 / 69.2
   * - ff_hot
     - 722.2
     - 746.5
     - 769.9
     - 794.3
     - 815.7
     - 2.13 / 3.17
     - yes
     - 93.5
     - 27.8 / 68.7
   * - ss_rc
     - 933.9
     - 956.9
     - 979.3
     - 1002.3
     - 1022.5
     - 2.25 / 3.01
     - yes
     - 88.7
     - 26.8 / 66.7
   * - ff_rc
     - 632.5
     - 659.0
     - 684.4
     - 711.0
     - 734.2
     - 2.15 / 3.45
     - yes
     - 101.7
     - 30.3 / 74.7

Every step is at most 3.78 ps. The smallest step of each corner is the carry into bit 4. The
deck runs at reltol 1e-5, where a step reads within about 0.15 ps of a 1 ps fixed-step run.

Pulse
-----

From ``pulsegen_tb``: the pulse width at 0.9 V on the injection switch gate for each width code,
the drift of the pulse centre over the codes, the tgate width, and the supply power of the pulse
generator with both samplers' clocks, the switch gate and the pump gate as loads (code 4, samp_trim
16, 100 MHz).

.. list-table::
   :header-rows: 1

   * - Corner
     - Width code 0 to 7 (ps)
     - Centre drift (ps)
     - tgate (ps)
     - Power (uW)
   * - tt
     - 157 205 248 288 330 369 409 448
     - 5.4
     - 260
     - 101.8
   * - ss
     - 194 255 307 354 406 451 498 543
     - 9.9
     - 356
     - 96.0
   * - ff
     - 138 175 209 242 275 308 341 374
     - 2.3
     - 191
     - 109.6
   * - ss_cold
     - 155 216 260 299 344 382 422 460
     - 13.5
     - 295
     - 86.5
   * - ff_hot
     - 158 207 250 290 331 371 411 450
     - 5.7
     - 246
     - 104.0
   * - ss_rc
     - 135 197 246 287 331 368 406 443
     - 18.0
     - 325
     - 95.6
   * - ff_rc
     - 173 216 258 299 341 382 423 464
     - 2.2
     - 217
     - 110.6

The power above is from the first revision. The samp window raised it to 150 uW at tt, 132 uW at
ss and 163 uW at ff (second revision), most of it in the output stage's series pfets and the
window's slow ramp. With inj_en low the pulse stays below 3.5 mV at every corner. The widest pulse starts about
700 ps after refclk at tt and 540 ps at ff, behind inj_en, which the logic sets about 0.4 ns
after ref_in.

Beta
----

From ``inj_beta`` (N = 8, samp_trim 16): the fraction of a phase error that one pulse removes,
from a 60 ps late reference edge and the two pulses after it, for each width code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Beta, width code 0 to 7
   * - tt
     - 1
     - 1.01 1.01 0.97 0.89 0.78 0.71 0.71 0.68
   * - ss
     - 0
     - 0.95 0.94 0.86 0.74 0.59 0.51 0.49 0.44
   * - ff
     - 3
     - 1.00 1.01 0.98 0.92 0.85 0.78 0.78 0.80
   * - ss_cold
     - 0
     - 0.99 1.08 1.06 1.02 0.97 0.93 0.93 0.90
   * - ff_hot
     - 3
     - 0.87 0.91 0.86 0.79 0.68 0.57 0.50 0.49
   * - ss_rc
     - 2
     - 0.65 0.85 0.86 0.82 0.74 0.66 0.57 0.52
   * - ff_rc
     - 1
     - 1.05 1.01 0.92 0.85 0.83 0.80 0.71 0.71

Beta falls as the pulse widens, because the ring restarts from the end of a longer short. Values
a little above 1 mean that the pulse overcorrects. Code 0 is the first group after the start, and
its low value at ss_rc may still carry the start.

Samplers
--------

From ``bbpd_tb``: wrong decisions on inputs of +-1 and +-10 mV that flip every cycle at 0.6, 0.9
and 1.2 V common mode (hysteresis), the longest samp-to-out delay of those cases, the aperture (the
crossing time after the samp edge at 0.9 V at which the decision turns, for complementary edges of
330 ps through 2 kOhm into 40 fF), the kickback on such a node, and the power of one sampler at
100 MHz with its decision flipping every cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong decisions
     - Delay (ps)
     - Aperture (ps)
     - Kickback (mV p-p)
     - Power (uW)
   * - tt
     - 0
     - 690
     - -24
     - 31.8
     - 10.3
   * - ss
     - 0
     - 886
     - -4
     - 25.9
     - 12.2
   * - ff
     - 0
     - 521
     - -35
     - 37.3
     - 10.9
   * - ss_cold
     - 0
     - 1833
     - -1
     - 23.0
     - 10.9
   * - ff_hot
     - 0
     - 548
     - -30
     - 35.0
     - 12.4
   * - ss_rc
     - 0
     - 886
     - -4
     - 25.9
     - 12.2
   * - ff_rc
     - 0
     - 521
     - -35
     - 37.3
     - 10.9

The aperture resolves 10 ps. On the ring itself the offset deck finds the balanced decision with
the sampled crossing 41 to 68 ps after the samp edge, because the sampler's own kickback moves the
crossing it reads. ``bbpd_mismatch`` gives the input offset of sixteen samplers with the kit's
mismatch at tt (109 CPU s). Thirteen turned inside its stair of +-24 mV, between -19 and +15 mV
(standard deviation 11 mV), two were below -24 mV and one above +24 mV; the deck's own sigma of
28 mV counts those three at its sentinel values and overstates the spread. Against the
differential slope of the ring's crossing, about 6 mV/ps for the 330 ps edges above, 25 mV is
about 4 ps, one or two samp_trim steps, which the calibration takes out part by part.

Uncalibrated offset
-------------------

From ``track_offset`` at N times the reference with injection on (width code 4), on the second
revision: a bench copy of the logic's binary search finds the samp_trim code at which the
decisions balance. The time is the samp shift from code 0 to that point, from the same corner's
samp_trim table. The crossings ran once each, for the N that gave the largest or smallest code on
the first revision.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band N = 8 / 7 / 6
     - Code N = 8 / 7 / 6
     - Time N = 8 / 7 / 6 (ps)
     - Range (ps)
   * - tt
     - 1 / 2 / 4
     - 16.5 / 17.5 / 13.5
     - 50.6 / 53.7 / 42.0
     - 95.9
   * - ss
     - 0 / 1 / 2
     - 18.5 / 20.5 / 20.5
     - 66.1 / 73.4 / 73.4
     - 111.6
   * - ff
     - 3 / 5 / 6
     - 5.5 / 4.5 / 3.5
     - 14.4 / 11.8 / 9.2
     - 80.3
   * - ss_cold
     - 0 / - / -
     - 10.5 / - / -
     -
     -
   * - ff_hot
     - - / 4 / -
     - - / 19.5 / -
     -
     -
   * - ss_rc
     - 2 / 3 / 5
     - below 0 / 2.5 / 2.5
     -
     -
   * - ff_rc
     - 1 / 2 / 3
     - 25.5 / 28.5 / 28.5
     -
     -

Over tt, ss and ff and every N the balance lies between codes 3.5 and 20.5, 9.2 to 73.4 ps, a
spread of 64 ps that the smallest range (80.3 ps at ff) covers 1.25 times. With the crossings the
balance runs from below code 0 (ss_rc, N = 8) to 28.5 (ff_rc), more than the 31 codes, so the
specification's rule of a range at least 1.3 times the spread is not met, and at ss_rc and N = 8
the search ends on code 0 and the logic falls back to PLL mode (failure note on the samp spread).
On the first revision the spread was 25 codes (5.5 to 30.5); the samp window moved the balance
by 3 to 8 codes, least at ff_rc and most at ss_rc, because the samplers' load no longer slows the
ring between samp and the pulse.

The search decides once per reference cycle, and the lock point still drifts by 1 to 2 ps a
cycle after its two settling cycles, so a code is good to about one step.

Tracking sign
-------------

From ``ringcore_track_tb``: the search first calibrates samp_trim at N times the reference, then
each free-running offset runs six reference cycles, and the sign is right when all three
decisions of the last three cycles say early for a fast ring and late for a slow one.

The table ran on the first revision. Each cell gives the decisions that said early out of the
last three, for the offsets -2000,
-1000, -500, +500, +1000 and +2000 ppm; a fast ring (positive offset) must say early (3) and a
slow one late (0). Rising is the lock point on the rising crossing of stage 0, falling the other.

.. list-table::
   :header-rows: 1

   * - Corner
     - N
     - Rising
     - Falling
   * - tt
     - 6, 7, 8
     - 0 0 0 3 3 3
     - 0 0 0 3 3 3
   * - ss
     - 6, 7
     - 0 0 0 3 3 3
     - 0 0 0 3 3 3
   * - ss
     - 8
     - 0 0 0 3 3 3
     - 0 0 0 **2** 3 3
   * - ff
     - 6, 7, 8
     - 0 0 0 3 3 3
     - 0 0 0 3 3 3
   * - ss_cold
     - 6, 7, 8
     - 0 0 0 3 3 3
     - 0 0 0 **2** 3 3

The sign is right at every offset, corner, N and lock point that ran, except one decision of three
at +500 ppm on the falling lock point at ss (N = 8) and ss_cold (every N): the count still says
early two times in three there, so the tracking pump still moves vc1 the right way, at a third of
its rate. The runs at ff_hot stopped after the first two offsets (both right) when the session
that ran them ended, and ss_rc and ff_rc did not run; those crossings are not shown by this deck.

On the second revision six runs were repeated: tt N = 8 rising and N = 6 falling, ss N = 8
falling and N = 6 rising, ff N = 8 rising and N = 7 falling. Their calibrated codes were 16, 13,
18, 20, 5 and 3. The signs were as on the first revision, with the same single miss at +500 ppm at ss on the falling
lock point.

Reference spur
--------------

From ``ringcore_track_tb`` with ``--param spur=1`` (N = 8, width code 4, the calibrated code): the
larger sideband at fout +- 100 MHz of ph0 at the spine over 20 settled reference cycles, on the
second revision.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock point
     - Code
     - 0 ppm (dBc)
     - 500
     - 1000
     - 2000
   * - tt
     - rising
     - 16
     - -36.3
     - -36.9
     - -35.9
     - -32.8
   * - ss
     - falling
     - 18
     - -43.3
     - -41.9
     - -40.1
     - -36.5
   * - ff
     - rising
     - 5
     - -35.1
     - -34.9
     - -33.9
     - -31.7

On the first revision the same deck gave -26.1 to -29.7 dBc at every corner and crossing, almost
independent of the offset, because the samplers' load held for half the reference period delayed
the ring once per period (failure note on the spur). With the window the spur grows with the
offset as the sawtooth does, and stays under the specification's -30 dBc up to 2000 ppm.

CPU time
--------

CPU seconds of each run as the runner printed them, three runs side by side on this machine.
The window did not change them much: the offset deck took 60 to 148 s on the second revision.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU seconds a run
   * - pulsegen_tb
     - 65 to 80
   * - bbpd_tb
     - 27 to 47
   * - inj_beta
     - 95 to 111
   * - track_offset (one N)
     - 61 to 131
   * - ringcore_track_tb, signs (one N, one lock point)
     - 198 to 370
   * - ringcore_track_tb, signs and spur (four offsets)
     - 531 to 702

