import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from analysis.netlist import ROOT, parse_subckt, subckt_blocks

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$")
NETLISTS = ("configured", "schematic", "layout")
STATE_HEADER = ["State", "Code", "Lock output"]
REGISTER_HEADER = ["Address", "Name", "Bits", "Reset"]
PLOTS = [
    ("doc/tuning.png", "Tuning curves of every band at tt, ss and ff (the plot names its runs and netlist)"),
    ("doc/lock_transient.png", "Lock transient at tt, loop bench in CI, extracted ring core"),
    ("doc/phase_noise.png", "Phase noise, an estimate from simulated sensitivities and device noise"),
    ("doc/ringcore_layout.png", "Ring core layout from build/ringcore.gds"),
]


class DatasheetError(Exception):
    pass


# PINS
# One entry a pin or bus of the top subcircuit: name, width (0 for a single pin), direction,
# supply domain and function. The netlist's port list must match these exactly.

PINS = [
    ("vdd_bias", 0, "supply", "vdd_bias", "Bias generator"),
    ("vdd_refbuf", 0, "supply", "vdd_refbuf", "Reference buffer"),
    ("vdd_pulsegen", 0, "supply", "vdd_pulsegen", "Injection pulse generator and samp timing"),
    ("vdd_pfd", 0, "supply", "vdd_pfd", "Phase-frequency detector"),
    ("vdd_cp", 0, "supply", "vdd_cp", "Charge pump"),
    ("vdd_lpf", 0, "supply", "vdd_lpf", "Loop filter preset switches"),
    ("vdd_vtoi", 0, "supply", "vdd_vtoi", "Voltage-to-current converter"),
    ("vdd_ring", 0, "supply", "vdd_ring", "Ring oscillator core"),
    ("vdd_divider", 0, "supply", "vdd_divider", "Feedback divider"),
    ("vdd_bbpd", 0, "supply", "vdd_bbpd", "Both samplers"),
    ("vdd_outbuf", 0, "supply", "vdd_outbuf", "Four output buffers"),
    ("vdd_logic", 0, "supply", "vdd_logic", "Control logic and its output buffers"),
    ("vss", 0, "ground", "vss", "Common ground of every block"),
    ("en", 0, "input", "vdd_bias", "Bias enable, active high (low switches every reference current off)"),
    ("ref_in", 0, "input", "vdd_refbuf", "Reference clock input"),
    ("rst_n", 0, "input", "vdd_logic", "Asynchronous reset of the logic, active low"),
    ("wr_en", 0, "input", "vdd_logic", "Register write enable, sampled on the rising reference edge"),
    ("addr", 4, "input", "vdd_logic", "Register address"),
    ("wdata", 8, "input", "vdd_logic", "Register write data"),
    ("ph0", 0, "output", "vdd_outbuf", "Output phase 0, drives the clock spine"),
    ("ph90", 0, "output", "vdd_outbuf", "Output phase 90"),
    ("ph180", 0, "output", "vdd_outbuf", "Output phase 180"),
    ("ph270", 0, "output", "vdd_outbuf", "Output phase 270"),
    ("lock", 0, "output", "vdd_logic", "Lock indicator, high in LOCKED and PLL_LOCKED"),
]


def pin_names(name, width):
    return [name] if width == 0 else [f"{name}{bit}" for bit in range(width)]


def pin_table(netlist):
    """The pin table of the top subcircuit, checked against its port list."""
    if not netlist.is_file():
        raise DatasheetError(f"{netlist} is missing")
    blocks = subckt_blocks(netlist.read_text())
    if "realock_top" not in blocks:
        raise DatasheetError(f"{netlist} holds no subcircuit realock_top")
    ports = parse_subckt(blocks["realock_top"]).ports
    described = [port for name, width, *_ in PINS for port in pin_names(name, width)]
    missing = [port for port in ports if port not in described]
    stale = [port for port in described if port not in ports]
    if missing or stale or len(ports) != len(set(ports)):
        raise DatasheetError(f"the pin table does not match the ports of realock_top in {netlist.name}: "
                             f"undescribed {', '.join(missing) or 'none'}, absent {', '.join(stale) or 'none'}")
    lines = ["| Pin | Direction | Domain | Function |", "|---|---|---|---|"]
    for name, width, direction, domain, function in PINS:
        shown = name if width == 0 else f"{name}0 to {name}{width - 1}"
        lines.append(f"| {shown} | {direction} | {domain} | {function} |")
    return lines


