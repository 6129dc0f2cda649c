import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from analysis import budget, measure, model, pll_linear, rawfile, spicerun
from analysis.netlist import KIT_CELLS, ROOT, extracted_netlist, kit_cells, referenced_cells, standalone_netlist, subckt_blocks

FREF = 100e6
RATIOS = (6, 7, 8)
BANDS = 8
WINDOW = (0.45, 1.25)  # V, the tuning window of vctrl
SUPPLIES = (1.71, 1.89)
COLD = -40.0
HOT = 125.0
MISMATCH_BUDGET_PCT = 5.0
WORKERS = 2
BENCHES = ROOT / "benches"
KIT_LEF = KIT_CELLS.parents[1] / "lef" / "sky130_fd_sc_hd.lef"

# Layout factors on the summed device areas: spacing, wells, taps and routing of hand-drawn
# devices, plate spacing of the MIM arrays, and kit cells placed at two thirds density.
DEVICE_LAYOUT_FACTOR = 4.0
CAPACITOR_LAYOUT_FACTOR = 1.2
CELL_LAYOUT_FACTOR = 1.5


# TUNING TABLES

@dataclass
class Tuning:
    vctrl: np.ndarray  # V, rising
    freq: np.ndarray  # Hz, one row per band
    vmid: float  # V

    def __post_init__(self):
        self.vctrl = np.asarray(self.vctrl, dtype=float)
        self.freq = np.asarray(self.freq, dtype=float)
        if self.vctrl.ndim != 1 or self.vctrl.size < 1:
            raise ValueError("vctrl must be a list of points")
        if self.freq.ndim != 2 or self.freq.shape[1] != self.vctrl.size:
            raise ValueError(f"freq must have one row per band of {self.vctrl.size} points")
        if not (np.all(np.isfinite(self.vctrl)) and np.all(np.isfinite(self.freq))):
            raise ValueError("the tuning table holds a non-finite value")
        if np.any(np.diff(self.vctrl) <= 0):
            raise ValueError("vctrl points must rise")
        if np.any(self.freq <= 0):
            raise ValueError("a tuning frequency is not positive")
        if not self.vctrl[0] <= self.vmid <= self.vctrl[-1]:
            raise ValueError(f"vmid {self.vmid} V lies outside the table")

    @property
    def bands(self):
        return self.freq.shape[0]


def frequency_at(tuning, band, vctrl):
    """A band's frequency at vctrl, linear between table points."""
    if not tuning.vctrl[0] - 1e-9 <= vctrl <= tuning.vctrl[-1] + 1e-9:
        raise ValueError(f"vctrl {vctrl} V is outside the table")
    return float(np.interp(vctrl, tuning.vctrl, tuning.freq[band]))


def vctrl_for(tuning, band, target):
    """vctrl at which a band runs at target, and the slope there in Hz/V.

    The end pieces are extended, so a target outside the band gives the vctrl that it would need.
    """
    freq = tuning.freq[band]
    if tuning.vctrl.size < 2:
        raise ValueError("a balance needs at least two table points")
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"band {band} does not rise with vctrl")
    piece = int(np.clip(np.searchsorted(freq, target) - 1, 0, freq.size - 2))
    slope = (freq[piece + 1] - freq[piece]) / (tuning.vctrl[piece + 1] - tuning.vctrl[piece])
    return float(tuning.vctrl[piece] + (target - freq[piece]) / slope), float(slope)


def band_span(tuning, band, low, high):
    """Lowest and highest frequency of a band over vctrl from low to high."""
    inside = tuning.vctrl[(tuning.vctrl > low) & (tuning.vctrl < high)]
    values = [frequency_at(tuning, band, v) for v in (low, *inside, high)]
    return min(values), max(values)


def select_band(tuning, target):
    """The band whose frequency at vmid is nearest the target, as the band search keeps it."""
    at_mid = [frequency_at(tuning, b, tuning.vmid) for b in range(tuning.bands)]
    return int(np.argmin([abs(f - target) for f in at_mid]))


def frequency_range(tuning, low=WINDOW[0], high=WINDOW[1]):
    spans = [band_span(tuning, b, low, high) for b in range(tuning.bands)]
    return min(s[0] for s in spans), max(s[1] for s in spans)


def band_overlaps(tuning, low, high):
    """Overlap of each pair of adjacent bands in percent of the faster band's lower edge."""
    overlaps = []
    for b in range(tuning.bands - 1):
        fast, slow = b, b + 1
        if frequency_at(tuning, slow, tuning.vmid) > frequency_at(tuning, fast, tuning.vmid):
            fast, slow = slow, fast
        fast_low = band_span(tuning, fast, low, high)[0]
        slow_high = band_span(tuning, slow, low, high)[1]
        overlaps.append(100 * (slow_high - fast_low) / fast_low)
    return overlaps


# DRIFT AND MARGINS

def drift(cold, hot, band, vctrl):
    """Relative change of a band's frequency from the cold to the hot table at fixed vctrl."""
    return frequency_at(hot, band, vctrl) / frequency_at(cold, band, vctrl) - 1


