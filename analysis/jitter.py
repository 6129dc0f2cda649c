import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from analysis import loop, measure, rawfile, spicerun
from analysis.netlist import ROOT, extracted_netlist, kit_cells, referenced_cells, subckt_blocks

FREF = 100e6
NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
WINDOW = (0.45, 1.25)  # V, the tuning window of vctrl
ISF_DECK = ROOT / "benches" / "ring_isf.spice"
NOISE_DECK = ROOT / "benches" / "ring_noise.spice"
TUNE_DECK = ROOT / "benches" / "ring_tune.spice"

# KICKS
# Two charges, the second twice the first, about 0.5 and 1 % of a node's charge swing. Each phase
# is kicked with both, one after the other, so that both see the same state of the ring.
CHARGES = (1e-15, 2e-15)  # C
KICK_WIDTH = 10e-12  # s, a triangle whose corners are breakpoints, so trap integrates it exactly
SPACING = 2  # whole periods from one kick to the next, plus the phase step
GUARD = 1.0  # periods after a kick whose crossings stay out of the fit
SETTLE = 15e-9  # s from the start, for vtoi and the band plates
REFERENCE = 4  # kick-free periods before the first kick and after the last
LOOKUP_TOLERANCE = 1e-3  # the look-up stops this close to N times the reference


# KICK SCHEDULE

@dataclass
class Schedule:
    node: str
    times: np.ndarray  # s, start of each kick
    charges: np.ndarray  # C
    width: float  # s
    period: float  # s, the period the schedule was laid out for
    stop: float  # s, end of the run


def kick_schedule(node, period, phases, start=None, charges=CHARGES, spacing=SPACING, width=KICK_WIDTH):
    """Kicks at phases steps of one period, each phase taking every charge in turn. The first
    comes REFERENCE kick-free periods after the settling time unless start is given."""
    if node not in NODES:
        raise ValueError(f"no ring node {node!r}")
    if phases < 4:
        raise ValueError("at least 4 phases are needed across a period")
    if not period > 0:
        raise ValueError("the period must be positive")
    if start is None:
        start = SETTLE + REFERENCE * period
    count = phases * len(charges)
    index = np.arange(count)
    times = start + index * spacing * period + (index // len(charges)) * period / phases
    amounts = np.array([charges[k % len(charges)] for k in index], dtype=float)
    stop = times[-1] + (REFERENCE + 1) * period
    return Schedule(node, times, amounts, width, period, float(stop))


def kick_source(schedule):
    """The current source of a schedule as deck lines: a triangle of each kick's charge."""
    points = ["0 0"]
    for time, charge in zip(schedule.times, schedule.charges):
        peak = 2 * charge / schedule.width
        points += [f"{time:.9e} 0", f"{time + schedule.width / 2:.9e} {peak:.6e}",
                   f"{time + schedule.width:.9e} 0"]
    lines = [f"Ikick_{schedule.node} 0 {schedule.node} pwl("]
    for k in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[k:k + 6]))
    lines.append("+ )")
    return lines


# PHASE STEPS

@dataclass
class StepFit:
    period: float  # s, before the first kick
    steps: np.ndarray  # s, the shift of every crossing at each kick (later is positive)
    slopes: np.ndarray  # s per s, the change of the crossing rate at each kick
    residual: float  # s rms
    points: int
    intervals: np.ndarray  # usable crossings after each kick


def stage_crossings(time, waves, settle):
    """Zero crossings of each stage's differential voltage, rising and falling, after settle.

    The differential crossings carry the ring's phase and leave out the common mode that a kick
    disturbs for a few periods."""
    lists = []
    for k in range(4):
        difference = np.asarray(waves[f"p{k}"], dtype=float) - np.asarray(waves[f"n{k}"], dtype=float)
        for direction in ("rise", "fall"):
            edges = measure.crossings(time, difference, 0.0, direction)
            lists.append(edges[edges > settle])
    return lists


