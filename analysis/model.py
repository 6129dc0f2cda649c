import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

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

def nominal_parameters():
    """First-cut figures of the plan, in the units that the names carry."""
    points = [0.45, 0.65, 0.85, 1.05, 1.25]
    vmid = 0.85

    # Band centres 12% apart, tuning about +-20% about vmid with a slight bend
    def band_table(band):
        centre = 1000.0 / 1.12 ** band
        return [centre * (1 + 0.5 * (v - vmid) - 0.1 * (v - vmid) ** 2) for v in points]

    return {
        "bias_start_us": 0.6,
        "vmid_v": vmid,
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
        "icp_up_ua": 28.0,
        "icp_dn_ua": 27.3,
        "itrk_up_ua": 3.5,
        "itrk_dn_ua": 3.42,
        "cp_vmin_v": 0.45,
        "cp_vmax_v": 1.25,
        "cp_rolloff_v": 0.2,
        "r_kohm": 10.0,
        "c1_pf": 51.0,
        "c2_pf": 2.55,
        "tune_points": len(points),
        "tune_temp_c": 27.0,
        "tune_v": points,
        "tune_f_mhz": [band_table(band) for band in range(8)],
        "drift_ppm_c": [-450.0] * 8,
        "div_delay_ps": 380.0,
        "outbuf_delay_ps": 90.0,
    }


def band_frequency(values, band, vctrl=None):
    """Free-running frequency in Hz of a band at vctrl (vmid by default), from the table."""
    vctrl = values["vmid_v"] if vctrl is None else vctrl
    points = _list(values, "tune_v", int(values["tune_points"]))
    table = _list(values, f"tune_f_mhz_{band}", int(values["tune_points"]))
    piece = next((i for i in range(len(points) - 2) if vctrl < points[i + 1]), len(points) - 2)
    slope = (table[piece + 1] - table[piece]) / (points[piece + 1] - points[piece])
    return (table[piece] + slope * (vctrl - points[piece])) * 1e6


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
        write_parameters(NOMINAL, nominal_parameters(),
                         note="Written by python3 -m analysis.model nominal from the plan's first-cut figures.")
        return 0
    compiled = build(args.folder)
    options = dict(item.split("=", 1) for item in args.option)
    figures = run_case(compiled, args.params, args.folder / args.case, args.case, options, args.seed)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
