import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from analysis import measure, rawfile, spicerun
from analysis.netlist import (ROOT, derive, kit_cells, parse_subckt, referenced_cells, standalone_netlist,
                              subckt_blocks, subckt_text)

FREF = 100e6
T_REF = 1 / FREF
N = 8
T_OUT = T_REF / N
PHASES = ("ph0", "ph90", "ph180", "ph270")
DECK = ROOT / "benches" / "ring_quad.spice"
TOP = ROOT / "spice" / "realock_top.spice"

# TOP WIRING
# The PLL path, the divider and the logic are left out. The deck loads the nets they leave
# behind, and instantiates the rest by these ports in this order.
REMOVED = ["Xpfd", "Xcp", "Xlpf", "Xdivider", "Xlogic"]
BENCH_TOP = "realock_ring_bench"
PORTS = ["vdd_bias", "vdd_refbuf", "vdd_pulsegen", "vdd_vtoi", "vdd_ring", "vdd_bbpd", "vdd_outbuf", "vss",
         "en", "ref_in", "ph0", "ph90", "ph180", "ph270", "iref_cp", "vmid", "refclk", "trim0", "trim1",
         "trim2", "strim0", "strim1", "strim2", "strim3", "strim4", "nsel0", "nsel1", "inj_en", "tgate",
         "vctrl", "band0", "band1", "band2", "kick", "p2", "bb", "bbpol"]

# Ring nodes that each buffer reads, and the stage whose differential crossing it follows
BUFFER_INPUTS = {"ph0": "xtop.p1", "ph90": "xtop.p3", "ph180": "xtop.n1", "ph270": "xtop.n3"}
STAGES = {"ph0": ("xtop.p1", "xtop.n1", "rise"), "ph90": ("xtop.p3", "xtop.n3", "rise"),
          "ph180": ("xtop.p1", "xtop.n1", "fall"), "ph270": ("xtop.p3", "xtop.n3", "fall")}

# What the deck prints of its look-ups, and the largest change of the lock between the last two
# reference edges for which the final period counts as settled.
DECK_FIGURES = ["band", "band_mhz", "vmid_v", "free_mhz_1", "free_mhz_2", "vctrl_v_1", "vctrl_v_2",
                "balance_v", "samp_step_ps", "samp_lead_code16_ps", "samp_trim", "samp_trim_in_range",
                "lock_ratio", "lock_shift_ps", "samp_lead_ps"]
LOCK_STEP_LIMIT_PS = 10.0

# The band that this bench keeps at each corner without mismatch, where the deck's band search
# starts. It sets only how many bands the search measures, not which one it keeps.
FIRST_BAND = {"tt": 3, "ss": 1, "ff": 5}

# REFERENCE PERIODS
# Three free-running reference edges, then the injected ones. The balance period is at the sixth
# injected edge, and the deck places the next two so that the sampled crossing comes delta later
# and delta earlier after its reference edge than at the balance.
BALANCE_EDGE = 9
ERROR_EDGES = (10, 11)
DELTA = 5e-12
DELTA_TOLERANCE = 0.75e-12

# A period ends 2.5 ns after its reference edge, past the injected cycle and the one after it. The
# lock repeats every reference period, so it holds the same spacings as a period centred on the
# pulse.
PERIOD_LEAD = 7.5e-9

SAMPLED_LOOK = 0.3e-9  # the sampled crossing is the first after samp less this
PULSE_SETTLE = T_OUT  # after the pulse, before stage 0's crossings are compared
DECISION_DELAY = 2.5e-9  # bb after samp

# A bench-only offset at bb's inputs, half on each side, forces its decision without moving samp
# or the ring. At tt with samp within a code of bb's balance, 60 mV held the decision and 40 mV
# did not.
BB_FORCE = 0.06


# SPACING AND SPREAD


