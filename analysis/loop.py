import argparse
import json
import os
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from analysis import measure, model, rawfile, spicerun
from analysis.netlist import (BLOCKS, ROOT, derive, extracted_netlist, kit_cells, parse_subckt, referenced_cells,
                              standalone_netlist, strip_blocks, subckt_blocks, subckt_text)

FREF = 100e6
T_REF = 1 / FREF
COSIM = ROOT / "build" / "logic" / "realock_cosim.so"
STANDINS = ROOT / "benches" / "standins.spice"
SAMP_DECK = ROOT / "benches" / "track_offset.spice"
TOP = ROOT / "spice" / "realock_top.spice"
LOGIC = ROOT / "spice" / "logic.spice"

# REGISTER MAP
CTRL = 0x0
NSEL = 0x1
TRIM = {6: 0x2, 7: 0x3, 8: 0x4}
SAMP = 0x5
MODE_PLL = 1
MODE_ILCM = 2

# Filter capacitors as designed
C1 = 51e-12
C2 = 2.55e-12

# Pulse width code for each N, the logic's reset value
TRIM_CODE = {6: 4, 7: 4, 8: 4}

# INSTANCES LEFT OUT
SETTLE_REMOVED = ["Xring", "Xdivider", "Xbb", "Xbbpol", "Xout0", "Xout90", "Xout180", "Xout270"]
RING_REMOVED = ["Xrefbuf", "Xpulsegen", "Xpfd", "Xcp", "Xlpf", "Xlogic"]
PULSE_KEPT = ["Xrefbuf", "Xpulsegen"]

# TIMING
CONFIG_START = 2e-9
CONFIG_SPACING = 3.5e-9
CONFIG_HIGH = 1.5e-9
TRAIN_HIGH = 4.7e-9
PAD_EDGE = 300e-12
HALF_EDGE = PAD_EDGE / 2  # ref_in is at half swing halfway up its edge


def control_word(enable, mode, band):
    return enable | (mode << 1) | (1 << 3) | (band << 4)


def samp_word(code):
    return (1 << 5) | code


# TIMELINE


@dataclass
class Timeline:
    edges: list  # start of each rising edge of the pad reference, s
    highs: list  # time the pad stays high after each edge, s
    writes: dict  # edge index -> (address, data)
    loop: int  # index of the edge at which the sequencer acts
    stop: float


def make_timeline(n, mode, band, trim, samp_trim, loop_edges, gap=T_REF, enable=1, stop=None):
    """Register writes on closely spaced edges, the enable write, then the loop's 100 MHz edges.

    The band override goes first, so the band settles early. The sequencer acts at the first
    loop edge, gap after the enable write, and a run is placed by its gap alone: up to that
    edge it is alike the look-up of its mode.
    """
    config = [(CTRL, control_word(0, mode, band))]
    if n != 8:
        config.append((NSEL, n - 6))
    if trim is not None:
        config.append((TRIM[n], trim))
    if samp_trim is not None:
        config.append((SAMP, samp_word(samp_trim)))
    edges = [CONFIG_START + CONFIG_SPACING * k for k in range(len(config))]
    highs = [CONFIG_HIGH] * len(edges)
    writes = dict(enumerate(config))

    enable_edge = max(10e-9, edges[-1] + 5e-9)
    writes[len(edges)] = (CTRL, control_word(enable, mode, band))
    edges.append(enable_edge)
    edges += [enable_edge + gap + k * T_REF for k in range(loop_edges)]
    highs += [TRAIN_HIGH] * (1 + loop_edges)
    return Timeline(edges, highs, writes, len(config) + 1, stop or edges[-1] + 2.5e-9)


def pwl(points):
    body = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return "PWL(" + "\n+ ".join(textwrap.wrap(body, 96)) + ")"


def reference_source(timeline, vdd):
    points = [(0.0, 0.0)]
    for start, high in zip(timeline.edges, timeline.highs):
        if start < points[-1][0]:
            raise ValueError(f"reference edge at {start:.3e} s overlaps the previous one")
        points += [(start, 0.0), (start + PAD_EDGE, vdd), (start + PAD_EDGE + high, vdd),
                   (start + 2 * PAD_EDGE + high, 0.0)]
    return pwl(points)


def bus_sources(timeline, vdd):
    """Address, data and write enable, set up 1.2 ns ahead of each write edge and held 1 ns after it."""
    order = sorted(timeline.writes)
    times = [timeline.edges[k] for k in order]
    values = [timeline.writes[k] for k in order]

    def bit_wave(bits):
        points = [(0.0, bits[0] * vdd)]
        for k in range(1, len(bits)):
            t = times[k] - 1.2e-9
            points += [(t, bits[k - 1] * vdd), (t + 50e-12, bits[k] * vdd)]
        return pwl(points)

    lines = []
    for bit in range(4):
        lines.append(f"Vaddr{bit} addr{bit} 0 {bit_wave([(a >> bit) & 1 for a, _ in values])}")
    for bit in range(8):
        lines.append(f"Vwdata{bit} wdata{bit} 0 {bit_wave([(d >> bit) & 1 for _, d in values])}")
    enable = [(0.0, 0.0)]
    for t in times:
        enable += [(t - 1.2e-9, 0.0), (t - 1.15e-9, vdd), (t + 1e-9, vdd), (t + 1.05e-9, 0.0)]
    lines.append(f"Vwr wr_en 0 {pwl(enable)}")
    return "\n".join(lines)


# The whole deck's start: stage 0 held partly switched, and the stages after it at the rails
# where the operating point leaves them.
START_LEVELS = {"p0": 0.672, "n0": 0.328, "p1": 0.0, "n1": 1.0, "p2": 1.0, "n2": 0.0, "p3": 0.0, "n3": 1.0}
START_HELD = ("p0", "n0")


def ring_ic(vdd, prefix="xtop."):
    """Stage 0 of the ring held partly switched at the operating point, so that the ring runs
    from the first nanosecond.

    The starving devices then start near their running current. From a full-swing snapshot their
    gate charge kicks pbias and vtoi needs about 15 ns to recover. With all eight nodes held at
    partly switched levels the operating point at ff took source stepping, about 130 CPU s for
    every whole-deck run.
    """
    return " ".join(f"v({prefix}{node})={START_LEVELS[node] * vdd:.4g}" for node in START_HELD)


def flat_core(cells_text):
    """Whether the ring core in the cells is an extracted one, whose inner nets are named flat
    (xband_p0_bottom0 for the schematic's xband_p0.bottom0)."""
    return "ringcore_band" not in subckt_blocks(cells_text)


# DECKS


@dataclass
class Setup:
    kind: str  # whole, settle, ring or pulse
    vctrl: float
    timeline: Timeline | None = None
    step: float = 10e-12
    saved: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    control: list = field(default_factory=list)
    ic: str = ""
    options: str = ""


