# realock

realock is an injection-locked clock multiplier for the PHY of a wide stacked-memory interface, on
SKY130. It takes a 100 MHz reference and delivers four quadrature phases at 600, 700 or 800 MHz
(N = 6, 7 or 8) from one 1.8 V supply. A four-stage ring oscillator is first locked by a plain
charge-pump PLL of about 2 MHz bandwidth. A short pulse at each reference edge then shorts the
first ring stage, so every reference edge realigns the ring. Two samplers read the ring just before
the pulse acts, on stages whose crossings still carry the error of the whole reference period, and
the sign of that error steers the pump at one eighth of its current into the filter's large
capacitor. This keeps the ring's free-running frequency on N times the reference. The samplers'
timing is calibrated by the logic at every hand-over from the PLL. The PLL is also the fallback
mode.

## Block diagram

```
 ref_in ─► refbuf ─┬─► refclk ──────────────────────┬──────────► logic (SystemVerilog, clocked by refclk)
                   │                                ▼              ▲ div ▲ bb ▲ bbpol   │ codes, enables
                   └─► pulsegen ─┬─ pulse ─────┐   pfd ─ up/dn ─► cp ─┬─► lpf: vctrl ─► vtoi ─► ringcore ─► outbuf ×4 ─► ph0 ph90 ph180 ph270
                  (width trim,   ├─ samp ──┐   │                     └─► lpf: vc1 (tracking, below R)   (band bank, injection switch)
                   samp_trim, N) └─ tgate ─┼───┼──► cp                       │
                                           ▼   └──────────── injection switch (stage 0) ◄─┘
                     bbpd ×2 before the pulse: stage 3 gives bb, stage 1 gives bbpol
                     outbuf: ph0 from p1, ph90 from p3, ph180 from n1, ph270 from n3
                                                     div ◄─ divider ◄─ ring stage 2
 bias (beta multiplier, start-up) ─► reference currents and vmid to every block
```

## Operation

After reset the logic holds the ring's kick while the bias settles, searches the band whose
frequency at vmid is nearest N times the reference, and locks the PLL. A band that lies more than
half a band step from the target, as the end bands can at the supply and temperature ends, is
counted for a second window and kept when both windows together lie within 13 of 128 counts of it,
well inside its vctrl reach. Two good 64-cycle count windows and a 3 us hold later, SAMP_CAL turns
injection on with tracking held off and searches samp_trim for the code at which the samplers'
error sign balances. INJ_ON then enables tracking, and LOCKED follows once a count window is good
and the error signs balance. A calibration that ends on an end code, or injection that does not
lock within eight windows, is a failed attempt and returns to PLL_ACQ. After three failed attempts
the part stays in PLL mode (PLL_LOCKED), which the mode override also enters and leaves. A wrong
count, or an error sign that stays one-sided for 4096 cycles, ends LOCKED and restarts at PLL_ACQ.

Modes 1 and 2 entered from IDLE go straight to PLL_ACQ and INJ_ON, and skip the bias wait, the
kick and the band search. At 125 C a ring held in its equal-node state does not start without the
kick (seen at ss, and at tt and ff at 125 C).

| State | Code | Lock output |
|---|---|---|
| IDLE | 0 | low |
| RESET | 1 | low |
| BIAS_WAIT | 2 | low |
| BAND_SEARCH | 3 | low |
| PLL_ACQ | 4 | low |
| INJ_ON | 5 | low |
| LOCKED | 6 | high |
| PLL_LOCKED | 7 | high |
| CAL_FAIL | 8 | low |
| SAMP_CAL | 9 | low |

