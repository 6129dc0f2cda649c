import argparse
import os
import re
import sys
from pathlib import Path

from analysis import spicerun
from analysis.netlist import ROOT, kit_cells, logical_lines, referenced_cells, subckt_blocks

DECK = ROOT / "benches" / "core_high.spice"
CORE = "ringcore"
LOADS = ("bias", "vtoi", "bbpd", "outbuf")
FIGURES = ("vmid_v", "f_high_mhz", "f_mid_mhz")


# NETLIST

def subckt_ports(text, name):
    """Ports of subcircuit name in text, lower case."""
    for line in logical_lines(text):
        tokens = line.lower().split()
        if len(tokens) > 1 and tokens[0] == ".subckt" and tokens[1] == name:
            return [token for token in tokens[2:] if "=" not in token]
    raise ValueError(f"no subcircuit {name} in the netlist")


def ordered_core(netlist_text, ports):
    """The netlist with the core's ports in the given order.

    An extracted core may list its ports in another order. Its subcircuit is then renamed, and a
    wrapper under the core's name connects to it port by port name.
    """
    own = subckt_ports(netlist_text, CORE)
    if own == ports:
        return netlist_text
    missing = sorted(set(ports) - set(own))
    extra = sorted(set(own) - set(ports))
    if missing or extra or len(own) != len(ports):
        raise ValueError(f"the core's ports differ from the schematic's: missing {missing or 'none'}, "
                         f"extra {extra or 'none'}")
    drawn = f"{CORE}_drawn"
    text = re.sub(rf"(?im)^(\s*\.subckt\s+){CORE}(?=\s)", rf"\g<1>{drawn}", netlist_text)
    text = re.sub(rf"(?im)^(\s*\.ends\s+){CORE}\b", rf"\g<1>{drawn}", text)
    wrapper = f".subckt {CORE} {' '.join(ports)}\nXdrawn {' '.join(own)} {drawn}\n.ends {CORE}\n"
    return text + "\n" + wrapper


def cells(netlist_text):
    """cells.spice of the deck: the core as given, the blocks that bias and load it from spice/,
    and the kit cells that those use."""
    schematic = (ROOT / "spice" / f"{CORE}.spice").read_text()
    text = ordered_core(netlist_text, subckt_ports(schematic, CORE)) + "\n"
    text += "".join((ROOT / "spice" / f"{name}.spice").read_text() + "\n" for name in LOADS)
    return text + kit_cells(referenced_cells(text), set(subckt_blocks(text)))


# RUN

def show(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fastest band of the ring core at the top of the "
                                                 "tuning window, loaded as in the loop.")
    parser.add_argument("--corner", default="tt", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)

    if "SIGNOFF_DIR" in os.environ:
        corner = os.environ.get("SIGNOFF_CORNER", "")
        folder = Path(os.environ["SIGNOFF_DIR"]) / DECK.stem
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        source = "the sign-off netlist"
    else:
        corner = args.corner
        folder = args.folder or ROOT / "build" / "core" / corner
        header_text = spicerun.header(corner)
        netlist_text = (ROOT / "spice" / f"{CORE}.spice").read_text()
        source = "the schematic"
    print(f"# ring core at {corner} from {source}, band 0")

    try:
        result = spicerun.run_deck(DECK, folder, header_text, cells(netlist_text))
        missing = [name for name in FIGURES if name not in result.figures]
        if missing:
            raise RuntimeError(f"{folder}: the deck printed no {', '.join(missing)}")
    except (RuntimeError, ValueError) as error:
        print(f"# failed: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        show(name, result.figures[name])
    show("cpu_s", result.cpu_s)
    return 0


if __name__ == "__main__":
    sys.exit(main())