# README

def readme_parts(path):
    """The first two sentences of the first paragraph, and the state and register tables."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    text = path.read_text()
    paragraphs = [block for block in re.split(r"\n\s*\n", text) if block.strip()]
    if len(paragraphs) < 2 or not paragraphs[0].startswith("# "):
        raise DatasheetError(f"{path.name} does not open with a title and a paragraph")
    first = " ".join(paragraphs[1].split())
    sentences = re.split(r"(?<=\.)\s+(?=[A-Z])", first)
    if len(sentences) < 2:
        raise DatasheetError(f"the first paragraph of {path.name} has fewer than two sentences")
    return (" ".join(sentences[:2]), readme_table(text, "## Operation", STATE_HEADER, path.name),
            readme_table(text, "## Registers", REGISTER_HEADER, path.name))


def readme_table(text, heading, header, name):
    lines = text.splitlines()
    if heading not in lines:
        raise DatasheetError(f"{name} has no section {heading[3:]}")
    start = lines.index(heading) + 1
    while start < len(lines) and not lines[start].startswith("|") and not lines[start].startswith("#"):
        start += 1
    table = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        table.append(line)
    if len(table) < 3 or cells(table[0]) != header:
        raise DatasheetError(f"section {heading[3:]} of {name} has no table with columns {', '.join(header)}")
    for number, line in enumerate(table[1:], start=2):
        if len(cells(line)) != len(header):
            raise DatasheetError(f"line {number} of the table in section {heading[3:]} of {name} "
                                 f"has {len(cells(line))} cells, not {len(header)}")
    return table


def cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


# SIGN-OFF TABLES

@dataclass
class TableLine:
    row: str
    limit: str
    worst: float | None
    unit: str
    where: str
    status: str
    stretch: bool


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read_table(path):
    """spec/table.md of a run, by its Row text."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER or set("".join(cells(lines[1]))) != {"-"}:
        raise DatasheetError(f"{path}: the first two lines are not the table's header")
    table = {}
    for line_number, line in enumerate(lines[2:], start=3):
        where = f"{path} line {line_number}"
        parts = cells(line)
        if len(parts) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: expected {len(TABLE_HEADER)} cells, found {len(parts)}")
        row, limit, worst, unit, place, least, greatest, status = parts
        match = STATUS.match(status)
        if not match:
            raise DatasheetError(f"{where}: unknown status '{status}'")
        status, stretch = match.group(1), bool(match.group(3))
        measured = status != "not measured"
        if measured != bool(worst) or measured != bool(place):
            raise DatasheetError(f"{where}: status '{status}' with worst '{worst}' at '{place}'")
        for text in (least, greatest):
            if measured:
                to_number(text, where)
        if row in table:
            raise DatasheetError(f"{where}: row '{row}' appears twice")
        table[row] = TableLine(row, limit, to_number(worst, where) if measured else None, unit, place,
                               status, stretch)
    if not table:
        raise DatasheetError(f"{path} holds no row")
    return table


def read_values(path):
    """spec/values.csv of a run, by row name."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, parts in enumerate(rows[1:], start=2):
        where = f"{path} line {line_number}"
        if len(parts) != len(VALUES_HEADER) or not parts[0] or not parts[1]:
            raise DatasheetError(f"{where}: expected {len(VALUES_HEADER)} fields with a row and a place")
        row, place, value, unit, netlist = parts
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: unknown netlist '{netlist}'")
        values.setdefault(row, []).append(Value(place, to_number(value, where), unit, netlist))
    return values


def read_pending(path):
    """signoff/pending as (key, reason) pairs."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    entries = []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path} line {line_number}: a key with no reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


def pending_reason(entries, name, row):
    for key, reason in entries:
        if fnmatch.fnmatchcase(f"{name}:spec:{row}", key):
            return reason
    return None


# CONFIGURATIONS

@dataclass
class Spec:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    stretch: bool