## Registers

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0x0 | CTRL | [0] enable, [2:1] mode (0 automatic, 1 PLL only, 2 injection only), [3] band override, [6:4] override band | 0x00 |
| 0x1 | NSEL | [1:0] divide ratio: 0 for N = 6, 1 for N = 7, 2 or 3 for N = 8 | 0x02 |
| 0x2, 0x3, 0x4 | TRIM6, TRIM7, TRIM8 | [2:0] pulse width code for N = 6, 7, 8 | 0x04 |
| 0x5 | SAMP_TRIM | [4:0] samp_trim code, [5] use this code instead of the calibrated one | 0x10 |
| 0x8 | STATE | [3:0] state (read only) | |
| 0x9 | STATUS | [2:0] band, [3] lock, [4] cal_fail, [5] PLL mode (read only) | |
| 0xA | LOSS | losses of lock, saturating (read only) | |
| 0xB | SAMP_STATUS | [4:0] calibrated samp_trim, [5] samp_cal_fail (read only) | |

A write to NSEL or to the band override restarts the band search, and a write to CTRL that keeps
the part enabled restarts at PLL_ACQ, so PLL mode can be forced and released.

## Results

The ring core is drawn (below), and every bench simulates its extracted netlist (Magic,
capacitance only). The other blocks are still schematics with junction areas and estimated wire
loads. The loop, blocks, quadrature and CI time tables below come from the CI run of commit
e6614f5 (`.ci/run` on a fresh clone, the ring core's second revision), which gave every figure of
the CI run of 708ad40 again but the CPU times, and the layout section from the ring core's own
sign-off run. `doc/datasheet.md` carries the first revision's figures but for lock_time and
power, which come from the run of 708ad40, and says so.
Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V,
-40 C, low).

The loop bench looks the band, the balance vctrl, the lock point and the samp_trim code up on
transistors at that corner, then runs the whole transistor deck (logic through d_cosim). The
injection run (N = 8, tracking on) starts with the ring 1000 ppm fast and about 250 ps early,
on the falling crossing of stage 0 at ss and the rising one at tt and ff, and lasts 35 reference
cycles. The PLL runs in two parts: a settling run with the PFD, pump, filter and vtoi on
transistors and one phase accumulator for ring, divider and buffers, fitted to the look-ups, and
ten cycles of the whole deck started in lock, both after a reference phase step of about 260 ps.
Every run starts from the balance that the look-ups found, with stage 0 held partly switched at
the operating point. The ring look-up also prints band_drift_ppm, the drift of the ring's period
from 20 to 150 ns after the band change from band 7 to band 0, which must stay within 100 ppm, and
`--lookups-only` stops the bench after the look-ups.

| Figure (drawn core) | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| lock_drift_ps | injection / settling | 0.54 / 0.18 | 0.62 / 0.28 | 0.84 / 0.03 | at most 10 |
| start_error_ps | injection / settling / ten-cycle | 249 / 262 / 274 | 250 / 262 / 261 | 246 / 263 / 4017 | at least 200 |
| count_error | injection / ten-cycle | 0 / 0 | 0 / 0 | 0 / 1 | 0 |
| correction_sign | injection / ten-cycle | 1 / 1 | -1 / 1 | 1 / 1 | 1 |
| spur_dbc | injection | -39.3 | -49.7 | -38.8 | at most -30 |
| power_mw | injection | 4.53 | 4.00 | 5.70 | at most 6 at tt (stretch 4) |
| step_agreement_pct | model against injection | 25.3 | 288.1 | 326.5 | at most 20 |
| phase_spacing_deg | injection | 1.52 | 3.01 | 3.02 | |
| samp_trim | look-up (band) | 15 (1) | 19 (0) | 5 (4) | inside 1 to 30 |
| CPU time (s) | whole bench | 1141 | 1113 | 1394 | |

The power at tt divides as ring 2.14 mW, output buffers 1.60, vtoi 0.34, pulse generator 0.15,
divider 0.12, pump 0.08, bias 0.07, samplers 0.02 and reference buffer 0.02, so the stretch row of
4 mW is missed. The model's pulse removes one share beta of any error, while on transistors the
share depends on the error, which is why the agreement fails. The whole-deck free runs that give
the loop bench its balance are counted within some tens of ns of their DC start, while the ring
still runs fast. At ss their balance lies 2183 ppm below the settled offset deck's, so the
injection run starts below the settled balance and tracking moves vc1 up, away from the look-up's
balance (correction_sign -1), and at ff the ten-cycle PLL run started 4 ns from lock and slipped a
cycle. Both rows stand in `signoff/pending`.