def _edges(name, edges):
    try:
        array = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} holds no edges")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def phase_sequence(edges, start, cycles=N):
    """Rising edges in the order ph0, ph90, ph180, ph270, ph0, ... from the first ph0 edge at or
    after start, over the given number of cycles and the ph0 edge that closes them.

    edges holds one list of rising-edge times for each of the four phases, in phase order. A
    phase whose edge is missing, or comes out of order, fails.
    """
    if len(edges) != 4:
        raise ValueError(f"expected edges of 4 phases, got {len(edges)}")
    arrays = [_edges(PHASES[k], edges[k]) for k in range(4)]
    first = np.searchsorted(arrays[0], start)
    if first + cycles >= arrays[0].size:
        raise ValueError(f"ph0 has too few edges after {start:g} s for {cycles} cycles")
    times = []
    for cycle in range(cycles):
        now = arrays[0][first + cycle]
        times.append(now)
        for k in range(1, 4):
            later = arrays[k][arrays[k] > now]
            if later.size == 0:
                raise ValueError(f"{PHASES[k]} has no edge after {now:g} s")
            now = later[0]
            times.append(now)
        closing = arrays[0][first + cycle + 1]
        if closing <= now:
            raise ValueError(f"the phases are out of order in the cycle from {times[-4]:g} s")
    times.append(arrays[0][first + cycles])
    return np.array(times)


def spacings_deg(edges, start, period, cycles=N):
    """The 4 x cycles adjacent spacings from phase_sequence, in degrees of period."""
    if not period > 0:
        raise ValueError("period must be positive")
    return np.diff(phase_sequence(edges, start, cycles)) / period * 360.0


def quadrature_error_deg(edges, start, period, cycles=N):
    """Largest deviation from 90 degrees among the adjacent spacings, either sign."""
    return float(np.max(np.abs(spacings_deg(edges, start, period, cycles) - 90.0)))


def quiet_error_deg(edges, start, period, pulse, span, cycles=N):
    """The same figure over the spacings whose edges both lie more than span from the pulse."""
    sequence = phase_sequence(edges, start, cycles)
    away = np.abs(sequence - pulse) > span
    keep = away[:-1] & away[1:]
    if not np.any(keep):
        raise ValueError("every spacing lies near the pulse")
    return float(np.max(np.abs(np.diff(sequence)[keep] / period * 360.0 - 90.0)))


def injected_error_deg(edges, start, period, pulse, span, cycles=N):
    """The same figure over the spacings with an edge within span of the pulse."""
    sequence = phase_sequence(edges, start, cycles)
    near = np.abs(sequence - pulse) <= span
    keep = near[:-1] | near[1:]
    if not np.any(keep):
        raise ValueError("no spacing lies near the pulse")
    return float(np.max(np.abs(np.diff(sequence)[keep] / period * 360.0 - 90.0)))


def buffer_delays(inputs, outputs, start, stop):
    """Median delay of each buffer from its input's last edge to each of its output's edges in
    the window from start to stop. The median leaves out the injected cycle, in which stage 0's
    nodes are held near mid-supply and the ph0 or ph180 buffer takes up to 100 ps longer.

    An output edge needs an input edge before it within the input's own period, so a buffer
    whose input is missing, or which was paired with the wrong node, fails.
    """
    if len(inputs) != len(outputs) or not inputs:
        raise ValueError("each buffer needs one list of input edges and one of output edges")
    if not stop > start:
        raise ValueError("stop must be after start")
    delays = []
    for k, (into, out) in enumerate(zip(inputs, outputs)):
        into = _edges(f"input {k}", into)
        out = _edges(f"output {k}", out)
        if into.size < 2:
            raise ValueError(f"input {k} has no period")
        period = float(np.median(np.diff(into)))
        inside = out[(out >= start) & (out < stop)]
        if inside.size == 0:
            raise ValueError(f"output {k} has no edge in the window")
        before = np.searchsorted(into, inside) - 1
        if np.any(before < 0):
            raise ValueError(f"output {k} has an edge ahead of every input edge")
        delay = inside - into[before]
        if np.any(delay >= period / 2):
            raise ValueError(f"output {k} lags its input by half a period or more")
        delays.append(float(np.median(delay)))
    return np.array(delays)


def delay_spread(inputs, outputs, start, stop):
    """Largest minus smallest of the buffers' median delays."""
    delays = buffer_delays(inputs, outputs, start, stop)
    return float(delays.max() - delays.min())


