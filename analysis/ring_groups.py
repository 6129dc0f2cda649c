import argparse
import fnmatch
import json
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from analysis import rawfile, ring, spicerun
from analysis.netlist import ROOT

# DEVICE GROUPS
# Instance names by the subcircuit that holds them. divider_input is the ring bench's own copy of
# the divider's input stage.
GROUPS = {
    "starving": {"ringcore_stage": ("xmps", "xmns")},
    "inverters": {"ringcore_stage": ("xmpp", "xmnp", "xmpn", "xmnn")},
    "latch": {"ringcore_stage": ("xmpl*", "xmnl*")},
    "first_stage": {"outbuf": ("xmn1", "xmp1"), "ringcore": ("xmbp_*", "xmbn_*"),
                    "divider": ("xminn", "xminp"), "divider_input": ("xminn", "xminp")},
    "spine": {"outbuf": ("xmn2", "xmp2")},
}
REST = "rest"
ALL = "all"
CHOICES = [ALL, *GROUPS, REST]

# The kit scales every mismatch term by 1/sqrt(l*w*mult), and mult appears nowhere else in the
# device subcircuits that the ring bench uses, so this leaves a millionth of the mismatch.
OFF = "mult=1e12"
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+$", re.IGNORECASE)

RESULTS = ROOT / "build" / "ring_groups"


# NETLIST


def member(group, subckt, instance):
    """Whether the instance of the subcircuit belongs to the group."""
    if group == ALL:
        return True
    if group == REST:
        return not any(member(name, subckt, instance) for name in GROUPS)
    return any(fnmatch.fnmatch(instance, pattern) for pattern in GROUPS[group].get(subckt, ()))


def devices_off(text, group):
    """The netlist with the kit's mismatch switched off on every kit device outside the group.

    An instance value of a parameter that a kit subcircuit only sets inside its body (swx_vth,
    or mismatch_factor, which it takes from the header) is dropped without a word, so the kit's
    own mult, the one parameter on its subcircuit line, carries the change. The devices of the
    group still draw their own numbers: every device keeps its AGAUSS call, so a group run at a
    seed gives the group's devices the same offsets as the full run at that seed, and the
    others none.
    """
    out = []
    subckt = ""
    device = False
    for line in text.splitlines():
        body, dollar, comment = line.partition("$")
        tokens = body.split()
        if not tokens or tokens[0].startswith("*"):
            out.append(line)
            continue
        head = tokens[0].lower()
        where = subckt or "the deck"
        if head.startswith("+"):
            if any(KIT_DEVICE.match(token) for token in tokens if "=" not in token):
                raise ValueError(f"a kit device name on a continuation line in {where}")
            if device and any(token.lower().startswith("mult=") for token in tokens):
                raise ValueError(f"a kit device in {where} already sets mult")
            out.append(line)
            continue
        device = head.startswith("x") and any(KIT_DEVICE.match(token) for token in tokens[1:] if "=" not in token)
        if head == ".subckt":
            subckt = tokens[1].lower()
        elif head == ".ends":
            subckt = ""
        elif device:
            if any(token.lower().startswith("mult=") for token in tokens):
                raise ValueError(f"{tokens[0]} in {where} already sets mult")
            if not member(group, subckt, head):
                line = f"{body.rstrip()} {OFF}" + (f" {dollar}{comment}" if dollar else "")
        out.append(line)
    return "\n".join(out) + "\n"


def check_groups(text):
    """Every instance pattern of every group must name at least one kit device in text."""
    found = {}
    subckt = ""
    for line in text.splitlines():
        tokens = line.partition("$")[0].split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            subckt = tokens[1].lower()
        elif head == ".ends":
            subckt = ""
        elif head.startswith("x") and any(KIT_DEVICE.match(token) for token in tokens[1:] if "=" not in token):
            found.setdefault(subckt, []).append(head)
    for group, members in GROUPS.items():
        for subckt, patterns in members.items():
            for pattern in patterns:
                if subckt == "divider" and subckt not in found:
                    continue
                if not fnmatch.filter(found.get(subckt, []), pattern):
                    raise ValueError(f"group {group}: no kit device {pattern} in {subckt}")


# WORST SPACING


def worst_spacing(spine, start, period, pulse, cycles=ring.N):
    """The spacing furthest from 90 degrees: its first phase, its error in degrees with sign, the
    time of its first edge after the pulse in output periods, and whether either of its edges lies
    within one output period of the pulse (the spacings that the quiet figure leaves out)."""
    sequence = ring.phase_sequence(spine, start, cycles)
    error = np.diff(sequence) / period * 360.0 - 90.0
    k = int(np.argmax(np.abs(error)))
    near = min(abs(sequence[k] - pulse), abs(sequence[k + 1] - pulse)) <= period
    return {"phase": ring.PHASES[k % 4], "error_deg": float(error[k]),
            "after_pulse": float((sequence[k] - pulse) / period), "near_pulse": int(near)}