The blocks bench runs the block decks at the corner, the linear loop (python-control) and the
model's cold starts (`make blocks CORNER=`). It also runs the model's band search and PLL
acquisition on the tuning tables of the corner's process at 1.71 and 1.89 V and -40 and 125 C for
every N, and search_refusals counts the searches that refuse a band whose window holds the target.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| f_low_mhz (drawn core) | 278.8 | 224.0 | 356.0 | at most 600 |
| f_high_mhz (drawn core) | 1147.5 | 911.6 | 1425.1 | at least 800 |
| band_overlap_pct (drawn core) | 89.3 | 64.9 | 106.1 | at least 5 |
| pll_bw_mhz, lowest to highest over N (linear loop on drawn-core figures) | 1.98 to 2.07 | 1.35 to 1.75 | 2.24 to 2.32 | 1 to 4 |
| pll_pm_deg (same) | 65.2 to 65.3 | 65.1 to 65.3 | 64.7 to 64.9 | at least 50 |
| lock_time_us, worst over N (model) | 15.0 | 17.1 | 15.8 | at most 20 |
| search_refusals (model on the four end tables, every N) | 0 | 0 | 0 | 0 |
| samplers' settled balance, N = 6 / 7 / 8 (drawn core, code) | 16.5 / 14.5 / 15.5 | 24.5 / 20.5 / 20.5 | 4.5 / 4.5 / 5.5 | |
| samp_margin_codes, to the nearer end code | 14.5 | 6.5 | 4.5 | at least 2 |
| beta at width codes 0 to 3 | 0.86 / 0.91 / 0.86 / 0.78 | 0.77 / 0.79 / 0.71 / 0.61 | 0.90 / 0.95 / 0.94 / 0.89 | |
| rj_pll_ps, PLL mode, estimate | 23.5 | | | at most 30 at tt |
| rj_ilcm_ps, injection mode, estimate | 3.92 | | | at most 9 at tt (stretch 7) |
| CPU time (s) | 783 | 702 | 843 | |

The offset deck counts the free-running ring only after four reference periods from its DC start,
because the ring runs about 2000 ppm fast before that, and its run at the balance goes on into the
injected cycles. The blocks bench at every corner and crossing outside CI (`make blocks
CORNER=`, extracted core, committed netlists) gives the table's balances again, and at the
crossings 20.5 to 23.5 codes at ss_cold, 10.5 to 14.5 at ff_hot, 4.5 to 7.5 at ss_rc and 27.5 to
29.5 at ff_rc, 1.5 codes from the top at N = 8, which stands in `signoff/pending` (failure note on
the samp range, which also shows that a balance holds to one code).

![Tuning of every band at tt, ss and ff, ring_tune deck alone on the schematic core](doc/tuning.png)

The tuning curves come from the ring_tune deck run alone at each corner on the schematic core
(`python3 -m analysis.spicerun benches/ring_tune.spice --corner CORNER --param points=3 --param balance=0`),
and `make plots TUNING_RUN=build/blocks/{corner}` draws them from the blocks bench instead.

With the kick that the logic gives in BIAS_WAIT the ring starts from the equal-node state in band
0 at vctrl 1.25 V and in band 7 at 0.45 V at tt and ss, and in band 7 at ff. In band 0 at 1.25 V at
ff it does not start after the kick (ring-start-ff in `signoff/pending`). A band selected at
either temperature extreme holds N times the reference at the other. The logic bench on the model
ran 66 cases with no failure, and the Icarus reset test left no output unknown.