# SHIFT AGAINST THE BALANCE


def shift_against(crossings, balance, offset):
    """Mean time by which the crossings come later than the balance crossings moved by offset.

    Each balance crossing is paired with the nearest crossing to it plus offset. A pair further
    apart than an eighth of the output period is a crossing missed or a wrong node, and fails.
    """
    times = _edges("crossings", crossings)
    balance = _edges("balance crossings", balance)
    moved = balance + offset
    index = np.clip(np.searchsorted(times, moved), 1, times.size - 1)
    nearest = np.where(np.abs(times[index - 1] - moved) < np.abs(times[index] - moved),
                       times[index - 1], times[index])
    shifts = nearest - moved
    if np.any(np.abs(shifts) > T_OUT / 8):
        raise ValueError("a crossing has no partner within an eighth of a period of its balance crossing")
    return float(np.mean(shifts))


# NETLIST


def bench_top(top_text):
    """The top wiring without the blocks that the ring bench leaves out, ports in deck order."""
    derived = derive(parse_subckt(top_text), REMOVED, BENCH_TOP)
    if sorted(derived.ports) != sorted(PORTS):
        raise ValueError(f"the top wiring now leaves the ports {derived.ports}; the deck expects {PORTS}")
    derived.ports = list(PORTS)
    return subckt_text(derived)


def forced_sampler(top_text):
    """The bench top with a source in series with each of bb's inputs, set by the deck's
    bb_offset, half on each side so that the common mode stays."""
    line = "Xbb vdd_bbpd vss p3 n3 samp bb bbpd"
    if top_text.count(line + "\n") != 1:
        raise ValueError(f"the bench top has no line '{line}'")
    forced = ("Xbb vdd_bbpd vss bb_inp bb_inn samp bb bbpd\n"
              "Vbb_inp bb_inp p3 {bb_offset/2}\n"
              "Vbb_inn bb_inn n3 {-bb_offset/2}\n")
    return top_text.replace(line + "\n", forced)



def mismatch_header(corner, seed):
    """The corner header with the kit's mismatch on and the given seed, for runs outside sign-off.
    Seed 0 gives the header without mismatch."""
    text = spicerun.header(corner)
    if seed == 0:
        return text
    for old, new in ((".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"), (".option seed=1", f".option seed={seed}")):
        if old not in text:
            raise RuntimeError(f"the corner header has no line {old}")
        text = text.replace(old, new)
    return text


# FIGURES


def crossings(data, name, level, direction):
    key = f"v({name})"
    if key not in data:
        raise ValueError(f"the run saved no {key}")
    return measure.crossings(data["time"], data[key], level, direction)


def differential(data, plus, minus, direction):
    for name in (plus, minus):
        if f"v({name})" not in data:
            raise ValueError(f"the run saved no v({name})")
    return measure.crossings(data["time"], data[f"v({plus})"] - data[f"v({minus})"], 0.0, direction)


def reference_edges(data, vdd, count):
    ref = crossings(data, "ref_in", vdd / 2, "rise")
    if ref.size < count:
        raise ValueError(f"the run holds {ref.size} reference edges, the figures need {count}")
    return ref