def pulse_centre(data, vdd, start, stop):
    rise = ring.crossings(data, "xtop.pulse", vdd / 2, "rise")
    fall = ring.crossings(data, "xtop.pulse", vdd / 2, "fall")
    rise = rise[(rise > start) & (rise < stop)]
    if rise.size != 1:
        raise ValueError(f"the final period holds {rise.size} injection pulses, not one")
    after = fall[fall > rise[0]]
    if after.size == 0:
        raise ValueError("the last injection pulse does not end")
    return (rise[0] + after[0]) / 2


def final_period(folder, vdd):
    """The spine's edges, the start of the final period and the centre of its pulse."""
    data = rawfile.read(Path(folder) / "out.raw")
    ref = ring.crossings(data, "ref_in", vdd / 2, "rise")
    if ref.size < ring.FINAL_EDGE:
        raise ValueError(f"the run holds {ref.size} reference edges")
    start = ref[ring.FINAL_EDGE - 1] - ring.PERIOD_LEAD
    spine = [ring.crossings(data, phase, vdd / 2, "rise") for phase in ring.PHASES]
    sequence = ring.phase_sequence(spine, start)
    return spine, start, pulse_centre(data, vdd, sequence[0], sequence[-1])


# ONE SAMPLE


def run(group, argv):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", type=Path, default=None)
    known, _ = parser.parse_known_args(argv)
    folder = known.folder or RESULTS / "runs" / f"{group}_{known.corner}_{known.seed}"
    if known.folder is None:
        argv = [*argv, "--folder", str(folder)]

    with tempfile.TemporaryDirectory() as spare:
        def edit(deck, cells):
            text = deck.read_text()
            check_groups(text + "\n" + cells)
            edited = Path(spare) / deck.name
            edited.write_text(devices_off(text, group))
            return edited, devices_off(cells, group)

        print(f"# mismatch on {group}")
        status = ring.main(argv, edit=None if group == ALL else edit)
    spine, start, pulse = final_period(folder, spicerun.CORNERS[known.corner].vdd)
    worst = worst_spacing(spine, start, ring.T_OUT, pulse)
    errors = ring.spacings_deg(spine, start, ring.T_OUT) - 90.0
    print(f"spacing_error_deg = {','.join(f'{value:.4f}' for value in errors)}")
    print(f"worst_phase = {worst['phase']}")
    print(f"worst_error_deg = {worst['error_deg']:.4f}")
    print(f"worst_after_pulse = {worst['after_pulse']:.3f}")
    print(f"worst_near_pulse = {worst['near_pulse']}")
    return status


# TABLE


def parse(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not name.startswith("#"):
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                figures[name.strip()] = value.strip()
    return figures


def sweep(groups, corner, seeds, workers, out):
    """Run every group at every seed, one ngspice run per worker, and keep each run's output.
    A run whose output is kept already is not run again."""
    out.mkdir(parents=True, exist_ok=True)

    def one(group, seed):
        record = out / f"{group}_{seed}.txt"
        if record.is_file():
            return group, seed, parse(record.read_text()), None
        command = [sys.executable, "-m", "analysis.ring_groups", group, "--corner", corner,
                   "--seed", str(seed), "--folder", str(out / f"{group}_{seed}")]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            (out / f"{group}_{seed}.fail").write_text(done.stdout + done.stderr)
            return group, seed, None, done.stderr.strip().splitlines()[-1:] or ["no output"]
        record.write_text(done.stdout)
        return group, seed, parse(done.stdout), None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: one(*job), [(g, s) for g in groups for s in seeds]))
    table = {}
    for group, seed, figures, failure in results:
        table.setdefault(group, {})[seed] = figures if failure is None else {"failed": failure[0]}
    (out / "summary.json").write_text(json.dumps(table, indent=1, sort_keys=True))
    return table


def summary(table):
    """Mean, sigma and mean + 3 sigma of quad_error_deg per group, the quiet figure, the worst
    spacing most often seen, and the failed runs."""
    rows = {}
    for group, runs in table.items():
        good = [figures for figures in runs.values() if "failed" not in figures]
        failed = sorted(seed for seed, figures in runs.items() if "failed" in figures)
        if not good:
            rows[group] = {"samples": 0, "failed": failed}
            continue
        quad = np.array([figures["quad_error_deg"] for figures in good])
        quiet = np.array([figures["quiet_quad_error_deg"] for figures in good])
        places = [f"{figures['worst_phase']} {'pulse' if figures['worst_near_pulse'] else 'quiet'}" for figures in good]
        common = max(sorted(set(places)), key=places.count)
        sigma = float(quad.std(ddof=1)) if quad.size > 1 else float("nan")
        rows[group] = {"samples": int(quad.size), "failed": failed, "mean": float(quad.mean()),
                       "sigma": sigma, "mean_3sigma": float(quad.mean() + 3 * sigma),
                       "quiet_mean": float(quiet.mean()), "quiet_max": float(quiet.max()),
                       "worst": f"{common} ({places.count(common)} of {len(places)})",
                       "near_pulse": sum(int(figures["worst_near_pulse"]) for figures in good),
                       "cpu_s": float(sum(figures["cpu_s"] for figures in good))}
    return rows


