import klayout.db as db

from analysis import implants
from analysis.netlist import ROOT

GDS = ROOT / "build" / "ringcore.gds"


def drawn(shapes):
    """A one-cell layout of (layer pair, box in um) shapes."""
    layout = db.Layout()
    cell = layout.create_cell("top")
    for pair, box in shapes:
        cell.shapes(layout.layer(*pair)).insert(db.DBox(*box))
    return layout, cell


def tap_in(implant, left):
    """A 2 x 0.34 um tap in an implant that starts at x = left."""
    return [(implant, (left, -0.125, 2.125, 0.465)), (implants.TAP, (0, 0, 2, 0.34))]


# SMALL CASES

def test_full_enclosure_passes():
    assert implants.misses(*drawn(tap_in(implants.NSDM, -0.125))) == []


def test_short_end_is_found():
    found = implants.misses(*drawn(tap_in(implants.NSDM, -0.12)))
    assert [rule for rule, _, _ in found] == ["nsd.5a"]
    assert abs(found[0][1]) < 1e-9 and abs(found[0][2] - 0.17) < 1e-9


def test_active_beyond_the_implant_is_found():
    found = implants.misses(*drawn(tap_in(implants.PSDM, 0.5)))
    assert [rule for rule, _, _ in found] == ["psd.5a"]


def test_butting_edge_passes():
    shapes = [(implants.PSDM, (-0.125, -0.125, 1, 0.465)), (implants.NSDM, (1, -0.125, 2.125, 0.465)),
              (implants.DIFF, (0, 0, 1, 0.34)), (implants.TAP, (1, 0, 2, 0.34))]
    assert implants.misses(*drawn(shapes)) == []


# RING CORE

def test_ring_core_has_no_miss():
    layout = db.Layout()
    layout.read(str(GDS))  # built by make layout; a missing file fails here
    assert implants.misses(layout, layout.top_cell()) == []
