import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis import ring, ring_groups, spicerun  # noqa: E402
from analysis.netlist import standalone_netlist  # noqa: E402

NS = 1e-9
T_OUT = 1.25 * NS

STAGE = """.subckt ringcore_stage vdd vss pbias nbias inp inn outp outn
XMPS railp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.3 nf=4 $ starving
XMPP outp inp railp vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2
XMPLP outp outn railp vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15
+ nf=1
.ends ringcore_stage
.subckt outbuf vdd vss in out
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 $ first stage
Cw_mid mid vss 1f
.ends outbuf
XMiref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=20 $ the pump's reference diode
Xtop a b realock_ring_bench
"""


def off(text):
    """Instance names that carry the switch, by subcircuit."""
    found = []
    subckt = ""
    for line in text.splitlines():
        tokens = line.split("$")[0].split()
        if tokens and tokens[0].lower() == ".subckt":
            subckt = tokens[1].lower()
        elif tokens and tokens[0].lower() == ".ends":
            subckt = ""
        elif ring_groups.OFF in tokens:
            found.append(f"{subckt}.{tokens[0].lower()}")
    return sorted(found)


# GROUP NETLISTS


def test_only_the_group_keeps_its_mismatch():
    assert off(ring_groups.devices_off(STAGE, "starving")) == [
        ".xmiref", "outbuf.xmn1", "ringcore_stage.xmplp", "ringcore_stage.xmpp"]
    assert off(ring_groups.devices_off(STAGE, "latch")) == [
        ".xmiref", "outbuf.xmn1", "ringcore_stage.xmpp", "ringcore_stage.xmps"]
    assert off(ring_groups.devices_off(STAGE, "first_stage")) == [
        ".xmiref", "ringcore_stage.xmplp", "ringcore_stage.xmpp", "ringcore_stage.xmps"]


def test_rest_is_what_no_group_names_and_all_changes_nothing():
    assert off(ring_groups.devices_off(STAGE, "rest")) == [
        "outbuf.xmn1", "ringcore_stage.xmplp", "ringcore_stage.xmpp", "ringcore_stage.xmps"]
    assert ring_groups.devices_off(STAGE, "all") == STAGE


def test_the_switch_goes_ahead_of_the_comment_and_leaves_the_rest_alone():
    text = ring_groups.devices_off(STAGE, "latch")
    assert "nf=4 mult=1e12 $ starving" in text
    assert "XMiref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=20 mult=1e12 $ the pump's" in text
    assert "Cw_mid mid vss 1f\n" in text
    assert "Xtop a b realock_ring_bench\n" in text
    assert len(text.splitlines()) == len(STAGE.splitlines())


def test_a_device_that_sets_mult_or_a_split_device_name_fails():
    with pytest.raises(ValueError, match="already sets mult"):
        ring_groups.devices_off(STAGE.replace("w=56", "mult=2 w=56"), "latch")
    with pytest.raises(ValueError, match="already sets mult"):
        ring_groups.devices_off(STAGE.replace("+ nf=1", "+ nf=1 mult=2"), "latch")
    with pytest.raises(ValueError, match="continuation"):
        ring_groups.devices_off(STAGE.replace("vdd sky130_fd_pr__pfet_01v8 w=7", "vdd\n+ sky130_fd_pr__pfet_01v8 w=7"),
                                "latch")


def bench_text():
    return ring.DECK.read_text() + standalone_netlist() + ring.bench_top(ring.TOP.read_text())


def test_every_group_names_devices_of_the_bench():
    ring_groups.check_groups(bench_text())


def test_a_group_whose_devices_are_gone_fails():
    text = bench_text().replace("XMn2 out mid", "XMdrive out mid")
    with pytest.raises(ValueError, match="group spine: no kit device xmn2 in outbuf"):
        ring_groups.check_groups(text)


# THE KIT'S MISMATCH IN NGSPICE


def vth(folder, lines, mismatch):
    """Threshold of each named kit device at one operating point, at mismatch seed 2."""
    header = spicerun.header("tt")
    if mismatch:
        header = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1").replace(".option seed=1", ".option seed=2")
    deck = ["group scope", header, "Vg g 0 0.9", "Vdd vdd 0 1.8", *lines, ".control", "op"]
    names = [line.split()[0].lower() for line in lines if line.lower().startswith("x")]
    models = {name: re.search(r"(sky130_fd_pr__\w+)", line).group(1) for name, line in zip(names, lines)}
    deck += [f"print @m.{name}.m{models[name]}[vth]" for name in names] + [".endc", ".end"]
    (folder / "deck.spice").write_text("\n".join(deck) + "\n")
    log = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                         env=spicerun.environment(), check=True).stdout
    values = dict(re.findall(r"@m\.(\w+)\.\S+ = (\S+)", log))
    assert sorted(values) == sorted(names), log[-2000:]
    return {name: float(value) for name, value in values.items()}


DEVICES = ["XN1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15", "XP1 d2 g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15",
           "XL1 d3 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15", "XN2 d4 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
           "XP2 d5 g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15",
           "R1 d1 vdd 10k", "R2 d2 0 10k", "R3 d3 vdd 10k", "R4 d4 vdd 10k", "R5 d5 0 10k"]