def band_spacing(tuning, band):
    """Relative distance at vmid to the nearest band above and below.

    An end band takes the spacing of its one neighbour on both sides.
    """
    own = frequency_at(tuning, band, tuning.vmid)
    above, below = [], []
    for other in (band - 1, band + 1):
        if 0 <= other < tuning.bands:
            f = frequency_at(tuning, other, tuning.vmid)
            if f > own:
                above.append(f / own - 1)
            elif f < own:
                below.append(1 - f / own)
    if not above and not below:
        raise ValueError(f"band {band} has the same frequency as its neighbours")
    up = min(above) if above else min(below)
    down = min(below) if below else min(above)
    return up, down


def side_margins(tuning, band, d):
    """Tuning from f(vmid) to each end of the window, less half the band spacing plus d.

    Returns the margins above and below as fractions of f(vmid).
    """
    own = frequency_at(tuning, band, tuning.vmid)
    up_spacing, down_spacing = band_spacing(tuning, band)
    reach_up = frequency_at(tuning, band, WINDOW[1]) / own - 1
    reach_down = 1 - frequency_at(tuning, band, WINDOW[0]) / own
    return reach_up - (up_spacing / 2 + d), reach_down - (down_spacing / 2 + d)


def band_margin(cold, hot, band):
    """A band's drift between the tables at the cold table's vmid, and its worst side margin.

    The margin is the smallest of both sides on both tables, each side less half the band
    spacing plus the size of the drift.
    """
    change = drift(cold, hot, band, cold.vmid)
    margins = [m for table in (cold, hot) for m in side_margins(table, band, abs(change))]
    return change, min(margins)


def holds_target(select, other, target):
    """Band selected on one table and the vctrl it needs for target on the other."""
    band = select_band(select, target)
    vctrl, _ = vctrl_for(other, band, target)
    return band, vctrl, WINDOW[0] <= vctrl <= WINDOW[1]


# PUMP

