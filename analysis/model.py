import argparse
import copy
import math
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"
BENCH = ROOT / "tests" / "model" / "realock_model_tb.sv"
BLOCKS = ["bias", "refbuf", "pulsegen", "pfd", "cp", "lpf", "vtoi", "ringcore", "divider", "bbpd", "outbuf"]
MODEL_SOURCES = ([ROOT / "model" / "realock_model_pkg.sv"]
                 + [ROOT / "model" / f"{block}_model.sv" for block in BLOCKS]
                 + [ROOT / "model" / "realock_model.sv"])

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# Families written as NAME_<index>, with the count that the model expects
FAMILIES = {"pulse_width_ps": 8, "beta": 8, "samp_delay_ps": 32, "drift_ppm_c": 8}


class ModelError(RuntimeError):
    pass


def logic_sources():
    """The logic as synthesised: every rtl/realock_*.sv but the cosimulation wrapper."""
    return sorted(p for p in (ROOT / "rtl").glob("realock_*.sv") if p.name != "realock_cosim.sv")


# PARAMETERS

# Ring tuning at tt on the schematic (ring_tune deck through the block-deck runner), in MHz at
# vctrl 0.45 V, vmid and 1.25 V, bands 0 to 7
RING_TT_VCTRL = [0.45, 0.851, 1.25]
RING_TT_MHZ = [
    [596.0, 1010.0, 1297.0],
    [495.0, 850.0, 1107.0],
    [426.0, 736.0, 968.0],
    [373.0, 648.0, 857.0],
    [333.0, 580.0, 771.0],
    [299.0, 524.0, 699.0],
    [272.0, 479.0, 641.0],
    [250.0, 440.0, 590.0],
]

# Change of f(vmid) from -40 to 125 C at tt and 1.71 V, percent, bands 0 to 7
RING_TT_DRIFT_PCT = [1.6, 0.2, -0.4, -1.2, -1.5, -1.8, -2.3, -2.7]
DRIFT_SPAN_C = 165.0

# Pump at tt on the schematic (cp_pump deck, points=3): static up and down currents in uA at
# each vctrl, and one tracking step in fC at 0.85 V through the deck's 252.8 ps gate
PUMP_TT_STATIC_UA = {0.45: (5.59114, 5.57452), 0.85: (10.5853, 10.6165), 1.25: (15.5631, 15.6664)}
PUMP_TT_TRACK_FC = (0.328793, 0.325535)
PUMP_TT_TRACK_VCTRL = 0.85
PUMP_TT_GATE_PS = 252.764

# The plan's first-cut figures, kept where no block deck has given a newer one
FIRST_CUT = {
    "bias_start_us": 0.6,
    "refbuf_delay_ps": 70.0,
    "pulse_delay_ps": 260.0,
    "pulse_width_ps": [150 + 300 * code / 7 for code in range(8)],
    "beta": [0.86 + 0.01 * code for code in range(8)],
    "tgate_delay_ps": 40.0,
    "tgate_width_ps": 250.0,
    "samp_delay_ps": [120 + 3.0 * code for code in range(32)],
    # One common delay of 173 ps less the T_out/8 lead of the sampled crossing
    "bb_offset_n6_ps": -35.3,
    "bb_offset_n7_ps": -5.6,
    "bb_offset_n8_ps": 16.8,
    "bb_noise_ps": 1.0,
    "pfd_reset_ps": 200.0,
    "cp_vmin_v": 0.45,
    "cp_vmax_v": 1.25,
    "cp_rolloff_v": 0.2,
    "div_delay_ps": 380.0,
    "outbuf_delay_ps": 90.0,
}


def per_volt(points):
    """Slope through the origin, by least squares, of currents given as {vctrl: current}."""
    return sum(v * i for v, i in points.items()) / sum(v * v for v in points)