@dataclass
class Bench:
    folder: Path
    header: Path
    cells: Path
    vdd: float
    n: int
    band: int = 0
    workers: int = 2
    tops: dict = field(default_factory=dict)
    shunt: bool = False  # whole-deck runs start with rshunt
    ledger: list = field(default_factory=list)  # (name, points, iterations, CPU s) of every run

    @property
    def target(self):
        return self.n * FREF

    def node(self, kind, name):
        top = self.tops[kind]
        return f"v({name})" if name in top.ports else f"v(xtop.{name})"

    def supplies(self, kind):
        return [port[4:] for port in self.tops[kind].ports if port.startswith("vdd_")]

    def deck(self, setup):
        top = self.tops[setup.kind]
        vdd = self.vdd
        nodes = {port: port for port in top.ports}
        nodes["vss"] = "0"
        instance = "\n+ ".join(textwrap.wrap("Xtop " + " ".join(nodes[p] for p in top.ports)
                                             + f" {top.name}", 96))
        supplies = "\n".join(f"Vsupply_{block} vdd vdd_{block} 0" for block in self.supplies(setup.kind))
        spine = "\n".join(f"Cspine_{p} {p} 0 100f" for p in ("ph0", "ph90", "ph180", "ph270")
                          if p in top.ports)
        sources = ""
        if setup.timeline is not None:
            sources = f"""Vrst rst_n 0 {pwl([(0, 0), (0.2e-9, 0), (0.25e-9, vdd)])}
{bus_sources(setup.timeline, vdd)}
Vref ref_source 0 {reference_source(setup.timeline, vdd)}
Rref ref_source ref_in 100
"""
        saved = " ".join(setup.saved)
        control = "\n".join(setup.control) or (
            f"tran {setup.step:.3e} {setup.timeline.stop:.4e} 0 {setup.step:.3e}\nwrite out.raw {saved}")
        control += f"\n{COUNTS}"
        ic = setup.ic or (f".ic {ring_ic(vdd)} {self.node(setup.kind, 'vctrl')}={setup.vctrl:.6f} "
                          f"{self.node(setup.kind, 'vc1')}={setup.vctrl:.6f}")
        extra = "\n".join(setup.lines)
        return f"""realock loop {setup.kind}
.include {self.header}
.include {self.cells}
.include {self.folder / 'tops.spice'}

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
{supplies}
Ven en_source 0 {vdd}
Ren en_source en 1k
{sources}
{instance}

* LOADS AND STAND-INS
{spine}
{extra}

{ic}
.options method=trap klu {setup.options}
.save {saved}

.control
set num_threads=1
set filetype=ascii
{control}
.endc
.end
"""

    def run(self, name, setup):
        """One run, repeated once with every node shunted by 100 GOhm to ground when it finds no
        operating point. The shunt leaks about 9 pA from vc1, a sixth of one tracking step a
        cycle, so a run that needed it says so.

        Once a whole-deck run has needed the shunt, every later one gets it from the start. The
        divider's flip-flops take their state from the operating point, and a look-up and a run
        that found different ones placed the divided edge whole ring periods apart.
        """
        cosim = setup.kind in ("whole", "settle")
        shunted = replace(setup, options=f"{setup.options} rshunt=1e11")
        if setup.kind == "whole" and self.shunt:
            print(f"# run {name}: rshunt=1e11 from the start, as an earlier whole-deck run needed it")
            run = simulate(name, self.deck(shunted), self.folder, cosim=cosim)
        else:
            try:
                run = simulate(name, self.deck(setup), self.folder, cosim=cosim)
            except OperatingPointError:
                print(f"# run {name}: no operating point, repeated with rshunt=1e11")
                if setup.kind == "whole":
                    self.shunt = True
                run = simulate(name, self.deck(shunted), self.folder, cosim=cosim)
        self.ledger.append((name, run.points, run.iterations, run.cpu_s))
        return run

    def enter(self, result):
        """A block deck's run in the ledger."""
        log_text = (result.folder / "ngspice.log").read_text(errors="replace")
        self.ledger.append((result.name, *counts(log_text), result.cpu_s))

    def run_all(self, jobs):
        with ThreadPoolExecutor(max_workers=min(self.workers, len(jobs))) as pool:
            futures = {name: pool.submit(self.run, name, setup) for name, setup in jobs.items()}
            return {name: future.result() for name, future in futures.items()}


class OperatingPointError(RuntimeError):
    pass


# ngspice's own counts, far steadier than CPU seconds on a shared machine
COUNTS = "rusage totiter tranpoints"
COUNT_LINES = {"points": "Transient timepoints", "iterations": "Total iterations"}


def counts(log_text):
    """Time points and Newton iterations that a run's log reports, summed over its analyses."""
    found = {}
    for line in log_text.splitlines():
        for key, label in COUNT_LINES.items():
            if line.startswith(label + " ="):
                found[key] = int(line.split("=")[1])
    if len(found) < len(COUNT_LINES):
        raise ValueError(f"the log reports no {' or '.join(COUNT_LINES[k] for k in COUNT_LINES if k not in found)}")
    return found["points"], found["iterations"]


@dataclass
class Run:
    name: str
    data: dict
    figures: dict
    cpu_s: float
    folder: Path | None = None
    points: int = 0
    iterations: int = 0


def simulate(name, text, folder, cosim=True):
    """One ngspice run in a folder of its own; any simulator error fails it."""
    run_dir = folder / name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    if cosim:
        if not COSIM.exists():
            raise RuntimeError(f"{COSIM} is missing: build the logic first (make logic-cosim)")
        os.symlink(COSIM, run_dir / "realock_cosim.so")
    (run_dir / "loop.spice").write_text(text)

    # When Newton, gmin and source stepping all fail, ngspice falls back to a transient
    # operating point, which on this ring did not finish. The run is stopped there instead.
    log_path = run_dir / "ngspice.log"
    stuck = False
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "loop.spice"], cwd=run_dir, stdout=log,
                                   stderr=subprocess.STDOUT, env=spicerun.environment())
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if not stuck and "Transient op started" in log_path.read_text(errors="replace"):
                stuck = True
                process.kill()
            time.sleep(1)
    if stuck:
        raise OperatingPointError(f"run {name}: no operating point, see {log_path}")
    code = os.waitstatus_to_exitcode(status)
    log_text = log_path.read_text(errors="replace")
    for marker in spicerun.SIMULATOR_ERRORS:
        if marker in log_text:
            raise RuntimeError(f"run {name}: ngspice reported '{marker}', see {run_dir / 'ngspice.log'}")
    if code != 0:
        raise RuntimeError(f"run {name}: ngspice exited with {code}, see {run_dir / 'ngspice.log'}")
    figures = {}
    for line in log_text.splitlines():
        match = spicerun.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    data = rawfile.read(run_dir / "out.raw") if (run_dir / "out.raw").exists() else {}
    return Run(name, data, figures, usage.ru_utime + usage.ru_stime, run_dir, *counts(log_text))


# NETLIST


def prepare(args, folder):
    """Header, cells and the derived tops in the run folder; returns the bench."""
    if "SIGNOFF_DIR" in os.environ:
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header_text = spicerun.header(args.corner)
        netlist_text = (extracted_netlist(args.extracted) if args.extracted
                        else standalone_netlist(skip=args.standins))
        vdd = spicerun.CORNERS[args.corner].vdd

    if args.standins:
        if "SIGNOFF_DIR" in os.environ or args.extracted:
            netlist_text = strip_blocks(netlist_text, args.standins)
        netlist_text += "\n".join(block for name, block in subckt_blocks(STANDINS.read_text()).items()
                                  if name in args.standins)
        netlist_text = ".param sb_slope=25\n" + netlist_text
        print(f"# bring-up: stand-ins for {', '.join(args.standins)}")

    top = parse_subckt(TOP.read_text())
    tops = {"whole": top,
            "settle": derive(top, SETTLE_REMOVED, "realock_settle"),
            "ring": derive(top, RING_REMOVED, "realock_ring"),
            "pulse": derive(top, [line.split()[0] for line in top.elements
                                  if line[0] in "xX" and line.split()[0] not in PULSE_KEPT], "realock_pulse")}
    tops_text = TOP.read_text() + "\n" + LOGIC.read_text() + "\n"
    tops_text += subckt_text(tops["settle"], ["Xstandin vctrl div bb bbpol vss ring_standin"])
    tops_text += subckt_text(tops["ring"]) + subckt_text(tops["pulse"])
    defined = set(subckt_blocks(netlist_text + tops_text))
    netlist_text += kit_cells(referenced_cells(tops_text + netlist_text), defined)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(netlist_text)
    (folder / "tops.spice").write_text(tops_text)
    return Bench(folder, folder / "header.spice", folder / "cells.spice", vdd, args.n, tops=tops,
                 workers=args.jobs)


# WAVEFORM HELPERS


def wave(run, name):
    key = name.lower()
    if key not in run.data:
        raise ValueError(f"run {run.name} has no vector {name}")
    return run.data["time"], run.data[key]


def rising(run, name, vdd):
    t, v = wave(run, name)
    return measure.crossings(t, v, vdd / 2, "rise")


