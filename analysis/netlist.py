"""Netlist assembly for the loop decks: kit cells, stand-ins and the corner header."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "refbuf", "pulsegen", "pfd", "cp", "lpf", "vtoi", "ringcore",
          "divider", "bbpd", "outbuf"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def subckt_blocks(text):
    """Map each subcircuit name in text to its definition, from .subckt to .ends."""
    blocks = {}
    lines = text.splitlines()
    name = None
    body = []
    for line in lines:
        opening = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if opening and name is None:
            name = opening.group(1).lower()
            body = [line]
            continue
        if name is not None:
            body.append(line)
            if re.match(r"\s*\.ends\b", line, re.IGNORECASE):
                blocks[name] = "\n".join(body) + "\n"
                name = None
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return blocks


def referenced_cells(text):
    """Names of sky130_fd_sc_hd cells that instances in text refer to."""
    return sorted(set(m.lower() for m in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text, re.IGNORECASE)))


def kit_cells(needed, defined):
    """Definitions of the kit cells in needed that are not in defined."""
    library = subckt_blocks(KIT_CELLS.read_text())
    out = []
    for name in needed:
        if name in defined:
            continue
        if name not in library:
            raise ValueError(f"kit cell {name} is not in {KIT_CELLS}")
        out.append(library[name])
    return "".join(out)


def strip_blocks(text, names):
    """Netlist text without the definitions of the named subcircuits."""
    blocks = subckt_blocks(text)
    for name in names:
        if name not in blocks:
            raise ValueError(f"block {name} is not in the netlist")
        text = text.replace(blocks[name], "")
    return text


def standalone_header(corner, process, vdd, temp):
    """Corner header for runs outside the sign-off tool (make loop)."""
    return (f"* {corner}\n.lib {KIT_MODELS} {process}\n"
            f".temp {temp}\n.param vdd={vdd}\n")


def standalone_netlist(skip=()):
    """The listed blocks and the kit cells they use, as the sign-off tool would give them."""
    text = "".join((ROOT / "spice" / f"{name}.spice").read_text() + "\n" for name in BLOCKS
                   if name not in skip)
    defined = set(subckt_blocks(text))
    return text + kit_cells(referenced_cells(text), defined)