def test_the_switch_removes_the_mismatch_and_the_others_keep_their_draws(tmp_path):
    none = vth(tmp_path, DEVICES, False)
    full = vth(tmp_path, DEVICES, True)
    half = [line + f" {ring_groups.OFF}" if line.split()[0] in ("XN1", "XP1", "XL1") else line for line in DEVICES]
    group = vth(tmp_path, half, True)
    for name in ("xn1", "xp1", "xl1", "xn2", "xp2"):
        assert abs(full[name] - none[name]) > 1e-3
    for name in ("xn1", "xp1", "xl1"):
        assert group[name] == pytest.approx(none[name], abs=1e-6)
    for name in ("xn2", "xp2"):
        assert group[name] == full[name]


def test_an_undeclared_instance_parameter_is_dropped_silently(tmp_path):
    """The reason for mult: neither of these reaches the device."""
    full = vth(tmp_path, DEVICES, True)
    tried = [line + " mismatch_factor=0" if line.startswith("XP1") else line for line in DEVICES]
    tried = [line + " swx_vth=0" if line.startswith("XN1") else line for line in tried]
    moved = vth(tmp_path, tried, True)
    assert moved["xn1"] == full["xn1"] and moved["xp1"] == full["xp1"]


# WORST SPACING


def sequence_edges(errors, start=1 * NS):
    """Edges of the four phases whose adjacent spacings miss 90 degrees by the given errors (s)."""
    times = start + np.concatenate([[0.0], np.cumsum(T_OUT / 4 + np.asarray(errors))])
    return [times[k::4] for k in range(4)]


def test_worst_spacing_names_its_phase_sign_and_place():
    errors = np.zeros(40)
    errors[5] = 10e-12
    errors[6] = -4e-12
    edges = sequence_edges(errors)
    worst = ring_groups.worst_spacing(edges, 0.0, T_OUT, pulse=1 * NS + T_OUT)
    assert worst["phase"] == "ph90"
    assert worst["error_deg"] == pytest.approx(2.88)
    assert worst["after_pulse"] == pytest.approx(0.25)
    assert worst["near_pulse"] == 1
    far = ring_groups.worst_spacing(edges, 0.0, T_OUT, pulse=1 * NS + 5 * T_OUT)
    assert far["near_pulse"] == 0
    assert far["after_pulse"] == pytest.approx(-3.75)


def test_worst_spacing_picks_the_larger_in_either_order():
    errors = np.zeros(40)
    errors[6], errors[17] = 3e-12, -7e-12
    worst = ring_groups.worst_spacing(sequence_edges(errors), 0.0, T_OUT, pulse=0.0)
    assert (worst["phase"], worst["error_deg"]) == ("ph90", pytest.approx(-7e-12 / T_OUT * 360.0))
    errors[6], errors[17] = -7e-12, 3e-12
    worst = ring_groups.worst_spacing(sequence_edges(errors), 0.0, T_OUT, pulse=0.0)
    assert (worst["phase"], worst["error_deg"]) == ("ph180", pytest.approx(-7e-12 / T_OUT * 360.0))


# TABLE


def sample(quad, quiet, phase="ph0", near=1):
    return {"quad_error_deg": quad, "quiet_quad_error_deg": quiet, "worst_phase": phase,
            "worst_near_pulse": near, "cpu_s": 70.0}


def test_summary_gives_mean_sigma_and_the_common_worst_spacing():
    table = {"all": {1: sample(1.0, 0.5), 2: sample(3.0, 0.7, "ph90", 0), 3: sample(2.0, 0.6)},
             "latch": {1: sample(1.0, 0.2), 2: {"failed": "RuntimeError"}}}
    rows = ring_groups.summary(table)
    assert rows["all"]["mean"] == pytest.approx(2.0)
    assert rows["all"]["sigma"] == pytest.approx(1.0)
    assert rows["all"]["mean_3sigma"] == pytest.approx(5.0)
    assert rows["all"]["quiet_max"] == pytest.approx(0.7)
    assert rows["all"]["worst"] == "ph0 pulse (2 of 3)"
    assert rows["all"]["near_pulse"] == 2
    assert rows["latch"]["failed"] == [2]
    assert rows["latch"]["samples"] == 1


def test_seed_ranges():
    assert ring_groups.seed_list("1-20") == list(range(1, 21))
    assert ring_groups.seed_list("7") == [7]


def spacing_run(errors):
    return {"spacing_error_deg": ",".join(f"{value:.6f}" for value in errors)}


def test_spacing_spread_adds_the_parts_and_finds_what_they_miss():
    first = {1: np.array([1.0, 0.0]), 2: np.array([-1.0, 0.0]), 3: np.array([0.0, 0.0])}
    second = {1: np.array([0.0, 2.0]), 2: np.array([0.0, 0.0]), 3: np.array([0.0, -2.0])}
    whole = {seed: first[seed] + second[seed] for seed in first}
    table = {"all": {seed: spacing_run(vector) for seed, vector in whole.items()},
             "latch": {seed: spacing_run(vector) for seed, vector in first.items()},
             "spine": {seed: spacing_run(vector) for seed, vector in second.items()}}
    spread, check = ring_groups.spacing_spread(table, ["latch", "spine"])
    assert spread["latch"]["max"] == pytest.approx(1.0)
    assert spread["spine"]["max"] == pytest.approx(2.0)
    assert spread["spine"]["rms"] == pytest.approx(np.sqrt(2.0))
    assert check["parts_var"] == pytest.approx(0.5 + 2.0)
    assert check["whole_var"] == pytest.approx(0.5 + 2.0)
    assert check["residual_rms"] == pytest.approx(0.0, abs=1e-6)
    table["all"][2] = spacing_run(whole[2] + np.array([0.0, 3.0]))
    _, check = ring_groups.spacing_spread(table, ["latch", "spine"])
    assert check["residual_rms"] > 0.5