def falling(run, name, vdd):
    t, v = wave(run, name)
    return measure.crossings(t, v, vdd / 2, "fall")


def stage0(run, edge):
    """Crossings of stage 0, rising or falling, as the difference p0 - n0 passes zero."""
    t, p0 = wave(run, "v(xtop.p0)")
    _, n0 = wave(run, "v(xtop.n0)")
    return measure.crossings(t, p0 - n0, 0.0, edge)


# LOOK-UPS


RING_LEAD = 15e-9  # kick, start and vtoi's recovery
SEGMENT = 10e-9  # each band point
RING_STEP = 25e-12

# The band change from band 7 to band 0 releases every band plate, in the band where their load
# counts most. The drift run starts in band 7, changes to band 0 after the ring's start and times
# stage 1 in windows side by side. Its step is 20 ps, because at ff band 0 runs at 1.6 GHz, where
# the truncation error cut a 25 ps step unevenly and moved the period of a window by up to 90 ppm.
DRIFT_FIRST = 20e-9
DRIFT_LAST = 150e-9
DRIFT_WINDOW = 10e-9
DRIFT_STEP = 20e-12


def ring_setup(bench, points, lengths, step):
    """The ring with its own loads stepped through (band, offset) points that last the given
    lengths after the ring's start, with vctrl at vmid plus the offset; returns the setup and the
    start of each point.

    vctrl is vmid through a source that adds the offsets after the start. The ring starts from its
    equal-node operating point by a kick just after the start. With vctrl set apart from vmid, with
    a snapshot of the running ring or with the kick held as an initial condition, the operating
    point of this deck failed to converge at some vctrl.
    """
    vdd = bench.vdd
    starts = RING_LEAD + np.concatenate(([0.0], np.cumsum(lengths[:-1])))
    levels = {"nsel0": (bench.n - 6) & 1, "nsel1": (bench.n - 6) >> 1, "pulse": 0, "samp": 0}
    lines = []
    for net, level in levels.items():
        lines += [f"V{net}_in {net}_in 0 {level * vdd:g}",
                  f"Xbuf_{net} {net}_in 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_1"]
    # The kick is held for 4 ns, because at ss the drawn core needs about 2 ns of it to leave the
    # equal-node state, and a 1 ns kick left it there.
    lines += [f"Vkick_in kick_in 0 {pwl([(0, 0), (0.1e-9, 0), (0.15e-9, vdd), (4e-9, vdd), (4.05e-9, 0)])}",
              "Xbuf_kick kick_in 0 0 vdd vdd kick sky130_fd_sc_hd__buf_1"]

    # BAND AND VCTRL STEPS
    for bit in range(3):
        wave_points = [(0.0, ((points[0][0] >> bit) & 1) * vdd)]
        for k in range(1, len(points)):
            wave_points += [(starts[k], wave_points[-1][1]), (starts[k] + 50e-12, ((points[k][0] >> bit) & 1) * vdd)]
        lines += [f"Vband{bit}_in band{bit}_in 0 {pwl(wave_points)}",
                  f"Xbuf_band{bit} band{bit}_in 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_1"]
    offsets = [offset for _, offset in points]
    wave_points = [(0.0, 0.0), (5e-9, 0.0), (5.5e-9, offsets[0])]
    for k in range(1, len(points)):
        wave_points += [(starts[k], offsets[k - 1]), (starts[k] + 0.5e-9, offsets[k])]
    lines.append(f"Vctrl vctrl vmid {pwl(wave_points)}")

    stop = starts[-1] + lengths[-1]
    control = [f"tran {step:.3e} {stop:.4e} 0 {step:.3e}", "write out.raw v(ph0) v(xtop.p1) v(xtop.n1) v(vmid)"]
    return Setup("ring", 0.0, lines=lines, control=control, ic=" "), starts


def point_frequencies(run, vdd, points, starts, lengths):
    """Frequency of ph0 over the last 7 ns of each point, the last 5 ns after a step of vctrl,
    because vtoi needs longer after a step of vctrl than the ring after a band change."""
    edges = rising(run, "v(ph0)", vdd)
    frequencies = []
    for k, point in enumerate(points):
        settle = 5e-9 if k and point[1] != points[k - 1][1] else 3e-9
        end = starts[k] + lengths[k]
        inside = edges[(edges > end - SEGMENT + settle) & (edges < end)]
        if inside.size < 2:
            raise RuntimeError(f"ring look-up point {point}: the ring is not running")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


@dataclass
class Tuning:
    band: int
    vmid: float
    bands: dict  # band -> frequency at vmid
    vctrl: np.ndarray
    frequency: np.ndarray
    cpu_s: float
    drift: float | None = None  # relative period change from 20 to 150 ns after a band change
    settled: float | None = None  # band 0 at the end of the drift run, Hz

    def curve(self):
        if np.any(np.diff(self.frequency) <= 0):
            raise RuntimeError(f"band {self.band}: frequency does not rise with vctrl "
                               f"({np.round(self.frequency / 1e6, 1).tolist()} MHz)")
        return PchipInterpolator(self.vctrl, self.frequency, extrapolate=False)

    def solve(self, target):
        """vctrl at which the ring look-up runs at target, carried on at the end slopes beyond the
        points, inside the pump's window."""
        curve = self.curve()
        grid = np.linspace(self.vctrl[0], self.vctrl[-1], 801)
        if target < self.frequency[0]:
            vctrl = self.vctrl[0] + (target - self.frequency[0]) / float(curve.derivative()(self.vctrl[0]))
        elif target > self.frequency[-1]:
            vctrl = self.vctrl[-1] + (target - self.frequency[-1]) / float(curve.derivative()(self.vctrl[-1]))
        else:
            vctrl = float(np.interp(target, curve(grid), grid))
        if not 0.45 <= vctrl <= 1.25:
            raise RuntimeError(f"band {self.band}: {target / 1e6:.1f} MHz needs vctrl {vctrl:.3f} V, "
                               f"outside 0.45 to 1.25 V")
        return vctrl

    def slope(self, vctrl):
        """Gain at vctrl, taken at the end points beyond them."""
        return float(self.curve().derivative()(min(max(vctrl, self.vctrl[0]), self.vctrl[-1])))

    def value(self, vctrl):
        """Frequency at vctrl, carried on at the end slopes beyond the points, because the
        balance can lie past vmid + 0.1 V (band 0 at ss)."""
        vctrl = np.asarray(vctrl, dtype=float)
        inside = np.clip(vctrl, self.vctrl[0], self.vctrl[-1])
        slope = np.where(vctrl < self.vctrl[0], self.slope(self.vctrl[0]), self.slope(self.vctrl[-1]))
        return self.curve()(inside) + (vctrl - inside) * slope


TUNING_OFFSETS = (-0.1, 0.1)  # V from vmid, where the balance lies within half a band step
TUNING_BAND = 3


def band_lookup(bench, band=None):
    """The band nearest N times the reference at vmid, as the band search keeps it, and its tuning
    about vmid, taken as the shape of one band's tuning scaled to its own frequency at vmid.

    The drift run beside it steps from band 7 to band 0 and gives the largest change of stage 1's
    period from DRIFT_FIRST to DRIFT_LAST after the change.
    """
    target = bench.target
    points = [(b, 0.0) for b in range(8)] + [(TUNING_BAND, offset) for offset in TUNING_OFFSETS]
    lengths = [SEGMENT] * len(points)
    setup, starts = ring_setup(bench, points, lengths, RING_STEP)
    changes = [(7, 0.0), (0, 0.0)]
    drift_lengths = [0.0, DRIFT_LAST]
    drift_setup, drift_starts = ring_setup(bench, changes, drift_lengths, DRIFT_STEP)
    index = len(list(bench.folder.glob("ring_*")))
    runs = bench.run_all({f"ring_{index}": setup, f"ring_drift_{index}": drift_setup})
    run, drift_run = runs.values()

    frequency = point_frequencies(run, bench.vdd, points, starts, lengths)
    bands = dict(enumerate(frequency[:8]))
    if band is None:
        band = min(bands, key=lambda b: abs(bands[b] - target))
    shape = np.array([frequency[8], bands[TUNING_BAND], frequency[9]]) / bands[TUNING_BAND]
    t, v = wave(run, "v(vmid)")
    vmid = float(np.interp(2e-9, t, v))
    vctrl = vmid + np.array([TUNING_OFFSETS[0], 0.0, TUNING_OFFSETS[1]])

    t, p1 = wave(drift_run, "v(xtop.p1)")
    _, n1 = wave(drift_run, "v(xtop.n1)")
    stage1 = measure.crossings(t, p1 - n1, 0.0, "rise")
    drift = measure.period_drift(stage1, drift_starts[1], DRIFT_FIRST, DRIFT_LAST, DRIFT_WINDOW)
    settled = point_frequencies(drift_run, bench.vdd, changes[1:], drift_starts[1:], drift_lengths[1:])[0]
    return Tuning(band, vmid, bands, vctrl, bands[band] * shape, run.cpu_s + drift_run.cpu_s, drift, settled)


