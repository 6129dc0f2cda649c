Reference buffer, PFD, filter, divider and output buffer at the crossings
=========================================================================

The shortest deck of each of these blocks was run once at the four crossings that the ranges
allow, outside CI, and at tt, ss and ff for comparison. Every figure below comes from the
schematic (transistor netlists with junction areas and estimated wire loads, nothing drawn) and
from one of these runs, except the loop rows and the divider's start frequencies at tt, ss and ff,
which their sections name. The plan gives each block's budget as a first cut at tt. We hold every
figure to it at every corner and crossing, and a miss is set in bold. The commands are the
block-deck runner's:

.. code-block:: sh

   python3 -m analysis.spicerun benches/blocks_delays.spice --corner CORNER
   python3 -m analysis.spicerun benches/pfd_tb.spice --corner CORNER
   python3 -m analysis.spicerun benches/blocks_lpf.spice --corner CORNER
   python3 -m analysis.spicerun benches/outbuf_tb.spice --corner CORNER
   python3 -m analysis.spicerun benches/divider_tb.spice --corner CORNER \
       --param f_start=F --param f_stop=1.5F --param sweep=S --param tmax=T

with CORNER one of tt, ss, ff, ss_cold (ss at -40 C, 1.71 V), ff_hot (ff at 125 C, 1.71 V, res and
cap low), ss_rc (ss at 125 C, 1.71 V, res and cap low) and ff_rc (ff at -40 C, 1.89 V, res and cap
high). The divider's limits were read from its waveform file with the blocks bench's own
``divider_limit`` and ``divider_delay``.

The reference buffer, PFD, divider and output buffer contain no kit resistor or capacitor, so at
ss_rc they repeat ss and at ff_rc they repeat ff to within the solver's noise. Only the filter and
the divider's sweep, which follows the ring, differ there.

Benches and loads
-----------------

- ``blocks_delays``: the pad source (300 ps edges through 100 Ohm) drives the reference buffer,
  whose refclk carries 18 fF of wire. A kit inv_1 drives div with 11 fF. The PFD drives the
  pump's switch gates. A kit inv_1 from 100 ps edges through 200 Ohm stands in for the ring stage
  ahead of the output buffer, which drives 100 fF of spine at 800 MHz.
- ``pfd_tb``: seven PFD copies at offsets from -200 to +200 ps, each with its own kit buf_2 on
  refclk and div (100 ps ramps) and one 1/0.15 um pfet and one 0.84/0.15 um nfet gate on each
  output. pfd_en rises at 0.5 ns, before the first reference edge, and falls at 18 ns.
- ``blocks_lpf``: one AC point at 1 MHz, with the bias, the idle pump and vtoi on vctrl.
- ``divider_tb``: an exponential chirp through 200 Ohm and two kit inverters for each of the
  three slices (N = 6, 7, 8), 11 fF on div and the PFD on the N = 8 slice.
- ``outbuf_tb``: 150 ps edges at 800 MHz through 1 kOhm into the buffer, 100 fF of spine.

The blocks carry their own wire estimates: 1 fF inside the reference buffer, 3 fF on the PFD's
reset and 5 fF on each of its outputs, 2 fF on the divider's input clock and 1 fF on the
prescaler clock, 1 fF between the output buffer's stages and 10 fF on the filter's vmid.

