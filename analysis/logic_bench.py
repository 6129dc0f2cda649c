import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from analysis import model

FREF = 100e6
WORKERS = 2
LEAK_SHARE = 0.8
RESET_TEST = model.ROOT / "tests" / "logic" / "run.sh"
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.M)


@dataclass
class Case:
    name: str
    case: str
    options: dict = field(default_factory=dict)
    overrides: dict = field(default_factory=dict)


def fref_mhz(frequency, n=8):
    return f"{frequency / n / 1e6:.6f}"


def nearest_band(values, target):
    return min(range(8), key=lambda b: abs(model.band_frequency(values, b) - target))


def tracking_capacity(values, n=8):
    """Leakage in nA that tracking cancels with every step one way, at the balance of N:
    into vc1 (all steps down) and out of vc1 (all steps up)."""
    target = n * FREF
    vctrl = model.band_vctrl(values, nearest_band(values, target), target)
    gate = values["tgate_width_ps"] * 1e-12 * FREF * 1e3
    return values["itrk_dn_ua_per_v"] * vctrl * gate, values["itrk_up_ua_per_v"] * vctrl * gate


def cases(values):
    """The bench's cases on the parameter set values (a flat dict from read_parameters)."""
    bands = [model.band_frequency(values, b) for b in range(8)]
    samp = [values[f"samp_delay_ps_{code}"] for code in range(32)]
    step = (samp[31] - samp[0]) / 31
    centre = samp[16]
    found = []

    # COLD START
    # The divider delay moves the hand-over point across one output period.
    for n in (6, 7, 8):
        period_ps = 1e12 / (n * FREF)
        for k in range(8):
            delay = values["div_delay_ps"] + k * period_ps / 8
            found.append(Case(f"cold_start_n{n}_handover{k}", "cold_start", {"n": n},
                              {"div_delay_ps": delay}))

    # BAND SEARCH
    for b in range(7):
        for fraction in (0.01, 0.07, 0.139):
            target = bands[b] * (bands[b + 1] / bands[b]) ** fraction
            found.append(Case(f"band{b}_to_band{b + 1}_{fraction * 100:g}pct", "band_target",
                              {"n": 8, "fref_mhz": fref_mhz(target)}))
    for b in (2, 5):
        target = bands[b] * (bands[b + 1] / bands[b]) ** 0.5
        found.append(Case(f"band{b}_half_step_below", "band_target", {"n": 8, "fref_mhz": fref_mhz(target)}))

    # MODE CHANGES AND LOSS OF LOCK
    found += [
        Case("n_write_8_to_6", "n_write", {"n": 8, "n_to": 6}),
        Case("n_write_6_to_8", "n_write", {"n": 6, "n_to": 8}),
        Case("loss_of_lock", "loss_of_lock"),
        Case("reference_below_every_band", "out_of_range",
             {"n": 8, "fref_mhz": fref_mhz(0.66 * bands[7] * 0.8)}),
        Case("reference_13pct_above_top_band", "out_of_range", {"n": 8, "fref_mhz": fref_mhz(1.13 * bands[0])}),
        Case("divided_edge_sweep", "div_sweep", {"cycles": 10000}),
        Case("ring_step_0p3pct", "ring_step", {"step_ppm": 3000}),
        Case("temperature_up_half_step_above", "temp_ramp",
             {"band": 2, "temp_start": -40, "temp_stop": 125, "half": 0.49, "ramp_cycles": 20000}),
        Case("temperature_down_half_step_below", "temp_ramp",
             {"band": 2, "temp_start": 125, "temp_stop": -40, "half": -0.49, "ramp_cycles": 20000}),
        Case("injection_never_holds", "injection_fails", {}, {f"beta_{code}": 0.0 for code in range(8)}),
        Case("mode_forced_to_pll_and_released", "force_pll"),
    ]

    # SAMPLER OFFSET AT AND BEYOND THE TRIM RANGE
    for label, offset, allowed in (("low_end", samp[1] - centre, 1), ("below_low_end", samp[0] - centre - step, 0),
                                   ("high_end", samp[30] - centre, 1), ("above_high_end", samp[31] - centre + step, 0)):
        found.append(Case(f"samp_offset_{label}", "samp_offset", {"expect_lock": allowed, "no_lock_limit": 1},
                          {"bb_offset_n8_ps": offset}))

    # The run starts on the band and samp_trim that the loop bench's look-ups would give.
    samp_trim = min(31, max(0, round(16 + values["bb_offset_n8_ps"] / step)))
    found += [
        Case("earliest_pll_exit_1p4pct", "earliest_exit", {"band": 2, "start_pct": 1.4}),
        Case("injection_run_from_presets", "injection_run",
             {"band": nearest_band(values, 8 * FREF), "samp_trim": samp_trim, "trim": 4, "start_error_ps": 250,
              "offset_ppm": 1000, "edges": 50}),
    ]

    # LEAKAGE WHILE LOCKED
    # The leakage rises after lock, as when the die warms. Tracking must hold lock at 80% of the
    # leakage that it cancels with every step one way, where about one step in ten still goes the
    # other way, so the error sign is never one-sided for the 4096 cycles that end LOCKED.
    into, out_of = tracking_capacity(values)
    found += [
        Case("leakage_into_vc1_80pct", "leakage", {"leak_na": f"{LEAK_SHARE * into:.4f}", "ramp_cycles": 1000,
                                                   "hold_cycles": 6000}),
        Case("leakage_out_of_vc1_80pct", "leakage", {"leak_na": f"{-LEAK_SHARE * out_of:.4f}", "ramp_cycles": 1000,
                                                     "hold_cycles": 6000}),
    ]
    return found