def nominal_parameters():
    """The nominal parameter set: tt schematic figures where the block decks have given them,
    the plan's first-cut figures for the rest.

    ================  ==========  ======================================================
    Name              Unit        Meaning
    ================  ==========  ======================================================
    bias_start_us     us          bias ready after enable
    vmid_v            V           filter preset level
    refbuf_delay_ps   ps          ref_in to refclk
    pulse_delay_ps    ps          refclk to the centre of the injection pulse
    pulse_width_ps    ps          pulse width for trim codes 0 to 7 (8 values)
    beta              1           share of the error that one pulse removes, codes 0 to 7
    tgate_delay_ps    ps          refclk to the tracking gate
    tgate_width_ps    ps          tracking gate width
    samp_delay_ps     ps          refclk to samp for samp_trim codes 0 to 31 (32 values)
    bb_offset_nN_ps   ps          samplers' balance against samp at code 16, N = 6, 7, 8
    bb_noise_ps       ps rms      samplers' decision noise
    pfd_reset_ps      ps          PFD reset delay
    icp_up_ua_per_v   uA/V        PLL pump up current per volt of vctrl
    icp_dn_ua_per_v   uA/V        PLL pump down current per volt of vctrl
    itrk_up_ua_per_v  uA/V        tracking up current into vc1 per volt of vctrl
    itrk_dn_ua_per_v  uA/V        tracking down current out of vc1 per volt of vctrl
    cp_vmin_v         V           lower end of the pump's compliance window
    cp_vmax_v         V           upper end of the pump's compliance window
    cp_rolloff_v      V           span outside the window over which a side loses its current
    r_kohm            kOhm        filter resistor
    c1_pf             pF          filter integrating capacitor, on vc1
    c2_pf             pF          filter capacitor on vctrl
    leak_vc1_na       nA          net leakage into vc1, signed
    tune_points       1           points of the tuning table, 2 to 9
    tune_temp_c       C           temperature of the tuning table
    tune_v            V           vctrl of each table point
    tune_f_mhz        MHz         frequency of each band at each point (8 rows)
    drift_ppm_c       ppm/C       each band's drift at fixed vctrl (8 values)
    div_delay_ps      ps          ring stage 2 to div
    outbuf_delay_ps   ps          ring to the output phases
    ================  ==========  ======================================================

    Both pumps follow vctrl, which the circuit senses through its reference amplifier, and the
    tracking pump drives vc1. The tracking currents are the deck's step charge at 0.85 V over its
    gate width, about an eighth of the PLL pump's.
    """
    schematic = {
        "vmid_v": RING_TT_VCTRL[1],
        "icp_up_ua_per_v": per_volt({v: up for v, (up, dn) in PUMP_TT_STATIC_UA.items()}),
        "icp_dn_ua_per_v": per_volt({v: dn for v, (up, dn) in PUMP_TT_STATIC_UA.items()}),
        "itrk_up_ua_per_v": PUMP_TT_TRACK_FC[0] / PUMP_TT_GATE_PS * 1e3 / PUMP_TT_TRACK_VCTRL,
        "itrk_dn_ua_per_v": PUMP_TT_TRACK_FC[1] / PUMP_TT_GATE_PS * 1e3 / PUMP_TT_TRACK_VCTRL,
        "r_kohm": 10.0,
        "c1_pf": 51.0,
        "c2_pf": 2.55,
        "leak_vc1_na": 0.0,
        "tune_points": len(RING_TT_VCTRL),
        "tune_temp_c": 27.0,
        "tune_v": list(RING_TT_VCTRL),
        "tune_f_mhz": [list(row) for row in RING_TT_MHZ],
        "drift_ppm_c": [1e4 * d / DRIFT_SPAN_C for d in RING_TT_DRIFT_PCT],
    }
    return {**copy.deepcopy(FIRST_CUT), **schematic}


# TUNING CURVES

def curve_moments(points, table):
    """Second derivatives of the not-a-knot cubic spline through the table, as the model fits it.

    Three points give the parabola through them and two the line.
    """
    x = np.asarray(points, dtype=float)
    y = np.asarray(table, dtype=float)
    n = x.size
    if n < 2 or y.size != n:
        raise ModelError("a tuning curve needs at least two points and one frequency per point")
    if np.any(np.diff(x) <= 0):
        raise ModelError("tune_v must rise")
    h = np.diff(x)
    d = np.diff(y) / h
    if n == 2:
        return np.zeros(2)
    if n == 3:
        return np.full(3, 2 * (d[1] - d[0]) / (h[0] + h[1]))
    a = np.zeros((n, n))
    r = np.zeros(n)
    a[0, :3] = h[1], -(h[0] + h[1]), h[0]
    for i in range(1, n - 1):
        a[i, i - 1:i + 2] = h[i - 1], 2 * (h[i - 1] + h[i]), h[i]
        r[i] = 6 * (d[i] - d[i - 1])
    a[n - 1, n - 3:] = h[n - 2], -(h[n - 3] + h[n - 2]), h[n - 3]
    return np.linalg.solve(a, r)