Every deck takes the corner's supply, and its sources and measurement thresholds follow it.
``pfd_tb`` held pfd_en high from the start, which at ff left up and dn of every copy at 1.39 V in
the operating point, so it now raises pfd_en after the start as the product does on leaving RESET
(failure note on the PFD bench's enable). ``pfd_tb`` and ``outbuf_tb`` included their blocks from
paths that the runner's run folders do not reach, and now take the runner's netlist (failure note
on the deck paths). ``blocks_delays`` now also prints the 20 to 80% edges of refclk and ph0. Its
simulation is unchanged, and its three earlier figures read as before.

Reference buffer
----------------

From ``blocks_delays`` at the corner's supply. The delay runs from the pad input to refclk at
half the supply.

========  ==========  =========  =========
Corner    Delay (ps)  Rise (ps)  Fall (ps)
========  ==========  =========  =========
tt        141.0       35.1       30.8
ss        172.7       42.5       37.6
ff        112.2       30.1       27.3
ss_cold   170.2       39.4       32.3
ff_hot    137.4       38.0       34.8
ss_rc     172.7       42.5       37.6
ff_rc     112.2       30.1       27.3
========  ==========  =========  =========

Every edge is under the budget of 80 ps, the slowest (42.5 ps at ss) by 37.5 ps.

PFD
---

The reset pulse is the shorter of the up and dn pulses when both edges arrive together, from
``blocks_delays`` (pump switch gates as load) and from ``pfd_tb`` at zero offset, both at the
corner's supply. The dead zone is read from ``pfd_tb`` as the up width less the dn width in ps at
-5, 0 and +5 ps of phase offset (div late is positive), and the slope between -5 and +5 ps. These
figures come from runs of the two commands above made after the reset path was changed (failure
note on the short reset at ff), and the other figures of ``blocks_delays`` came out as before.

========  =====================  ==================  =======  =======  =======  =====
Corner    Reset, pump load (ps)  Reset, pfd_tb (ps)  -5 ps    0 ps     +5 ps    Slope
========  =====================  ==================  =======  =======  =======  =====
tt        193.9                  215.0               -9.31    -3.55    2.21     1.15
ss        238.5                  270.6               -9.89    -3.95    1.97     1.19
ff        151.6                  164.9               -8.71    -3.03    2.62     1.13
ss_cold   278.2                  298.0               -10.62   -5.11    0.42     1.10
ff_hot    169.3                  197.6               -8.51    -2.52    3.46     1.20
ss_rc     238.6                  270.6               -9.89    -3.95    1.97     1.19
ff_rc     151.6                  164.9               -8.71    -3.03    2.62     1.13
========  =====================  ==================  =======  =======  =======  =====

A 5 ps offset moves the difference by 5.5 to 6.0 ps to either side of its zero-offset value at
every corner, so the dead zone is under 5 ps everywhere. At zero offset up is 2.5 to 5.1 ps
shorter than dn, which the PLL takes up as a static phase offset. The offsets of 20 and 200 ps
give differences of 17.0 to 27.6 ps and 204.2 to 226.5 ps, and with pfd_en low no output rises
above 1.5 mV.

The reset pulse meets the budget of 150 to 300 ps at every corner and crossing in both decks,
with little room at either end: 151.6 ps under the pump's load at ff and ff_rc, and 298.0 ps in
``pfd_tb`` at ss_cold. ``pfd_tb`` gives a pulse 13 to 32 ps longer than the pump deck, because its
edges arrive together while the pump deck's arrive some tens of ps apart. Over the whole sweep of
``pfd_tb`` the shortest pulse is 149.3 ps, at ff and ff_rc with div 200 ps early. That offset is
not part of the budget's reading, and the pulse there is 0.7 ps under the floor.

Before the change the pump-loaded pulse was 129.9 ps at ff and ff_rc and 143.3 ps at ff_hot. At
tt it grew from 164.0 to 193.9 ps, and the pump stays on that much longer at zero phase error. The
pump deck's net charge at zero phase error in the crossing note on the ring, vtoi, pump and bias
was run again with the new reset path.

Filter
------

From ``blocks_lpf``. The loop's bandwidth and phase margin come from ``pll_linear.loop_figures``
with these filter values and, at the crossings, the Icp and KVCO for each N from the crossing note
on the ring, vtoi, pump and bias (schematic). The tt, ss and ff loop rows are the blocks bench's
figures from the last CI run, on the drawn core.

========  =======  ========  ========  ====================  ====================
Corner    R kOhm   C1 pF     C2 pF     Bandwidth N = 6/7/8   Phase margin N = 6/7/8
========  =======  ========  ========  ====================  ====================
tt        10.00    51.01     2.574     1.75 to 1.86 MHz      65.0 to 65.1 deg
ss        11.95    57.14     2.884     1.23 to 1.65 MHz      64.7 to 65.3 deg
ff        8.36     45.18     2.280     1.94 to 2.10 MHz      63.9 to 64.4 deg
ss_cold   10.98    57.14     2.884     2.13 / 2.07 / 2.09    64.9 / 65.0 / 64.9
ff_hot    9.10     45.18     2.280     2.01 / 1.97 / 1.89    64.6 / 64.5 / 64.3
ss_rc     8.96     45.18     2.281     1.71 / 1.49 / 1.64    63.4 / 61.9 / 63.0
ff_rc     11.15    57.14     2.882     2.62 / 2.60 / 2.57    63.6 / 63.7 / 63.7
========  =======  ========  ========  ====================  ====================

At tt the filter has its plan values of 10 kOhm, 51 pF and 2.55 pF. Elsewhere it follows the kit's
resistor and capacitor corners by -16 to +20% in R and -11 to +12% in C, and R rises with
temperature. The loop stays within 1 to 4 MHz with at least 50 degrees at every crossing, lowest at
ss_rc (1.49 MHz, 61.9 degrees at N = 7), where the low resistor meets the ring's lowest KVCO.

Divider
-------

The chirp starts at the ring's fastest frequency, band 0 at vctrl 1.25 V (the top of the tuning
window, as the blocks bench takes it), and ends at 1.5 times that. At tt, ss and ff we used the
blocks bench's f_high_mhz of the last CI run (drawn core). At the crossings we used band 0 at
1.25 V from the tuning table of the crossing note on the ring, vtoi, pump and bias (schematic).
That table was made before the band capacitors grew by a fifth, and its figures lie above the
drawn core's 951, 1262.5, 984 and 1304.3 MHz at the same vctrl, so the sweeps start higher than the
ring now runs. The sweep S is 8 ln(1.5)^2 / 0.03 / (0.5 F) and the step T is 1 / (30 F), as in the
blocks bench.