def read_config(root, name):
    """Corners, rows and drawn cells of signoff/NAME.toml with the files it includes."""
    path = root / "signoff" / f"{name}.toml"
    documents = []
    queue = [path]
    while queue:
        current = queue.pop()
        if not current.is_file():
            raise DatasheetError(f"{current} is missing")
        try:
            document = tomllib.loads(current.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{current}: {error}") from None
        documents.append(document)
        included = document.get("include", [])
        queue += [root / item for item in ([included] if isinstance(included, str) else included)]
    try:
        corners = [corner for document in documents for corner in document.get("corner", [])]
        names = [corner["name"] for corner in corners]
        specs = [Spec(entry["name"], entry["figure"], entry.get("about", entry["name"]), entry.get("unit", ""),
                      entry.get("min"), entry.get("max"), entry.get("corners", names),
                      bool(entry.get("stretch", False)))
                 for document in documents for entry in document.get("spec", [])]
        layouts = {entry["name"] for document in documents for entry in document.get("cell", [])
                   if entry.get("layout")}
    except KeyError as error:
        raise DatasheetError(f"signoff/{name}.toml: an entry has no {error}") from None
    library = [document["library"] for document in documents if "library" in document]
    if any(item.get("layout") for item in library):
        layouts |= {cell for item in library for cell in item.get("cells", [])}
    return corners, specs, layouts


def limit_text(spec):
    parts = []
    if spec.low is not None:
        parts.append(f"at least {spec.low:g}")
    if spec.high is not None:
        parts.append(f"at most {spec.high:g}")
    return ", ".join(parts) or "no limit"


def margin(spec, worst):
    """Distance of the worst figure inside its limits, negative outside them."""
    sides = []
    if spec.low is not None:
        sides.append(worst - spec.low)
    if spec.high is not None:
        sides.append(spec.high - worst)
    return min(sides) if sides else None


# SOURCES
# First match wins. A whole run simulates the layouts that its configuration names, and the
# schematics of every other block, so the transistor rows take the drawn cells from there.

SOURCES = [
    ("blocks.rj_*", "model estimate from simulated sensitivities and device noise"),
    ("blocks.pll_*", "model: linear loop on the block figures"),
    ("blocks.lock_time_us", "model"),
    ("blocks.active_area_um2", "estimate from the schematic device areas"),
    ("blocks.*", "transistors"),
    ("loop.step_agreement_pct", "model against transistors"),
    ("loop.*", "transistors"),
    ("ring.*", "transistors"),
    ("core.*", "transistors"),
    ("logic.unknown_outputs", "RTL in Icarus"),
    ("logic.*", "RTL on the model"),
    ("flow.*", "the logic's OpenROAD flow"),
    ("bias_start.*", "transistors, bias block schematic alone"),
    ("*.area_um2", "drawn layout"),
]


def source(spec, layouts):
    for pattern, text in SOURCES:
        if fnmatch.fnmatchcase(spec.figure, pattern):
            break
    else:
        raise DatasheetError(f"row {spec.name}: no source is known for figure {spec.figure}")
    if text != "transistors":
        return text
    if not layouts:
        return "transistors, schematics"
    return f"transistors, {' and '.join(sorted(layouts))} extracted, other blocks schematic"


# ROWS

@dataclass
class Row:
    spec: Spec
    run: str
    figures: dict  # corner or place -> text
    worst: str
    margin: str
    source: str
    status: str
    reason: str | None


def show(value):
    return f"{value:.4g}"


def signed(value):
    return "0" if value == 0 else f"{value:+.4g}"


def worst_of(spec, found):
    if spec.low is None and spec.high is None:
        return None
    return min(found, key=lambda value: margin(spec, value))


def corner_figures(spec, values, corner_names):
    """The text at each corner: the value, the range of every value printed there, or the
    statistic that the row judges over its samples (where reads 'tt, 3sigma of 20 samples')."""
    by_place = {}
    for value in values:
        by_place.setdefault(value.where, []).append(value.value)
    by_corner = {}
    for place, found in by_place.items():
        corner, _, statistic = place.partition(", ")
        if corner not in corner_names:
            continue
        if corner in by_corner:
            raise DatasheetError(f"row {spec.name}: values.csv gives {corner} twice ('{place}')")
        by_corner[corner] = (found, statistic)
    if len(by_corner) != len(by_place) and len(by_place) != 1:
        raise DatasheetError(f"row {spec.name}: values.csv mixes corners and other places")
    figures = {}
    for corner in corner_names:
        if corner in by_corner:
            found, statistic = by_corner[corner]
            low, high = min(found), max(found)
            if statistic:
                worst = worst_of(spec, found)
                if worst is None:
                    raise DatasheetError(f"row {spec.name}: a statistic with no limit at {corner}")
                figures[corner] = f"{show(worst)} ({statistic})"
            else:
                figures[corner] = show(low) if low == high else f"{show(low)} to {show(high)}"
        elif not by_corner:
            figures[corner] = "no corner"
        elif corner in spec.corners:
            raise DatasheetError(f"row {spec.name}: values.csv holds no figure at {corner}")
        else:
            figures[corner] = "not required"
    return figures


def spec_rows(run, name, specs, table, values, pending, layouts, corner_names):
    rows = []
    for spec in specs:
        if spec.about not in table:
            raise DatasheetError(f"{run}/spec/table.md has no line for row {spec.name} ('{spec.about}')")
        line = table[spec.about]
        if line.limit != limit_text(spec):
            raise DatasheetError(f"row {spec.name}: table.md gives the limit '{line.limit}', "
                                 f"the limits file '{limit_text(spec)}'")
        found = values.get(spec.name, [])
        reason = pending_reason(pending, name, spec.name)
        if line.worst is None:
            if found:
                raise DatasheetError(f"row {spec.name}: not measured in table.md but listed in values.csv")
            if reason is None and spec.stretch:
                # A stretch row gates nothing, so it is never pending itself. Its figure stands
                # pending under the binding row of the same figure.
                for other in specs:
                    if other.figure == spec.figure and other is not spec:
                        reason = reason or pending_reason(pending, name, other.name)
            if reason is None:
                raise DatasheetError(f"row {spec.name} has no figure in {run} and is not on the pending list")
            status = "stretch, unmet" if spec.stretch else "unmet"
            rows.append(Row(spec, run, {corner: "not measured" for corner in corner_names}, "not measured",
                            "not measured", source(spec, layouts), status, reason))
            continue
        if not found:
            raise DatasheetError(f"row {spec.name}: table.md gives {line.worst:g} but values.csv holds no figure")
        left = margin(spec, line.worst)
        if line.status in ("met", "measured"):
            status, reason = ("reported" if line.status == "measured" else "met"), None
        else:
            status = "unmet"
            if spec.stretch:
                reason = "missed, a stretch row, which gates nothing"
            elif reason is None:
                reason = "missed, and not on the pending list"
        if spec.stretch:
            status = f"stretch, {status}"
        unit = f" {spec.unit}" if spec.unit else ""
        rows.append(Row(spec, run, corner_figures(spec, found, corner_names),
                        f"{show(line.worst)}{unit} at {line.where}",
                        "no limit" if left is None else signed(left) + unit,
                        source(spec, layouts), status, reason))
    return rows


# RUNS

@dataclass
class Run:
    folder: Path
    name: str
    verdict: str
    date: str
    corners: list
    rows: list


def config_command(folder):
    return f"signoff run signoff/{folder.name}.toml"


def read_run(root, folder, pending):
    shown = relative(root, folder)
    for part in ("spec/table.md", "spec/values.csv", "report.json"):
        if not (folder / part).is_file():
            raise DatasheetError(f"{shown}/{part} is missing: make it with `{config_command(folder)}`")
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
        name, verdict, inputs = report["name"], report["verdict"], report.get("inputs", {})
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{shown}/report.json cannot be read ({error})") from None
    for path, digest in inputs.items():
        current = root / path
        if not current.is_file() or hashlib.sha256(current.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{path} changed since {shown} ran: make it again with `{config_command(folder)}`")
    corners, specs, layouts = read_config(root, name)
    corner_names = [corner["name"] for corner in corners]
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    known = {spec.about for spec in specs}
    extra = [row for row in table if row not in known]
    if extra:
        raise DatasheetError(f"{shown}/spec/table.md has a row that signoff/{name}.toml lacks: '{extra[0]}'")
    stray = [row for row in values if row not in {spec.name for spec in specs}]
    if stray:
        raise DatasheetError(f"{shown}/spec/values.csv has a row that signoff/{name}.toml lacks: {stray[0]}")
    rows = spec_rows(shown, name, specs, table, values, pending, layouts, corner_names)
    # report.json holds no date, so the time at which the run wrote it stands in.
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    return Run(folder, name, verdict, stamp.strftime("%Y-%m-%d %H:%M UTC"), corners, rows)


def relative(root, path):
    path = Path(path).resolve()
    return str(path.relative_to(root.resolve())) if path.is_relative_to(root.resolve()) else str(path)


def revision(root):
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git describe failed in {root} ({error})") from None
    return result.stdout.strip()


# DOCUMENT

def corner_words(corner):
    words = [f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if corner.get("res"):
        words.append(f"resistors and capacitors {corner['res']}" if corner.get("res") == corner.get("cap")
                     else f"resistors {corner['res']}, capacitors {corner['cap']}")
    return f"{corner['name']} ({', '.join(words)})"


def generate(root, folders, output, command, current=None):
    root = Path(root)
    pending = read_pending(root / "signoff" / "pending")
    runs = [read_run(root, Path(folder), pending) for folder in folders]
    pins = pin_table(root / "spice" / "realock_top.spice")
    description, states, registers = readme_parts(root / "README.md")
    for path, _ in PLOTS:
        if not (root / path).is_file():
            raise DatasheetError(f"{path} is missing")
    corner_names = [corner["name"] for corner in runs[0].corners]
    if any([corner["name"] for corner in run.corners] != corner_names for run in runs):
        raise DatasheetError("the runs do not share one set of corners")
    current = current or revision(root)
    places = " and ".join(relative(root, run.folder) for run in runs)

    lines = [f"Generated by `{command}` from the sign-off runs in {places}, at revision {current}. "
             "Edit the generator (analysis/datasheet.py) or README.md rather than this file.", "",
             "# realock datasheet", "",
             f"{description} A ring oscillator is locked first by a charge-pump PLL, then realigned by an "
             "injection pulse at every reference edge while a bang-bang detector keeps its free-running "
             "frequency on target. The PLL is also the fallback mode.", ""]

    lines += ["## Pins", "", *pins, "",
              f"Every supply pin takes the one supply, {runs[0].corners[0]['vdd']:g} V at {corner_names[0]}. "
              "The logic's read data bus (rdata) is not a pin of the top netlist.", ""]
    lines += ["## States", "", "The state is read in the STATE register.", "", *states, ""]
    lines += ["## Registers", "", "A register is written when wr_en is high at the rising reference edge.", "",
              *registers, ""]

    lines += ["## Specification", "",
              "Corners are " + ", ".join(corner_words(corner) for corner in runs[0].corners) + ".", "",
              "| Run | Configuration | Verdict | Written | Revision at generation |", "|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {relative(root, run.folder)} | signoff/{run.name}.toml | SIGNOFF {run.verdict} | "
                     f"{run.date} | {current} |")
    lines += ["", "The Written column is the time of each run's report.json. The revision is that of the "
              "sources when this file was generated, and every input that a run's report.json lists by its "
              "hash was found unchanged.", ""]
    header = ["Row", "Limit"] + corner_names + ["Worst", "Margin", "Source", "Run", "Status"]
    lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for run in runs:
        for row in run.rows:
            unit = f" {row.spec.unit}" if row.spec.unit else ""
            limit = limit_text(row.spec) + (unit if row.spec.low is not None or row.spec.high is not None else "")
            lines.append("| " + " | ".join([f"{row.spec.about} ({row.spec.name})", limit,
                                            *(row.figures[corner] for corner in corner_names),
                                            row.worst, row.margin, row.source, row.run, row.status]) + " |")
    lines += ["", "The margin is the distance of the worst figure inside its limit, negative where it lies "
              "outside. Random jitter and phase noise are estimates from simulated sensitivities and device "
              "noise.", ""]
    unmet = [row for run in runs for row in run.rows if row.reason]
    if unmet:
        lines += ["### Unmet rows", ""]
        lines += [f"- {row.spec.name}: {row.reason}" for row in unmet]
        lines.append("")

    lines += ["## Plots", ""]
    for path, caption in PLOTS:
        lines += [f"![{caption}]({os.path.relpath(root / path, (root / output).parent)})", ""]
    text = "\n".join(lines)
    (root / output).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet from the sign-off tables of the last runs.")
    parser.add_argument("runs", nargs="+", type=Path, help="sign-off run folders, for example build/signoff/realock")
    parser.add_argument("--output", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--command", default="make datasheet", help="the command named in the first line")
    args = parser.parse_args(argv)
    try:
        generate(ROOT, [ROOT / folder for folder in args.runs], args.output, args.command)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