def fit_steps(crossings, kicks, guard=GUARD, width=KICK_WIDTH, minimum=3):
    """Fit crossing times to a common period, one offset a signal, and at each kick a step and a
    change of rate.

    crossings holds one list of times per signal, each signal crossing once a period. A crossing that falls
    inside a kick or less than guard periods after one stays out. A kick that has fewer than
    minimum crossings after it, or a run that has fewer before the first kick, fails.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must be a rising list")
    lists = [np.asarray(c, dtype=float) for c in crossings]
    if not lists or any(c.ndim != 1 or c.size < 2 for c in lists):
        raise ValueError("every signal needs crossings")
    if any(not np.all(np.isfinite(c)) or np.any(np.diff(c) <= 0) for c in lists):
        raise ValueError("crossing times must be finite and rising")
    periods = np.concatenate([np.diff(c) for c in lists])
    period = float(np.median(periods))
    if np.any(np.abs(periods / period - 1) > 0.2):
        raise ValueError("a signal misses a crossing or the ring does not run")

    signals = len(lists)
    count = kicks.size
    columns = signals + 1 + 2 * count
    rows, targets = [], []
    before = 0
    after = np.zeros(count, dtype=int)
    for s, edges in enumerate(lists):
        for m, edge in enumerate(edges):
            lag = edge - kicks
            if np.any((lag > -width) & (lag < guard * period)):
                continue
            row = np.zeros(columns)
            row[s] = 1.0
            row[signals] = m
            done = lag > 0
            row[signals + 1:signals + 1 + count] = done
            row[signals + 1 + count:] = np.where(done, lag, 0.0)
            rows.append(row)
            targets.append(edge)
            last = np.flatnonzero(done)
            if last.size:
                after[last[-1]] += 1
            else:
                before += 1
    if before < minimum:
        raise ValueError(f"{before} crossings before the first kick")
    if np.any(after < minimum):
        raise ValueError(f"kick {int(np.argmin(after))} is followed by {int(after.min())} crossings")
    design = np.array(rows)
    target = np.array(targets)
    # Times are fitted relative to the first crossing, in periods, for a well-scaled system.
    origin = target.min()
    design[:, signals + 1 + count:] /= period
    solution, *_ = np.linalg.lstsq(design, (target - origin) / period, rcond=None)
    residual = (target - origin) / period - design @ solution
    slopes = solution[signals + 1 + count:]
    return StepFit(period=float(solution[signals] * period),
                   steps=solution[signals + 1:signals + 1 + count] * period,
                   slopes=slopes, residual=float(np.sqrt(np.mean(residual ** 2)) * period),
                   points=int(target.size), intervals=after)


# IMPULSE SENSITIVITY

def periodic_mean(phases, values):
    """Mean over one period of values sampled at phases (rad), trapezoidal with wrap-around."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or phases.size < 3:
        raise ValueError("phases and values must be matching lists of at least 3")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("phases and values must be finite")
    order = np.argsort(np.mod(phases, 2 * np.pi))
    x = np.mod(phases, 2 * np.pi)[order]
    y = values[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("two samples share a phase")
    x = np.append(x, x[0] + 2 * np.pi)
    y = np.append(y, y[0])
    return float(np.trapezoid(y, x) / (2 * np.pi))


@dataclass
class Sensitivity:
    phases: np.ndarray  # rad from the node's rising crossing of mid-supply
    per_charge: np.ndarray  # rad of phase per C, one row a charge size
    charges: tuple

    def rms(self, row=None):
        values = self.per_charge.mean(axis=0) if row is None else self.per_charge[row]
        return math.sqrt(periodic_mean(self.phases, values ** 2))

    def dc(self, row=None):
        values = self.per_charge.mean(axis=0) if row is None else self.per_charge[row]
        return periodic_mean(self.phases, values)


def sensitivity(schedule, fit, node_rises):
    """Phase shift per unit charge at each kicked phase of the node, for each charge size.

    A kick that makes the crossings later retards the phase, so the sensitivity is minus the step
    in radians over the charge. The phase of a kick is its centre less the node's last rising
    crossing before it.
    """
    sizes = sorted(set(schedule.charges.tolist()))
    if len(sizes) < 2:
        raise ValueError("the kicks need two charge sizes")
    rises = np.asarray(node_rises, dtype=float)
    centres = schedule.times + schedule.width / 2
    rows = []
    phases = None
    for size in sizes:
        chosen = np.flatnonzero(np.isclose(schedule.charges, size, rtol=1e-6, atol=0))
        index = np.searchsorted(rises, centres[chosen]) - 1
        if np.any(index < 0):
            raise ValueError("a kick comes before the node's first rising crossing")
        x = 2 * np.pi * ((centres[chosen] - rises[index]) / fit.period % 1.0)
        if phases is None:
            phases = x
        elif np.any(np.abs(np.angle(np.exp(1j * (x - phases)))) > 0.2):
            raise ValueError("the charge sizes did not kick the same phases")
        rows.append(-2 * np.pi * fit.steps[chosen] / fit.period / size)
    return Sensitivity(phases, np.array(rows), tuple(sizes))


def node_capacitance(time, voltage, schedule, before, period):
    """Capacitance of the node from its voltage step over each kick, in F.

    The step of the kicked run is compared with the step of the same node over the same stretch of
    the unkicked waveform a whole number of periods earlier, in the period before the first kick,
    so the ring's own slew drops out. before holds the accumulated shift of the crossings at each
    kick (s), and period is the fitted one.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    first = schedule.times[0]
    values = []
    for start, charge, shift in zip(schedule.times, schedule.charges, before):
        end = start + schedule.width
        periods = math.ceil((end - shift - (first - period)) / period)
        ref_start = start - shift - periods * period
        if ref_start < time[0]:
            raise ValueError("the run has no unkicked period before the first kick")
        kicked = np.interp(end, time, voltage) - np.interp(start, time, voltage)
        unkicked = (np.interp(ref_start + schedule.width, time, voltage)
                    - np.interp(ref_start, time, voltage))
        jump = kicked - unkicked
        if jump <= 0:
            raise ValueError(f"the kick at {start:.4g} s did not raise the node")
        values.append(charge / jump)
    return np.array(values)


# NOISE SPECTRA

def noise_totals(data):
    """Spectral density of each device (A or V per root Hz) in an ngspice noise plot, without the
    components (thermal, flicker, each resistance) that it also lists.

    A name is a component when it is another listed name with one more part after a dot or an
    underscore."""
    names = {}
    for name, values in data.items():
        if name.startswith("onoise") and name != "onoise_spectrum":
            names[name[len("onoise") + 1:]] = np.asarray(values, dtype=float)
    if not names:
        raise ValueError("the noise plot lists no device")
    totals = {}
    for name, values in names.items():
        parents = [name.rsplit(mark, 1)[0] for mark in "._" if mark in name]
        if not any(parent in names for parent in parents):
            totals[name] = values
    return totals


def instance_path(device):
    """The instance path of a device name, m.xcell.xmps.msky130_fd_pr__pfet_01v8 for a device
    inside subcircuits, rhold_f for one at the top."""
    parts = device.lower().split(".")
    return parts[1:] if len(parts) > 1 else parts


def group_psd(devices, groups, exclude=(), total=None):
    """Sum of the power spectral densities of the devices under each group's top instances.

    groups maps a group name to its top-level instance names. A device under an instance in
    exclude is summed apart. Every other device belongs to another island of the deck and must
    add nothing to this output (below a millionth of total), or the run fails, so that no source
    is dropped unseen."""
    owner = {}
    for group, tops in groups.items():
        for top in tops:
            owner[top.lower()] = group
    excluded = {top.lower() for top in exclude}
    sums = {group: 0.0 for group in groups}
    left_out = 0.0
    stray = 0.0
    for device, density in devices.items():
        top = instance_path(device)[0]
        if top in owner:
            sums[owner[top]] = sums[owner[top]] + density ** 2
        elif top in excluded:
            left_out = left_out + density ** 2
        else:
            stray = np.maximum(stray, density ** 2)
    if total is not None and np.any(stray > 1e-6 * np.max(total)):
        raise ValueError("a device outside the island adds to its output")
    return sums, left_out


def read_noise(path):
    data = rawfile.read(path, scale="frequency")
    frequency = np.asarray(data["frequency"], dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must rise")
    return frequency, data


# ISLANDS OF THE NOISE DECK
# Top-level instances in each island. Devices listed as bench stand in for the logic's drivers
# and the bench's own operating-point ties, or belong to another run, and are left out.
NOISE_RUNS = {
    "cell": ("noise_cell.raw", {"cell": ["xcell"]}, []),
    "vtoi": ("noise_vtoi.raw", {"vtoi": ["xvtoi_v"], "bias": ["xbias_v"]},
             ["xload_v0", "xload_v1", "xload_v2", "xload_v3", "xtrip", "xmcp_load_v"]),
    "lpf_pll": ("noise_lpf_pll.raw", {"lpf": ["xlpf_f"], "pump": ["xcp_f"], "vtoi": ["xvtoi_f"],
                                      "bias": ["xbias_f"]}, ["rhold_f", "rlow_f", "rhigh_f"]),
    "lpf_ilcm": ("noise_lpf_ilcm.raw", {"lpf": ["xlpf_g"], "pump": ["xcp_g"], "vtoi": ["xvtoi_g"],
                                        "bias": ["xbias_g"]}, ["rhold_g", "rlow_g", "rhigh_g"]),
    "pump_pll": ("noise_pump_pll.raw", {"pump": ["xcp_p"], "bias": ["xbias_p"],
                                        "pfd": ["xdrv_up", "xdrv_upb", "xdrv_dn", "xdrv_dnb"]},
                 ["xmvi_load_p", "rlow_p", "rhigh_p"]),
    "pump_up": ("noise_pump_up.raw", {"pump": ["xcp_u"], "bias": ["xbias_u"]},
                ["xmvi_load_u", "rlow_u", "rhigh_u"]),
    "pump_dn": ("noise_pump_dn.raw", {"pump": ["xcp_d"], "bias": ["xbias_d"]},
                ["xmvi_load_d", "rlow_d", "rhigh_d"]),
}

# Devices of the delay cell, for the table of where the cell's noise comes from
CELL_PARTS = {"starving pfet": ["xmps"], "starving nfet": ["xmns"], "delay inverters": ["xmpp", "xmnp", "xmpn", "xmnn"],
              "latch": ["xmplp", "xmnlp", "xmpln", "xmnln"]}


def noise_spectra(folder):
    """Every noise run of the deck as frequency and each group's PSD, and the cell's parts."""
    spectra = {}
    frequency = None
    for run, (name, groups, exclude) in NOISE_RUNS.items():
        f, data = read_noise(Path(folder) / name)
        if frequency is None:
            frequency = f
        elif f.shape != frequency.shape or not np.allclose(f, frequency):
            raise ValueError(f"{name} has other frequencies than the first run")
        devices = noise_totals(data)
        total = np.asarray(data["onoise_spectrum"], dtype=float) ** 2
        sums, left_out = group_psd(devices, groups, exclude, total)
        spectra[run] = {group: np.broadcast_to(value, f.shape).astype(float) for group, value in sums.items()}
        spectra[run]["total"] = total
        spectra[run]["bench"] = np.broadcast_to(left_out, f.shape).astype(float)
        spectra[run]["input"] = np.asarray(data["inoise_spectrum"], dtype=float) ** 2
        if run == "vtoi":
            parts = {}
            for device, density in devices.items():
                path = instance_path(device)
                if path[0] in ("xvtoi_v", "xbias_v") and len(path) > 1:
                    key = f"{path[0][1:-2]}.{path[1][1:]}"
                    parts[key] = parts.get(key, 0.0) + density ** 2
            spectra["vtoi_parts"] = parts
        if run == "cell":
            parts = {part: np.zeros_like(f) for part in CELL_PARTS}
            for device, density in devices.items():
                path = [p.lower() for p in instance_path(device)]
                for part, names in CELL_PARTS.items():
                    if len(path) > 1 and path[1] in names:
                        parts[part] = parts[part] + density ** 2
            spectra["cell_parts"] = parts
    return frequency, spectra


# NETLIST

def netlist_with_stage(netlist_text):
    """The netlist with the schematic's delay cell added where the extracted core, flat, has none."""
    if "ringcore_stage" in subckt_blocks(netlist_text):
        return netlist_text
    schematic = subckt_blocks((ROOT / "spice" / "ringcore.spice").read_text())
    return netlist_text + "\n" + schematic["ringcore_stage"]


def submit(bench, name, deck, params, extra=()):
    """One run through a blocks bench's pool, header and netlist, with lines added to params.spice."""
    netlist = netlist_with_stage(bench.netlist_text)
    netlist += kit_cells(referenced_cells(deck.read_text()), set(subckt_blocks(netlist)))
    bench.futures[name] = bench.pool.submit(spicerun.run_deck, deck, bench.folder / name, bench.header_text,
                                            netlist, params, list(extra))


# MEASUREMENT

@dataclass
class Plan:
    band: int
    n: int = 8
    nodes: tuple = NODES
    phases: int = 24
    vstart: float = 0.85
    kvco: float = 300e6  # Hz/V, the look-up's first step


def node_result(schedule, run, vdd):
    """ISF figures of one node from its kicked run."""
    data = rawfile.read(run.folder / "isf.raw")
    time = data["time"]
    waves = {node: data[f"v({node})"] for node in NODES}
    fit = fit_steps(stage_crossings(time, waves, SETTLE), schedule.times)
    rises = measure.crossings(time, waves[schedule.node], vdd / 2, "rise")
    shape = sensitivity(schedule, fit, rises)
    shifts = np.array([np.sum(fit.steps[:k] + fit.slopes[:k] * (schedule.times[k] - schedule.times[:k]))
                       for k in range(schedule.times.size)])
    capacitance = node_capacitance(time, waves[schedule.node], schedule, shifts, fit.period)
    reference = (time > SETTLE) & (time < schedule.times[0])
    swing = float(waves[schedule.node][reference].max() - waves[schedule.node][reference].min())
    c_node = float(np.median(capacitance))
    qmax = c_node * swing
    rms = [shape.rms(row) for row in range(len(shape.charges))]
    dc = [shape.dc(row) for row in range(len(shape.charges))]
    # The frequency can move after a kick and stay moved, which the fit keeps out of the steps.
    # Its total over the run is printed.
    drift = float(-np.sum(fit.slopes))
    return {
        "node": schedule.node,
        "phases_rad": shape.phases.tolist(),
        "charges_c": list(shape.charges),
        "per_charge_rad_per_c": shape.per_charge.tolist(),
        "gamma": (shape.per_charge * qmax).tolist(),
        "h_rms": shape.rms(), "h_dc": shape.dc(),
        "gamma_rms": shape.rms() * qmax, "gamma_dc": shape.dc() * qmax,
        "gamma_rms_by_size": [value * qmax for value in rms],
        "gamma_dc_by_size": [value * qmax for value in dc],
        "size_agreement_pct": 100 * abs(rms[1] - rms[0]) / rms[0],
        "capacitance_f": c_node, "swing_v": swing, "qmax_c": qmax,
        "period_s": fit.period, "residual_s": fit.residual, "crossings": fit.points,
        "frequency_drift": drift, "cpu_s": run.cpu_s,
    }


def measure_ring(bench, plan, vdd, log=print):
    """Look the balance up, kick every node of the plan, and run the noise deck. Returns the
    figures as a dictionary that json can write, or raises with the reason."""
    lookup = {"band": plan.band, "n": plan.n, "lookup": 1, "vstart": f"{plan.vstart:.5f}",
              "kvco": f"{plan.kvco / 1e6:.5g}", "settle": f"{SETTLE:.3e}", "tol": LOOKUP_TOLERANCE}
    submit(bench, "isf_balance", ISF_DECK, lookup)
    balance = bench.result("isf_balance")
    if balance is None:
        log_path = bench.folder / "isf_balance" / "ngspice.log"
        said = [line for line in log_path.read_text(errors="replace").splitlines()
                if line.startswith("Error: N times")] if log_path.is_file() else []
        raise RuntimeError(f"the balance look-up in band {plan.band} failed: {said[0] if said else bench.failures[-1]}")
    vctrl = balance.figures.get("balance_v")
    if vctrl is None or not WINDOW[0] <= vctrl <= WINDOW[1]:
        raise RuntimeError(f"band {plan.band} does not reach {plan.n * FREF / 1e6:g} MHz inside the tuning "
                           f"window ({balance.figures})")
    frequency = balance.figures["free_mhz"] * 1e6
    log(f"# balance in band {plan.band}: {vctrl:.4f} V, {frequency / 1e6:.2f} MHz free-running")

    submit(bench, "noise", NOISE_DECK, {"vbal": f"{vctrl:.5f}"})
    schedules = {}
    for node in plan.nodes:
        schedules[node] = kick_schedule(node, 1 / frequency, plan.phases)
        params = {"band": plan.band, "n": plan.n, "lookup": 0, "vstart": f"{vctrl:.5f}",
                  "tstop": f"{schedules[node].stop:.6e}", "settle": f"{SETTLE:.3e}"}
        submit(bench, f"isf_{node}", ISF_DECK, params, kick_source(schedules[node]))

    nodes = {}
    for node in plan.nodes:
        run = bench.result(f"isf_{node}")
        if run is None:
            raise RuntimeError(f"the kicked run on {node} failed: {bench.failures[-1]}")
        if "ring_uw" not in run.figures:
            raise RuntimeError(f"the kicked run on {node} printed no ring power")
        nodes[node] = node_result(schedules[node], run, vdd)
        nodes[node]["ring_uw"] = run.figures["ring_uw"]
        off = nodes[node]["period_s"] * plan.n * FREF - 1
        if abs(off) > 2 * LOOKUP_TOLERANCE:
            raise RuntimeError(f"the kicked run on {node} ran {1e6 * off:.0f} ppm from N times the reference")
    noise = bench.result("noise")
    if noise is None:
        raise RuntimeError(f"the noise deck failed: {bench.failures[-1]}")
    frequency_axis, spectra = noise_spectra(noise.folder)
    return {
        "band": plan.band, "n": plan.n, "vctrl_v": vctrl, "f0_hz": frequency, "vdd_v": vdd,
        "source": ("extracted ring core (Magic, capacitance only), other blocks schematic"
                   if loop.flat_core(bench.netlist_text) else "schematic"),
        "nodes": nodes, "noise_figures": noise.figures,
        "noise_frequency_hz": frequency_axis.tolist(),
        "noise": {run: {group: np.asarray(value).tolist() for group, value in groups.items()}
                  for run, groups in spectra.items()},
        "cpu_s": {"isf_balance": balance.cpu_s, "noise": noise.cpu_s,
                  **{f"isf_{node}": nodes[node]["cpu_s"] for node in nodes}},
    }


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def worst_node(nodes, key):
    """The node with the largest figure under key, and that figure."""
    if not nodes:
        raise ValueError("no node was measured")
    name = max(nodes, key=lambda node: nodes[node][key])
    return name, nodes[name][key]


def report(result):
    """Print the figures of a measurement in the form name = number."""
    for node, figures in result["nodes"].items():
        show(f"isf_gamma_rms_{node}", figures["gamma_rms"])
        show(f"isf_gamma_dc_{node}", figures["gamma_dc"])
        show(f"isf_qmax_fc_{node}", figures["qmax_c"] * 1e15)
        show(f"isf_size_agreement_pct_{node}", figures["size_agreement_pct"])
        show(f"isf_residual_fs_{node}", figures["residual_s"] * 1e15)
        show(f"isf_frequency_change_ppm_{node}", figures["frequency_drift"] * 1e6)
    node, worst = worst_node(result["nodes"], "size_agreement_pct")
    print(f"# the two charge sizes differ most on {node}")
    show("isf_size_agreement_pct", worst)
    axis = np.asarray(result["noise_frequency_hz"])
    at = int(np.argmin(np.abs(axis - 1e6)))
    for run, key in (("cell_parts", "cell"), ("vtoi_parts", "vtoi")):
        parts = {name: np.asarray(value)[at] for name, value in result["noise"][run].items()}
        total = sum(parts.values())
        top = sorted(parts.items(), key=lambda item: -item[1])[:4]
        print(f"# {key} noise at 1 MHz: " + ", ".join(f"{name} {100 * value / total:.1f} %" for name, value in top))
    noise = result["noise_figures"]
    for name in ("trip_v", "gout_us", "cout_ff"):
        if name in noise:
            show(f"cell_{name}", noise[name])


# STANDALONE RUN

def tuning_start(bench, n, log=print, band=None):
    """Band that the search selects for N at this corner, and its balance and KVCO from the
    corner's tuning table.

    With a band asked for that N's search does not select, the ratio whose band it is runs
    instead, since a band reaches only the targets near its own frequency at vmid.
    """
    bench.submit("ring_tune", _job(TUNE_DECK, {"points": 3, "balance": 1}))
    result = bench.result("ring_tune")
    if result is None:
        raise RuntimeError(f"the tuning table failed: {bench.failures[-1]}")
    show("cpu_ring_tune_s", result.cpu_s)
    if band is not None and int(result.figures[f"band_n{n}"]) != band:
        owners = [ratio for ratio in (8, 7, 6) if int(result.figures[f"band_n{ratio}"]) == band]
        if not owners:
            raise RuntimeError(f"the band search selects band {band} for none of N = 6, 7 and 8 at this corner")
        log(f"# band {band} is the search's band for N = {owners[0]}, not for N = {n}, so N = {owners[0]} runs")
        n = owners[0]
    selected = int(result.figures[f"band_n{n}"])
    balance = result.figures[f"balance_v_n{n}"]
    kvco = result.figures[f"kvco_mhz_per_v_n{n}"] * 1e6
    log(f"# the band search selects band {selected} for N = {n} (balance {balance:.4f} V, {kvco / 1e6:.0f} MHz/V)")
    return n, selected, balance, kvco


def _job(deck, params):
    from analysis.blocks import Job
    return Job(deck, params)


def main(argv=None):
    from analysis.blocks import Bench
    parser = argparse.ArgumentParser(description="Impulse sensitivity of every ring node and device noise "
                                                 "of the cell, vtoi, bias, filter and pump.")
    parser.add_argument("--corner", default="tt", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--band", type=int, default=None, help="band to run; default the one the search selects")
    parser.add_argument("--n", type=int, default=8, choices=(6, 7, 8))
    parser.add_argument("--phases", type=int, default=24)
    parser.add_argument("--nodes", default=",".join(NODES))
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    corner = spicerun.CORNERS[args.corner]
    folder = (args.folder or ROOT / "build" / "isf" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        netlist = extracted_netlist()
    except FileNotFoundError as error:
        print(f"# failed: {error}", file=sys.stderr)
        return 1
    print(f"# ISF and device noise at {args.corner}, extracted ring core, N = {args.n}")
    bench = Bench(folder, spicerun.header(args.corner), netlist, args.jobs)
    try:
        n, band, vstart, kvco = tuning_start(bench, args.n, band=args.band)
        plan = Plan(band=band, n=n, nodes=tuple(args.nodes.split(",")), phases=args.phases,
                    vstart=vstart, kvco=kvco)
        result = measure_ring(bench, plan, corner.vdd)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"# failed: {error}", file=sys.stderr)
        return 1
    finally:
        bench.close()
    result["corner"] = args.corner
    (folder / "isf.json").write_text(json.dumps(result))
    report(result)
    for name, cpu in result["cpu_s"].items():
        show(f"cpu_{name}_s", cpu)
    print(f"# written to {(folder / 'isf.json').relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
