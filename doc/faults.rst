Planted faults
==============

Each fault is a slip that a designer could make, kept as a patch in ``tests/faults/``. The
sign-off run plants it in a copy of the project, reruns the bench of the row that it names at
every corner of that row, and passes only when the row turns from met to missed with the bench
run to its end. The product holds no switch for any of them.

======================  =========================================  ====================  ==========
Fault                   Slip                                       Row                   Bench
======================  =========================================  ====================  ==========
band_cap_side           4x band capacitor drawn 3.82 um wide       lvs (ringcore)        layout
cp_reference_units      pump reference diode XMref with 48 units   rj_pll                blocks
bias_kick_node          start-up follower's source on nsrc         bias_start_fast_ramp  bias_start
count_sync_rising_edge  Gray snapshot on the rising edge of        logic_bench           logic
                        refclk
======================  =========================================  ====================  ==========

The layout fault is described with the ring core's layout in the project's README.

Pump reference units
--------------------

XMref, the pfet that carries vctrl/Rref and sets pref for every pump source, is typed with
48 units, the count of both PLL sources together, in place of 24. Every mirror on pref then
copies half the reference, so Icp and the tracking steps are halved while up and down stay
matched (worst mismatch under 1.8% at every corner), and the PLL bandwidth falls with Icp. The
narrower loop leaves more of the ring's flicker-driven phase noise in PLL mode, so the fault moves
the model's PLL-mode jitter estimate (rj_pll) as well as its bandwidth. The entry names rj_pll,
which is held at tt alone, because a fault reruns its row's bench at every corner of that row and
pll_bandwidth would rerun the whole blocks bench at tt, ss and ff.

The pump deck (``python3 -m analysis.spicerun benches/cp_pump.spice --corner CORNER --param
points=3``, schematic) gave these static currents at vctrl 0.85 V, the mean of up and down:

======  ==========  ==========  =====  ==================
Corner  Clean (uA)  Fault (uA)  Ratio  CPU s, clean/fault
======  ==========  ==========  =====  ==================
tt      10.60       5.31        0.50   31.0 / 29.7
ss      8.87        4.45        0.50   29.3 / 29.0
ff      12.67       6.35        0.50   32.6 / 34.1
======  ==========  ==========  =====  ==================

With the loop gain that reproduces the CI run's bandwidths and the filter deck's R, C1 and C2 at
each corner, the linear loop put the faulted bandwidth at 0.95 to 1.00 MHz at tt, 0.67 to
0.86 MHz at ss and 1.09 to 1.16 MHz at ff, so ss is the corner that fails clearly.

The whole blocks bench then ran on a patched copy at ss (``signoff sim signoff/realock.toml
blocks --corner ss``, schematic blocks and the extracted ring core). It ran to its end with no
failed section, and the row was missed:

===  ==========  ==========  ======
N    pll_bw_mhz  pll_pm_deg  icp_ua
===  ==========  ==========  ======
6    0.863       61.6        3.86
7    0.838       61.3        3.65
8    0.675       57.8        4.70
===  ==========  ==========  ======

The clean design gave 1.23 to 1.65 MHz over N at ss in the last CI run. Under the fault the
phase margin stayed met, and the model's cold starts still locked within 16.9 to 18.8 us. The
run took 854 CPU s, against 559 s for the clean bench at ss in the CI run, on a machine shared
with other runs.

The same bench at tt on a patched copy of the revision with the jitter estimate (``signoff sim
signoff/realock.toml blocks --corner tt``, 1167 CPU s on a shared machine) ran to its end and
missed both rows there:

===================  ============  ============
Figure               Clean         Fault
===================  ============  ============
pll_bw_mhz           1.75 to 1.86  0.95 to 1.00
rj_pll_ps            24.44         39.82
rj_pll_vtoi_bias_ps  24.28         39.63
rj_ilcm_ps           3.48          3.47
===================  ============  ============

The clean figures are the blocks bench's at tt without the patch, from the CI run for the
bandwidth and from the note "Random jitter estimate" for the jitter. The vtoi and bias share dominates PLL-mode jitter, and it grows
as the loop narrows, because the loop then rejects less of the flicker noise that vtoi puts on
the ring's starving current.

Bias start-up node
------------------

The start-up follower XMkick lifts nbias until the beta multiplier runs. The fault puts its source
on nsrc, the node under XM2, where its current flows into XR1 and lifts the source of XM2, which
holds the core off. The bias_start bench (``benches/bias_tb.spice`` through the deck runner)
prints the time from the supply reaching 95% to the pump reference reaching 90% of its settled
value, after a 1 us and a 10 ns supply ramp. Its two rows hold both starts within 1 us, the
plan's budget for the bias block.

``signoff sim signoff/realock.toml bias_start --corner CORNER`` on the clean worktree and on a
patched copy gave:

======  =====================  =====================  ==================
Corner  Clean start (us),      Fault start (us),      CPU s, clean/fault
        1 us / 10 ns ramp      1 us / 10 ns ramp
======  =====================  =====================  ==================
tt      0.0053 / 0.139         7.05 / 7.99            1.4 / 2.2
ss      0.0071 / 0.162         7.05 / 7.99            2.0 / 1.9
ff      0 / 0.111              7.05 / 7.99            2.7 / 2.0
======  =====================  =====================  ==================

Under the fault the pump reference settled at 0.02, 0.7 and 0.004 nA at tt, ss and ff, so the
deck printed the time that the enable stayed high after the supply, a lower bound of the start.
Both rows were missed at every corner.

Gray snapshot edge
------------------

``realock_count_sync`` takes the divided clock's Gray count into the reference domain on the
falling edge of refclk, because in lock the divided edge sits on the rising edge. The fault moves
the first two flops to the rising edge, as design review R6 warns. The synchroniser then samples
the count while it changes, so a window can read one edge more or less than N times its length.

The logic bench's divided_edge_sweep case moves the divided edge across the rising edge of refclk
while locked and checks 64 edges in every window, no loss of lock and a loss count of zero. On
the patched copy all three checks failed (40 of 156 windows off), which made failures 1 of 66
cases, and the clean logic passed all 66.

CI outcome
----------

Every fault ran inside the CI run of ``.ci/run`` with its patch on a copy. Each bench ran to its
end, and its row turned from met to missed. The clean figures are the same run's, the bias rows
for the 10 ns ramp, and the CPU time is the faulted bench's. Under the pump fault pll_bw_mhz at tt
fell from 1.75 to 1.86 to 0.95 to 1.00, and rj_ilcm_ps stayed at 3.47:

======================  ==========================  ==========================  ========
Fault                   Clean                       Fault                       CPU s
======================  ==========================  ==========================  ========
cp_reference_units      rj_pll_ps 24.44             rj_pll_ps 39.82             1173
bias_kick_node          0.111 to 0.162 us           7.99 us at tt, ss and ff    5.9
count_sync_rising_edge  0 failures in 66 cases      1 failure in 66 cases       167
======================  ==========================  ==========================  ========

CPU time in CI
--------------

A fault reruns its row's bench at every corner of the row. The pump fault names rj_pll, which
is held at tt alone, so it reruns the blocks bench at tt once, 1173 CPU s in the CI run above.
The bias fault took 5.9 CPU s, and its bench 5.7 CPU s in the specification run. The logic fault
reruns the logic bench once, 167 CPU s.