def period_view(data, vdd, edge, pulsed=True):
    """The spine, the pulse, samp and the sampled crossing of the reference period around the
    reference edge numbered edge (from 1). Without pulsed the period must hold no pulse."""
    if edge < 2:
        raise ValueError("a period needs the reference edge before it")
    ref = reference_edges(data, vdd, edge)
    at = ref[edge - 1]
    start = at - PERIOD_LEAD
    spine = [crossings(data, phase, vdd / 2, "rise") for phase in PHASES]
    sequence = phase_sequence(spine, start)

    rise = crossings(data, "xtop.pulse", vdd / 2, "rise")
    fall = crossings(data, "xtop.pulse", vdd / 2, "fall")
    inside = rise[(rise > sequence[0]) & (rise < sequence[-1])]
    if inside.size != (1 if pulsed else 0):
        raise ValueError(f"the period at reference edge {edge} holds {inside.size} injection pulses, "
                         f"not {1 if pulsed else 0}")
    pulse = None
    if pulsed:
        after = fall[fall > inside[0]]
        if after.size == 0:
            raise ValueError(f"the pulse at reference edge {edge} does not end")
        pulse = (float(inside[0]), float(after[0]))

    samp = crossings(data, "xtop.samp", vdd / 2, "rise")
    samp = samp[(samp > at) & (samp < at + T_REF / 2)]
    if samp.size != 1:
        raise ValueError(f"reference edge {edge} is followed by {samp.size} samp edges, not one")
    stage3 = np.sort(np.concatenate([differential(data, "xtop.p3", "xtop.n3", direction)
                                     for direction in ("rise", "fall")]))
    sampled = stage3[stage3 >= samp[0] - SAMPLED_LOOK]
    if sampled.size == 0:
        raise ValueError(f"stage 3 does not cross after samp at reference edge {edge}")

    if "v(bb)" not in data:
        raise ValueError("the run saved no v(bb)")
    settled = samp[0] + DECISION_DELAY
    if settled > data["time"][-1]:
        raise ValueError(f"the run ends before bb settles at reference edge {edge}")
    decision = int(np.interp(settled, data["time"], data["v(bb)"]) > vdd / 2)

    return {"edge": edge, "ref": float(at), "start": float(start), "sequence": sequence,
            "spine": spine, "pulse": pulse, "samp": float(samp[0]),
            "lead": float(sampled[0] - at), "decision": decision}


def figures(data, vdd, balance=BALANCE_EDGE, errors=ERROR_EDGES):
    """quad_error_deg, the worse of the two periods with an error before the pulse, and the
    figures that trace it: the same at the balance, the error reached, and how far stage 0's
    crossings after the pulse moved."""
    views = {name: period_view(data, vdd, edge)
             for name, edge in zip(("balance", "pos", "neg"), (balance,) + tuple(errors))}
    stage0 = differential(data, "xtop.p0", "xtop.n0", "rise")
    start = views["balance"]["pulse"][1] + PULSE_SETTLE
    after = stage0[stage0 > start][:2]
    if after.size < 2:
        raise ValueError("stage 0 has too few crossings after the balance pulse")

    result = {}
    for name, view in views.items():
        spine, start, pulse = view["spine"], view["start"], view["pulse"]
        centre = sum(pulse) / 2
        result[f"quad_{name}_deg"] = quadrature_error_deg(spine, start, T_OUT)
        result[f"injected_{name}_deg"] = injected_error_deg(spine, start, T_OUT, centre, T_OUT)
        result[f"bb_{name}"] = view["decision"]
        if name != "balance":
            delta = view["lead"] - views["balance"]["lead"]
            shift = shift_against(stage0, after, view["ref"] - views["balance"]["ref"])
            result[f"delta_ps_{name}"] = delta * 1e12
            result[f"stage0_ps_{name}"] = shift * 1e12
            result[f"step_ps_{name}"] = (shift - delta) * 1e12
    result["quad_error_deg"] = max(result["quad_pos_deg"], result["quad_neg_deg"])

    # Balance period: the quiet figure, the buffers and the ring
    view = views["balance"]
    spine, start, sequence = view["spine"], view["start"], view["sequence"]
    ring = [differential(data, *STAGES[phase]) for phase in PHASES]
    inputs = [crossings(data, BUFFER_INPUTS[phase], vdd / 2, "rise") for phase in PHASES]
    result["quiet_quad_error_deg"] = quiet_error_deg(spine, start, T_OUT, sum(view["pulse"]) / 2, T_OUT)
    result["buffer_spread_ps"] = delay_spread(inputs, spine, sequence[0], sequence[-1]) * 1e12
    result["ring_quad_error_deg"] = quadrature_error_deg(ring, start, T_OUT)

    # Lock: the delay from ref_in to the next ph0 edge at the balance and the edge before it
    ref = reference_edges(data, vdd, balance)[balance - 2:balance]
    delays = measure.delays_to_next(ref, spine[0])
    result["lock_step_ps"] = abs((delays[1] - delays[0] + T_OUT / 2) % T_OUT - T_OUT / 2) * 1e12
    return result


