"""Enclosure of diffusion and tap by their implants, nsd.5a and psd.5a of the SKY130 periphery rules.

The sign-off's DRC, the kit's KLayout deck (which has no such rule) and Magic's, does not report a
miss of these two rules, so this check stands in for them. Each implant must enclose the diffusion
and tap under it by 0.125 um, except on a butting edge, where the active goes on under the other
implant.
"""
import argparse
import sys

import klayout.db as db

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
ENCLOSURE = 0.125  # um
RULES = (("nsd.5a", "nsdm", "psdm"), ("psd.5a", "psdm", "nsdm"))


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()


def misses(layout, cell):
    """Every enclosure miss in cell and below, as (rule, x, y) with the active edge's centre in um."""
    active = region(layout, cell, DIFF) + region(layout, cell, TAP)
    implants = {"nsdm": region(layout, cell, NSDM), "psdm": region(layout, cell, PSDM)}
    distance = round(ENCLOSURE / layout.dbu)
    found = []
    for rule, implant, other in RULES:
        under = active & implants[implant]
        butting = (active & implants[other]).edges()
        edges = under.edges() - butting
        # An edge where the active runs on with no implant lies on the implant's edge, so it is
        # found at distance zero.
        pairs = implants[implant].edges().enclosing_check(edges, distance, False,
                                                          db.Metrics.Euclidian)
        for pair in pairs.each():
            centre = pair.second.bbox().center()
            found.append((rule, centre.x * layout.dbu, centre.y * layout.dbu))
    return sorted(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    layout = db.Layout()
    layout.read(args.gds)
    found = misses(layout, layout.top_cell())
    for rule, x, y in found:
        print(f"{rule}: enclosure under {ENCLOSURE} um at ({x:.3f}, {y:.3f})")
    print(f"implant enclosure: {len(found)} misses")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