def curve_at(points, table, moments, v):
    """Value and slope of the spline at v, extended along its end slopes outside the table."""
    x = np.asarray(points, dtype=float)
    y = np.asarray(table, dtype=float)
    inside = min(max(v, x[0]), x[-1])
    i = int(np.clip(np.searchsorted(x, inside, side="right") - 1, 0, x.size - 2))
    h = x[i + 1] - x[i]
    above = x[i + 1] - inside
    below = inside - x[i]
    m0, m1 = moments[i], moments[i + 1]
    value = ((m0 * above ** 3 + m1 * below ** 3) / (6 * h)
             + (y[i] - m0 * h * h / 6) * above / h + (y[i + 1] - m1 * h * h / 6) * below / h)
    slope = (m1 * below ** 2 - m0 * above ** 2) / (2 * h) + (y[i + 1] - y[i]) / h - (m1 - m0) * h / 6
    return float(value + slope * (v - inside)), float(slope)


def _band_curve(values, band):
    count = int(values["tune_points"])
    points = _list(values, "tune_v", count)
    table = _list(values, f"tune_f_mhz_{band}", count)
    return points, table, curve_moments(points, table)


def band_frequency(values, band, vctrl=None):
    """Free-running frequency in Hz of a band at vctrl (vmid by default), on the model's curve."""
    vctrl = values["vmid_v"] if vctrl is None else vctrl
    points, table, moments = _band_curve(values, band)
    return curve_at(points, table, moments, vctrl)[0] * 1e6


def band_gain(values, band, vctrl):
    """Slope in Hz/V of a band's curve at vctrl."""
    points, table, moments = _band_curve(values, band)
    return curve_at(points, table, moments, vctrl)[1] * 1e6


def band_vctrl(values, band, frequency):
    """vctrl at which a band's curve gives frequency (Hz), by Newton steps from vmid."""
    points, table, moments = _band_curve(values, band)
    v = values["vmid_v"]
    for _ in range(50):
        f, slope = curve_at(points, table, moments, v)
        if slope <= 0:
            raise ModelError(f"band {band} does not rise with vctrl at {v:.3f} V")
        v -= (f - frequency / 1e6) / slope
    return v


def _list(values, name, count):
    if name in values and isinstance(values[name], (list, tuple)):
        return list(values[name])
    if name.startswith("tune_f_mhz_") and "tune_f_mhz" in values:
        return list(values["tune_f_mhz"][int(name.rsplit("_", 1)[1])])
    return [values[f"{name}_{i}"] for i in range(count)]


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"parameter {name} is {number}")
    return number


def flatten(values):
    """Parameter dict, with lists for the indexed families and the tuning table, as name-value pairs."""
    lines = []
    for name, value in values.items():
        if name == "tune_f_mhz":
            for band, row in enumerate(value):
                lines += [(f"tune_f_mhz_{band}_{i}", _number(name, f)) for i, f in enumerate(row)]
        elif isinstance(value, (list, tuple)):
            if name in FAMILIES and len(value) != FAMILIES[name]:
                raise ModelError(f"{name} needs {FAMILIES[name]} values, got {len(value)}")
            lines += [(f"{name}_{i}", _number(name, v)) for i, v in enumerate(value)]
        else:
            lines.append((name, _number(name, value)))
    names = [name for name, _ in lines]
    if len(set(names)) != len(names):
        raise ModelError("a parameter is given twice")
    return lines


def write_parameters(path, values, note=None):
    """Write one 'name value' line per parameter; lists become NAME_0, NAME_1 and so on."""
    text = "".join(f"# {line}\n" for line in (note or "").splitlines())
    text += "".join(f"{name} {value:.10g}\n" for name, value in flatten(values))
    Path(path).write_text(text)
    return Path(path)