def check(result, delta):
    """Fail a run whose lock still moved into the balance period, or whose error before the
    pulse landed away from delta of either sign."""
    if result["lock_step_ps"] > LOCK_STEP_LIMIT_PS:
        raise RuntimeError(f"the lock still moved {result['lock_step_ps']:.2f} ps into the balance period")
    for name, aim in (("pos", delta), ("neg", -delta)):
        reached = result[f"delta_ps_{name}"] * 1e-12
        if abs(reached - aim) > DELTA_TOLERANCE:
            raise RuntimeError(f"the error before the pulse reached {reached * 1e12:.2f} ps, "
                               f"not {aim * 1e12:.2f} ps")


# BENCH


def run(corner, seed, folder, params=(), forced=False):
    """One run of the deck; returns the run's result and vdd."""
    if "SIGNOFF_DIR" in os.environ:
        process = os.environ["SIGNOFF_PROCESS"]
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        process = spicerun.CORNERS[corner].process
        header_text = mismatch_header(corner, seed)
        netlist_text = standalone_netlist()
        vdd = spicerun.CORNERS[corner].vdd

    top = bench_top(TOP.read_text())
    if forced:
        top = forced_sampler(top)
    cells = netlist_text + "\n" + top
    cells += kit_cells(referenced_cells(cells), set(subckt_blocks(cells)))
    # The loop hands over on the falling crossing of stage 0 at ss and on the rising one at tt
    # and ff, as the loop bench's injection run does.
    values = {"lockpoint": int(process == "ss"), "first_band": FIRST_BAND[process], "delta": f"{DELTA * 1e12:g}p"}
    values.update(params)
    result = spicerun.run_deck(DECK, folder, header_text, cells, values)
    missing = [name for name in DECK_FIGURES if name not in result.figures]
    if missing:
        raise RuntimeError(f"the deck printed no {', '.join(missing)}; see {folder / 'ngspice.log'}")
    return result, vdd


def pulse_effect(balance, quiet):
    """The injected cycle's spacings at the balance against the same spacings of a period with
    the pulse off: the worst of each and the largest change, in degrees."""
    if abs((balance["sequence"][0] - balance["ref"]) - (quiet["sequence"][0] - quiet["ref"])) > T_OUT / 4:
        raise ValueError("the period without the pulse does not line up with the balance period")
    on = np.diff(balance["sequence"]) / T_OUT * 360.0
    off = np.diff(quiet["sequence"]) / T_OUT * 360.0
    near = np.abs(balance["sequence"] - sum(balance["pulse"]) / 2) <= T_OUT
    keep = near[:-1] | near[1:]
    return {"injected_on_deg": float(np.max(np.abs(on[keep] - 90.0))),
            "injected_off_deg": float(np.max(np.abs(off[keep] - 90.0))),
            "pulse_effect_deg": float(np.max(np.abs(on[keep] - off[keep])))}


def kickback(high, low, higher):
    """The shift of the first ph90 and ph270 edges after samp, and the largest change of any
    spacing, between two balance periods with bb decided each way by offsets of +f and -f at its
    inputs. The offset moves the edges a little by itself, and a third period at +2f, decided as
    at +f, gives that part, which is taken out on the assumption that it is linear in the offset."""
    if high["decision"] == low["decision"]:
        raise ValueError(f"bb decided {high['decision']} both times, the forcing did not hold")
    if higher["decision"] != high["decision"]:
        raise ValueError("bb decided otherwise at twice the offset")
    result = {}
    for k in (1, 3):
        edges = []
        for view in (high, low, higher):
            later = view["spine"][k][view["spine"][k] > view["samp"]]
            if later.size == 0:
                raise ValueError(f"{PHASES[k]} has no edge after samp")
            edges.append(later[0] - view["ref"])
        offset = edges[2] - edges[0]
        result[f"kick_{PHASES[k]}_ps"] = (edges[0] - edges[1] - 2 * offset) * 1e12
        result[f"offset_{PHASES[k]}_ps"] = offset * 1e12
    spacings = [np.diff(view["sequence"]) / T_OUT * 360.0 for view in (high, low, higher)]
    change = spacings[0] - spacings[1] - 2 * (spacings[2] - spacings[0])
    result["kick_spacing_deg"] = float(np.max(np.abs(change)))
    return result


