"""Closed-loop bench: free-running look-ups, then the injection and PLL runs of the whole deck."""

import argparse
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from analysis import measure, rawfile
from analysis.netlist import (BLOCKS, ROOT, kit_cells, referenced_cells, standalone_header,
                              standalone_netlist, strip_blocks, subckt_blocks)

FREF = 100e6
COSIM = ROOT / "build" / "logic" / "realock_cosim.so"
STANDINS = ROOT / "benches" / "standins.spice"

# Register map of the logic
CTRL = 0x0
NSEL = 0x1
TRIM = 0x2  # trim for N = 6; N = 7 and 8 follow
MODE_PLL = 1
MODE_ILCM = 2

# Pulse width codes at which the pulse generator's samp was aligned with the samplers' balance at tt
TRIM_CODE = {8: 2}

SAVED = ["v(ref_in)", "v(xtop.refclk)", "v(xtop.samp)", "v(xtop.p0)", "v(xtop.n0)",
         "v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)", "v(xtop.div)", "v(xtop.vctrl)",
         "v(xtop.vc1)", "i(vdd)"]


@dataclass
class Setup:
    """What a deck needs: the corner's files, the band and filter preset, and the reference edges."""
    header: str
    netlist: str
    vdd: float
    n: int
    band: int
    vctrl: float
    stop: float
    trim: int | None = None
    mode: int = 0
    enable: int = 0
    config_edges: list = field(default_factory=list)
    loop_edges: list = field(default_factory=list)
    step: float = 10e-12


def control_word(enable, mode, band):
    return enable | (mode << 1) | (1 << 3) | (band << 4)


def writes(n, enable, mode, band, trim=None):
    """Register writes, one at each configuration edge.

    The band override is written first with the logic idle, so the band is in place one edge
    later in every run. The mode is written last, and the sequencer acts on it at the first
    loop edge, so the free-running look-ups and the loop runs are alike up to that edge.
    """
    out = []
    if n != 8:
        out.append((NSEL, n - 6))
    if trim is not None:
        out.append((TRIM + n - 6, trim))
    return out + [(CTRL, control_word(0, mode, band)), (CTRL, control_word(enable, mode, band))]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def reference_source(setup, edge=300e-12, high=1.5e-9):
    """Pad reference: a trapezoid with 300 ps edges, first the configuration edges, then the loop's."""
    points = [(0.0, 0.0)]
    widths = [(t, high) for t in setup.config_edges] + [(t, 5e-9) for t in setup.loop_edges]
    for start, width in widths:
        if start < points[-1][0]:
            raise ValueError(f"reference edge at {start:.3e} s overlaps the previous one")
        points += [(start, 0.0), (start + edge, setup.vdd), (start + edge + width, setup.vdd),
                   (start + 2 * edge + width, 0.0)]
    return pwl(points)


def bus_sources(setup):
    """Write enable, address and data as seen by the logic, changing between configuration edges."""
    items = writes(setup.n, setup.enable, setup.mode, setup.band, setup.trim)
    if len(items) != len(setup.config_edges):
        raise ValueError(f"{len(items)} writes need as many configuration edges")
    settle = 1e-9
    lines = []
    vdd = setup.vdd

    def bit_wave(values):
        points = [(0.0, values[0] * vdd)]
        for k in range(1, len(values)):
            t = setup.config_edges[k] - settle
            points += [(t, values[k - 1] * vdd), (t + 50e-12, values[k] * vdd)]
        return pwl(points)

    for bit in range(4):
        lines.append(f"Vaddr{bit} addr{bit} 0 {bit_wave([(a >> bit) & 1 for a, _ in items])}")
    for bit in range(8):
        lines.append(f"Vwdata{bit} wdata{bit} 0 {bit_wave([(d >> bit) & 1 for _, d in items])}")
    release = setup.config_edges[-1] + 1e-9
    lines.append(f"Vwr wr_en 0 {pwl([(0, 0), (0.3e-9, 0), (0.35e-9, vdd), (release, vdd), (release + 50e-12, 0)])}")
    return "\n".join(lines)


