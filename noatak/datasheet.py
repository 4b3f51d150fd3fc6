"""Datasheet from a sign-off run."""

import argparse
import csv
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import blocks, loop, measure
from .spice import ROOT, parse_figures

LIMITS = Path("signoff/noatak.limits.toml")
CONFIG = Path("signoff/noatak.toml")
PENDING = Path("signoff/pending")
CORE = Path("cells/pll_core.sp")
LOGIC = Path("rtl/noatak_ctrl.sv")
REGISTERS = Path("doc/registers.md")
README = Path("README.md")
PICTURES = [
    (Path("doc/phase_noise_tt.png"), "Phase noise", "Phase noise at 1.6 GHz by source at tt, an "
     "estimate from the oscillator's impulse sensitivity and the device noise of the schematic."),
    (Path("doc/interpolator_layout.png"), "Interpolator layout", "Layout of the interpolator, the "
     "whole block above and a 0-degree and a 45-degree cell below."),
    (Path("doc/logic_layout.png"), "Logic layout", "Layout of the control logic from the kit's stock "
     "OpenROAD flow."),
]
TUNING_PNG = "tuning_curves.png"
LOCK_PNG = "lock_transient.png"

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---|---|---|---|---|---|---|---|"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
STATUS = re.compile(r"(not measured|(?:measured|met|missed)(?: on the schematic)?)( \(stretch\))?")
LIMIT = re.compile(r"no limit|at least (\S+)(?:, at most (\S+))?|at most (\S+)")
WHERE = re.compile(r"(\w[\w.+-]*)((?: [\w.+-]+=\S+)*)(?: sample (\d+)|, (\w+) of (\d+) samples)?")

# Rows whose about text ends without a source; the bench tells it.
BENCH_SOURCES = {
    "loop": "model against the schematic",
    "logic": "RTL, cocotb under Icarus and Verilator",
    "flow": "logic netlist, OpenROAD flow",
}

# Outside the corners: the specification's reference range and load
REFERENCE_MHZ = (97.5, 102.5)
LOAD_FF = 50

CORE_PORTS = {
    "ref": ("input", "reference clock, CMOS levels"),
    "en": ("input", "bias enable, from the logic's `bias_en`"),
    "preset": ("input", "holds vctrl at the pump's preset voltage while asserted"),
    "div16_rst": ("input", "holds DIV16 in reset while asserted"),
    "band": ("input", "oscillator band"),
    "icp": ("input", "pump scale, 200, 250, 300 and 350 uA for codes 0 to 3"),
    "trim": ("input", "interpolator capacitor codes, cell k at bits 4k+3:4k"),
    "dtrim": ("input", "buffer delay codes, buffer k at bits 6k+5:6k"),
    "ph": ("output", f"the eight phases, 45 degrees apart, each into {LOAD_FF} fF"),
    "fb": ("output", "feedback clock from DIV16, at the reference frequency"),
    "tap200": ("output", "DIV16's 200 MHz tap, for the logic's frequency count"),
    "phase_err": ("output", "PFD flag, high when the feedback and reference edges are more than about 1 ns apart"),
    "low": ("output", "vctrl_window flag, the filter's integrating node below 0.2 of vdd"),
    "high": ("output", "vctrl_window flag, the filter's integrating node above 0.78 of vdd"),
    "vdd": ("supply", "1.2 V supply"),
    "vss": ("supply", "ground"),
}
LOGIC_PORTS = {
    "ref_clk": "reference clock, the logic's clock",
    "rst_n": "reset, active low",
    "enable": "starts the bias, band search and lock, and while low holds the preset and DIV16's reset",
    "tap200": "DIV16's 200 MHz tap",
    "phase_err": "PFD flag for the lock detector",
    "low": "vctrl_window low flag",
    "high": "vctrl_window high flag",
    "ring_clk": "monitor ring clock, near 90 MHz",
    "s": "monitor sampler outputs, one for each phase",
    "reg_addr": "register word address",
    "reg_write": "register write strobe",
    "reg_wdata": "register write data",
    "reg_rdata": "register read data, one reference edge after the address",
    "band": "oscillator band",
    "icp": "pump scale",
    "preset": "pump preset",
    "div16_rst": "DIV16 reset",
    "bias_en": "bias enable, to the core's `en`",
    "trim": "interpolator capacitor codes",
    "dtrim": "buffer delay codes",
    "ring_en": "monitor ring enable",
    "dither": "monitor ring dither",
    "rot": "monitor selector rotation, one-hot while a window counts and zero while idle",
    "lock": "the loop is locked",
}
# logic port -> core port, where the names differ
LOGIC_TO_CORE = {"bias_en": "en"}


