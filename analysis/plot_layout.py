import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import PathPatch  # noqa: E402
from matplotlib.path import Path as DrawPath  # noqa: E402

from analysis.netlist import ROOT  # noqa: E402

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Bottom to top, as (name, GDS layer, datatype)
LAYERS = [("nwell", 64, 20), ("diff", 65, 20), ("tap", 65, 44), ("poly", 66, 20), ("li1", 67, 20),
          ("met1", 68, 20), ("met2", 69, 20), ("met3", 70, 20), ("capm", 89, 44), ("met4", 71, 20)]
OUTLINED = {"nwell"}  # drawn as an outline, so the devices in it stay visible
FILL_ALPHA = 0.55
MAX_BYTES = 400e3
BACKGROUND = "#101010"
FOREGROUND = "#f0f0f0"


def kit_colours(path=LAYER_PROPERTIES):
    """Fill colour of every drawing layer in the kit's KLayout layer properties, by (layer, datatype)."""
    colours = {}

    def walk(node):
        for entry in node.findall("properties"):
            source = (entry.findtext("source") or "").split("@")[0].strip()
            colour = entry.findtext("fill-color")
            if "/" in source and colour:
                layer, datatype = source.split("/", 1)
                if layer.isdigit() and datatype.isdigit():
                    colours.setdefault((int(layer), int(datatype)), colour)
            walk(entry)

    walk(ElementTree.parse(path).getroot())
    return colours


def layer_path(layout, cell, layer, datatype):
    """All shapes of one layer under cell, merged, as one path in um, or None if the layer is empty."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    if region.is_empty():
        return None
    vertices, codes = [], []
    scale = layout.dbu
    for polygon in region.each():
        # The hull runs clockwise and the holes the other way, so the nonzero fill leaves the holes open.
        loops = [list(polygon.each_point_hull())]
        loops += [list(polygon.each_point_hole(h)) for h in range(polygon.holes())]
        for loop in loops:
            vertices += [(p.x * scale, p.y * scale) for p in loop] + [(0, 0)]
            codes += [DrawPath.MOVETO] + [DrawPath.LINETO] * (len(loop) - 1) + [DrawPath.CLOSEPOLY]
    return DrawPath(vertices, codes)


def scale_length(span):
    """A round length near a fifth of span: 1, 2 or 5 times a power of ten."""
    target = span / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"no cell {name} in the layout")
        return cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(layout.cell(index).name for index in tops)
        raise ValueError(f"the layout has {len(tops)} top cells ({names}), name one with --cell")
    return layout.cell(tops[0])


def plot(gds, output, cell_name=None, width_in=8.0, dpi=150):
    layout = db.Layout()
    layout.read(str(gds))
    cell = top_cell(layout, cell_name)
    box = cell.dbbox()
    if box.empty():
        raise ValueError(f"cell {cell.name} is empty")
    colours = kit_colours()

    height_in = max(2.0, min(12.0, width_in * box.height() / box.width()))
    figure, axes = plt.subplots(figsize=(width_in, height_in + 0.6))
    figure.patch.set_facecolor(BACKGROUND)
    axes.set_facecolor(BACKGROUND)

    # LAYERS
    handles = []
    for name, layer, datatype in LAYERS:
        path = layer_path(layout, cell, layer, datatype)
        if path is None:
            continue
        colour = colours.get((layer, datatype), FOREGROUND)
        if name in OUTLINED:
            patch = PathPatch(path, facecolor="none", edgecolor=colour, lw=0.8, label=name)
        else:
            patch = PathPatch(path, facecolor=colour, edgecolor=colour, alpha=FILL_ALPHA, lw=0.3, label=name)
        axes.add_patch(patch)
        handles.append(patch)
    if not handles:
        raise ValueError(f"cell {cell.name} holds none of the plotted layers")

    # SCALE
    margin = 0.04 * max(box.width(), box.height())
    length = scale_length(box.width())
    x0 = box.left
    y0 = box.bottom - margin
    axes.plot([x0, x0 + length], [y0, y0], color=FOREGROUND, lw=2.5, solid_capstyle="butt")
    axes.text(x0 + length / 2, y0 - 0.4 * margin, f"{length:g} um", color=FOREGROUND, ha="center", va="top",
              fontsize=9)

    axes.set_xlim(box.left - margin, box.right + margin)
    axes.set_ylim(box.bottom - 2.5 * margin, box.top + margin)
    axes.set_aspect("equal")
    axes.axis("off")
    legend = axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, 0.0), ncol=len(handles),
                         fontsize=8, frameon=False, handlelength=1.2, columnspacing=1.0)
    for text in legend.get_texts():
        text.set_color(FOREGROUND)

    # A dense layout gives a large PNG, so the resolution steps down until it fits.
    for _ in range(6):
        figure.savefig(output, dpi=dpi, facecolor=BACKGROUND, bbox_inches="tight", pad_inches=0.1)
        if Path(output).stat().st_size <= MAX_BYTES:
            break
        dpi *= 0.75
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a layout's main layers to a PNG, with a scale in um.")
    parser.add_argument("gds", type=Path, nargs="?", default=ROOT / "build" / "ringcore.gds")
    parser.add_argument("output", type=Path, nargs="?", default=ROOT / "doc" / "ringcore_layout.png")
    parser.add_argument("--cell", default=None, help="the cell to draw; the one top cell if not given")
    args = parser.parse_args(argv)

    if not args.gds.exists():
        print(f"# failed: there is no file {args.gds}", file=sys.stderr)
        return 1
    try:
        plot(args.gds, args.output, args.cell)
    except ValueError as error:
        print(f"# failed: {error}", file=sys.stderr)
        return 1
    print(f"# {args.output}: {args.output.stat().st_size / 1e3:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