def sweeps(values):
    """Leakage sweeps, which measure and judge nothing: the leakage stepped up while locked in one
    run, and cold starts with the leakage there from power-up."""
    into, _ = tracking_capacity(values)
    start = 2 * round(LEAK_SHARE * into / 2)
    found = [Case("leakage_sweep_locked", "leakage_sweep",
                  {"leak_start_na": start, "leak_step_na": 2, "levels": 6, "hold_cycles": 6000})]
    for level in range(4, start + 1, 4):
        found.append(Case(f"leakage_cold_start_{level}na", "cold_start", {"n": 8}, {"leak_vc1_na": level}))
    return found


def run_one(compiled, values, folder, index, item):
    parameters = dict(values)
    parameters.update(item.overrides)
    try:
        figures = model.run_case(compiled, parameters, folder / item.name, item.case, item.options, seed=1 + index)
    except model.ModelError as error:
        return item, None, str(error)
    return item, figures, None


def failed_checks(folder):
    log = (folder / "run.log").read_text()
    return [line[2:] for line in log.splitlines() if line.startswith("# check failed") or line.startswith("# assertion")]


def reset_test(folder):
    """Runs the logic's Icarus reset test and returns its unknown_outputs line."""
    if not RESET_TEST.is_file():
        raise model.ModelError(f"missing {RESET_TEST}")
    result = subprocess.run(["sh", str(RESET_TEST), str(folder)], cwd=model.ROOT, capture_output=True, text=True)
    (folder.parent / "reset_test.log").write_text(result.stdout + result.stderr)
    match = UNKNOWN.search(result.stdout)
    if not match:
        raise model.ModelError(f"the reset test printed no unknown_outputs line (exit {result.returncode})")
    return int(match.group(1)), result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking bench of the logic around the model.")
    parser.add_argument("--params", type=Path, default=model.NOMINAL)
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--only", default="", help="comma-separated case names")
    args = parser.parse_args(argv)

    if args.folder is None:
        base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else model.ROOT / "build"
        args.folder = base / "logic_bench"
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        values = model.read_parameters(args.params)
        compiled = model.build(folder)
    except model.ModelError as error:
        print(f"# {error}")
        return 1
    chosen = cases(values)
    measured = sweeps(values)
    if args.only:
        names = set(args.only.split(","))
        chosen = [item for item in chosen if item.name in names]
        measured = [item for item in measured if item.name in names]

    # CASES AND SWEEPS
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda pair: run_one(compiled, values, folder, *pair),
                                enumerate(chosen + measured)))
    broken = 0
    failures = 0
    for item, figures, error in results[:len(chosen)]:
        if error:
            broken += 1
            print(f"ERROR {item.name}: {error}")
        elif figures["failures"] > 0:
            failures += 1
            print(f"fail  {item.name}: {'; '.join(failed_checks(folder / item.name))}")
        else:
            print(f"pass  {item.name}")
    # The cold starts run from the lowest level up, and the figure is the last level before the
    # first one that did not hold.
    leakage = {}
    cold_start_lost = False
    for item, figures, error in results[len(chosen):]:
        if error:
            broken += 1
            print(f"ERROR {item.name}: {error}")
        elif item.case == "leakage_sweep":
            leakage["leak_locked_held_na"] = figures.get("leak_held_na", 0.0)
            print(f"sweep {item.name}: {figures['levels_held']:.0f} of {item.options['levels']} levels held")
        else:
            held = figures.get("locked_held", 0) == 1
            calibration = (f", samp_trim {figures['cal_error_ps']:.1f} ps from the samplers' balance"
                           if "cal_error_ps" in figures else "")
            print(f"sweep {item.name}: LOCKED {'held' if held else 'not held'}{calibration}")
            cold_start_lost = cold_start_lost or not held
            if not cold_start_lost:
                leakage["leak_cold_start_held_na"] = item.overrides["leak_vc1_na"]

    # RESET TEST
    try:
        unknown, status = reset_test(folder / "reset_test")
    except model.ModelError as error:
        print(f"# {error}")
        return 1

    print(f"failures = {failures}")
    print(f"cases = {len(chosen)}")
    print(f"unknown_outputs = {unknown}")
    if measured:
        into, out_of = tracking_capacity(values)
        print(f"# tracking cancels {into:.2f} nA into vc1 and {out_of:.2f} nA out of it with every step one way")
        for name in ("leak_locked_held_na", "leak_cold_start_held_na"):
            if name in leakage:
                print(f"{name} = {leakage[name]:g}")
    if status != 0:
        print("# the reset test's own checks failed, see reset_test.log")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu {usage.ru_utime + usage.ru_stime:.1f} s in the simulations")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