class DatasheetError(Exception):
    """An input that is missing or cannot be read as expected."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def _number(word, where):
    try:
        return float(word)
    except ValueError:
        raise DatasheetError(f"{where}: {word!r} is not a number") from None


def read_config(root=ROOT):
    """Corners and spec rows in signoff's order, the locked file's rows first."""
    config = tomllib.loads(_text(root / CONFIG))
    if config.get("include") != str(LIMITS):
        raise DatasheetError(f"{CONFIG} does not include {LIMITS}")
    limits = tomllib.loads(_text(root / LIMITS))
    corners = limits.get("corner", [])
    rows = limits.get("spec", []) + config.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{LIMITS} and {CONFIG} hold no [[corner]] or no [[spec]] section")
    return corners, rows


def _cells(line):
    """The cells of one markdown table line, with \\| kept inside a cell."""
    if not (line.startswith("| ") and line.endswith(" |")):
        return None
    return [cell.replace(r"\|", "|").strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """spec/table.md: one dict a row, every line checked."""
    lines = _text(path).splitlines()
    if lines[:2] != [TABLE_HEADER, TABLE_RULE]:
        raise DatasheetError(f"{path}: the first two lines are not signoff's table header")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = _cells(line)
        if cells is None or len(cells) != 8:
            raise DatasheetError(f"{path}:{number}: not a table line of 8 cells: {line!r}")
        text, limit, worst, unit, where, least, greatest, status = cells
        found = STATUS.fullmatch(status)
        if not found:
            raise DatasheetError(f"{path}:{number}: unknown status {status!r}")
        if not LIMIT.fullmatch(limit):
            raise DatasheetError(f"{path}:{number}: unknown limit {limit!r}")
        measured = found.group(1) != "not measured"
        if [bool(cell) for cell in (worst, where, least, greatest)] != [measured] * 4:
            raise DatasheetError(f"{path}:{number}: the status {status!r} does not fit the values given")
        rows.append({
            "text": text, "limit": limit, "unit": unit, "where": where, "status": status,
            "least": least, "greatest": greatest, "line": number,
            "worst": _number(worst, f"{path}:{number}") if measured else None,
        })
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def read_values(path):
    """spec/values.csv: row name -> [(corner, where, value, unit, netlist)]."""
    lines = list(csv.reader(_text(path).splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields where 5 are expected")
        name, where, value, unit, netlist = fields
        place = WHERE.fullmatch(where)
        if not name or not place or netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: cannot read {','.join(fields)!r}")
        number_value = _number(value, f"{path}:{number}")
        values.setdefault(name, []).append((place.group(1), where, number_value, unit, netlist))
    return values


def source_of(row):
    """The figure's words and its source, from the about text's closing parentheses."""
    about = row.get("about") or row["name"]
    text, source = about, ""
    found = re.fullmatch(r"(.*) \(([^()]*)\)", about)
    if found:
        text = found.group(1)
        source = ", ".join(part for part in found.group(2).split(", ") if not part.startswith("review "))
    if not source:
        bench = row.get("figure", "").partition(".")[0]
        if bench not in BENCH_SOURCES:
            raise DatasheetError(f"row {row['name']}: its about text names no source, and bench "
                                 f"{bench!r} has none in BENCH_SOURCES")
        source = BENCH_SOURCES[bench]
    return text, source


def _span(numbers):
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def _limit(text):
    found = LIMIT.fullmatch(text)
    if found.group(1) and found.group(2):
        return f"{found.group(1)} to {found.group(2)}"
    return text


def _next_row(line, waiting, partial):
    """The configuration's row for a table line; the rows before it must be absent from the run."""
    match = next((row for row in waiting if (row.get("about") or row["name"]) == line["text"]), None)
    if match is None:
        raise DatasheetError(f"table line {line['line']}: no [[spec]] row of the configuration has "
                             f"the words {line['text']!r}")
    skipped = waiting[:waiting.index(match)]
    if skipped and not partial:
        raise DatasheetError("the run has no table line for the rows " + ", ".join(r["name"] for r in skipped))
    return match, waiting[waiting.index(match) + 1:]