FREE_SAVED = ["v(ref_in)", "v(xtop.refclk)", "v(xtop.p0)", "v(xtop.n0)", "v(xtop.p2)", "v(ph0)",
              "v(xtop.div)", "v(xtop.pulse)", "v(xtop.samp)", "v(xtop.vctrl)", "v(xtop.vc1)"]


@dataclass
class Free:
    run: Run
    vctrl: float
    frequency: float  # average over one reference period with samp firing, Hz
    period: float  # ring period away from samp, s
    lag: float  # ring delay that one samp event adds, s
    enable: float  # ref_in crossing of the enable write's edge
    loop: float  # ref_in crossing of the first loop edge
    refclk_delay: float


def free_look(bench, run, setup):
    """Free-running frequency over one reference period, around the enable write's edge.

    The samplers load the ring while samp is high and for a few ring cycles after, which slows it
    by 2000 to 6000 ppm on average, so the average is taken over a whole reference period with
    quiet ends. The period after the samp event and the delay that the event adds come from the
    same edges.
    """
    vdd = bench.vdd
    timeline = setup.timeline
    enable = timeline.edges[timeline.loop - 1] + HALF_EDGE
    loop = timeline.edges[timeline.loop] + HALF_EDGE if len(timeline.edges) > timeline.loop else np.inf
    ph0 = rising(run, "v(ph0)", vdd)
    frequency = measure.frequency_between(ph0, enable - 2e-9, enable + 8e-9)
    quiet = ph0[(ph0 > enable + 8e-9) & (ph0 < min(enable + 14e-9, loop))]
    if quiet.size < 3:
        quiet = ph0[(ph0 > enable + 8e-9) & (ph0 < loop + 0.2e-9)]
    period = (quiet[-1] - quiet[0]) / (quiet.size - 1)
    first, last = np.searchsorted(ph0, [enable - 2e-9, enable + 8e-9])
    lag = (ph0[last] - ph0[first]) - (last - first) * period
    refclk = rising(run, "v(xtop.refclk)", vdd)
    delay = refclk[refclk > enable][0] - enable
    return Free(run, setup.vctrl, frequency, period, lag, enable, loop, delay)


@dataclass
class Pulse:
    delay: float  # ref_in to the pulse centre, s
    width: float
    gate_delay: float  # ref_in to tgate rising, s
    gate_width: float
    cpu_s: float


def pulse_lookup(bench, trim, samp_trim):
    """The first injection pulse and tracking gate, on the reference buffer and pulse generator with
    their next stages as capacitors, sequenced like the injection run."""
    vdd = bench.vdd
    timeline = make_timeline(bench.n, MODE_ILCM, bench.band, trim, samp_trim, 2)
    loop = timeline.edges[timeline.loop] + HALF_EDGE
    levels = {"nsel0": (bench.n - 6) & 1, "nsel1": (bench.n - 6) >> 1}
    levels.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(3)})
    levels.update({f"strim{bit}": (samp_trim >> bit) & 1 for bit in range(5)})
    lines = []
    for net, level in levels.items():
        lines += [f"V{net}_in {net}_in 0 {level * vdd:g}",
                  f"Xbuf_{net} {net}_in 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_1"]

    # The logic raises inj_en about 0.4 ns after the loop edge's ref_in.
    lines += [f"Vinj_en_in inj_en_in 0 {pwl([(0, 0), (loop + 0.3e-9, 0), (loop + 0.35e-9, vdd)])}",
              "Xbuf_inj_en inj_en_in 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_1",
              "Cload_refclk refclk 0 7f",
              "Cload_pulse pulse 0 6f",
              "Cload_samp samp 0 22f",
              "Cload_tgate tgate 0 4f"]
    setup = Setup("pulse", 0.0, timeline, step=10e-12, saved=["v(ref_in)", "v(pulse)", "v(samp)", "v(tgate)"],
                  lines=lines, ic=" ")
    run = bench.run("pulse", setup)
    start, end = pulses(run, vdd, "v(pulse)")
    first = np.searchsorted(start, loop)
    gate_start, gate_end = pulses(run, vdd, "v(tgate)")
    gate = np.searchsorted(gate_start, loop)
    return Pulse((start[first] + end[first]) / 2 - loop, end[first] - start[first],
                 gate_start[gate] - loop, gate_end[gate] - gate_start[gate], run.cpu_s)


@dataclass
class Samp:
    code: int
    inside: bool  # the samplers balance inside the range
    vctrl: float  # the offset deck's own balance, V
    kvco: float  # its slope there, Hz/V
    cpu_s: float


def samp_trim_lookup(bench, trim, edge, tuning):
    """The samp_trim code at which the samplers balance with injection on at the balance and
    tracking held off, from the sampler offset deck on this corner's cells.

    Where the balance lies beyond the range, the logic's search would end on the end code and
    count a failed attempt. The runs then go on at that end code, so that the corner still prints
    what the loop does there. The deck's own balance and KVCO open the whole-deck look-ups.
    """
    if not SAMP_DECK.exists():
        raise RuntimeError(f"{SAMP_DECK.relative_to(ROOT)} is missing: give --samp-trim")
    vstart = tuning.solve(bench.target)
    params = {"n": bench.n, "band": bench.band, "width": trim, "lockpoint": int(edge == "fall"),
              "vstart": f"{vstart:.5f}", "kvco": f"{tuning.slope(vstart) / 1e6:.5g}"}
    result = spicerun.run_deck(SAMP_DECK, bench.folder / "samp_trim", bench.header.read_text(),
                               bench.cells.read_text(), params)
    bench.enter(result)
    figures = result.figures
    if "vctrl_v" not in figures or figures.get("local_kvco_mhz_per_v", 0) <= 0:
        raise RuntimeError(f"the sampler offset deck printed no balance or KVCO: {figures}")
    balance = figures["vctrl_v"], figures["local_kvco_mhz_per_v"] * 1e6
    if figures.get("offset_in_range") == 1 and "offset_code" in figures:
        return Samp(int(figures["offset_code"] - 0.5), True, *balance, result.cpu_s)
    if "offset_code_bound" not in figures:
        raise RuntimeError(f"the sampler offset deck printed no balance: {figures}")
    return Samp(int(min(max(figures["offset_code_bound"], 0), 31)), False, *balance, result.cpu_s)


def injected_lock_point(bench, free, edge, offset):
    """Lock point after the pulse centre at zero frequency offset, from the look-up's injected cycles.

    The look-up starts close to lock. Its errors before the pulse approach their settled value
    geometrically, by the ratio of its last steps, which also gives the small-signal beta. The
    settled value carries the build-up of the look-up's own frequency offset, T_ref times offset
    over beta, which is taken out. Returns the lock point, beta (None when the steps do not shrink
    steadily) and the errors.
    """
    start, end = pulses(free.run, bench.vdd)
    keep = start > free.loop - 1e-9
    start, end = start[keep], end[keep]
    raw = measure.pre_pulse_errors((start + end) / 2, start, stage0(free.run, edge))
    steps = np.diff(raw)
    ratio = float(np.median(steps[-3:] / steps[-4:-1])) if np.all(np.abs(steps[-4:-1]) > 0.2e-12) else 0.0
    if 0 < ratio < 0.95:
        settled, beta = raw[-1] + steps[-1] * ratio / (1 - ratio), 1 - ratio
    else:
        settled, beta = raw[-1], None
    return float(settled + T_REF * offset / (beta or 1.0)), beta, raw