def spacing_spread(table, parts):
    """Spread of each of the 32 spacings over the samples. Per group the RMS and the largest of
    the spacings' sigmas, and over the seeds that every part and the whole ran, the sum of the
    parts' spacing variances against the whole's and the RMS of what the parts' deviations from
    their means leave of the whole's."""
    def errors(runs):
        return {seed: np.array([float(value) for value in str(figures["spacing_error_deg"]).split(",")])
                for seed, figures in runs.items() if "failed" not in figures}

    spread = {}
    for group, runs in table.items():
        vectors = errors(runs)
        if len(vectors) > 1:
            sigma = np.std(np.array(list(vectors.values())), axis=0, ddof=1)
            spread[group] = {"rms": float(np.sqrt(np.mean(sigma ** 2))), "max": float(sigma.max())}
    parts = [group for group in parts if group in table]
    if ALL not in table or not parts:
        return spread, None
    whole = errors(table[ALL])
    each = {group: errors(table[group]) for group in parts}
    seeds = sorted(set(whole).intersection(*(set(vectors) for vectors in each.values())))
    if len(seeds) < 2:
        return spread, None

    def centred(vectors):
        block = np.array([vectors[seed] for seed in seeds])
        return block - block.mean(axis=0)

    total = centred(whole)
    pieces = [centred(each[group]) for group in parts]
    check = {"seeds": len(seeds),
             "whole_var": float(np.mean(np.var(total, axis=0, ddof=1))),
             "parts_var": float(sum(np.mean(np.var(piece, axis=0, ddof=1)) for piece in pieces)),
             "residual_rms": float(np.sqrt(np.mean((total - sum(pieces)) ** 2)))}
    return spread, check


def print_summary(rows):
    print(f"{'group':12s} {'n':>3s} {'mean':>6s} {'sigma':>6s} {'m+3s':>6s} {'quiet':>6s} {'qmax':>6s} {'pulse':>5s}  worst spacing")
    for group, row in rows.items():
        if row["samples"] == 0:
            print(f"{group:12s}   0  every run failed: {row['failed']}")
            continue
        print(f"{group:12s} {row['samples']:3d} {row['mean']:6.2f} {row['sigma']:6.2f} {row['mean_3sigma']:6.2f} "
              f"{row['quiet_mean']:6.2f} {row['quiet_max']:6.2f} {row['near_pulse']:5d}  {row['worst']}"
              + (f"  failed {row['failed']}" if row["failed"] else ""))
    parts = [group for group in [*GROUPS, REST] if group in rows and rows[group]["samples"] > 1]
    if ALL in rows and rows[ALL]["samples"] > 1 and parts:
        total = sum(rows[group]["sigma"] ** 2 for group in parts)
        print(f"sum of group variances {total:.3f} deg^2 against {rows[ALL]['sigma'] ** 2:.3f} with every device")
    print(f"cpu_s = {sum(row.get('cpu_s', 0.0) for row in rows.values()):.0f}")


def seed_list(text):
    first, _, last = text.partition("-")
    return list(range(int(first), int(last or first) + 1))


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and argv[0] == "sweep":
        parser = argparse.ArgumentParser(prog="ring_groups sweep",
                                         description="Several groups and seeds, then their table.")
        parser.add_argument("--groups", default=",".join(CHOICES))
        parser.add_argument("--corner", default="tt", choices=sorted(spicerun.CORNERS))
        parser.add_argument("--seeds", default="1-20", help="first-last")
        parser.add_argument("--workers", type=int, default=4)
        parser.add_argument("--out", type=Path, default=None)
        args = parser.parse_args(argv[1:])
        groups = args.groups.split(",")
        unknown = [group for group in groups if group not in CHOICES]
        if unknown:
            parser.error(f"unknown groups {unknown}")
        table = sweep(groups, args.corner, seed_list(args.seeds), args.workers,
                      args.out or RESULTS / args.corner)
        rows = summary(table)
        print_summary(rows)
        spread, check = spacing_spread(table, [*GROUPS, REST])
        for group, values in spread.items():
            print(f"{group:12s} spacing sigma rms {values['rms']:.3f} deg, largest {values['max']:.3f} deg")
        if check:
            print(f"spacing variance over {check['seeds']} seeds: parts {check['parts_var']:.4f} deg^2, "
                  f"whole {check['whole_var']:.4f} deg^2; the parts' sum misses the whole by "
                  f"{check['residual_rms']:.3f} deg rms")
        return 1 if any(row["failed"] for row in rows.values()) else 0

    parser = argparse.ArgumentParser(
        description="One sample of the ring bench with the kit's mismatch on one device group only. "
                    "The group's devices draw the same offsets as in the full run at that seed, the "
                    "rest none. Other options go to analysis.ring.",
        epilog="'sweep --help' runs several groups and seeds and tabulates them.")
    parser.add_argument("group", choices=CHOICES)
    args, rest = parser.parse_known_args(argv)
    return run(args.group, rest)


if __name__ == "__main__":
    sys.exit(main())