def _corner_cells(name, line, found, corner_names):
    """Each corner's value or range, after checking the values against the table line."""
    numbers = [value for _, _, value, _, _ in found]
    if (line["least"], line["greatest"]) != (f"{min(numbers):.5g}", f"{max(numbers):.5g}"):
        raise DatasheetError(f"row {name}: the table's least and greatest differ from values.csv")
    if (f"{line['worst']:.5g}", line["where"]) not in {(f"{value:.5g}", where) for _, where, value, _, _ in found}:
        raise DatasheetError(f"row {name}: the table's worst value is not in values.csv")
    strangers = {corner for corner, *_ in found} - set(corner_names)
    if strangers:
        raise DatasheetError(f"row {name}: values.csv names corners {sorted(strangers)} that the configuration lacks")
    cells = {}
    for corner in corner_names:
        here = [value for place, _, value, _, _ in found if place == corner]
        if here:
            cells[corner] = _span(here)
    return cells


def spec_rows(table, values, corners, rows, partial=False):
    """Every row of the configuration with its table line and values, in the run's order."""
    corner_names = [corner["name"] for corner in corners]
    waiting = list(rows)
    result = []
    for line in table:
        match, waiting = _next_row(line, waiting, partial)
        name = match["name"]
        found = values.pop(name, [])
        if line["unit"] != match.get("unit", ""):
            raise DatasheetError(f"row {name}: unit {line['unit']!r} in the table, "
                                 f"{match.get('unit')!r} in the configuration")
        if (line["worst"] is None) != (not found):
            raise DatasheetError(f"row {name}: the table and values.csv disagree on whether it was measured")
        cells = _corner_cells(name, line, found, corner_names) if found else {}
        text, source = source_of(match)
        if match.get("samples"):
            counts = [sum(place == corner for place, *_ in found) for corner in cells]
            text += f", {max(counts, default=match['samples'])} samples"
        result.append({"name": name, "text": text, "unit": line["unit"], "limit": _limit(line["limit"]),
                       "corners": cells, "status": line["status"], "source": source})
    if waiting and not partial:
        raise DatasheetError("the run has no table line for the rows " + ", ".join(r["name"] for r in waiting))
    if values:
        raise DatasheetError(f"values.csv names rows that the table lacks: {', '.join(values)}")
    return result


def read_pending(path):
    """signoff/pending: (item, reason) a line."""
    items = []
    for number, line in enumerate(_text(path).splitlines(), 1):
        if not line.strip():
            continue
        found = re.fullmatch(r"(\S+)\s+(\S.*)", line)
        if not found:
            raise DatasheetError(f"{path}:{number}: no item and reason in {line!r}")
        items.append((found.group(1).removeprefix("noatak:spec:"), found.group(2).strip()))
    if not items:
        raise DatasheetError(f"{path} holds no items")
    return items