def ring_ic(vdd):
    """A snapshot of the running ring, stage 3 in mid transition, so it oscillates from the start."""
    high = {"p0": 1, "p1": 0, "p2": 1, "p3": 1, "n0": 0, "n1": 1, "n2": 0, "n3": 0}
    return " ".join(f"v(xtop.{node})={level * vdd:g}" for node, level in high.items())


def deck(setup, raw="out.raw"):
    spine = "\n".join(f"Cspine{p} {p} 0 100f" for p in ("ph0", "ph90", "ph180", "ph270"))
    return f"""realock closed loop
.include {setup.header}
.include {setup.netlist}
.include {ROOT / 'spice' / 'logic.spice'}
.include {ROOT / 'spice' / 'realock_top.spice'}

* SUPPLY AND PINS
Vdd vdd 0 {setup.vdd}
Ven en_source 0 {setup.vdd}
Ren en_source en 1k
Vrst rst_n 0 {pwl([(0, 0), (0.2e-9, 0), (0.25e-9, setup.vdd)])}
{bus_sources(setup)}
Vref ref_source 0 {reference_source(setup)}
Rref ref_source ref_in 100

Xtop vdd 0 en ref_in rst_n wr_en addr0 addr1 addr2 addr3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ ph0 ph90 ph180 ph270 lock realock_top

* SPINE
{spine}

.ic {ring_ic(setup.vdd)} v(xtop.vctrl)={setup.vctrl:.6f} v(xtop.vc1)={setup.vctrl:.6f}
.options method=trap klu
.save {' '.join(SAVED)}

.control
set num_threads=1
set filetype=ascii
tran {setup.step:.3e} {setup.stop:.4e} 0 {setup.step:.3e}
write {raw} {' '.join(SAVED)}
.endc
.end
"""


@dataclass
class Run:
    name: str
    data: dict
    cpu_s: float


