# realock

realock is an injection-locked clock multiplier for the PHY of a wide stacked-memory interface, on
SKY130. It takes a 100 MHz reference and delivers four quadrature phases at 600, 700 or 800 MHz
(N = 6, 7 or 8) from one 1.8 V supply. A four-stage ring oscillator is first locked by a plain
charge-pump PLL of about 2 MHz bandwidth. A short pulse at each reference edge then shorts the
first ring stage, so every reference edge realigns the ring, and two samplers read the ring at the
injection instant so that the sign of its timing error steers the pump at one eighth of its
current into the filter's large capacitor. This keeps the ring's free-running frequency on N times
the reference. The PLL is also the fallback mode.

## Block diagram

```
 ref_in ─► refbuf ─┬─► refclk ──────────────────────┬──────────► logic (SystemVerilog, clocked by refclk)
                   │                                ▼              ▲ div ▲ bb ▲ bbpol   │ codes, enables
                   └─► pulsegen ─┬─ pulse ─────┐   pfd ─ up/dn ─► cp ─┬─► lpf: vctrl ─► vtoi ─► ringcore ─► outbuf ×4 ─► ph0 ph90 ph180 ph270
                      (trim)     ├─ samp ──┐   │                     └─► lpf: vc1 (tracking, below R)   (band bank, injection switch)
                                 └─ tgate ─┼───┼──► cp                       │
                                           ▼   └──────────── injection switch (stage 0) ◄─┘
                              bbpd ×2: stage 0 gives bb, stage 2 gives bbpol
                                                     div ◄─ divider ◄─ ring stage 1
 bias (beta multiplier, start-up) ─► reference currents and vmid to every block
```

## Results

Every figure below comes from the schematic (transistor netlists with junction areas and estimated
wire loads; no block is drawn yet), from the loop bench of `signoff/realock.toml`, as run by
`signoff run` in CI at the corner given. The loop bench first runs the free-running deck to find the
band and the vctrl at which the ring runs at exactly N times the reference, then runs the whole
transistor deck twice side by side. The injection run (N = 8, tracking on) starts with the ring
1000 ppm fast and about 250 ps from its lock point and lasts 50 reference cycles. The PLL run
(N = 8) starts in lock with a reference phase step aimed at 230 ps and lasts 150 cycles. Both run
the logic through d_cosim. The figures are from the CI run of `signoff run` on this revision, at
tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C), all on the schematic.

| Figure | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| lock_drift_ps | injection | 0.005 | 1.94 | 0.35 | at most 10 |
| lock_drift_ps | PLL | 0.98 | 2.05 | 0.42 | at most 10 |
| start_error_ps | injection | 249.8 | 248.1 | 249.2 | at least 200 |
| start_error_ps | PLL | 211.1 | 195.9 | 218.5 | at least 200 |
| count_error | both | 0 | 0 | 0 | 0 |
| correction_sign | injection | 1 | -1 | 1 | 1 |
| correction_sign | PLL | 1 | 1 | 1 | 1 |
| spur_dbc | injection | -36.0 | -33.5 | -40.3 | at most -30 |
| power_mw | injection | 3.37 | 2.96 | 3.92 | at most 6 at tt (stretch 4) |
| phase_spacing_deg | injection, last reference period | 3.55 | 1.74 | 3.84 | no row (quadrature is judged by the ring bench) |
| CPU time (s) | injection | 846 | 746 | 971 | 1800 |
| CPU time (s) | PLL | 1864 | 1689 | 2051 | 1800 |

The look-ups found band 3 at 0.856 V (tt), band 2 at 1.010 V (ss) and band 6 at 0.836 V (ff). The
ring's gain at the balance spreads from 120 to 713 MHz/V over the corners.

At tt the injection run's vc1 first rises for about 28 reference cycles, while the locked crossing
settles from 65 to 49 ps after samp, then falls, and ends slightly closer to the balance than it
started. The samplers' balance sits within a few picoseconds of samp timing, so correction_sign
is met only narrowly at tt, and at ss it is not. The plot is the tt run.

![Lock transient at tt](doc/lock_transient.png)

Random jitter, bandwidth, lock time, range, quadrature and the model's agreement have no figure yet,
because their benches are not built. They stand in `signoff/pending` with the rest of the
specification's rows that are not met, and CI prints that list.

## Use

Two commands do all the set-up and use:

| Command | What it does |
|---|---|
| `make loop` | Builds the logic's cosimulation library and runs the closed loop in ngspice at `CORNER=tt MODE=ilcm N=8` by default (`MODE=pll` or `MODE=both`), printing the lock figures, the spur and the phase spacing |
| `make test` | The test command of CI: the logic's Icarus test, pytest, `signoff run` on each configuration in `signoff/`, then the pending list |

`make loop` writes its runs under `build/loop/CORNER/`. After `make loop MODE=both`, `make plots`
redraws `doc/lock_transient.png` from them (`LOOP_RUN=` points it at another run folder, such as
the one that `signoff run` leaves under `build/signoff/`).

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. It judges
every figure against the specification's limits, and only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands on the list in `signoff/pending`. The benches
also need ngspice 45 with d_cosim, Verilator (through `ngspice vlnggen`), Icarus Verilog, the
SKY130 kit under `$PDK_ROOT`, and Python with numpy, scipy, control, matplotlib and pytest.
`.ci/run` installs the Python packages and the build tools.

## Layout of the sources

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, `realock_top.spice` (the wiring) and `logic.spice` (bridges, cosimulated logic and its output buffers) |
| `rtl/` | The control logic in SystemVerilog, and the one-vector wrapper for d_cosim |
| `benches/` | Block decks, and the behavioural stand-ins used to bring the loop up |
| `analysis/` | The loop bench and the measurement code |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, the logic's Icarus test, and test inputs |
| `doc/` | The design review table, notes on design failures, and plots |