def core_ports(path, name="pll_core"):
    """The subcircuit's port line, bits gathered into buses: [(name, width)]."""
    text = _text(path)
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text)
    if not found:
        raise DatasheetError(f"{path}: no .subckt {name}")
    words = " ".join(line.lstrip("+") for line in found.group(1).splitlines()).split()
    indices = {}
    for word in words:
        bit = re.fullmatch(r"([a-z_]+?)(\d+)", word)
        if bit:
            indices.setdefault(bit.group(1), []).append(int(bit.group(2)))
    ports, seen = [], set()
    for word in words:
        bit = re.fullmatch(r"([a-z_]+?)(\d+)", word)
        stem = bit.group(1) if bit else None
        if bit and len(indices[stem]) > 1 and sorted(indices[stem]) == list(range(len(indices[stem]))):
            if stem not in seen:
                seen.add(stem)
                ports.append((stem, len(indices[stem])))
        else:
            ports.append((word, 1))
    return ports


def logic_ports(path, name="noatak_ctrl"):
    """The module's ANSI port list: [(name, direction, width)]."""
    text = re.sub(r"//[^\n]*", "", _text(path))
    found = re.search(rf"\bmodule\s+{name}\b.*?\)\s*\((.*?)\);", text, re.S)
    if not found:
        raise DatasheetError(f"{path}: no port list of module {name}")
    ports = []
    for number, entry in enumerate(found.group(1).split(","), 1):
        port = re.fullmatch(r"\s*(input|output|inout)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*", entry)
        if not port:
            raise DatasheetError(f"{path}: cannot read port {number} of {name}: {entry.strip()!r}")
        width = int(port.group(2)) - int(port.group(3)) + 1 if port.group(2) else 1
        ports.append((port.group(4), port.group(1), width))
    return ports


def _bus(name, width):
    return f"`{name}[{width - 1}:0]`" if width > 1 else f"`{name}`"


def port_tables(root=ROOT):
    """The core's and the logic's port tables, each checked against the other."""
    core = core_ports(root / CORE)
    logic = logic_ports(root / LOGIC)
    for names, known, where in (({n for n, _ in core}, CORE_PORTS, CORE),
                                ({n for n, _, _ in logic}, LOGIC_PORTS, LOGIC)):
        if names != set(known):
            raise DatasheetError(f"{where} has the ports {sorted(names - set(known))} with no description "
                                 f"here, and lacks {sorted(set(known) - names)}")
    widths = dict(core)
    for name, direction, width in logic:
        other = LOGIC_TO_CORE.get(name, name)
        if other in widths:
            expected = {"input": "output", "output": "input"}[direction]
            if CORE_PORTS[other][0] != expected or widths[other] != width:
                raise DatasheetError(f"logic port {name} ({direction}, {width} bits) does not meet core port "
                                     f"{other} ({CORE_PORTS[other][0]}, {widths[other]} bits)")
    head = ["| port | direction | meaning |", "|---|---|---|"]
    core_lines = [f"| {_bus(name, width)} | {' | '.join(CORE_PORTS[name])} |" for name, width in core]
    logic_lines = [f"| {_bus(name, width)} | {direction} | {LOGIC_PORTS[name]} |" for name, direction, width in logic]
    return "\n".join(head + core_lines), "\n".join(head + logic_lines)


def readme_parts(path):
    """The README's first paragraph and its block diagram."""
    text = _text(path)
    paragraph = re.search(r"^# .*\n\n((?:[^\n]+\n)+)", text)
    diagram = re.search(r"^```\n(.*?)^```$", text, re.M | re.S)
    if not paragraph or not diagram:
        raise DatasheetError(f"{path}: no opening paragraph or no block diagram")
    return " ".join(paragraph.group(1).split()), diagram.group(1).rstrip("\n")


def register_map(path):
    """The register map table of the registers document."""
    found = re.search(r"^## Register map\n\n(.*?)(?=^## |\Z)", _text(path), re.M | re.S)
    table = [line for line in (found.group(1).splitlines() if found else []) if line.startswith("|")]
    if not table:
        raise DatasheetError(f"{path}: no table under '## Register map'")
    return "\n".join(table)