# PLACEMENT


def pulses(run, vdd, name="v(xtop.pulse)"):
    """Rising and falling crossings of the injection pulse, paired."""
    rise = rising(run, name, vdd)
    fall = falling(run, name, vdd)
    fall = fall[fall > rise[0]]
    count = min(rise.size, fall.size)
    return rise[:count], fall[:count]


def ilcm_gap(bench, free, epsilon, aim, lock_offset, edge, fast):
    """Gap from the enable write to the first loop edge that puts stage 0 aim from its lock point.

    A fast ring starts early. The look-up's crossings before its own loop edge are carried on at
    their period, and moved by the relative frequency change epsilon from the look-up to the run
    over the time since the start. Returns the gap and the delay from ref_in to the pulse centre.
    """
    start, end = pulses(free.run, bench.vdd)
    first = np.searchsorted(start, free.loop)
    pulse_delay = (start[first] + end[first]) / 2 - free.loop
    crossings = stage0(free.run, edge)
    prior = crossings[crossings < free.loop + 0.2e-9][-4:]
    period = (prior[-1] - prior[0]) / (prior.size - 1) / (1 + epsilon)
    last = prior[-1] * (1 - epsilon)
    target = free.loop + pulse_delay + lock_offset + (-aim if fast else aim)
    return free.loop - free.enable + float((last - target) % period), pulse_delay


DIV_SETTLED = 4e-9  # enable write's edge to the first divided edge past its samp event


def pll_gap(bench, free, epsilon, aim):
    """Gap from the enable write to the first loop edge that puts the first compared divided edge
    aim before refclk.

    The compared divided edge is the look-up's, carried past the samp event of the first loop
    edge, which the look-up lacks, and moved by epsilon. It comes about 10 ns after the PFD is
    enabled, when the PFD's input has settled. The look-up ends before it, so its last divided
    edge is carried on by whole divided periods at the ring's period away from samp, which
    repeats the simulated edge within 0.4 ps. Returns the gap and the compared edge.
    """
    vdd = bench.vdd
    div = rising(free.run, "v(xtop.div)", vdd)
    div = div[div > free.enable + DIV_SETTLED]
    if not div.size:
        raise RuntimeError("the PLL look-up holds no divided edge after the enable write's samp event")
    div = np.concatenate([div, div[-1] + bench.n * free.period * np.arange(1, 4)])
    for edge in div:
        compared = edge + free.lag - epsilon * edge
        loop = compared + aim - free.refclk_delay - T_REF
        if loop >= free.enable + 6e-9:
            return loop - free.enable, compared
    raise RuntimeError("the PLL look-up holds no divided edge late enough to place the ten-cycle run")


def divider_delay(bench, free):
    """Delay from the ring's stage 2 to the divided edge, modulo one ring period."""
    vdd = bench.vdd
    div = rising(free.run, "v(xtop.div)", vdd)
    p2 = rising(free.run, "v(xtop.p2)", vdd)
    div = div[div > p2[0]]
    delays = [edge - p2[p2 < edge][-1] for edge in div]
    return float(np.median(delays))


# STAND-IN FOR THE RING, DIVIDER AND BUFFERS

EDGE_STANDIN = 70e-12  # the divider's output edge


def accumulator(bench, tuning, v_bal, kvco, delay, first_edge):
    """Ring, divider and buffers as one controlled oscillator at the divided frequency.

    Its frequency follows the ring look-up's tuning curve, moved so that it runs at exactly N
    times the reference at the balance with the slope that the whole deck showed there. The
    oscillator's events fall at exact times, which a sampled analog edge would not give at this
    step. Its first rising edge at div comes at first_edge. The divider's delay is a buffer
    after the oscillator, because d_osc does not apply its own output delays.
    """
    local = tuning.slope(v_bal)
    grid = np.linspace(min(tuning.vctrl[0], v_bal - 0.1), max(tuning.vctrl[-1], v_bal + 0.1), 41)
    frequency = (bench.target + (tuning.value(grid) - tuning.value(v_bal)) * kvco / local) / bench.n
    if np.any(frequency <= 0):
        raise RuntimeError("the stand-in's tuning curve falls to zero")
    event = first_edge - delay - EDGE_STANDIN / 2
    phase = (0.5 - event * bench.target / bench.n) % 1.0
    controls = " ".join(f"{v:.4f}" for v in grid)
    frequencies = " ".join(f"{f:.6e}" for f in frequency)
    return f""".subckt ring_standin vctrl div bb bbpol vss
Aoscillator vctrl divided ring_oscillator
.model ring_oscillator d_osc(cntl_array=[{controls}]
+ freq_array=[{frequencies}]
+ duty_cycle=0.5 init_phase={phase * 360:.6f} rise_delay=1e-12 fall_delay=1e-12)
Adelay divided delayed ring_delay
.model ring_delay d_buffer(rise_delay={delay - 1e-12:.4e} fall_delay={delay - 1e-12:.4e})
Abridge [delayed] [div_drive] ring_bridge
.model ring_bridge dac_bridge(out_low=0 out_high={bench.vdd:g} out_undef=0 input_load=1e-15
+ t_rise={EDGE_STANDIN:g} t_fall={EDGE_STANDIN:g})
Rdiv div_drive div 300
Rbb bb vss 10k
Rbbpol bbpol vss 10k
.ends ring_standin
"""


# FIGURES


def pll_errors(run, vdd, after, div="v(xtop.div)"):
    """refclk edges after the given time and the divided edge's error at each, positive when late."""
    refclk = rising(run, "v(xtop.refclk)", vdd)
    refclk = refclk[refclk > after]
    return refclk, measure.phase_errors(refclk, rising(run, div, vdd), T_REF)


def count_and_drift(bench, run, ref, last=10):
    ph0 = rising(run, "v(ph0)", bench.vdd)

    # Count between boundaries half an output period away from the ph0 edges, so that
    # a ph0 edge sitting on a reference edge is not counted in both periods. The delays are
    # averaged as phases, because they wrap at one period when ph0 sits on the reference edge.
    period = 1 / bench.target
    delays = measure.delays_to_next(ref[-last - 1:-1], ph0)
    delay = measure.circular_mean(delays, period)
    boundaries = ref + delay - 0.5 * period
    return (measure.count_error(boundaries, ph0, bench.n, last=last),
            measure.lock_drift_ps(ref, ph0, last=last))


def phase_spacing_deg(bench, run, t_start, t_stop):
    """Worst deviation from 90 degrees among the adjacent rising edges of the four phases."""
    edges = []
    for phase in ("v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)"):
        times = rising(run, phase, bench.vdd)
        edges.append(times[(times >= t_start) & (times < t_stop)])
    merged = np.sort(np.concatenate(edges))
    period = np.median(np.diff(edges[0]))
    spacing = np.diff(merged) / period * 360.0
    if spacing.size < 8:
        raise ValueError("too few phase edges for the spacing figure")
    return float(np.max(np.abs(spacing - 90.0)))


AGREE_EDGES = 20  # edges of the injection run that the model is held to


@dataclass
class Injection:
    ref: np.ndarray  # ref_in crossings of the loop edges
    centres: np.ndarray
    errors: np.ndarray  # ring just before each pulse against the lock point, s
    raw: np.ndarray  # the same against the pulse centre, s
    track: np.ndarray  # vc1 at each loop edge
    charge: np.ndarray  # tracking charge of each reference cycle, C
    beta: float
    steady: float  # fixed point of the errors over the compared edges, s