========  ===========  =========  ===================================  =====  ==========
Corner    F (MHz)      S (ns)     Counted up to, N = 6 / 7 / 8 (MHz)   Ratio  Delay (ps)
========  ===========  =========  ===================================  =====  ==========
tt        1169.1       75.0       1731 / 1747 / 1742                   1.48   442
ss        909.1        96.4       1346 / 1359 / 1355                   1.48   579
ff        1487.8       58.9       2231 / 2210 / 2196                   1.48   347
ss_cold   1069         82.0       1594 / 1579 / 1569                   1.47   574
ff_hot    1404         62.5       2080 / 2099 / 2093                   1.48   418
ss_rc     1127         77.8       1670 / 1686 / 1681                   1.48   575
ff_rc     1362         64.4       2042 / 2023 / 2010                   1.48   350
========  ===========  =========  ===================================  =====  ==========

No slice miscounted anywhere in a sweep. The frequencies given are those at the last divided edge,
so the divider's limit lies above them, and the ratio (the lowest of the three over F) is a lower
bound. Every corner and crossing meets the budget of 1.2 times the fastest frequency. vctrl above
1.25 V was not run. The delay runs from the input edge to the N = 8 slice's divided edge with the
PFD as load.

Output buffer
-------------

Delay and 20 to 80% edges at the spine from ``blocks_delays``, edges and the power of four buffers
from ``outbuf_tb``, both at the corner's supply.

========  ==========  ===============  ===============  ===============  ===============  ==========
Corner    Delay (ps)  Rise (ps)        Fall (ps)        Rise, outbuf_tb  Fall, outbuf_tb  Four (mW)
========  ==========  ===============  ===============  ===============  ===============  ==========
tt        124.9       53.1             54.1             52.0             54.0             1.58
ss        160.3       **64.4**         **69.9**         **62.8**         **69.5**         1.45
ff        99.6        44.1             41.2             43.3             41.2             **1.72**
ss_cold   159.3       **67.1**         58.6             **66.2**         58.4             1.41
ff_hot    123.8       52.3             **61.9**         50.7             **61.8**         1.47
ss_rc     160.3       **64.4**         **69.9**         **62.8**         **69.5**         1.45
ff_rc     99.6        44.1             41.2             43.3             41.2             **1.72**
========  ==========  ===============  ===============  ===============  ===============  ==========

The edges miss the budget of 60 ps at ss (64.4 ps rising, 69.9 ps falling), ss_cold (67.1 ps
rising), ff_hot (61.9 ps falling) and ss_rc (as ss). At tt and ff, and at ff_rc, they are under
it. ``outbuf_tb``, with its own source, misses at the same corners and on the same edges, by
1.8 to 9.5 ps. The sign-off corner ss misses as well. The crossings add a slower rise at ss_cold
than at ss, and a miss of the fall at ff_hot where ff passes (failure note on the buffer edges).

The four buffers draw 1.72 mW at ff and ff_rc, over the budget of 1.6 mW, and 1.41 to 1.58 mW
elsewhere. Most of the rise over tt is the spine's switching power, 100 fF times the square of the
supply at 800 MHz, which is 286 uW a buffer at 1.89 V against 259 uW at 1.8 V (failure note on the
buffer power at ff).

Summary
-------

========================  ===================  ============================================
Block                     Budget               Result
========================  ===================  ============================================
Reference buffer          edges under 80 ps    met everywhere, at most 42.5 ps
PFD dead zone             under 5 ps           met everywhere
PFD reset pulse           150 to 300 ps        met in both decks, 151.6 to 298.0 ps
Filter and loop           10 kOhm, 51 pF,      plan values at tt, loop 1.49 to 2.62 MHz and
                          2.55 pF              at least 61.9 deg at the crossings
Divider                   1.2 times fastest    met everywhere, at least 1.47
Output buffer             edges under 60 ps    missed at ss, ss_cold, ff_hot, ss_rc
Output buffer power       1.6 mW for four      missed at ff, ff_rc (1.72 mW)
========================  ===================  ============================================

CPU seconds
-----------

CPU seconds of each run as the runner printed them, while other sessions shared the machine. The
``blocks_delays`` and ``pfd_tb`` columns are the runs with the present reset path, and the
``pfd_tb`` and ``outbuf_tb`` columns are the runs at the corner's supply. ``pfd_tb`` at ff took
113.0 s before the reset path was changed and 96.5 s after, so the times vary by a few tens of
percent.

========  =============  ======  ==========  ==========  =========
Corner    blocks_delays  pfd_tb  blocks_lpf  divider_tb  outbuf_tb
========  =============  ======  ==========  ==========  =========
tt        4.6            96.0    0.8         23.7        0.5
ss        5.3            119.7   0.8         19.5        0.8
ff        6.0            96.5    1.2         26.6        0.8
ss_cold   3.7            94.9    1.3         20.9        0.8
ff_hot    4.9            117.6   0.9         19.9        0.5
ss_rc     4.2            116.3   0.9         18.9        0.9
ff_rc     4.4            109.5   1.2         27.4        0.6
========  =============  ======  ==========  ==========  =========