def simulate(name, setup, folder):
    """One ngspice run in a folder of its own; fails loudly on any simulator error."""
    run_dir = folder / name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    if not COSIM.exists():
        raise RuntimeError(f"{COSIM} is missing: build the logic first (make logic-cosim)")
    os.symlink(COSIM, run_dir / "realock_cosim.so")
    (run_dir / "loop.spice").write_text(deck(setup))
    with open(run_dir / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "loop.spice"], cwd=run_dir, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = (run_dir / "ngspice.log").read_text(errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
        if marker in text:
            raise RuntimeError(f"run {name}: ngspice reported '{marker}', see {run_dir / 'ngspice.log'}")
    if code != 0:
        raise RuntimeError(f"run {name}: ngspice exited with {code}, see {run_dir / 'ngspice.log'}")
    data = rawfile.read(run_dir / "out.raw")
    return Run(name, data, usage.ru_utime + usage.ru_stime)


def run_all(jobs, folder):
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(simulate, name, setup, folder) for name, setup in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# WAVEFORM HELPERS

def wave(run, name):
    key = name.lower()
    if key not in run.data:
        raise ValueError(f"run {run.name} has no vector {name}")
    return run.data["time"], run.data[key]


def rising(run, name, vdd):
    t, v = wave(run, name)
    return measure.crossings(t, v, vdd / 2, "rise")


def stage0_rising(run):
    t, p0 = wave(run, "v(xtop.p0)")
    _, n0 = wave(run, "v(xtop.n0)")
    return measure.crossings(t, p0 - n0, 0.0, "rise")


def ring_frequency(run, vdd, start):
    edges = rising(run, "v(ph0)", vdd)
    edges = edges[edges > start]
    if edges.size < 5:
        raise ValueError(f"run {run.name}: {edges.size} ph0 edges after {start:.1e} s, the ring is not running")
    return (edges.size - 1) / (edges[-1] - edges[0])


# FIGURES

def injection_errors(run, vdd, start, period):
    """samp edges after start and the ring's phase error at each; the first is the free-running
    error extrapolated to the first instant, before the pulse has moved the ring."""
    samp = rising(run, "v(xtop.samp)", vdd)
    samp = samp[samp > start]
    crossings = stage0_rising(run)
    magnitude, signed = measure.start_error_ps(samp[0], crossings, count=4)
    errors = measure.phase_errors(samp, crossings, period)
    errors[0] = signed * 1e-12
    return samp, errors, magnitude


def pll_errors(run, vdd, start):
    """refclk edges after start and the divided edge's error at each."""
    refclk = rising(run, "v(xtop.refclk)", vdd)
    refclk = refclk[refclk > start]
    div = rising(run, "v(xtop.div)", vdd)
    return refclk, measure.phase_errors(refclk, div, 1 / FREF)


def lock_figures(run, vdd, n, errors, track=None, balance=None):
    ref = rising(run, "v(ref_in)", vdd)
    ph0 = rising(run, "v(ph0)", vdd)

    # Count between boundaries half an output period away from the ph0 edges, so that
    # a ph0 edge sitting on a reference edge is not counted in both periods.
    delay = np.median(measure.delays_to_next(ref[-11:-1], ph0))
    boundaries = ref + delay - 0.5 / (n * FREF)
    return {
        "lock_drift_ps": measure.lock_drift_ps(ref, ph0, last=10),
        "count_error": measure.count_error(boundaries, ph0, n, last=10),
        "correction_sign": measure.correction_sign(errors, first=5, track=track, balance=balance),
    }


def phase_spacing_deg(run, vdd, t_start, t_stop):
    """Worst deviation from 90 degrees among the adjacent rising edges of the four phases."""
    edges = []
    for phase in ("v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)"):
        times = rising(run, phase, vdd)
        edges.append(times[(times >= t_start) & (times < t_stop)])
    merged = np.sort(np.concatenate(edges))
    period = np.median(np.diff(edges[0]))
    spacing = np.diff(merged) / period * 360.0
    if spacing.size < 8:
        raise ValueError("too few phase edges for the spacing figure")
    return float(np.max(np.abs(spacing - 90.0)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=["both", "ilcm", "pll"], default="both")
    parser.add_argument("--n", type=int, default=8, choices=[6, 7, 8])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--band", type=int, default=None, help="skip the band look-up")
    parser.add_argument("--trim", type=int, default=None, help="pulse width code for N (default: TRIM_CODE)")
    parser.add_argument("--standins", default="", help="blocks replaced by behavioural stand-ins, for bring-up only")
    parser.add_argument("--ilcm-cycles", type=int, default=50)
    parser.add_argument("--pll-cycles", type=int, default=150)
    parser.add_argument("--offset-ppm", type=float, default=1000.0, help="free-running offset of the injection run")
    parser.add_argument("--start-ps", type=float, default=250.0, help="starting error of the injection run")
    # Enabling the PFD loads div and delays its first compared edge by about 20 ps, so the
    # step is aimed above the 200 ps that the run must start from.
    parser.add_argument("--step-ps", type=float, default=230.0, help="reference phase step of the PLL run")
    parser.add_argument("--folder", type=Path, default=None, help="run folder outside the sign-off tool")
    args = parser.parse_args(argv)

    corners = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.71, 125), "ff": ("ff", 1.89, -40)}
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "loop"
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        if args.corner not in corners:
            raise SystemExit(f"unknown corner {args.corner}")
        process, vdd, temp = corners[args.corner]
        folder = args.folder or ROOT / "build" / "loop" / args.corner
        header_text = standalone_header(args.corner, process, vdd, temp)
        netlist_text = standalone_netlist(skip=args.standins.split(","))
    folder.mkdir(parents=True, exist_ok=True)

    # NETLIST
    standins = [name for name in args.standins.split(",") if name]
    for name in standins:
        if name not in BLOCKS:
            raise SystemExit(f"{name} is not a block")
    if standins:
        if "SIGNOFF_DIR" in os.environ:
            netlist_text = strip_blocks(netlist_text, standins)
        netlist_text += "\n".join(block for name, block in subckt_blocks(STANDINS.read_text()).items()
                                  if name in standins)
        netlist_text = ".param sb_slope=25\n" + netlist_text
        print(f"# bring-up: stand-ins for {', '.join(standins)}")
    defined = set(subckt_blocks(netlist_text))
    top_text = (ROOT / "spice" / "realock_top.spice").read_text() + (ROOT / "spice" / "logic.spice").read_text()
    netlist_text += kit_cells(referenced_cells(top_text + netlist_text), defined)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text)
    netlist.write_text(netlist_text)

    n = args.n
    if args.trim is None:
        args.trim = TRIM_CODE.get(n)
    target = n * FREF
    config = [2e-9 + 10e-9 * k for k in range(len(writes(n, 0, 0, 0, args.trim)))]
    base = dict(header=str(header), netlist=str(netlist), vdd=vdd, n=n, config_edges=config, trim=args.trim)
    look_stop = config[-1] + 28e-9
    settle = config[-1] + 6e-9

    # BAND LOOK-UP
    # Every second band first, then the neighbours of the nearest, all at the middle of the window.
    if args.band is None:
        frequency = {}

        def look(bands):
            runs = run_all({f"band{b}": Setup(band=b, vctrl=0.85, stop=look_stop, **base) for b in bands}, folder)
            frequency.update({b: ring_frequency(runs[f"band{b}"], vdd, settle) for b in bands})

        look([1, 3, 5])
        nearest = min(frequency, key=lambda b: abs(frequency[b] - target))
        look([b for b in (nearest - 1, nearest + 1) if 0 <= b <= 7 and b not in frequency])
        band = min(frequency, key=lambda b: abs(frequency[b] - target))
        for b in sorted(frequency):
            print(f"# band {b} at vctrl 0.85 V: {frequency[b] / 1e6:.2f} MHz")
    else:
        band = args.band

    # BALANCE
    points = [0.75, 0.95]
    looks = run_all({f"tune{k}": Setup(band=band, vctrl=v, stop=look_stop, **base) for k, v in enumerate(points)}, folder)
    tuned = [ring_frequency(looks[f"tune{k}"], vdd, settle) for k in range(len(points))]
    kvco = (tuned[1] - tuned[0]) / (points[1] - points[0])
    if kvco <= 0:
        raise RuntimeError(f"band {band}: frequency does not rise with vctrl ({tuned})")
    balance = points[0] + (target - tuned[0]) / kvco
    if not 0.45 <= balance <= 1.25:
        raise RuntimeError(f"band {band}: {target / 1e6:.0f} MHz needs vctrl {balance:.3f} V, outside 0.45 to 1.25 V")
    vctrl_ilcm = balance + args.offset_ppm * 1e-6 * target / kvco
    print(f"# band {band}: {tuned[0] / 1e6:.2f} and {tuned[1] / 1e6:.2f} MHz at {points[0]} and {points[1]} V, "
          f"KVCO {kvco / 1e6:.1f} MHz/V")

    # TIMING LOOK-UP
    # The tuning curve bends, so the balance from the two points is refined on the
    # free-running runs that also give the edge times.
    base.update(band=band)
    for attempt in range(4):
        looks = run_all({"free_pll": Setup(vctrl=balance, stop=look_stop, **base),
                         "free_ilcm": Setup(vctrl=vctrl_ilcm, stop=look_stop, **base)}, folder)
        free_pll, free_ilcm = looks["free_pll"], looks["free_ilcm"]
        at_balance = ring_frequency(free_pll, vdd, settle)
        at_offset = ring_frequency(free_ilcm, vdd, settle)
        print(f"# vctrl {balance:.5f} V: {at_balance / 1e6:.4f} MHz, {vctrl_ilcm:.5f} V: {at_offset / 1e6:.4f} MHz")
        error_ppm = (at_balance / target - 1) * 1e6
        offset_ppm = (at_offset / at_balance - 1) * 1e6
        if abs(error_ppm) < 30 and abs(offset_ppm - args.offset_ppm) < 0.1 * args.offset_ppm:
            break
        kvco = (at_offset - at_balance) / (vctrl_ilcm - balance)
        if kvco <= 0:
            raise RuntimeError("frequency does not rise with vctrl near the balance")
        balance -= (at_balance - target) / kvco
        vctrl_ilcm = balance + args.offset_ppm * 1e-6 * target / kvco
    else:
        raise RuntimeError(f"balance not found to 30 ppm: {error_ppm:.0f} ppm at {balance:.5f} V")
    print(f"# balance {balance:.5f} V, injection run at {vctrl_ilcm:.5f} V ({offset_ppm:.0f} ppm)")

    ref_cfg = rising(free_pll, "v(ref_in)", vdd)[-1]
    refclk_delay = rising(free_pll, "v(xtop.refclk)", vdd)[-1] - ref_cfg
    samp_delay = rising(free_ilcm, "v(xtop.samp)", vdd)[-1] - rising(free_ilcm, "v(ref_in)", vdd)[-1]
    earliest = config[-1] + 12e-9  # the band is in place and the ring settled for about ten cycles
    edge_offset = 150e-12  # ref_in is at half swing halfway up its 300 ps edge
    print(f"# ref_in to refclk {refclk_delay * 1e12:.0f} ps, to samp {samp_delay * 1e12:.0f} ps")

    # The injection run injects from the first loop edge on. The PLL run enables its PFD just
    # after the first loop edge, so its first compared edges are the second reference edge and
    # the divided edge before it.
    jobs = {}
    starts = {}
    if args.mode in ("both", "ilcm"):
        crossings = stage0_rising(free_ilcm)
        crossings = crossings[crossings > earliest + samp_delay + args.start_ps * 1e-12]
        first = crossings[0] - args.start_ps * 1e-12 - samp_delay - edge_offset
        edges = [first + k * 1e-8 for k in range(args.ilcm_cycles + 1)]
        starts["ilcm"] = first
        jobs["ilcm"] = Setup(vctrl=vctrl_ilcm, mode=MODE_ILCM, enable=1, loop_edges=edges,
                             stop=edges[-1] + 2e-9, **base)
    if args.mode in ("both", "pll"):
        div = rising(free_pll, "v(xtop.div)", vdd)
        div = div[div > config[-1] + 15e-9]
        second = div[0] + args.step_ps * 1e-12 - refclk_delay - edge_offset
        edges = [second + (k - 1) * 1e-8 for k in range(args.pll_cycles + 2)]
        starts["pll"] = second
        jobs["pll"] = Setup(vctrl=balance, mode=MODE_PLL, enable=1, loop_edges=edges,
                            stop=edges[-1] + 2e-9, **base)

    # CLOSED LOOP
    (folder / "starts.json").write_text(json.dumps(starts))
    runs = run_all(jobs, folder)
    if "ilcm" in runs:
        run = runs["ilcm"]
        samp, errors, magnitude = injection_errors(run, vdd, starts["ilcm"], 1 / target)
        t, vc1 = wave(run, "v(xtop.vc1)")
        track = np.interp(samp, t, vc1)
        figures = lock_figures(run, vdd, n, errors, track=track, balance=balance)
        ref = rising(run, "v(ref_in)", vdd)
        _, supply = wave(run, "i(vdd)")
        t_stop = ref[-1]
        print(f"# ilcm: phase error at the first 8 edges (ps): {np.round(errors[:8] * 1e12, 1).tolist()}")
        print(f"# ilcm: vc1 {track[0]:.5f} V to {track[-1]:.5f} V, balance {balance:.5f} V")
        print(f"lock_drift_ps = {figures['lock_drift_ps']:.3f}")
        print(f"start_error_ps = {magnitude:.2f}")
        print(f"count_error = {figures['count_error']}")
        print(f"correction_sign = {figures['correction_sign']}")
        print(f"spur_dbc = {measure.spur_dbc(t, wave(run, 'v(ph0)')[1], target, FREF, ref[-21], t_stop):.2f}")
        print(f"power_mw = {measure.power_mw(t, np.full_like(t, vdd), -supply, ref[-11], t_stop):.3f}")
        print(f"phase_spacing_deg = {phase_spacing_deg(run, vdd, ref[-2], t_stop):.2f}")
        print(f"cpu_ilcm_s = {run.cpu_s:.1f}")
    if "pll" in runs:
        run = runs["pll"]
        _, errors = pll_errors(run, vdd, starts["pll"])
        figures = lock_figures(run, vdd, n, errors)
        print(f"# pll: phase error at the first 8 edges (ps): {np.round(errors[:8] * 1e12, 1).tolist()}")
        print(f"lock_drift_ps = {figures['lock_drift_ps']:.3f}")
        print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
        print(f"count_error = {figures['count_error']}")
        print(f"correction_sign = {figures['correction_sign']}")
        print(f"cpu_pll_s = {run.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