Random jitter is an estimate from simulated sensitivities and device noise (charge kicks on the
extracted core, `.noise` of the cell, vtoi, bias, filter and pump, a Leeson fit, and each source
through the loop's transfer function in its mode), integrated from 10 kHz to 50 MHz at 800 MHz
and tt. The blocks bench gave 23.5 ps in PLL mode and 3.92 ps in injection mode. The note "Random
jitter estimate" in `doc/` gives the method and every source's share on an earlier run.

The bias_start bench runs the bias deck alone on the schematic. Its rows hold the bias start
within 1 us of the supply after a 1 us and a 10 ns ramp, and CI gave 0.005 / 0.139 us at tt,
0.007 / 0.162 us at ss and 0 / 0.111 us at ff. Three faults are planted by the sign-off run, each
in a copy, and each turned its row from met to missed in CI: the pump reference diode with 48
units, which halves Icp and raised rj_pll_ps to 38.2 (pll_bw_mhz at tt fell to 1.05 to 1.09);
the bias start-up follower on the wrong node, which left the bias off for 8.0 us; and the Gray
snapshot of the divided count on the rising edge of refclk, which failed the logic bench's sweep
of the divided edge. The note "Planted faults" in `doc/` gives their runs.

Quadrature, the model's agreement, the loop bench's count and correction rows at ff and ss, the
ring's start in band 0 at 1.25 V at ff, the samplers' margin at ff_rc, the output buffer's edge
and power budgets and the CPU budgets of the benches stand in `signoff/pending`, which CI prints,
each with its reason. The runs at the crossings are recorded in the notes "Ring,
vtoi, pump and bias at the crossings", "Tracking detector over corners and crossings" and
"Reference buffer, PFD, filter, divider and output buffer at the crossings" in `doc/`.

![Lock transient at tt, loop bench in CI, drawn ring core](doc/lock_transient.png)

### Quadrature

The ring bench runs the drawn core with the pulse generator, both samplers, the four output
buffers and 100 fF of spine each, injection on at 800 MHz, with vctrl at the balance and samp on
the sampled crossing, one mismatch sample a run. It takes the largest deviation from 90 degrees
among the 32 spacings of one reference period at the spine, at the balance (quad_balance_deg) and
in two periods with the error before the pulse at +5 ps and -5 ps, the most that the spur budget
leaves after calibration and drift. quad_error_deg is the worse of those two. The table comes
from the CI run of this revision (`.ci/run` on a fresh clone, extracted core).

| Figure (drawn core, second revision, 20 samples) | tt | ss | ff | Limit |
|---|---|---|---|---|
| quad_error_deg (error before the pulse at 5 ps, worse sign), mean + 3 sigma | 4.79 | 4.80 | 3.46 | at most 4 |
| quad_balance_deg (at the balance), mean + 3 sigma | 3.45 | 3.77 | 3.41 | |
| same without the injected cycle, mean | 1.51 | 1.60 | 1.24 | |
| buffer delay spread, mean (ps) | 2.50 | 2.76 | 2.04 | |
| samples whose samp stops at code 31 | 10 | 17 | 0 | |
| CPU time (s), 20 samples | 849 | 938 | 1402 | |

The first revision, which read the outputs from stages 0 and 2, gave 22.4, 20.7 and 22.4 deg at
the balance. With the outputs on stages 1 and 3 the plateau that the injection switch holds no
longer reaches the spine, and the resized buffer first stage halved the buffers' delay spread.
The worst spacing still lies in the injected cycle: the pulse pulls ph180 early and the error
before the pulse adds beta times delta to the same spacing (measured budget in
`doc/design_review.rst`). The row is met at ff and not at tt and ss. Since the samp range moved
earlier, the crossing on which the bench puts samp lies beyond code 31 in most samples at tt and
ss, so samp stops up to a few codes before it, on the side where SAMP_CAL leaves it.

### Ring core layout

| Figure (extracted layout) | Value |
|---|---|
| Area | 77.4 x 76.3 um, 5904 um2 |
| Transistors, MIM capacitors | 183, 24 |
| Wiring per ring node | 11.7 to 12.8 fF |
| core.f_high_mhz at tt / ss / ff | 1153 / 916 / 1432 (at least 800) |

The figures come from `signoff run signoff/ringcore.toml -j 1` on this revision (plate holders of
0.42/0.5 um, vtoi's conversion resistor of 11.2 kOhm), which ended SIGNOFF PASS; the core bench
loads the core with vtoi, and the same run on commit 6c417bf~1, where the resistor was 13.1 kOhm, gave
core.f_high_mhz of 1086 / 873 / 1326. The wiring per node is from the same run on commit 2e22841,
whose holders were 1 um long. The run on 2e22841 also ended SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match in Netgen (155
devices after parallel fingers are merged, 17 ports), and core_f_high met at every corner. Its
fault, the 4x band capacitor drawn 2.6% narrow, is refused by LVS. The run took 49 CPU seconds
(of which the three core benches took 32) and 48 seconds of wall time.

The sign-off's DRC, the kit's KLayout deck and Magic's, does not report a miss of the enclosure
of diffusion and tap by their implants (nsd.5a and psd.5a, 0.125 um, butting edges excepted); the
KLayout deck has no such rule.
`python3 -m analysis.implants build/ringcore.gds` checks these two rules, and pytest runs it on
the built core (`tests/test_implants.py`): it finds no miss on this revision. Each tap's implant
in the node blocks reaches 0.125 um beyond the tap's inner end.

The buffer copies on p0, n0 and n2 are drawn as the buffer first stage (pfet 5/0.15, nfet
3.4/0.25) in two fingers each, with the drains on the outer rows, and the schematic gives them
nf=2 with the same junction areas. Compared with the former copies of 4/0.15 and 2/0.15, the
larger gates lower core.f_high_mhz at ss from 894 (the same run on commit 01d3728) to 864. The
holders shortened from 1 to 0.5 um raise it to 873 (failure note on the holders).

Each node block carries the kick devices, its input copies (buffer and sampler copies on p0, n0
and n2, the sampler copy alone on p2), the band switches and their MIMs, and one holder for each
bottom plate, drawn above the plate. The band complements and the vhold diodes sit in the corner
between blocks p0 and n0, and reach the blocks through four rings of their own. The output taps
p1, n1, p3 and n3 carry no copy and are wired alike. The nodes with a buffer copy (p0, n0, n2)
carry 0.7 to 1.0 fF more wiring than the others, mostly to the copy's output.

![Ring core layout from build/ringcore.gds](doc/ringcore_layout.png)

The logic through the stock OpenROAD flow on sky130hd (`make flow`) routed with no violation in
CI, and its extracted layout met setup and hold with a 5% derate, with a worst slack of 0.193 ns
at the slow corner and 0.110 ns at the fast one, in 1710 cells and 185 CPU seconds. The note "The
logic through the OpenROAD flow" in `doc/` gives its settings.

### CI time

`.ci/run` on a fresh clone of commit e6614f5 beside a copy of the shared documents, with HOME
empty, took 38 minutes of wall time on eight cores and 175 CPU minutes (user 10420 s, system
69 s), over the 150 that CI is allowed (ci-cpu-time in `signoff/pending`). ringcore ended SIGNOFF
PASS, and realock SIGNOFF OPEN with every failure on the pending list. The CI run of 708ad40 took
143 CPU minutes, and only the offset deck's look-back for a stage 0 crossing has changed since. In
the run of e6614f5 the offset deck at ff for N = 6 took 161 CPU s, and 89 s outside CI beside two
other runs, for the same number of iterations within 0.03 %, so the benches' CPU grows with the
load that CI puts on the machine. On a fresh clone of 7910e56 (the ring core's tap implants and
the blocks bench's time-out changed since e6614f5), on an eight-core 2 GHz AMD EPYC of family 23,
`.ci/run` took 78 minutes of wall time and 444 CPU minutes (user 26511 s, system 158 s), with the
same verdicts and open figures; there the blocks bench took 2374, 2094 and 2772 CPU s at tt, ss
and ff, and 2065 s at tt outside CI.

| Bench (CPU s) | tt | ss | ff | All |
|---|---|---|---|---|
| loop | 1141 | 1113 | 1394 | 3648 |
| ring, 20 samples | 849 | 938 | 1402 | 3188 |
| blocks | 783 | 702 | 843 | 2328 |
| faults (pump reference at tt, bias kick, count sync) | | | | 838 |

## Use

| Command | What it does |
|---|---|
| `make blocks CORNER=tt` | The blocks bench at one corner or crossing on the extracted ring core, as sign-off runs it: every block deck the model needs, the linear loop and the model's cold starts, in `build/blocks/CORNER/` |
| `make loop CORNER=tt MODE=both N=8` | The loop bench: look-ups, the injection run, and the PLL's settling and ten-cycle runs (`MODE=ilcm` or `MODE=pll` for one of them), with the logic cosimulated, on the extracted ring core, in `build/loop/CORNER/` |
| `make logic` | The logic's self-checking bench on the real-number model, and its Icarus reset test |
| `make isf CORNER=tt [BAND=4]` | Charge kicks on every node of the extracted ring core at two sizes (impulse sensitivity) and `.noise` of the delay cell, vtoi with the bias, the filter and the pump, in `build/isf/CORNER/`; a band that N = 8's search does not select runs at the ratio whose band it is |
| `make budget CORNER=tt MODE=pll` | The Leeson fit of the ring and every noise source through its transfer function in PLL or injection mode (`MODE=ilcm`), integrated from 10 kHz to 50 MHz, with each source's share; runs `make isf` and the block decks it needs when their results are missing |
| `make noise-plot` | Redraws `doc/phase_noise.png` from the budget run |
| `make flow` | The logic through the stock OpenROAD flow on sky130hd in `build/flow/`, then its routed layout timed at the slow and fast Liberty corners |
| `make test` | The test command of CI: the logic's Icarus test, pytest, `signoff run` on each configuration in `signoff/`, then the pending list |
| `make layout` | Draws the ring core into `build/ringcore.gds` (`signoff run signoff/ringcore.toml` checks and extracts it) |
| `make plots` | Redraws `doc/lock_transient.png` from a loop run (`LOOP_RUN=` names the folder), `doc/ringcore_layout.png` from the built GDS, and `doc/tuning.png` from the tuning tables of three corners (`TUNING_RUN=` names the folders, with `{corner}` in the path) |
| `make datasheet` | Writes `doc/datasheet.md` from the tables that the last `signoff run` of each configuration left in `build/signoff/`, after a whole sign-off run of any configuration that has none yet |

One block deck runs at a corner or crossing with
`python3 -m analysis.spicerun benches/DECK.spice --corner CORNER [--param NAME=VALUE]`. The
crossings are ss_cold (ss at -40 C), ff_hot (ff at 125 C and 1.71 V), ss_rc (ss with resistors and
capacitors low) and ff_rc (ff with them high).

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. It judges
every figure against the specification's limits, and only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands on the list in `signoff/pending`. The benches
also need ngspice 45 with d_cosim, Verilator (through `ngspice vlnggen`), Icarus Verilog, the
SKY130 kit under `$PDK_ROOT`, Magic and Netgen (through `signoff`), Python with the klayout module
(`$PYTHON_EXE`) for the layout script, and Python with numpy, scipy, control, matplotlib, pytest and the
klayout module (for the implant check in pytest).
`.ci/run` installs the Python packages and the build tools.

## Layout of the sources

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, `realock_top.spice` (the wiring) and `logic.spice` (bridges, cosimulated logic and its output buffers) |
| `rtl/` | The control logic in SystemVerilog, and the one-vector wrapper for d_cosim |
| `flow/` | The OpenROAD flow's design settings, constraints, global routing layers and timing script |
| `benches/` | Block decks, and the behavioural stand-ins of the PLL settling run |
| `analysis/` | The blocks, loop, logic and flow benches, the deck runner, the linear loop and the measurement code |
| `model/` | The real-number model of the analog blocks, one module per block, wrapped around the logic |
| `layout/` | The ring core's layout script (klayout.db) |
| `signoff/` | The sign-off configurations (the product of kind models, the ring core of kind analog), the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, the logic's Icarus test, test inputs and the planted faults |
| `doc/` | The design review table, the runs at the crossings, notes on design failures, and plots |
