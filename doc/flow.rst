The logic through the OpenROAD flow
===================================

The control logic (`realock_ctrl` and the modules under it in `rtl/`) goes through the stock
OpenROAD-flow-scripts flow on sky130hd, from synthesis to a routed layout, and the routed netlist
is then timed on its extracted wiring at a slow and a fast Liberty corner. `make flow` runs it by
hand in `build/flow/`, and the bench `flow` of `signoff/realock.toml` runs it from scratch in its
own folder. The command is `python3 -m analysis.flow`, which calls the flow's Makefile with
`flow/config.mk`, reads the detailed router's final report and times each corner with
`flow/timing.tcl`. Nothing of the flow or the kit is copied into the project.

Flow settings
-------------

We keep the flow's defaults except for the settings below.

==========================  ===================================  ==========================================
Setting                     Value                                Reason
==========================  ===================================  ==========================================
`SYNTH_HDL_FRONTEND`        slang                                SystemVerilog sources
`ADDER_MAP_FILE`            empty                                ripple adders missed the slow corner
`CORE_UTILIZATION`          40%                                  die of 180 x 180 um
`PLACE_DENSITY`             0.60                                 platform default
`CORNERS`                   slow fast                            repair at both Liberty corners
`SETUP_SLACK_MARGIN`        0.1 ns                               margin for the extracted wiring
`HOLD_SLACK_MARGIN`         0.1 ns                               same
`FASTROUTE_TCL`             `flow/fastroute.tcl`                 met1 adjusted by 90%, the rest by 20%
`PRE_GLOBAL_ROUTE_TCL`      `flow/pin_access.tcl`                one access point a pin
`DETAILED_ROUTE_ARGS`       `-min_access_points 1`, defaults     one access point a pin, as in global route
`SKIP_REPORT_METRICS`       1                                    no metrics reports are read
`NUM_CORES`                 1                                    least CPU time
==========================  ===================================  ==========================================

The flow stops at `route` (`5_route.odb`, after fill). The flow's `make lvs` fails as installed,
and no step relies on it or on the GDS.

Corners
-------

The kit has no standard-cell Liberty at the specification's ss corner (1.71 V, 125 C) or at its
ff corner (1.89 V, -40 C). We use the nearest views, which lie beyond them in supply.

======  =================================  =================================================
Corner  Liberty                            Extraction (OpenRCX)
======  =================================  =================================================
slow    `sky130_fd_sc_hd__ss_100C_1v60`    `rules.openrcx.sky130A.max.calibre` (maximum RC)
fast    `sky130_fd_sc_hd__ff_n40C_1v95`    `rules.openrcx.sky130A.min.calibre` (minimum RC)
======  =================================  =================================================

Each corner is timed in its own OpenROAD session with only its Liberty loaded. The session reads
`5_route.odb` and `flow/constraint.sdc`, extracts the routed wiring with the corner's rules, reads
the SPEF back and propagates the clocks.

Constraints
-----------

==========================  ============================================================
Item                        Constraint
==========================  ============================================================
refclk                      10 ns
div                         4 ns, the fastest band divided by 6 during the band search
Uncertainty                 0.2 ns setup, 0.05 ns hold, both clocks
Inputs                      2 ns max and 0 ns min after the rising edge of refclk
Outputs                     2 ns max and 0 ns min before the rising edge of refclk
Drivers and loads           `sky130_fd_sc_hd__buf_2` on every input, 10 fF on every output
div to refclk               `set_max_delay 4.0 -ignore_clock_latency`, no hold check
rst_n to div                `set_max_delay 6.0 -ignore_clock_latency`, no hold check
On-chip variation           `set_timing_derate` 0.95 early and 1.05 late, cells and nets
==========================  ============================================================

The port budgets count from refclk at the port, because the analog blocks take the same edge.
The outputs that change on the falling edge (trk_up, trk_dn and samp_trim) therefore have half a
period less 2 ns to reach their blocks before the next rising edge. refclk and div are
asynchronous while the band is searched and the PLL acquires. The only path between them is the
Gray count into its two-flop synchroniser, where one bit moves per div edge, and the 4 ns bound
keeps the skew between its bits under one div period. The reset is released with the div
counter possibly running, and its bound keeps every counter bit within one div period after
the 2 ns input delay.

The timing script sets the derate again after reading the SDC, writes the constraints back out
with `write_sdc`, and the bench reads `derate_pct` from that file: the smallest of the early and
late margins on cell and net delays. The slack of a corner is the worst of setup, hold, recovery
and removal over every timed endpoint, output budgets included.

Results
-------