def picture_source(path, root=ROOT):
    """The generator a picture names in its metadata, and the commit that last changed it."""
    from PIL import Image

    with Image.open(path) as image:
        words = [str(value) for key, value in image.info.items() if key in ("Software", "Comment")]
    maker = next((word.removeprefix("generated by ") for word in words if word.startswith("generated by ")), None)
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot tell the commit of {path}: {error}") from None
    return maker, commit


def picture_origin(maker, run, label):
    """Name the run only where the picture's generator read the run's own folder."""
    return f"from {label}" if maker and str(Path(run).resolve()) in maker else f"not from {label}"


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def tuning_data(run, corner):
    """band -> (vctrl, frequency) from the oscillator deck that the blocks bench ran."""
    log = Path(run) / "spec" / "blocks" / corner / "vco" / "vco.log"
    if not log.is_file():
        raise DatasheetError(f"no tuning curves at {corner}: {log} is missing (the run holds no blocks bench "
                             "there; give --no-plots to leave the plots out)")
    try:
        return blocks.tuning_curves(parse_figures(log.read_text())), log
    except measure.MeasureError as error:
        raise DatasheetError(f"{log}: {error}") from None


def tuning_plot(run, corners, path, stamp):
    plt = _pyplot()
    figure, axes = plt.subplots(1, len(corners), figsize=(2.4 * len(corners), 2.8), sharey=True, squeeze=False)
    dead = 0
    for axis, corner in zip(axes[0], corners):
        curves, _ = tuning_data(run, corner["name"])
        for band, (vctrl, frequency) in sorted(curves.items()):
            keep = np.array(frequency) > 0
            dead += np.count_nonzero(~keep)
            axis.plot(np.array(vctrl)[keep], np.array(frequency)[keep] / 1e9, lw=0.9, marker=".", ms=2,
                      color=plt.cm.viridis(band / max(len(curves) - 1, 1)))
        target = [loop.N * mhz * 1e6 / 1e9 for mhz in REFERENCE_MHZ]
        axis.axhspan(*target, color="0.85", zorder=0)
        axis.set_title(corner["name"], fontsize=8)
        axis.set_xlabel("vctrl (V)", fontsize=7)
        axis.tick_params(labelsize=6)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("oscillator frequency (GHz)", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": f"generated by {stamp}"})
    plt.close(figure)
    return dead


def lock_data(run, corner):
    """Phase error at each reference edge and vctrl, from the loop bench's settling run."""
    raw = Path(run) / "spec" / "loop" / corner["name"] / "settle" / "loop.raw"
    if not raw.is_file():
        raise DatasheetError(f"no lock transient at {corner['name']}: {raw} is missing (the run holds no loop "
                             "bench there; give --no-plots to leave the plots out)")
    names = [loop.SAVED[key] for key in ("ref", "fb", "vctrl")]
    try:
        data = measure.read_raw(raw, names)
        t = data["time"]
        ref = measure.crossings(t, data[names[0]], corner["vdd"] / 2, "rise")
        fb = measure.crossings(t, data[names[1]], corner["vdd"] / 2, "rise")
        edges, errors = measure.phase_errors(ref, fb)
    except measure.MeasureError as error:
        raise DatasheetError(f"{raw}: {error}") from None
    return edges, errors, t, data[names[2]]


def lock_plot(run, corners, path, stamp):
    plt = _pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    for corner in corners:
        edges, errors, t, vctrl = lock_data(run, corner)
        upper.plot(edges * 1e6, errors * 1e12, lw=0.9, label=corner["name"])
        lower.plot(t * 1e6, vctrl, lw=0.9, label=corner["name"])
    for axis in (upper, lower):
        axis.axvline(loop.STEP_TIME * 1e6, color="0.5", ls=":", lw=0.8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    # symlog keeps the 50 ps window readable beside a start error near 1 ns
    upper.set_yscale("symlog", linthresh=50)
    upper.axhspan(-50, 50, color="0.88", zorder=0)
    upper.set_ylabel("phase error (ps)", fontsize=8)
    lower.set_ylabel("vctrl (V)", fontsize=8)
    lower.set_xlabel("time (us)", fontsize=8)
    upper.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": f"generated by {stamp}"})
    plt.close(figure)


def operating_range(corners):
    """Supply, temperature, reference and outputs, the first two from the corners."""
    typical = next((c for c in corners if c["name"] == "tt"), None)
    if typical is None:
        raise DatasheetError(f"{LIMITS} has no tt corner")
    vdd = [c["vdd"] for c in corners]
    spread = max(abs(v - typical["vdd"]) for v in vdd) / typical["vdd"] * 100
    temps = [c["temp"] for c in corners]
    output_ghz = loop.N / loop.REF_PERIOD / 2 / 1e9
    lines = [
        "| quantity | range |",
        "|---|---|",
        f"| supply | {typical['vdd']:g} V plus or minus {spread:.0f} % ({min(vdd):g} to {max(vdd):g} V) |",
        f"| junction temperature | {min(temps):g} to {max(temps):g} C |",
        f"| reference | {REFERENCE_MHZ[0]:g} to {REFERENCE_MHZ[1]:g} MHz |",
        f"| division ratio N | {loop.N} |",
        f"| outputs | eight phases 45 degrees apart at {output_ghz:g} GHz (100 MHz reference), "
        f"each into {LOAD_FF} fF |",
    ]
    corner_lines = ["| corner | process | vdd | temperature | resistors, capacitors, HBT |",
                    "|---|---|---|---|---|"]
    for c in corners:
        passives = ", ".join(c[k] for k in ("res", "cap", "hbt") if k in c) or "typical"
        corner_lines.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} V | {c['temp']:g} C | {passives} |")
    return "\n".join(lines), "\n".join(corner_lines)


def performance_table(rows, corners, label):
    names = [corner["name"] for corner in corners]
    lines = ["| row | figure | unit | limit | " + " | ".join(names) + " | status | source | run |",
             "|---" * (len(names) + 7) + "|"]
    for row in rows:
        cells = [f"`{row['name']}`", row["text"], row["unit"], row["limit"],
                 *[row["corners"].get(name, "") for name in names], row["status"], row["source"], label]
        lines.append("| " + " | ".join(_escaped(cell) for cell in cells) + " |")
    return "\n".join(lines)


def _escaped(cell):
    return cell.replace("|", r"\|")


def pending_table(items):
    lines = ["| item | reason |", "|---|---|"]
    lines += [f"| `{item}` | {_escaped(reason)} |" for item, reason in items]
    return "\n".join(lines)


def _relative(path, folder):
    return Path(os.path.relpath(path, folder)).as_posix()


def build(run, output, label, command, plots=True, partial=False, root=ROOT):
    """The datasheet's text; the plots are written beside it."""
    run, output = Path(run), Path(output)
    folder = output.parent
    corners, config_rows = read_config(root)
    table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    rows = spec_rows(table, values, corners, config_rows, partial)
    pending = read_pending(root / PENDING)
    paragraph, diagram = readme_parts(root / README)
    core_table, logic_table = port_tables(root)
    registers = register_map(root / REGISTERS)
    range_table, corner_table = operating_range(corners)

    # plots from the run folder
    print(f"datasheet: {len(rows)} rows from {run / 'spec'}", flush=True)
    figures = []
    if plots:
        print("datasheet: tuning curves from the blocks bench's oscillator decks", flush=True)
        dead = tuning_plot(run, corners, folder / TUNING_PNG, command)
        note = f" {dead} points where the oscillator did not start are left out." if dead else ""
        figures.append(("Tuning curves", TUNING_PNG,
                        "Oscillator frequency against vctrl for every band at each corner, band 0 lowest, from "
                        "the oscillator deck of the blocks bench (schematic). The grey stripe is N times the "
                        f"reference range.{note} From {label}."))
        print("datasheet: lock transient from the loop bench's settling runs", flush=True)
        lock_plot(run, corners, folder / LOCK_PNG, command)
        figures.append(("Lock transient", LOCK_PNG,
                        "Lock transient of the loop bench's settling run at each corner, with the PFD, pump, "
                        "filter, vctrl_window, bias and lock detector on transistors and the oscillator and "
                        "dividers as a phase model (schematic). The phase error is the feedback edge less the "
                        "reference edge, and the grey stripe is the lock window of plus or minus 50 ps. The "
                        f"reference steps by {loop.STEP_FRACTION * 100:g} % at the dotted line. From {label}."))
    else:
        print("datasheet: the tuning and lock plots are left out (--no-plots)", flush=True)

    # pictures made elsewhere
    for picture, title, caption in PICTURES:
        if not (root / picture).is_file():
            print(f"datasheet: {picture} is not there", flush=True)
            figures.append((title, None, f"The {title.lower()} picture is not available yet "
                                         f"({picture} is missing)."))
            continue
        maker, commit = picture_source(root / picture, root)
        made = f"made by `{maker}`" if maker else "the picture names no generator"
        committed = f"committed at {commit}" if commit else "not committed yet"
        origin = picture_origin(maker, run, label)
        figures.append((title, _relative(root / picture, folder),
                        f"{caption} From `{picture}`, {made}, {committed}, {origin}."))

    text = [
        "# noatak-clock datasheet",
        "",
        f"Generated by `{command}` from {label}. Do not edit it by hand: change its sources or its "
        "generator and run it again.",
        "",
        paragraph,
        "",
        "```",
        diagram,
        "```",
        "",
        "## Operating range",
        "",
        range_table,
        "",
        "Every figure below is judged at these corners.",
        "",
        corner_table,
        "",
        "## Ports",
        "",
        f"The analog core `pll_core` ({CORE}) holds the loop, the interpolator and the buffers.",
        "",
        core_table,
        "",
        f"The control logic `noatak_ctrl` ({LOGIC}) runs on the reference clock and drives the core's "
        "controls. Its `ring_en`, `dither`, `ring_clk` and `s` connect to the monitor's ring and samplers.",
        "",
        logic_table,
        "",
        "## Registers",
        "",
        f"You reach the logic through one synchronous register port. The start-up states, the counts "
        f"and the calibration are described in [the register document]({_relative(root / REGISTERS, folder)}).",
        "",
        registers,
        "",
        "## Performance",
        "",
        f"The rows of the sign-off specification, from {label}. A range is the least and greatest "
        "value over a row's mismatch samples. The source says whether a figure comes from the "
        "schematic, the model or the extracted interpolator.",
        "",
    ]
    if partial:
        text += ["This run holds only some of the rows, and the others are left out (`--partial`).", ""]
    text += [performance_table(rows, corners, label), "", "## Plots", ""]
    if not plots:
        text += ["The tuning curves and the lock transient are left out of this datasheet (`--no-plots`).", ""]
    for title, picture, caption in figures:
        if picture:
            text += [f"![{title}]({picture})", ""]
        text += [caption, ""]
    text += [
        "## Open items",
        "",
        "These items are unmet, not built or not run yet, each with its reason.",
        "",
        pending_table(pending),
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet from a whole sign-off run")
    parser.add_argument("--run", required=True, help="the run folder, as build/signoff/noatak")
    parser.add_argument("--label", help="the run's name in the datasheet, as 'CI at <commit>, <date>'")
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--no-plots", action="store_true", help="leave out the tuning and lock plots")
    parser.add_argument("--partial", action="store_true", help="accept a run that holds only some rows")
    args = parser.parse_args(argv)
    label = args.label or f"the run in {args.run}"
    arguments = sys.argv[1:] if argv is None else argv
    command = " ".join(["python -m noatak.datasheet"] + [shlex.quote(word) for word in arguments])
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    try:
        text = build(args.run, output, label, command, not args.no_plots, args.partial)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"datasheet: written to {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
