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
1000 ppm fast and about 250 ps from its lock point and lasts 50 reference cycles; the PLL run
(N = 8) starts in lock with a 200 ps reference phase step and lasts 150 cycles. Both run the logic
through d_cosim.

RESULTS_ROWS

Random jitter, bandwidth, lock time, range, quadrature and the model's agreement have no figure yet,
because their benches are not built. They stand in `signoff/pending` with the rest of the
specification's rows that are not met, and CI prints that list.

## Use

Two commands do all the set-up and use:

| Command | What it does |
|---|---|
| `make loop` | Builds the logic's cosimulation library and runs the closed loop in ngspice at `CORNER=tt MODE=ilcm N=8` by default (`MODE=pll` or `MODE=both`), printing the lock figures, the spur and the phase spacing |
| `make test` | The test command of CI: the logic's Icarus test, pytest, `signoff run` on each configuration in `signoff/`, then the pending list |

`make loop` writes its runs under `build/loop/CORNER/`, and `make plots` redraws
`doc/lock_transient.png` from them.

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