def budget(corner, seed, folder, params, where):
    """The bench, the same with the pulse off after the balance period, and with bb forced each
    way (and once more at twice the offset), two runs at a time; prints the measured lines of the
    quadrature budget."""
    jobs = {"bench": ({}, False), "pulse_off": ({"pulse_off": 1}, False),
            "bb_high": ({"bb_offset": BB_FORCE}, True), "bb_low": ({"bb_offset": -BB_FORCE}, True),
            "bb_higher": ({"bb_offset": 2 * BB_FORCE}, True)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, corner, seed, folder.parent / f"{folder.name}_{name}",
                                     {**params, **extra}, forced)
                   for name, (extra, forced) in jobs.items()}
        runs = {name: future.result() for name, future in futures.items()}
    vdd = runs["bench"][1]
    data = {name: rawfile.read(result.folder / "out.raw") for name, (result, _) in runs.items()}
    codes = {name: result.figures["samp_trim"] for name, (result, _) in runs.items()}
    if len(set(codes.values())) != 1:
        raise RuntimeError(f"the runs calibrated samp_trim differently: {codes}")

    print(f"# quadrature budget lines at {where}")
    for name, (result, _) in runs.items():
        print(f"cpu_s_{name} = {result.cpu_s:.1f}")
    bench = figures(data["bench"], vdd)
    for name, value in bench.items():
        print(f"{name} = {value:.4f}")
    balance = period_view(data["bench"], vdd, BALANCE_EDGE)
    quiet = period_view(data["pulse_off"], vdd, ERROR_EDGES[0], pulsed=False)
    high = period_view(data["bb_high"], vdd, BALANCE_EDGE)
    low = period_view(data["bb_low"], vdd, BALANCE_EDGE)
    higher = period_view(data["bb_higher"], vdd, BALANCE_EDGE)
    lines = {**pulse_effect(balance, quiet), **kickback(high, low, higher),
             "bb_high": high["decision"], "bb_low": low["decision"],
             "quad_balance_deg_bb_high": quadrature_error_deg(high["spine"], high["start"], T_OUT),
             "quad_balance_deg_bb_low": quadrature_error_deg(low["spine"], low["start"], T_OUT)}
    for name, value in lines.items():
        print(f"{name} = {value:.4f}")
    check(bench, DELTA)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Quadrature at the spine with injection on, one mismatch sample.")
    parser.add_argument("--corner", default="tt", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--seed", type=int, default=1, help="mismatch sample outside sign-off, 0 for none")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE for the deck, repeatable")
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--budget", action="store_true",
                        help="also the runs with the pulse off and with bb forced each way, for the budget lines")
    args = parser.parse_args(argv)

    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "ring"
        where = f"{os.environ.get('SIGNOFF_CORNER', '')} sample {os.environ.get('SIGNOFF_SEED', '')}"
    else:
        folder = args.folder or ROOT / "build" / "ring" / f"{args.corner}_{args.seed}"
        where = f"{args.corner} sample {args.seed}"
    params = dict(item.split("=", 1) for item in args.param)
    if "delta" in params:
        parser.error(f"delta is fixed at {DELTA * 1e12:g} ps by the bench")
    if args.budget:
        return budget(args.corner, args.seed, folder, params, where)

    result, vdd = run(args.corner, args.seed, folder, params)
    print(f"# ring bench at {where}")
    for name in sorted(name for name in result.figures if name.startswith("band_mhz_")):
        print(f"{name} = {result.figures[name]:.6g}")
    for name in DECK_FIGURES:
        print(f"{name} = {result.figures[name]:.6g}")

    measured = figures(rawfile.read(folder / "out.raw"), vdd)
    for name, value in measured.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {result.cpu_s:.1f}")
    check(measured, DELTA)
    return 0


if __name__ == "__main__":
    sys.exit(main())