def injection_errors(run, vdd, start, edge, lock_offset):
    """Errors before each pulse against the lock point of the injection look-up, vc1 at each
    reference edge, and beta and the fixed point over the edges that the model is held to."""
    ref = rising(run, "v(ref_in)", vdd)
    ref = ref[ref > start - 1e-9]
    rise, fall = pulses(run, vdd)
    keep = rise > start - 1e-9
    rise, fall = rise[keep], fall[keep]
    centres = (rise + fall) / 2
    raw = measure.pre_pulse_errors(centres, rise, stage0(run, edge))
    t, vc1 = wave(run, "v(xtop.vc1)")
    _, vctrl = wave(run, "v(xtop.vctrl)")
    track = np.interp(ref, t, vc1)

    # Steps are read 1 ns ahead of each reference edge, when the last one has settled into C1.
    quiet = ref[1:] - 1e-9
    charge = C1 * np.diff(np.interp(quiet, t, vc1)) + C2 * np.diff(np.interp(quiet, t, vctrl))
    errors = raw - lock_offset
    fit = measure.injection_fit(errors, AGREE_EDGES)
    return Injection(ref, centres, errors, raw, track, charge, fit.beta, fit.steady)


# MODEL AGREEMENT


def model_values(bench, tuning, looks, delay, trim, samp_trim, injection):
    """The model's parameters from this corner's look-ups and injection run.

    The band's tuning is the ring look-up's curve moved onto the whole deck's balance and gain,
    the samplers balance at the samp_trim code in use, beta is the run's, and the tracking current
    is the run's mean charge per cycle over the tracking gate. What the look-ups do not give (the
    PLL pump, the filter, the codes not in use) stays at the model's nominal set.
    """
    values = model.nominal_parameters()
    refclk = looks.pll.refclk_delay
    values["vmid_v"] = tuning.vmid
    values["refbuf_delay_ps"] = refclk * 1e12
    values["pulse_delay_ps"] = (looks.pulse.delay - refclk) * 1e12
    values["tgate_delay_ps"] = (looks.pulse.gate_delay - refclk) * 1e12
    values["tgate_width_ps"] = looks.pulse.gate_width * 1e12
    values["pulse_width_ps"][trim] = looks.pulse.width * 1e12
    values["beta"][trim] = injection.beta
    values["div_delay_ps"] = delay * 1e12
    values[f"bb_offset_n{bench.n}_ps"] = values["samp_delay_ps"][samp_trim] - values["samp_delay_ps"][16]
    values["bb_noise_ps"] = 0.0

    # The tracking pump's current follows vctrl, so the model takes it per volt. A side that the
    # run never steps takes the other side's current.
    charge = injection.charge
    up, down = charge[charge > 0], -charge[charge < 0]
    if not (up.size or down.size):
        raise RuntimeError("vc1 never stepped in the injection run")
    per_volt = 1e6 / looks.pulse.gate_width / looks.ilcm_vctrl
    values["itrk_up_ua_per_v"] = (up if up.size else down).mean() * per_volt
    values["itrk_dn_ua_per_v"] = (down if down.size else up).mean() * per_volt

    points = tuning.vctrl
    own = bench.target + (tuning.value(points) - tuning.value(looks.balance)) * looks.kvco / tuning.slope(looks.balance)
    table = []
    for band in range(8):
        ratio = tuning.bands.get(band, tuning.bands[tuning.band] * 1.12 ** (tuning.band - band))
        table.append((own * ratio / tuning.bands[tuning.band] / 1e6).tolist())
    values["tune_points"] = len(points)
    values["tune_v"] = points.tolist()
    values["tune_f_mhz"] = table
    return values


def model_agreement(bench, folder, values, injection, args, samp_trim, edge):
    """The model's injection run started like the transistors' one, and the agreement figure.

    The model's ring is set off N times the reference by the offset that gives the run's fixed
    point at the run's beta, so that it settles where the transistors did. Returns the model's
    figures, the agreement and the CPU time.
    """
    start = os.times()
    compiled = model.build(folder / "model")
    offset_ppm = -injection.steady * injection.beta / T_REF * 1e6
    print(f"# model: beta {injection.beta:.3f}, fixed point {injection.steady * 1e12:.1f} ps "
          f"({offset_ppm:.0f} ppm), tracking step {np.abs(injection.charge).mean() * 1e15:.3f} fC "
          f"from the injection run")
    figures = model.injection_run(compiled, values, folder / "model" / "injection_run", band=bench.band,
                                  samp_trim=samp_trim, trim=args.trim,
                                  start_error_ps=injection.errors[0] * 1e12, offset_ppm=offset_ppm,
                                  falling=edge == "fall", n=bench.n, edges=args.ilcm_cycles)
    end = os.times()
    cpu = (end.children_user - start.children_user) + (end.children_system - start.children_system)
    errors = np.array(figures["errors_ps"]) * 1e-12
    count = errors.size
    agreement = measure.step_agreement_pct(errors, injection.errors[:count], injection.errors[-10:].mean(),
                                           figures["beta"], injection.beta, figures["vc1_change_uv"] * 1e-6,
                                           injection.track[-1] - injection.track[0])
    return figures, agreement, cpu


# BENCH


@dataclass
class Looks:
    pll: Free
    ilcm: Free
    balance: float
    ilcm_vctrl: float
    kvco: float  # Hz/V at the balance
    epsilon: dict  # relative frequency change from each look-up to its run
    lock_offset: float  # lock point after the pulse centre, s
    beta: float | None  # small-signal, from the injection look-up
    pulse: Pulse
    cpu_s: float


# Largest gap from the PLL look-up's frequency to N times the reference. The injection look-up is
# placed with the offset deck's gain, so this gap only moves the ten-cycle run's placement, which
# held its aim within 20 ps from a look-up 18000 ppm off at ss.
AGREE_PPM = 3000
PLL_LOOK_SPAN = 14.5e-9  # enable write's edge to the end of the PLL look-up


def first_guess(bench, tuning, samp):
    """vctrl of the first PLL look-up and the gain that moves it on.

    The offset deck's ring carries the samp events, as the whole deck's does. Its balance lay 700
    to 2400 ppm below the whole deck's at tt, ss and ff, and the last step of its secant gave the
    whole deck's gain within 5 %. The ring look-up's balance lay 0.4 to 2.5 % off, so it serves
    only where the offset deck did not run.
    """
    target = bench.target
    if samp is not None:
        return samp.vctrl, samp.kvco
    vctrl = tuning.solve(target)
    return vctrl, tuning.slope(vctrl)