def mismatch_window(vctrl, mismatch_pct, centre, budget=MISMATCH_BUDGET_PCT):
    """Widest vctrl range about centre over which the pump's mismatch stays within budget.

    Linear between points; an empty window collapses to the centre.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    excess = np.abs(np.asarray(mismatch_pct, dtype=float)) - budget
    if vctrl.ndim != 1 or vctrl.size < 2 or excess.shape != vctrl.shape:
        raise ValueError("the pump table needs matching vctrl and mismatch lists")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(excess))):
        raise ValueError("the pump table holds a non-finite value")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("pump vctrl points must rise")
    if not vctrl[0] <= centre <= vctrl[-1]:
        raise ValueError(f"centre {centre} V lies outside the pump table")
    if np.interp(centre, vctrl, excess) > 0:
        return centre, centre

    def edge(points):
        previous_v, previous_e = centre, float(np.interp(centre, vctrl, excess))
        for v, e in points:
            if e > 0:
                return previous_v + (v - previous_v) * (0 - previous_e) / (e - previous_e)
            previous_v, previous_e = v, e
        return previous_v

    above = [(v, e) for v, e in zip(vctrl, excess) if v > centre]
    below = [(v, e) for v, e in zip(vctrl[::-1], excess[::-1]) if v < centre]
    return edge(below), edge(above)


# DIVIDER

def divider_limit(time, phase, div, level, n, settle=2):
    """Highest input frequency up to which every divided period spans exactly n input cycles.

    phase is the input's count of cycles over time. Returns the frequency and where the sweep
    ended: 'miscount', 'end' (no miscount up to the last divided edge) or 'start' (the first
    judged period is already wrong, so the limit lies below the sweep).
    """
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    edges = measure.crossings(time, div, level, "rise")
    if edges.size < settle + 3:
        raise ValueError(f"{edges.size} divided edges, the divider hardly runs")
    if phase.shape != time.shape or np.any(np.diff(phase) < 0):
        raise ValueError("phase must rise with time")
    counts = np.rint(np.diff(np.interp(edges, time, phase))).astype(int)[settle:]
    frequency = np.gradient(phase, time)
    wrong = np.flatnonzero(counts != n)
    if wrong.size == 0:
        return float(np.interp(edges[-1], time, frequency)), "end"
    if wrong[0] == 0:
        return float(np.interp(edges[settle], time, frequency)), "start"
    return float(np.interp(edges[settle + wrong[0]], time, frequency)), "miscount"


def divider_delay(time, clk, div, level, first=2, count=4):
    """Median delay from a rising input edge to the divided edge it launches."""
    clk_edges = measure.crossings(time, clk, level, "rise")
    div_edges = measure.crossings(time, div, level, "rise")[first:first + count]
    if div_edges.size < count:
        raise ValueError("too few divided edges for the delay")
    index = np.searchsorted(clk_edges, div_edges) - 1
    if np.any(index < 1):
        raise ValueError("a divided edge has no input edge before it")
    delays = div_edges - clk_edges[index]
    if np.any(delays > 0.8 * (clk_edges[index] - clk_edges[index - 1])):
        raise ValueError("the divider delay is close to an input period, the launching edge is unclear")
    return float(np.median(delays))


# AREA

SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = SPICE_NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instances(body):
    """Subcircuit instances of a definition as (name, cell, parameters)."""
    found = []
    for line in logical_lines(body):
        if not line.startswith("x"):
            continue
        tokens = line.replace(" = ", "=").split()
        positional = [t for t in tokens if "=" not in t]
        parameters = dict(t.split("=", 1) for t in tokens if "=" in t)
        if len(positional) < 2:
            raise ValueError(f"instance without a cell: {line!r}")
        found.append((positional[0], positional[-1], parameters))
    return found


def cell_sizes(lef_text):
    """Placed area of each kit cell in um2, from its LEF size."""
    sizes = {}
    for name, width, height in re.findall(r"^MACRO (\S+).*?^\s*SIZE ([\d.]+) BY ([\d.]+)", lef_text,
                                          re.M | re.S):
        sizes[name.lower()] = float(width) * float(height)
    return sizes


def device_area(cell, parameters, cells):
    """Drawn area in um2 of one kit device or cell and its layout factor, or None for a subcircuit."""

    def value(key):
        if key not in parameters:
            raise ValueError(f"{cell} has no {key}")
        return spice_number(parameters[key])

    multiplier = spice_number(parameters.get("m", "1"))
    if re.match(r"sky130_fd_pr__[np]fet_", cell):
        drawn = value("w") * value("l") + value("ad") + value("as")
        return multiplier * drawn * DEVICE_LAYOUT_FACTOR
    if cell.startswith("sky130_fd_pr__res_"):
        width = re.search(r"_(\d+)p(\d+)$", cell)
        w = float(f"{width.group(1)}.{width.group(2)}") if width else value("w")
        return multiplier * w * value("l") * DEVICE_LAYOUT_FACTOR
    if cell.startswith("sky130_fd_pr__cap_mim_"):
        return multiplier * value("w") * value("l") * CAPACITOR_LAYOUT_FACTOR
    if cell.startswith("sky130_fd_sc_"):
        if cell not in cells:
            raise ValueError(f"kit cell {cell} has no size in the LEF")
        return multiplier * cells[cell] * CELL_LAYOUT_FACTOR
    if cell.startswith("sky130_"):
        raise ValueError(f"no area rule for {cell}")
    return None


def active_area(netlist_text, top_text, top, cells, skip=()):
    """Estimated area in um2 of top's blocks, device areas times their layout factors, and the
    share of each block that top instantiates."""
    definitions = subckt_blocks(netlist_text + "\n" + top_text)
    areas = {}

    def area(name, trail):
        if name in trail:
            raise ValueError(f"subcircuit {name} contains itself")
        if name not in definitions:
            raise ValueError(f"subcircuit {name} is not defined")
        if name not in areas:
            total = 0.0
            for _, cell, parameters in instances(definitions[name]):
                if cell in skip:
                    continue
                own = device_area(cell, parameters, cells)
                if own is None:
                    own = spice_number(parameters.get("m", "1")) * area(cell, trail + (name,))
                total += own
            areas[name] = total
        return areas[name]

    total = area(top, ())
    shares = {}
    for _, cell, parameters in instances(definitions[top]):
        if cell not in skip and cell in areas:
            shares[cell] = shares.get(cell, 0.0) + spice_number(parameters.get("m", "1")) * areas[cell]
    return total, shares


# LINEAR LOOP AND LOOP GAIN

def loop_gain_spread(icp, kvco):
    """Icp KVCO / N for each N (A Hz/V) and their spread, max over min."""
    gains = {n: icp[n] * kvco[n] / n for n in icp}
    values = list(gains.values())
    if min(values) <= 0:
        raise ValueError("a loop gain is not positive")
    return gains, max(values) / min(values)


# DECK RUNS

RING_TUNE = BENCHES / "ring_tune.spice"
RING_START = BENCHES / "ring_start.spice"
PUMP = BENCHES / "cp_pump.spice"
BIAS = BENCHES / "bias_tb.spice"
SAMP = BENCHES / "pulsegen_tb.spice"
BETA = BENCHES / "inj_beta.spice"
OFFSET = BENCHES / "track_offset.spice"
DIVIDER = BENCHES / "divider_tb.spice"
FILTER = BENCHES / "blocks_lpf.spice"
DELAYS = BENCHES / "blocks_delays.spice"
LEAKAGE = BENCHES / "cp_leak.spice"
LEAK_VCTRL = (0.45, 0.85, 1.25)  # V, the leakage deck's points


@dataclass
class Job:
    deck: Path
    params: dict = field(default_factory=dict)
    temp: float | None = None
    vdd: float | None = None


class Bench:
    """Deck runs of one corner, two at a time, each in a folder of its own."""

    def __init__(self, folder, header_text, netlist_text, workers=WORKERS):
        self.folder = Path(folder)
        self.header_text = header_text
        self.netlist_text = netlist_text
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.futures = {}
        self.failures = []

    def submit(self, name, job):
        if not job.deck.is_file():
            self.failures.append(f"{name}: deck {job.deck.relative_to(ROOT)} is missing")
            return
        netlist = self.netlist_text + kit_cells(referenced_cells(job.deck.read_text()),
                                                set(subckt_blocks(self.netlist_text)))
        self.futures[name] = self.pool.submit(
            spicerun.run_deck, job.deck, self.folder / name, self.header_text, netlist, job.params,
            spicerun.conditions(job.temp, job.vdd))

    def result(self, name):
        """The run's figures, or None after recording why there are none."""
        if name not in self.futures:
            return None
        try:
            return self.futures[name].result()
        except (RuntimeError, OSError, ValueError) as error:
            self.failures.append(f"{name}: {error}")
            self.futures.pop(name)
            return None

    def close(self):
        self.pool.shutdown(wait=True)