def read_parameters(path):
    """A parameter file as a flat dict of name to float."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value'")
        if fields[0] in values:
            raise ModelError(f"{path}:{number}: {fields[0]} given twice")
        values[fields[0]] = _number(fields[0], fields[1])
    return values


# RESULTS

def parse_figures(text, expected=()):
    """Figures printed as 'name = number'. Comment lines start with '#'; any other line is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ModelError(f"line {number} is not a figure: {line!r}")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise ModelError(f"line {number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"line {number}: {name} is {value}")
        if name in figures:
            raise ModelError(f"line {number}: {name} printed twice")
        figures[name] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ModelError(f"missing figures: {', '.join(missing)}")
    return figures


# BUILD AND RUN

def build(folder):
    """Compile the model, the logic and the bench once; returns the compiled file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = MODEL_SOURCES + logic_sources() + [BENCH]
    for source in sources:
        if not source.is_file():
            raise ModelError(f"missing source {source}")
    compiled = folder / "realock_model.vvp"
    try:
        result = subprocess.run(["iverilog", "-g2012", "-s", "realock_model_tb", "-o", str(compiled)]
                                + [str(s) for s in sources], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"iverilog can't run: {error}") from None
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not compiled.is_file():
        raise ModelError(f"iverilog failed, see {folder / 'build.log'}:\n{result.stderr[-2000:]}")
    return compiled


def run_case(compiled, parameters, folder, case, options=None, seed=1, expected=("checks", "failures")):
    """Run one case in a fresh folder of its own and return its figures.

    parameters is a dict for write_parameters or the path of a parameter file; options become
    +name=value plusargs of the bench.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if isinstance(parameters, dict):
        params = write_parameters(folder / "params.txt", parameters)
    else:
        params = folder / "params.txt"
        shutil.copy(parameters, params)
    command = ["vvp", "-n", str(Path(compiled).resolve()), f"+params={params.name}", f"+case={case}",
               f"+seed={seed}"]
    command += [f"+{name}={value}" for name, value in (options or {}).items()]
    if not Path(compiled).is_file():
        raise ModelError(f"no compiled model at {compiled}")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"vvp can't run: {error}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"case {case} exited with {result.returncode}, see {folder / 'run.log'}")
    if result.stderr.strip():
        raise ModelError(f"case {case} wrote to stderr, see {folder / 'run.log'}")
    return parse_figures(result.stdout, expected)


def injection_run(compiled, parameters, folder, *, band, samp_trim, trim, start_error_ps,
                  offset_ppm=1000.0, vctrl=None, falling=False, n=8, edges=50, seed=1):
    """The loop bench's injection run on the model, started like the transistor run.

    start_error_ps is the error at the first reference edge, positive when the ring is late;
    offset_ppm sets the ring's free-running frequency against N times the reference, unless
    vctrl is given. Returns errors_ps (edges 1 to 20), beta and vc1_change_uv.
    """
    options = {"n": n, "band": band, "samp_trim": samp_trim, "trim": trim,
               "start_error_ps": start_error_ps, "falling": int(bool(falling)), "edges": edges}
    if vctrl is None:
        options["offset_ppm"] = offset_ppm
    else:
        options["vctrl"] = vctrl
    count = min(20, edges)
    names = [f"error_ps_{k}" for k in range(1, count + 1)]
    figures = run_case(compiled, parameters, folder, "injection_run", options, seed,
                       expected=("checks", "failures", "beta", "vc1_change_uv", *names))
    figures["errors_ps"] = [figures[name] for name in names]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Nominal parameters and single cases of the model.")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("nominal", help=f"write {NOMINAL.relative_to(ROOT)}")
    run = sub.add_parser("case", help="build the model and run one case")
    run.add_argument("case")
    run.add_argument("--params", type=Path, default=NOMINAL)
    run.add_argument("--folder", type=Path, default=ROOT / "build" / "model")
    run.add_argument("--seed", type=int, default=1)
    run.add_argument("--option", action="append", default=[], help="NAME=VALUE plusarg, repeatable")
    args = parser.parse_args(argv)

    if args.command == "nominal":
        note = "\n".join(["Written by python3 -m analysis.model nominal."]
                         + textwrap.wrap("Schematic at tt: ring tuning table and vmid, band drift, pump and "
                                         "tracking currents per volt, filter values, no leakage.", 96)
                         + textwrap.wrap("First cut of the plan, with nothing newer: "
                                         + ", ".join(FIRST_CUT) + ".", 96))
        write_parameters(NOMINAL, nominal_parameters(), note=note)
        return 0
    compiled = build(args.folder)
    options = dict(item.split("=", 1) for item in args.option)
    figures = run_case(compiled, args.params, args.folder / args.case, args.case, options, args.seed)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