def look_ups(bench, args, tuning, samp, samp_trim, edge):
    """Whole-deck look-ups at the balance and offset that the earlier look-ups predict.

    The PLL look-up runs free for PLL_LOOK_SPAN after the enable write's edge. Where it lands more
    than AGREE_PPM from N times the reference, it is run once more at the balance that it and the
    first gain give. The injection look-up is placed from it with the pulse delay of the pulse
    look-up so that stage 0 starts close to lock, and injects for six reference cycles, which
    gives the lock point. The balance and the gain come from a line through the look-ups.
    """
    target = bench.target
    v_bal, slope = first_guess(bench, tuning, samp)
    n, band, trim = bench.n, bench.band, args.trim

    def pll_setup(vctrl):
        timeline = make_timeline(n, MODE_PLL, band, trim, samp_trim, 0, enable=0)
        timeline.stop = timeline.edges[-1] + HALF_EDGE + PLL_LOOK_SPAN
        return Setup("whole", vctrl, timeline, saved=FREE_SAVED)

    setup = pll_setup(v_bal)
    jobs = {"free_pll": (bench.run, "free_pll", setup),
            "pulse": (pulse_lookup, bench, trim, samp_trim)}
    with ThreadPoolExecutor(max_workers=min(bench.workers, 2)) as pool:
        futures = {name: pool.submit(job[0], *job[1:]) for name, job in jobs.items()}
        run = futures["free_pll"].result()
        pulse = futures["pulse"].result()
    pll = free_look(bench, run, setup)
    cpu = run.cpu_s + pulse.cpu_s
    looks = [pll]
    if abs(pll.frequency / target - 1) > AGREE_PPM * 1e-6:
        if samp is None:
            slope *= pll.frequency / target
        setup = pll_setup(v_bal + (target - pll.frequency) / slope)
        run = bench.run("free_pll_again", setup)
        pll = free_look(bench, run, setup)
        cpu += run.cpu_s
        looks.append(pll)
        slope = (pll.frequency - looks[0].frequency) / (pll.vctrl - looks[0].vctrl)
    v_bal = pll.vctrl + (target - pll.frequency) / slope
    v_ilcm = v_bal + args.offset_ppm * 1e-6 * target / slope

    epsilon = slope * (v_ilcm - pll.vctrl) / pll.frequency
    crossings = stage0(run, edge)
    crossings = crossings[crossings > pll.enable + 3e-9] * (1 - epsilon)
    nominal = pll.enable + T_REF
    shift = (crossings[-1] - nominal - pulse.delay) % (pll.period / (1 + epsilon))
    timeline = make_timeline(n, MODE_ILCM, band, trim, samp_trim, 6, T_REF + shift)
    setup = Setup("whole", v_ilcm, timeline, saved=FREE_SAVED)
    run = bench.run("free_ilcm", setup)
    ilcm = free_look(bench, run, setup)
    cpu += run.cpu_s

    every = looks + [ilcm]
    kvco, offset = np.polyfit([look.vctrl for look in every], [look.frequency for look in every], 1)
    if kvco <= 0:
        raise RuntimeError("frequency does not rise with vctrl near the balance")
    v_bal = (target - offset) / kvco
    v_ilcm = v_bal + args.offset_ppm * 1e-6 * target / kvco
    epsilon = {"pll": kvco * (v_bal - pll.vctrl) / pll.frequency,
               "ilcm": kvco * (v_ilcm - ilcm.vctrl) / ilcm.frequency}
    lock_offset, beta, raw = injected_lock_point(bench, ilcm, edge, ilcm.frequency / target - 1)
    for look in looks + [ilcm]:
        print(f"# free-running whole deck: {look.frequency / 1e6:.4f} MHz at {look.vctrl:.5f} V")
    print(f"# one samp event delays the ring {pll.lag * 1e12:.1f} ps")
    print(f"# injection look-up: error before the pulse against its centre "
          f"{np.round(raw * 1e12, 1).tolist()} ps")
    return Looks(pll, ilcm, v_bal, v_ilcm, kvco, epsilon, lock_offset, beta, pulse, cpu)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop bench: look-ups, the injection run and the two PLL runs.")
    parser.add_argument("--mode", choices=["both", "ilcm", "pll"], default="both")
    parser.add_argument("--n", type=int, default=8, choices=[6, 7, 8])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(spicerun.CORNERS))
    parser.add_argument("--band", type=int, default=None, help="skip the band search of the ring look-up")
    parser.add_argument("--trim", type=int, default=None, help="pulse width code (default: TRIM_CODE for N)")
    parser.add_argument("--samp-trim", type=int, default=None, help="samp_trim code, skipping its look-up")
    parser.add_argument("--lock-edge", choices=["rise", "fall"], default=None,
                        help="stage 0 crossing the injection run locks to (default: fall at ss, else rise)")
    parser.add_argument("--standins", default="", help="blocks replaced by behavioural stand-ins, for bring-up only")
    parser.add_argument("--ilcm-cycles", type=int, default=35)
    parser.add_argument("--settle-cycles", type=int, default=200)
    parser.add_argument("--offset-ppm", type=float, default=1000.0, help="free-running offset of the injection run")
    parser.add_argument("--start-ps", type=float, default=250.0, help="starting error of the injection run")
    parser.add_argument("--step-ps", type=float, default=265.0, help="reference phase step of the PLL runs")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--lookups-only", action="store_true",
                        help="stop after the look-ups (ring, samp_trim and whole deck) and print their figures")
    parser.add_argument("--folder", type=Path, default=None, help="run folder outside the sign-off tool")
    parser.add_argument("--extracted", type=Path, default=None,
                        help="extracted ring core in place of the schematic one, outside the sign-off tool")
    args = parser.parse_args(argv)

    args.standins = [name for name in args.standins.split(",") if name]
    for name in args.standins:
        if name not in BLOCKS:
            raise SystemExit(f"{name} is not a block")
    if args.trim is None:
        args.trim = TRIM_CODE[args.n]
    edge = args.lock_edge or ("fall" if spicerun.CORNERS[args.corner].process == "ss" else "rise")
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "loop"
    else:
        folder = args.folder or ROOT / "build" / "loop" / args.corner
    bench = prepare(args, folder)
    target = bench.target
    vdd = bench.vdd
    cpu = {}

    # RING LOOK-UP
    tuning = band_lookup(bench, args.band)
    bench.band = tuning.band
    cpu["lookup_ring"] = tuning.cpu_s
    print(f"# ring look-up, vmid {tuning.vmid:.4f} V: "
          + ", ".join(f"band {b} {f / 1e6:.1f} MHz" for b, f in sorted(tuning.bands.items())))
    print(f"# band {tuning.band}: " + ", ".join(f"{f / 1e6:.1f} MHz at {v:.3f} V"
                                               for v, f in zip(tuning.vctrl, tuning.frequency)))
    print(f"# band 7 to band 0: largest change of stage 1's period from {DRIFT_FIRST * 1e9:.0f} to "
          f"{DRIFT_LAST * 1e9:.0f} ns after the change, positive when the ring slows; band 0 then runs at "
          f"{tuning.settled / 1e6:.1f} MHz")
    print(f"band_drift_ppm = {tuning.drift * 1e6:.1f}")

    # SAMP TRIM LOOK-UP
    samp_trim = args.samp_trim
    samp = None
    if samp_trim is None:
        samp = samp_trim_lookup(bench, args.trim, edge, tuning)
        samp_trim, cpu["lookup_samp"] = samp.code, samp.cpu_s
        if samp.inside:
            print(f"# samp_trim look-up: the samplers balance at code {samp_trim}")
        else:
            print(f"# samp_trim look-up: the samplers' balance lies beyond the range, the runs use "
                  f"the end code {samp_trim}, where the logic's search would fail")
        print(f"# offset deck's balance {samp.vctrl:.5f} V, KVCO there {samp.kvco / 1e6:.1f} MHz/V")
        print(f"samp_trim_in_range = {int(samp.inside)}")

    # WHOLE-DECK LOOK-UPS
    looks = look_ups(bench, args, tuning, samp, samp_trim, edge)
    cpu["lookup_free"] = looks.cpu_s
    balance, v_ilcm, kvco = looks.balance, looks.ilcm_vctrl, looks.kvco
    delay = divider_delay(bench, looks.pll)
    print(f"# balance {balance:.5f} V, KVCO {kvco / 1e6:.1f} MHz/V, injection run at {v_ilcm:.5f} V "
          f"({args.offset_ppm:.0f} ppm)")
    print(f"# the runs start {looks.epsilon['pll'] * 1e6:.0f} and {looks.epsilon['ilcm'] * 1e6:.0f} ppm "
          f"from their look-ups' frequencies; ref_in to refclk {looks.pll.refclk_delay * 1e12:.0f} ps, "
          f"to the pulse centre {looks.pulse.delay * 1e12:.0f} ps (pulse {looks.pulse.width * 1e12:.0f} ps); "
          f"divider delay {delay * 1e12:.0f} ps")
    print(f"# lock point {looks.lock_offset * 1e12:.1f} ps after the pulse centre, look-up beta "
          + (f"{looks.beta:.3f}" if looks.beta is not None else "not settled"))
    print(f"band = {tuning.band}")
    print(f"balance_v = {balance:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"samp_trim = {samp_trim}")
    if args.lookups_only:
        return finish(bench, cpu)

    # RUNS
    jobs = {}
    starts = {}
    if args.mode in ("both", "ilcm"):
        gap, _ = ilcm_gap(bench, looks.ilcm, looks.epsilon["ilcm"], args.start_ps * 1e-12,
                          looks.lock_offset, edge, args.offset_ppm > 0)
        timeline = make_timeline(bench.n, MODE_ILCM, bench.band, args.trim, samp_trim,
                                 args.ilcm_cycles, gap)
        starts["ilcm"] = timeline.edges[timeline.loop] + HALF_EDGE
        saved = ["v(ref_in)", "v(xtop.refclk)", "v(xtop.pulse)", "v(xtop.samp)", "v(xtop.p0)",
                 "v(xtop.n0)", "v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)", "v(xtop.vctrl)",
                 "v(xtop.vc1)", "v(xtop.bb)", "v(xtop.bbpol)", "i(vdd)"]
        saved += [f"i(vsupply_{block})" for block in bench.supplies("whole")]
        jobs["ilcm"] = Setup("whole", v_ilcm, timeline, saved=saved)
    if args.mode in ("both", "pll"):
        gap, _ = pll_gap(bench, looks.pll, looks.epsilon["pll"], args.step_ps * 1e-12)
        timeline = make_timeline(bench.n, MODE_PLL, bench.band, args.trim, samp_trim, 11, gap)
        # The count's last ph0 edge and the last compared divided edge come well within 1.5 ns of
        # the last reference edge, so the run ends there.
        timeline.stop = timeline.edges[-1] + 1.5e-9
        starts["pll"] = timeline.edges[timeline.loop + 1] + HALF_EDGE
        saved = ["v(ref_in)", "v(xtop.refclk)", "v(xtop.div)", "v(ph0)", "v(xtop.vctrl)", "v(xtop.vc1)"]
        jobs["pll"] = Setup("whole", balance, timeline, saved=saved)

        timeline = make_timeline(bench.n, MODE_PLL, bench.band, args.trim, samp_trim, args.settle_cycles)
        compared = timeline.edges[timeline.loop + 1] + HALF_EDGE + looks.pll.refclk_delay
        standin = accumulator(bench, tuning, balance, kvco, delay, compared - args.step_ps * 1e-12)
        starts["settle"] = timeline.edges[timeline.loop + 1] + HALF_EDGE
        saved = ["v(ref_in)", "v(xtop.refclk)", "v(div)", "v(xtop.vctrl)", "v(xtop.vc1)"]
        ic = f".ic v(xtop.vctrl)={balance:.6f} v(xtop.vc1)={balance:.6f}"
        jobs["settle"] = Setup("settle", balance, timeline, step=50e-12, saved=saved, lines=[standin], ic=ic)
    record = {"starts": starts, "vdd": vdd, "n": bench.n, "edge": edge, "balance": balance, "kvco": kvco,
              "lock_offset": looks.lock_offset}
    (folder / "run.json").write_text(json.dumps(record))
    runs = bench.run_all(jobs)

    if "ilcm" in runs:
        run = runs["ilcm"]
        inj = injection_errors(run, vdd, starts["ilcm"], edge, looks.lock_offset)
        t, supply = wave(run, "i(vdd)")
        ref = inj.ref
        t_stop = ref[-1]
        count, drift = count_and_drift(bench, run, ref)
        print(f"# injection run (N = {bench.n}, whole transistor deck, logic through d_cosim), "
              f"locking on the {'rising' if edge == 'rise' else 'falling'} crossing of stage 0")
        print(f"# ilcm: error before the pulse at edges 1 to 8 (ps): {np.round(inj.errors[:8] * 1e12, 1).tolist()}")
        settled = inj.raw[-10:].mean()
        period = 1 / target
        locked = abs((settled - looks.lock_offset + period / 2) % period - period / 2) < period / 4
        print(f"# ilcm: settled {settled * 1e12:.1f} ps after the pulse centre, "
              f"{'on' if locked else 'NOT on'} the lock point of the look-up; beta {inj.beta:.3f} over edges 1 to {AGREE_EDGES}; "
              f"vc1 {inj.track[0]:.5f} V to {inj.track[-1]:.5f} V, balance {balance:.5f} V")
        print(f"lock_drift_ps = {drift:.3f}")
        print(f"start_error_ps = {abs(inj.errors[0]) * 1e12:.2f}")
        print(f"count_error = {count}")
        sign = measure.correction_sign(inj.errors, first=5, track=inj.track, balance=balance)
        print(f"correction_sign = {sign}")
        print(f"spur_dbc = {measure.spur_dbc(t, wave(run, 'v(ph0)')[1], target, FREF, ref[-21], t_stop):.2f}")
        window = (ref[-11], t_stop)
        total = measure.power_mw(t, np.full_like(t, vdd), -supply, *window)
        print(f"power_mw = {total:.3f}")
        blocks = {block: measure.mean_power_mw(t, np.full_like(t, vdd), wave(run, f"i(vsupply_{block})")[1], *window)
                  for block in bench.supplies("whole")}
        if abs(sum(blocks.values()) - total) > 0.01 * total:
            raise RuntimeError(f"block powers add up to {sum(blocks.values()):.3f} mW, the supply gives {total:.3f} mW")
        for block, power in blocks.items():
            print(f"power_{block}_mw = {round(power, 4) + 0.0:.4f}")
        print(f"phase_spacing_deg = {phase_spacing_deg(bench, run, ref[-2], t_stop):.2f}")
        cpu["ilcm"] = run.cpu_s

    if "settle" in runs:
        run = runs["settle"]
        refclk, errors = pll_errors(run, vdd, starts["settle"] - 1e-9, div="v(div)")
        ref = rising(run, "v(ref_in)", vdd)
        drift = measure.lock_drift_ps(ref, rising(run, "v(div)", vdd), last=10)
        t, vc1 = wave(run, "v(xtop.vc1)")
        print(f"# PLL settling run (PFD, pump, filter, vtoi, bias, refbuf, pulse generator and logic "
              f"on transistors; ring, divider and buffers one phase accumulator fitted to the look-ups); "
              f"lock_drift_ps here is from ref_in to the divided edge")
        print(f"# settle: error at the first 8 compared edges (ps): {np.round(errors[:8] * 1e12, 1).tolist()}")
        print(f"# settle: vc1 ends at {vc1[-1]:.5f} V, balance {balance:.5f} V")
        print(f"lock_drift_ps = {drift:.3f}")
        print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
        cpu["settle"] = run.cpu_s

    if "pll" in runs:
        run = runs["pll"]
        _, errors = pll_errors(run, vdd, starts["pll"] - 1e-9)
        ref = rising(run, "v(ref_in)", vdd)
        ref = ref[ref > starts["pll"] - T_REF - 1e-9]
        count, _ = count_and_drift(bench, run, ref)
        print("# PLL ten-cycle run (whole transistor deck started in lock, logic through d_cosim)")
        print(f"# pll: error at the first 8 compared edges (ps): {np.round(errors[:8] * 1e12, 1).tolist()}")
        print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
        print(f"count_error = {count}")
        print(f"correction_sign = {measure.correction_sign(errors, first=5)}")
        cpu["pll"] = run.cpu_s

    if "ilcm" in runs:
        values = model_values(bench, tuning, looks, delay, args.trim, samp_trim, inj)
        figures, agreement, cpu["model"] = model_agreement(bench, folder, values, inj, args, samp_trim, edge)
        print("# model (real-number SystemVerilog, parameters from this corner's look-ups and injection run) against it")
        print(f"# model: error before the pulse at edges 1 to 8 (ps): {np.round(figures['errors_ps'][:8], 1).tolist()}, "
              f"beta {figures['beta']:.3f} against {inj.beta:.3f}, vc1 change {figures['vc1_change_uv']:.0f} uV "
              f"against {(inj.track[-1] - inj.track[0]) * 1e6:.0f} uV; its own checks failed {figures['failures']:.0f}")
        print(f"step_agreement_pct = {agreement:.1f}")

    return finish(bench, cpu)


def finish(bench, cpu):
    for name, points, iterations, seconds in bench.ledger:
        print(f"# run {name}: {points} time points, {iterations} iterations, {seconds:.1f} CPU s")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