# DECK FIGURES

def figure(figures, name, deck):
    if name not in figures:
        raise ValueError(f"{deck} printed no {name}")
    return figures[name]


def tuning_from(result):
    """The ring deck's table: each band at 0.45 V, vmid and 1.25 V."""
    figures = result.figures
    vmid = figure(figures, "vmid_v", result.name)
    rows = [[figure(figures, f"f_{point}_mhz_b{b}", result.name) * 1e6 for point in ("low", "mid", "high")]
            for b in range(BANDS)]
    return Tuning([WINDOW[0], vmid, WINDOW[1]], rows, vmid)


def lookup_start(result, n):
    """Band, balance and KVCO at N from the corner's tuning table, as parameters that open an
    offset or beta deck's look-ups."""
    band, balance, kvco = (figure(result.figures, name, result.name)
                           for name in (f"band_n{n}", f"balance_v_n{n}", f"kvco_mhz_per_v_n{n}"))
    if not (0 <= band < BANDS and band == int(band)):
        raise ValueError(f"{result.name} selected band {band:g} at N = {n}")
    if not (balance > 0 and kvco > 0):
        raise ValueError(f"{result.name} gave a balance of {balance:g} V at {kvco:g} MHz/V for N = {n}")
    return {"band": int(band), "vstart": f"{balance:.5f}", "kvco": f"{kvco:.5g}"}


def moved_start(start, reference, result):
    """A look-up start moved by the distance from the reference's start to the balance that the
    reference's offset run found, with the KVCO of that run's look-up when the band is the same.

    The offset and beta decks carry the pulse generator and the samplers, which the tuning deck
    lacks, and their balance lies 11 to 15 mV below the table's at tt.
    """
    if "vstart" not in start or "vstart" not in reference:
        return start
    balance, kvco = (figure(result.figures, name, result.name) for name in ("vctrl_v", "lookup_kvco_mhz_per_v"))
    if not (balance > 0 and kvco > 0):
        raise ValueError(f"{result.name} gave a balance of {balance:g} V at {kvco:g} MHz/V")
    moved = {**start, "vstart": f"{float(start['vstart']) + balance - float(reference['vstart']):.6f}"}
    if start["band"] == reference["band"]:
        moved["kvco"] = f"{kvco:.5g}"
    return moved


def pump_from(result):
    """vctrl points and, at each, the static up and down currents (A) and the worse mismatch (%)."""
    figures = result.figures
    count = len([name for name in figures if re.fullmatch(r"vctrl_\d+", name)])
    if count < 2:
        raise ValueError(f"{result.name} printed {count} vctrl points")
    table = {key: [] for key in ("vctrl", "up", "dn", "mismatch", "track_up", "track_dn", "gate")}
    for k in range(count):
        table["vctrl"].append(figure(figures, f"vctrl_{k}", result.name))
        table["up"].append(figure(figures, f"static_up_ua_{k}", result.name) * 1e-6)
        table["dn"].append(figure(figures, f"static_dn_ua_{k}", result.name) * 1e-6)
        table["mismatch"].append(max(abs(figure(figures, f"mismatch_pct_{k}", result.name)),
                                     abs(figure(figures, f"static_mismatch_pct_{k}", result.name))))
        table["track_up"].append(figure(figures, f"track_up_fc_{k}", result.name) * 1e-15)
        table["track_dn"].append(figure(figures, f"track_dn_fc_{k}", result.name) * 1e-15)
        table["gate"].append(figure(figures, f"tgate_ps_{k}", result.name) * 1e-12)
    return {key: np.array(values) for key, values in table.items()}


def samp_from(result):
    """samp delay from refclk for each samp_trim code, pulse width for each width code, and the
    pulse centre and tgate width, both averaged over the width codes."""
    figures = result.figures
    delays = np.array([figure(figures, f"samp_delay_ps_{code}", result.name) for code in range(32)])
    widths = [figure(figures, f"pulse_width_ps_{code}", result.name) for code in range(8)]
    centre = np.mean([figure(figures, f"centre_after_samp_ps_{code}", result.name) for code in range(8)])
    gate = np.mean([figure(figures, f"tgate_ps_{code}", result.name) for code in range(8)])
    return delays, widths, {"pulse_delay_ps": float(delays[16] + centre), "tgate_width_ps": float(gate)}


def offset_code(result):
    """The samp_trim code at which the samplers balance, and whether it lies inside the trim.

    An offset beyond the trim is placed half a code past the end that the search reached.
    """
    figures = result.figures
    if "offset_code" in figures:
        return figures["offset_code"], True
    bound = figure(figures, "offset_code_bound", result.name)
    return (-0.5 if bound < 0 else 31.5), False


