import argparse
import os
import sys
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

# The band that the loop bench's ring look-up finds at each corner for N = 8, where the deck's band
# search starts. It sets only how many bands the search measures, not which one it keeps.
FIRST_BAND = {"tt": 1, "ss": 0, "ff": 4}
FINAL_EDGE = 9  # three free-running reference edges, then the sixth injected one

# The final period ends 2.5 ns after its reference edge, past the injected cycle and the one after
# it. The lock repeats every reference period, so it holds the same spacings as a period centred
# on the pulse, and the run can stop 2.5 ns earlier.
PERIOD_LEAD = 7.5e-9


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


# NETLIST


def bench_top(top_text):
    """The top wiring without the blocks that the ring bench leaves out, ports in deck order."""
    derived = derive(parse_subckt(top_text), REMOVED, BENCH_TOP)
    if sorted(derived.ports) != sorted(PORTS):
        raise ValueError(f"the top wiring now leaves the ports {derived.ports}; the deck expects {PORTS}")
    derived.ports = list(PORTS)
    return subckt_text(derived)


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


def figures(data, vdd, final):
    """quad_error_deg and the figures that trace it, over the reference period around the
    reference edge numbered final (from 1)."""
    ref = crossings(data, "ref_in", vdd / 2, "rise")
    if ref.size < final:
        raise ValueError(f"the run holds {ref.size} reference edges, the final period needs {final}")
    if final < 2:
        raise ValueError("the final period needs the reference edge before it")
    ref = ref[:final]
    edge = ref[-1]
    start = edge - PERIOD_LEAD

    spine = [crossings(data, phase, vdd / 2, "rise") for phase in PHASES]
    ring = [differential(data, *STAGES[phase]) for phase in PHASES]
    sequence = phase_sequence(spine, start)
    inputs = [crossings(data, BUFFER_INPUTS[phase], vdd / 2, "rise") for phase in PHASES]

    rise = crossings(data, "xtop.pulse", vdd / 2, "rise")
    fall = crossings(data, "xtop.pulse", vdd / 2, "fall")
    rise = rise[(rise > sequence[0]) & (rise < sequence[-1])]
    if rise.size != 1:
        raise ValueError(f"the final period holds {rise.size} injection pulses, not one")
    after = fall[fall > rise[0]]
    if after.size == 0:
        raise ValueError("the last injection pulse does not end")
    pulse = (rise[0] + after[0]) / 2

    # Lock: the delay from ref_in to the next ph0 edge at the last two reference edges.
    delays = measure.delays_to_next(ref[-2:], spine[0])
    step = (delays[1] - delays[0] + T_OUT / 2) % T_OUT - T_OUT / 2

    return {"quad_error_deg": quadrature_error_deg(spine, start, T_OUT),
            "quiet_quad_error_deg": quiet_error_deg(spine, start, T_OUT, pulse, T_OUT),
            "buffer_spread_ps": delay_spread(inputs, spine, sequence[0], sequence[-1]) * 1e12,
            "ring_quad_error_deg": quadrature_error_deg(ring, start, T_OUT),
            "lock_step_ps": abs(step) * 1e12}


# BENCH


def main(argv=None):
    parser = argparse.ArgumentParser(description="Quadrature at the spine with injection on, one mismatch sample.")
    parser.add_argument("--corner", default="tt", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--seed", type=int, default=1, help="mismatch sample outside sign-off, 0 for none")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE for the deck, repeatable")
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)

    if "SIGNOFF_DIR" in os.environ:
        process = os.environ["SIGNOFF_PROCESS"]
        folder = Path(os.environ["SIGNOFF_DIR"]) / "ring"
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        where = f"{os.environ.get('SIGNOFF_CORNER', '')} sample {os.environ.get('SIGNOFF_SEED', '')}"
    else:
        process = spicerun.CORNERS[args.corner].process
        folder = args.folder or ROOT / "build" / "ring" / f"{args.corner}_{args.seed}"
        header_text = mismatch_header(args.corner, args.seed)
        netlist_text = standalone_netlist()
        vdd = spicerun.CORNERS[args.corner].vdd
        where = f"{args.corner} sample {args.seed}"

    top = bench_top(TOP.read_text())
    cells = netlist_text + "\n" + top
    cells += kit_cells(referenced_cells(cells), set(subckt_blocks(cells)))
    # The loop hands over on the falling crossing of stage 0 at ss and on the rising one at tt
    # and ff, as the loop bench's injection run does.
    params = {"lockpoint": int(process == "ss"), "first_band": FIRST_BAND[process]}
    params.update(item.split("=", 1) for item in args.param)
    result = spicerun.run_deck(DECK, folder, header_text, cells, params)
    print(f"# ring bench at {where}")
    missing = [name for name in DECK_FIGURES if name not in result.figures]
    if missing:
        raise RuntimeError(f"the deck printed no {', '.join(missing)}; see {folder / 'ngspice.log'}")
    for name in sorted(name for name in result.figures if name.startswith("band_mhz_")):
        print(f"{name} = {result.figures[name]:.6g}")
    for name in DECK_FIGURES:
        print(f"{name} = {result.figures[name]:.6g}")

    measured = figures(rawfile.read(folder / "out.raw"), vdd, FINAL_EDGE)
    for name, value in measured.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {result.cpu_s:.1f}")
    if measured["lock_step_ps"] > LOCK_STEP_LIMIT_PS:
        raise RuntimeError(f"the lock still moved {measured['lock_step_ps']:.2f} ps into the final period")
    return 0


if __name__ == "__main__":
    sys.exit(main())
