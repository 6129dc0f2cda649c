import os
import re
from dataclasses import dataclass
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


def standalone_netlist(skip=()):
    """The listed blocks and the kit cells they use, as the sign-off tool would give them."""
    text = "".join((ROOT / "spice" / f"{name}.spice").read_text() + "\n" for name in BLOCKS
                   if name not in skip)
    defined = set(subckt_blocks(text))
    return text + kit_cells(referenced_cells(text), defined)


EXTRACTED = ROOT / "build" / "extracted" / "ringcore.spice"


def extracted_netlist(path=EXTRACTED):
    """The schematic blocks with the extracted ring core in place of the drawn one's schematic."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} is missing: make layout, then signoff extract signoff/ringcore.toml ringcore")
    text = strip_blocks(standalone_netlist(), ["ringcore", "ringcore_stage", "ringcore_band"])
    return text + "\n" + Path(path).read_text()


# DERIVED TOPS


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list  # logical lines, continuations joined


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_subckt(text):
    """The one subcircuit in text, as its name, ports and element lines."""
    lines = logical_lines(text)
    openings = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(openings) != 1:
        raise ValueError(f"expected one .subckt, found {len(openings)}")
    start = openings[0]
    ends = [k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")]
    if not ends:
        raise ValueError("subcircuit has no .ends")
    header = lines[start].split()
    return Subckt(header[1].lower(), [port.lower() for port in header[2:]], lines[start + 1:ends[0]])


def element_nodes(line):
    """Nodes of one element line: an instance, a two-terminal passive or a transistor."""
    tokens = [token.lower() for token in line.split() if "=" not in token]
    kind = tokens[0][0]
    if kind == "x":
        return tokens[1:-1]
    if kind in "crl":
        return tokens[1:3]
    if kind == "m":
        return tokens[1:5]
    raise ValueError(f"element {tokens[0]} of an unexpected kind in the top wiring")


def derive(top, remove, name, ground="vss"):
    """The top without the instances in remove, renamed.

    A net that a removed instance shared with a kept device becomes a port, so the deck can drive
    or load it. Ports that only removed instances used are dropped, and so are wire capacitors left
    on a net that nothing else touches.
    """
    remove = {instance.lower() for instance in remove}
    names = {line.split()[0].lower() for line in top.elements}
    missing = remove - names
    if missing:
        raise ValueError(f"no instance {', '.join(sorted(missing))} in {top.name}")

    kept = [line for line in top.elements if line.split()[0].lower() not in remove]
    removed_nets = set()
    for line in top.elements:
        if line.split()[0].lower() in remove:
            removed_nets.update(element_nodes(line))
    active = set()
    for line in kept:
        if line[0].lower() != "c":
            active.update(element_nodes(line))

    elements = [line for line in kept if line[0].lower() != "c"
                or all(node in active or node == ground for node in element_nodes(line))]
    ports = [port for port in top.ports if port in active]
    exposed = []
    for line in elements:
        for node in element_nodes(line):
            if node in removed_nets and node not in top.ports and node not in exposed:
                exposed.append(node)
    return Subckt(name, ports + exposed, elements)


def subckt_text(subckt, extra=()):
    lines = [f".subckt {subckt.name} {' '.join(subckt.ports)}"] + subckt.elements + list(extra)
    return "\n".join(lines) + f"\n.ends {subckt.name}\n"