def samp_shift(delays, code):
    """samp's shift at a fractional code from its delay at the centre code 16, in ps.

    Codes beyond the ends follow the end step.
    """
    delays = np.asarray(delays, dtype=float)
    codes = np.arange(delays.size)
    if code < 0:
        value = delays[0] + code * (delays[1] - delays[0])
    elif code > codes[-1]:
        value = delays[-1] + (code - codes[-1]) * (delays[-1] - delays[-2])
    else:
        value = np.interp(code, codes, delays)
    return float(value - delays[16])


def samp_trim_figures(delays):
    steps = np.diff(delays)
    return {"samp_step_min_ps": float(steps.min()), "samp_step_max_ps": float(steps.max()),
            "samp_range_ps": float(delays[-1] - delays[0]),
            "samp_monotonic": int(bool(np.all(steps > 0)))}


# RUN

def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def table_name(supply, temp):
    return f"ring_{'cold' if temp == COLD else 'hot'}_{supply:.2f}".replace(".", "v")


class Corner:
    """One corner's deck runs and the figures drawn from them."""

    def __init__(self, folder, header_text, netlist_text, vdd, temp, workers=WORKERS):
        self.folder = Path(folder)
        self.netlist_text = netlist_text
        self.vdd = vdd
        self.temp = temp
        self.bench = Bench(folder, header_text, netlist_text, workers)
        self.failures = self.bench.failures
        self.results = {}
        self.measured = {}
        self.table = None
        self.pump = None
        self.filter = None
        self.kvco = {}
        self.icp = {}
        self.noise = None  # the jitter runs, at tt only

    def attempt(self, section, action):
        try:
            return action()
        except (ValueError, KeyError, ZeroDivisionError, model.ModelError) as error:
            self.failures.append(f"{section}: {error}")
            return None

    def got(self, name):
        return self.results.get(name) is not None

    def figures(self, run, *names):
        return [figure(self.results[run].figures, name, run) for name in names]

    # DECKS

    def extreme(self, supply, temp):
        """The run that holds the tuning table at a supply and temperature extreme."""
        if abs(supply - self.vdd) < 1e-6 and abs(temp - self.temp) < 1e-6:
            return "ring_corner"
        return table_name(supply, temp)

    def run_decks(self):
        # The corner's own table goes first, because the offset runs take their bands from it and
        # the divider its sweep. The longest runs follow it, so that the two workers end together.
        bench = self.bench
        bench.submit("ring_corner", Job(RING_TUNE, {"points": 3, "balance": 1}))
        bench.submit("samp", Job(SAMP))
        bench.submit("pump", Job(PUMP, {"points": 3}))

        self.results["ring_corner"] = bench.result("ring_corner")
        starts = {n: {"band": -1} for n in RATIOS}
        if self.got("ring_corner"):
            self.table = self.attempt("ring_corner", lambda: tuning_from(self.results["ring_corner"]))
            for n in RATIOS:
                starts[n] = self.attempt("ring_corner", lambda n=n: lookup_start(self.results["ring_corner"], n)) \
                    or starts[n]
        # An offset or beta run looks its band up itself, and opens its balance look-up at 0.75 and
        # 0.95 V, only when the corner's table failed.
        bench.submit("offset_n8", Job(OFFSET, {"n": 8, **starts[8]}))
        if self.table is not None:
            start = frequency_range(self.table)[1]
            stop = 1.5 * start
            # About 3 % of frequency per divided period at N = 8
            sweep = 8 * np.log(stop / start) ** 2 / 0.03 / (stop - start)
            bench.submit("divider", Job(DIVIDER, {"f_start": f"{start:.6g}", "f_stop": f"{stop:.6g}",
                                                  "sweep": f"{sweep:.6g}", "tmax": f"{1 / (20 * stop):.4g}"}))
        for supply in SUPPLIES:
            for temp in (COLD, HOT):
                if self.extreme(supply, temp) != "ring_corner":
                    bench.submit(table_name(supply, temp), Job(RING_TUNE, {"points": 3, "balance": 0}, temp, supply))

        # The other offset runs and the beta run open their look-ups where N = 8 found its balance,
        # which saves the beta run a count, and an offset run one where the table's guess is poor.
        reference, opened = bench.result("offset_n8"), dict(starts)
        if reference is not None:
            for n in RATIOS:
                starts[n] = self.attempt("offset_n8", lambda n=n: moved_start(opened[n], opened[8], reference)) \
                    or opened[n]
        for n in (7, 6):
            bench.submit(f"offset_n{n}", Job(OFFSET, {"n": n, **starts[n]}))
        bench.submit("beta", Job(BETA, {"n": 8, **starts[8]}))
        bench.submit("start", Job(RING_START))
        bench.submit("filter", Job(FILTER))
        bench.submit("timing", Job(DELAYS))
        # At lowcur, as through calibration and tracking, where nothing else drives the filter
        bench.submit("leakage", Job(LEAKAGE, {"lowc": 1}))
        bench.submit("bias", Job(BIAS))
        if self.noise is not None:
            self.noise.run(self)
        self.results.update({name: bench.result(name) for name in list(bench.futures)})
        bench.close()

    # FIGURES

    def tuning_range(self):
        if self.got("pump"):
            self.pump = self.attempt("pump", lambda: pump_from(self.results["pump"]))
        if self.table is None:
            return
        low, high = frequency_range(self.table)
        show("f_low_mhz", low / 1e6)
        show("f_high_mhz", high / 1e6)
        self.measured["vmid_v"] = self.table.vmid
        self.measured["tune_v"] = list(self.table.vctrl)
        self.measured["tune_f_mhz"] = [list(row / 1e6) for row in self.table.freq]
        if self.pump is None:
            return
        window = mismatch_window(self.pump["vctrl"], self.pump["mismatch"], self.table.vmid)
        print(f"# pump mismatch within {MISMATCH_BUDGET_PCT:g} % from {window[0]:.3f} to {window[1]:.3f} V")
        overlaps = band_overlaps(self.table, *window)
        for b, overlap in enumerate(overlaps):
            print(f"# bands {b} and {b + 1} overlap by {overlap:.2f} %")
        show("band_overlap_pct", min(overlaps))
        self.measured["cp_vmin_v"], self.measured["cp_vmax_v"] = window

    def divider(self):
        if not self.got("divider") or self.table is None:
            return
        data = rawfile.read(self.results["divider"].folder / "divider.raw")
        level = self.vdd / 2
        limits = {}
        for n in RATIOS:
            limits[n], where = divider_limit(data["time"], data["v(phase)"], data[f"v(div{n})"], level, n)
            if where != "miscount":
                print(f"# N = {n}: no miscount inside the sweep, the limit lies "
                      f"{'below' if where == 'start' else 'above'} it")
            show(f"divider_fmax_mhz_n{n}", limits[n] / 1e6)
        fastest = frequency_range(self.table)[1]
        show("divider_fmax_mhz", min(limits.values()) / 1e6)
        show("divider_fastest_band_mhz", fastest / 1e6)
        show("divider_ratio", min(limits.values()) / fastest)
        delay = divider_delay(data["time"], data["v(xn8.clk)"], data["v(div8)"], level)
        self.measured["div_delay_ps"] = delay * 1e12

    def filter_values(self):
        if self.got("filter"):
            values = self.figures("filter", "r_kohm", "c1_pf", "c2_pf")
            self.filter = dict(zip(("r_kohm", "c1_pf", "c2_pf"), values))
            self.measured.update(self.filter)

    def delays(self):
        if self.got("timing"):
            names = ("refbuf_delay_ps", "pfd_reset_ps", "outbuf_delay_ps")
            self.measured.update(zip(names, self.figures("timing", *names)))

    def bias(self):
        if self.got("bias"):
            self.measured["bias_start_us"] = max(self.figures("bias", "start_us_ramp_1u", "start_us_ramp_10n"))

    def ring_start(self):
        if self.got("start"):
            show("ring_starts", self.figures("start", "start")[0])

    def loop_gain(self):
        if not self.got("ring_corner") or self.pump is None:
            return
        pump = self.pump
        for n in RATIOS:
            band, balance, kvco = self.figures("ring_corner", f"band_n{n}", f"balance_v_n{n}",
                                               f"kvco_mhz_per_v_n{n}")
            self.kvco[n] = kvco * 1e6
            self.icp[n] = float(np.interp(balance, pump["vctrl"], (pump["up"] + pump["dn"]) / 2))
            print(f"# N = {n}: balance {balance:.4f} V")
            show(f"band_n{n}", band)
            show(f"kvco_mhz_per_v_n{n}", kvco)
            show(f"icp_ua_n{n}", self.icp[n] * 1e6)
        products, spread = loop_gain_spread(self.icp, self.kvco)
        for n in RATIOS:
            show(f"loop_gain_n{n}", products[n])
        show("loop_gain_spread", spread)

    def pump_law(self):
        if self.pump is None:
            return
        pump = self.pump
        for side in ("up", "dn"):
            self.measured[f"icp_{side}_ua_per_v"] = model.per_volt(dict(zip(pump["vctrl"], pump[side] * 1e6)))
            tracking = pump[f"track_{side}"] / pump["gate"] * 1e6
            self.measured[f"itrk_{side}_ua_per_v"] = model.per_volt(dict(zip(pump["vctrl"], tracking)))
        if self.got("leakage") and self.table is not None:
            leaks = self.figures("leakage", "leak_na_0", "leak_na_1", "leak_na_2")
            # The deck prints the current that vc1's source supplies, which is the leakage out of vc1.
            self.measured["leak_vc1_na"] = -float(np.interp(self.table.vmid, LEAK_VCTRL, leaks))

    def samplers(self):
        if not self.got("samp"):
            return
        delays, widths, extra = samp_from(self.results["samp"])
        for name, value in samp_trim_figures(delays).items():
            show(name, value)
        self.measured["samp_delay_ps"] = list(delays)
        self.measured["pulse_width_ps"] = widths
        self.measured.update(extra)
        offsets = {}
        margins = []
        for n in RATIOS:
            if self.got(f"offset_n{n}"):
                code, inside = offset_code(self.results[f"offset_n{n}"])
                offsets[n] = samp_shift(delays, code)
                show(f"samp_offset_in_range_n{n}", int(inside))
                show(f"samp_offset_code_n{n}", code)
                # Codes from the settled balance to the end codes 0 and 31
                show(f"samp_margin_low_n{n}", code)
                show(f"samp_margin_high_n{n}", len(delays) - 1 - code)
                margins += [code, len(delays) - 1 - code]
                show(f"samp_offset_ps_n{n}", offsets[n])
                self.measured[f"bb_offset_n{n}_ps"] = offsets[n]
        if len(offsets) == len(RATIOS):
            show("samp_offset_spread_ps", max(offsets.values()) - min(offsets.values()))
            show("samp_margin_codes", min(margins))

    def injection(self):
        if self.got("beta"):
            betas = self.figures("beta", *(f"beta_{code}" for code in range(8)))
            for code, beta in enumerate(betas):
                show(f"beta_{code}", beta)
            self.measured["beta"] = betas

    def drift_and_margins(self):
        drifts = {}
        for supply in SUPPLIES:
            names = [self.extreme(supply, temp) for temp in (COLD, HOT)]
            if not all(self.got(name) for name in names):
                self.failures.append(f"drift at {supply:g} V: a temperature table is missing")
                continue
            cold, hot = (tuning_from(self.results[name]) for name in names)
            tag = f"{supply:.2f}".replace(".", "v")
            margins = []
            drifts[supply] = []
            for b in range(BANDS):
                change, margin = band_margin(cold, hot, b)
                drifts[supply].append(change)
                margins.append(margin)
                show(f"drift_pct_b{b}_{tag}", 100 * change)
                show(f"side_margin_pct_b{b}_{tag}", 100 * margin)
            show(f"side_margin_min_pct_{tag}", 100 * min(margins))
            for n in RATIOS:
                for label, select, other in (("cold_to_hot", cold, hot), ("hot_to_cold", hot, cold)):
                    _, vctrl, ok = holds_target(select, other, n * FREF)
                    show(f"hold_{label}_n{n}_{tag}", int(ok))
                    show(f"hold_vctrl_{label}_n{n}_{tag}", vctrl)
        if len(drifts) == len(SUPPLIES):
            # The model's drift at the corner's own supply is the mean of the two supply extremes.
            self.measured["drift_ppm_c"] = [1e6 * (drifts[SUPPLIES[0]][b] + drifts[SUPPLIES[1]][b]) / 2
                                            / (HOT - COLD) for b in range(BANDS)]

    def search_ends(self):
        tables = {}
        for supply in SUPPLIES:
            for temp in (COLD, HOT):
                name = self.extreme(supply, temp)
                if not self.got(name):
                    raise ValueError(f"the tuning table at {supply:g} V and {temp:g} C is missing")
                tables[supply, temp] = tuning_from(self.results[name])
        show("search_refusals", search_at_ends(self.measured, self.temp, tables, self.folder / "search_ends"))

    def linear_loop(self):
        if self.filter is None or len(self.kvco) != len(RATIOS):
            return
        r = self.filter["r_kohm"] * 1e3
        c1 = self.filter["c1_pf"] * 1e-12
        c2 = self.filter["c2_pf"] * 1e-12
        for n in RATIOS:
            bandwidth, margin = pll_linear.loop_figures(self.icp[n], self.kvco[n], n, r, c1, c2)
            print(f"# linear loop, N = {n}")
            show("pll_bw_mhz", bandwidth / 1e6)
            show("pll_pm_deg", margin)

    def area(self):
        total, shares = active_area(self.netlist_text, (ROOT / "spice" / "realock_top.spice").read_text(),
                                    "realock_top", cell_sizes(KIT_LEF.read_text()), skip=("logic",))
        print("# area by block (um2): " + ", ".join(f"{cell} {value:.0f}" for cell, value in shares.items()))
        show("active_area_um2", total)

    def cpu(self):
        for name, result in self.results.items():
            if result is not None:
                show(f"cpu_{name}_s", result.cpu_s)
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        show("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)

    def measure(self):
        sections = [("range", self.tuning_range), ("divider", self.divider), ("filter", self.filter_values),
                    ("delays", self.delays), ("bias", self.bias), ("ring start", self.ring_start),
                    ("loop gain", self.loop_gain), ("pump law", self.pump_law), ("samplers", self.samplers), ("injection", self.injection),
                    ("drift", self.drift_and_margins), ("linear loop", self.linear_loop),
                    ("jitter", lambda: self.noise and self.noise.report(self)),
                    ("model", lambda: cold_starts(self.measured, self.temp, self.folder)),
                    ("search at the ends", self.search_ends),
                    ("area", self.area), ("cpu", self.cpu)]
        for section, action in sections:
            self.attempt(section, action)
        for failure in self.failures:
            print(f"# failed: {failure}", file=sys.stderr)
        return 1 if self.failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block decks, linear loop and model cold starts at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice runs side by side")
    parser.add_argument("--extracted", type=Path, default=None,
                        help="extracted ring core in place of the schematic one, outside the sign-off tool")
    args = parser.parse_args(argv)

    if "SIGNOFF_DIR" in os.environ:
        corner = os.environ.get("SIGNOFF_CORNER", "")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    else:
        corner = args.corner
        folder = args.folder or ROOT / "build" / "blocks" / corner
        header_text = spicerun.header(corner)
        netlist_text = extracted_netlist(args.extracted) if args.extracted else standalone_netlist()
        vdd, temp = spicerun.CORNERS[corner].vdd, float(spicerun.CORNERS[corner].temp)
    folder.mkdir(parents=True, exist_ok=True)
    core = "extracted" if "SIGNOFF_DIR" in os.environ or args.extracted else "schematic"
    print(f"# blocks at {corner}: {vdd:g} V, {temp:g} C, {core} ring core")

    run = Corner(folder, header_text, netlist_text, vdd, temp, args.jobs)
    if corner == "tt":
        run.noise = budget.BlocksNoise()
    run.run_decks()
    return run.measure()


# MODEL

def model_parameters(measured, temp):
    """The model's parameter set: measured values, its nominal values for the rest."""
    values = model.nominal_parameters()
    unknown = set(measured) - set(values)
    if unknown:
        raise ValueError(f"the model has no parameter {', '.join(sorted(unknown))}")
    if ("tune_v" in measured) != ("tune_f_mhz" in measured):
        raise ValueError("the tuning table's points and frequencies come from one deck run")
    values.update(measured)
    values["tune_points"] = len(values["tune_v"])
    values["tune_temp_c"] = temp
    stand_ins = [name for name in values if name not in measured and name not in ("tune_points", "tune_temp_c")]
    return values, stand_ins


def lasting_lock(figures):
    """Lock time of a cold start in us, or None when it never locked or lost its lock.

    The case counts every failed assertion together as one failed check; an assertion alone
    does not void the lock.
    """
    own = figures["failures"] - (figures.get("assertions", 0) > 0)
    return figures["lock_time_us"] if "lock_time_us" in figures and own == 0 else None


def cold_starts(measured, temp, folder):
    values, stand_ins = model_parameters(measured, temp)
    note = ("Written by python3 -m analysis.blocks from the block decks of this run.\n"
            f"Not measured here, the model's nominal values stand in: {', '.join(stand_ins) or 'none'}.")
    path = model.write_parameters(folder / "model_parameters.txt", values, note)
    print(f"# model parameters in {path.name}; stand-ins: {', '.join(stand_ins) or 'none'}")
    compiled = model.build(folder / "model")
    for n in RATIOS:
        figures = model.run_case(compiled, path, folder / "model" / f"cold_start_n{n}", "cold_start", {"n": n})
        print(f"# model cold start, N = {n}: {figures['failures']:g} of {figures['checks']:g} checks failed")
        show(f"model_assertions_n{n}", figures.get("assertions", 0))
        locked = lasting_lock(figures)
        if locked is not None:
            show("lock_time_us", locked)
        else:
            # A cold start that never locks, or loses its lock, prints a time that fails the row.
            print("# no lasting injection lock")
            show("lock_time_us", 1000)


def search_at_ends(measured, temp, tables, folder):
    """Band searches of the model on the tuning tables of the corner's supply and temperature ends,
    each at the table's own temperature, as far as the hand-over to SAMP_CAL. Returns the number
    of searches that did not hand over although a band's window holds N times the reference.

    tables maps (supply, temperature) to a Tuning.
    """
    values, _ = model_parameters(measured, temp)
    folder = Path(folder)
    compiled = model.build(folder)
    refusals = 0
    for (supply, table_temp), table in sorted(tables.items()):
        end = {**values, "vmid_v": table.vmid, "tune_v": list(table.vctrl),
               "tune_f_mhz": [list(row / 1e6) for row in table.freq], "tune_temp_c": table_temp}
        for n in RATIOS:
            target = n * FREF
            held = any(row[0] <= target <= row[-1] for row in table.freq)
            tag = f"{supply:.2f}".replace(".", "v") + f"_{'cold' if table_temp == COLD else 'hot'}_n{n}"
            figures = model.run_case(compiled, end, folder / tag, "search_handover",
                                     {"n": n, "temp_c": f"{table_temp:g}"})
            where = f"{supply:g} V, {table_temp:g} C, N = {n}"
            if figures["handed_over"] == 1:
                print(f"# search at {where}: band {figures['band']:g}, vctrl {figures['vctrl_v']:.3f} V "
                      f"at the hand-over after {figures['handover_us']:.2f} us")
            elif held:
                refusals += 1
                print(f"# search at {where}: no hand-over (cal_fail {figures['cal_fail']:g}, band "
                      f"{figures['band']:g}), although a band's window holds {target / 1e6:g} MHz")
            else:
                print(f"# search at {where}: no hand-over, and no band's window holds {target / 1e6:g} MHz")
    return refusals


if __name__ == "__main__":
    sys.exit(main())
