import pytest

from analysis import core
from analysis.netlist import subckt_blocks

PORTS = ["vdd", "vss", "in", "out"]
BODY = "M1 out in vss vss nmos\n"


def netlist(header, ends=".ends ringcore"):
    return (".subckt ringcore_stage a b\nR1 a b 1k\n.ends ringcore_stage\n"
            f"{header}\nXs out in ringcore_stage\n{BODY}{ends}\n")


# PORTS

def test_ports_follow_continuation_lines():
    text = ".SUBCKT ringcore VDD vss\n+ in out w=1\n.ends\n"
    assert core.subckt_ports(text, "ringcore") == PORTS


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        core.subckt_ports(netlist(".subckt ringcore vdd vss in out"), "vtoi")


# PORT ORDER

def test_same_order_is_left_alone():
    text = netlist(".subckt ringcore vdd vss in out")
    assert core.ordered_core(text, PORTS) == text


def test_other_order_gets_a_wrapper_by_port_name():
    text = core.ordered_core(netlist(".SUBCKT ringcore OUT vss vdd in"), PORTS)
    blocks = subckt_blocks(text)
    assert set(blocks) == {"ringcore_stage", "ringcore_drawn", "ringcore"}
    assert core.subckt_ports(text, "ringcore") == PORTS
    assert core.subckt_ports(text, "ringcore_drawn") == ["out", "vss", "vdd", "in"]
    assert "Xdrawn out vss vdd in ringcore_drawn" in blocks["ringcore"]
    assert "ringcore_stage" in blocks["ringcore_drawn"]
    assert blocks["ringcore_drawn"].rstrip().endswith(".ends ringcore_drawn")


def test_other_order_with_a_bare_ends():
    text = core.ordered_core(netlist(".subckt ringcore out vss vdd in", ends=".ends"), PORTS)
    assert core.subckt_ports(text, "ringcore_drawn") == ["out", "vss", "vdd", "in"]
    assert core.subckt_ports(text, "ringcore") == PORTS


@pytest.mark.parametrize("header", [".subckt ringcore vdd vss in",
                                    ".subckt ringcore vdd vss in out vsubs",
                                    ".subckt ringcore vdd vss in in"])
def test_other_ports_fail(header):
    with pytest.raises(ValueError):
        core.ordered_core(netlist(header), PORTS)


# CELLS

def test_cells_hold_the_loads_and_their_kit_cells():
    schematic = (core.ROOT / "spice" / "ringcore.spice").read_text()
    blocks = subckt_blocks(core.cells(schematic))
    for name in ("ringcore", *core.LOADS, "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_1"):
        assert name in blocks