Runs: `signoff sim signoff/realock.toml flow`, twice on this revision with the same figures,
then the CI run of `.ci/run` and `make flow` on a fresh clone, both again with the same figures,
routed layout with extracted wiring.

================================  =========  =========
Figure                            slow       fast
================================  =========  =========
Setup slack (ns)                  0.226      1.929
Hold slack (ns)                   0.489      0.111
Recovery slack (ns)               0.489      1.943
Removal slack (ns)                1.356      0.484
================================  =========  =========

==============================  =============
Figure                          Value
==============================  =============
route_violations                0
slack_slow_ns                   0.226
slack_fast_ns                   0.111
derate_pct                      5
Logic cells                     1539
Logic cell area                 15026 um2
Core area                       30910 um2
CPU time                        319 and 326 s, 238 s in CI
Wall time                       325 and 335 s, 241 s in CI
==============================  =============

The cell count and area take standard cells and ties, and leave out taps and fill. The worst
setup path at the slow corner ends at the output samp_trim[4], launched on the falling edge of
refclk, and the worst hold path at the fast corner is the direct connection between the
synchroniser's two stages. The detailed router needed four iterations, and the flow's antenna
check found no violation.

Run time
--------

The flow's logs give the CPU time of every step. Pin access in global routing and the
detailed router's iterations take most of it, and both are set by how many access points each
cell pin gets. The flow's global route script gives `pin_access` no argument for that, so the
hook `flow/pin_access.tcl` wraps the command with `-min_access_points 1`. The routes are the
same with one thread or two, and one thread took 13% less CPU time (runs 3 and 7 below).

=================================  ==============  ==============
Step                               Before (CPU s)  Now (CPU s)
=================================  ==============  ==============
Synthesis                          12              13
Floorplan                          10              10
Placement                          36              24
Clock tree                         14              10
Global route                       269             103
of which pin access                199             67
Detailed route                     285             130
Fill                               3               3
Make, start-up and timing          31              34
Total                              660             326
=================================  ==============  ==============

"Before" is a run of the previous settings on this revision, "now" the second bench run above.
The CPU time of the same work moves by up to 20% with the load on the shared machine: the
kept settings took 267 s in a quieter trial. Every trial below is a single run of
`analysis.flow` from scratch, unless it says otherwise, and every one that finished ended with
no route violation and positive slack at both corners.

====  ===========================================  ==========  =============  =====  ====
Run   Settings                                     Iterations  Slack (ns)     CPU s  Kept
====  ===========================================  ==========  =============  =====  ====
0     previous settings, two threads               5 (685)     0.185, 0.108   660
1     0 with one access point a pin (from CTS)     5 (647)     0.171, 0.108   434    yes
2     1 with met1 adjusted by 80%                  4 (383)     0.231, 0.111   348
3     1 with met1 adjusted by 90%                  4 (379)     0.226, 0.111   307    yes
4     1 with met1 adjusted by 100%                 4 (455)     0.103, 0.113   394
5     1 with signals from met2 up                  (3526)      stopped
6     3 with 55% core utilisation                  5 (351)     0.224, 0.109   311
7     3 with one thread                            4 (379)     0.226, 0.111   267    yes
8     7 without metrics reports                    4 (379)     0.226, 0.111   329    yes
9     7 without the access point hook              4 (398)     0.231, 0.111   557
10    8 with met1 adjusted by 95%                  4 (379)     0.226, 0.111   292
11    8 with met2 to met5 adjusted by 10%          6 (348)     0.229, 0.109   359
12    8 with placement density 0.50                6 (353)     0.149, 0.109   288
13    8 with placement density 0.70                4 (436)     0.217, 0.123   325
14    8 with signals up to met4 only               6 (381)     0.241, 0.105   388
15    8 with 30% core utilisation                  4 (333)     0.139, 0.113   350
16    8 with 48% core utilisation                  4 (363)     0.036, 0.108   319
====  ===========================================  ==========  =============  =====  ====

Iterations counts the detailed router's iterations, with the violations of the first in
parentheses, and the slack is the worst at the slow and then the fast corner. Run 1 reran
global and detailed routing on the clock tree of run 0, and its CPU time adds the 72 s of run
0's steps up to the clock tree. Run 5 was stopped in its first detailed routing iteration. Run 8
took 6 CPU s less than run 7 from floorplan to clock tree for the same work, while the machine
was busier during routing. The runs with the hook also gave `-min_access_points 1` to the detailed
router. Its routes on the global routes of run 7 were the same without it, so it is not set there.

The first routed run missed setup at the slow corner by 12.7 ns. The changes to the logic that
closed it are in the failure note "Window arithmetic too slow for the slow corner".
