#!/usr/bin/env python3
"""Datasheet of ashtrack_lpf"""

import argparse
import datetime
import fnmatch
import hashlib
import json
import math
import os
import re
import struct
import subprocess
import sys
import tomllib
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import summary
import trimmed

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "tools/datasheet.py"
DEFAULT_RUN = "build/signoff/lpf"
DEFAULT_CONFIG = "signoff/lpf.toml"
DEFAULT_PENDING = "signoff/pending"
DEFAULT_OUTPUT = "doc/datasheet.md"
DEFAULT_README = "README.md"
DEFAULT_FIGURES = "doc/figures"
TOP_NETLIST = "spice/lpf_top.spice"
UNTRIMMED_ROW = "cutoff_untrimmed"
TRIM_BENCH = "trim"

START_MARKER = "<!-- results: written by make datasheet -->"
END_MARKER = "<!-- end of results -->"
POINTER = ("The datasheet, `doc/datasheet.md`, is written from the same sign-off run by `make datasheet` "
           "and gives every row with its netlist, where its worst figure lies and the run that made it.")

WHOLE_VERDICTS = ("PASS", "OPEN", "FAIL")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(?P<state>met|missed|measured|not measured)(?: on the (?P<netlist>[a-z]+))?"
                    r"(?P<stretch> \(stretch\))?$")
WHERE = re.compile(r"^(?P<corner>[A-Za-z]\w*)(?P<settings>(?: [A-Za-z]\w*=[^\s=]+)*)(?: sample (?P<sample>\d+))?$")
NETLIST_WORDS = {"schematic": "schematic", "layout": "extracted", "model": "model", "configured": "configured"}
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}

# What a command bench's figure comes from, beside the netlists it simulates
BENCH_SOURCES = {
    "swing": "model (input-limit calculation) on OTA sweeps of {cells}",
    "model": "real-number model in Icarus against {cells}",
    "logic": "RTL and real-number model in Icarus",
    "flow": "routed trim register, sky130hd cells",
}

# Relative error allowed between a figure in values.csv and the same figure
# in table.md, which prints five significant digits
TABLE_TOLERANCE = 1e-4

TITLES = {
    "cutoff": "Cutoff after the 27 C trim",
    "cutoff_5pct": "Cutoff within 5%",
    "cutoff_untrimmed": "Untrimmed cutoff at code 8",
    "peaking": "Passband peaking",
    "thd": "THD, 100 mV peak at 200 kHz",
    "thd_40": "THD, 100 mV peak at 200 kHz",
    "noise": "Output noise, 1 kHz to 1 MHz",
    "settle": "Bias settling after start-up",
    "idd": "Supply current",
    "input_bound": "Input bound",
    "function_tt": "Rejection at 4 MHz, tt with mismatch",
    "function": "Rejection at 4 MHz, every corner",
    "stability": "Overshoot for a 20 mV step",
    "model_agreement": "Model against transistors",
    "logic_bench": "Trim register bench",
    "logic_reset": "Trim register reset",
    "route": "Trim register routing",
    "setup_slack": "Trim register setup slack",
    "hold_slack": "Trim register hold slack",
}

PINS = [
    (["vin"], "input", "signal from a source of about 1 kOhm, 0.9 V common mode"),
    (["vout"], "output", "filtered signal to the ADC, which loads it with 1 pF"),
    (["vdd"], "supply", "1.62 to 1.98 V"),
    (["vss"], "supply", "ground"),
    (["trim0", "trim1", "trim2", "trim3"], "input",
     "static trim code, trim0 the least significant bit, code 8 by default and code 15 for the highest cutoff"),
]

FIGURES = [
    ("ac_response.png", "AC response after the 27 C trim"),
    ("cutoff_temperature.png", "Trimmed and untrimmed cutoff against temperature"),
    ("thd_spectrum.png", "Output spectrum of the THD testbench at the worst corner"),
    ("noise_density.png", "Output noise density"),
    ("startup.png", "Supply current through the supply ramp at ss_cold"),
]
LAYOUT_FIGURE = ("lpf_bias_core_layout.png", "The drawn bias core (make layout-png)")


class DatasheetError(Exception):
    pass


def progress(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


def shown(path):
    """Return a path relative to the project root where it lies inside it."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def figure_note(run):
    """Return the PNG comment that marks a plot as made from a run folder."""
    return f"Written by doc/figures/plot_figures.py (make figures) from {shown(run)}"


def number_text(value):
    return f"{value:.4g}"


# Configuration and limits

@dataclass
class Row:
    name: str
    bench: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: list
    temps: list
    samples: int


@dataclass
class Config:
    path: Path
    name: str
    corners: dict
    rows: list
    parasitics: dict
    cornerless: dict


def load_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}")


def read_config(path):
    """Return the configuration's name, corners, rows and extracted cells, with its included limits."""
    path = Path(path)
    top = load_toml(path)
    includes = top.get("include", [])
    parts = [top] + [load_toml(ROOT / name) for name in ([includes] if isinstance(includes, str) else includes)]

    corners, rows = {}, []
    for part in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
        for spec in part.get("spec", []):
            at = spec.get("at", {})
            temps = at.get("temp", [])
            rows.append(Row(
                name=spec["name"],
                bench=spec.get("figure", "").split(".", 1)[0],
                about=spec.get("about", spec["name"]),
                unit=spec.get("unit", ""),
                low=spec.get("min"),
                high=spec.get("max"),
                stretch=bool(spec.get("stretch", False)),
                corners=spec.get("corners", []),
                temps=temps if isinstance(temps, list) else [temps],
                samples=int(spec.get("samples", 0)),
            ))
    if not corners:
        raise DatasheetError(f"{shown(path)}: no [[corner]] in the configuration or its includes")
    if not rows:
        raise DatasheetError(f"{shown(path)}: no [[spec]] row in the configuration or its includes")
    for row in rows:
        row.corners = row.corners or list(corners)
        unknown = [name for name in row.corners if name not in corners]
        if unknown:
            raise DatasheetError(f"row {row.name} names unknown corners {', '.join(unknown)}")

    parasitics = {cell["name"]: cell.get("parasitics", "c") for cell in top.get("cell", []) if cell.get("layout")}
    cornerless = {bench["name"]: bench["no_corners"] for bench in top.get("bench", []) if bench.get("no_corners")}
    return Config(path=path, name=top.get("name", path.stem), corners=corners, rows=rows, parasitics=parasitics,
                  cornerless=cornerless)


def read_pending(path):
    """Return the (key, reason) pairs of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    items = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2 or line[0].isspace():
            raise DatasheetError(f"{shown(path)}:{number}: expected a key and a reason, read {line.strip()!r}")
        items.append((fields[0], fields[1].strip()))
    return items


# Run folder

@dataclass
class Run:
    path: Path
    command: str
    date: str
    verdict: str
    inputs: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)


def file_date(path):
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def read_netlists(run):
    """Return each simulated cell with 'extracted' or 'schematic', from the run's netlists folder."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise DatasheetError(f"{shown(folder)}: no such folder")
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            cells[path.name.removesuffix(".schematic.spice")] = "schematic"
            continue
        first = path.read_text(errors="replace").split("\n", 1)[0]
        if "extracted" not in first:
            raise DatasheetError(f"{shown(path)}: neither a schematic netlist nor marked as extracted")
        cells[path.stem] = "extracted"
    if not cells:
        raise DatasheetError(f"{shown(folder)}: no netlists")
    return cells


def netlist_phrase(cells):
    """Return a short phrase for the netlists of a run, as the plots print it."""
    if cells == {"lpf_bias_core": "extracted", "lpf_ota": "schematic"}:
        return "schematic OTAs with the extracted core"
    return ", ".join(f"{kind} {cell}" for cell, kind in cells.items())


def describe_run(run, config, whole=True):
    """Return the command, date, verdict and netlists of a run folder.

    signoff writes no record of the command line, so a whole run is named by
    the configuration that its report gives and by its folder, and a signoff
    sim run by its folder and the benches and corners that it holds.
    """
    run = Path(run)
    if not run.is_dir():
        raise DatasheetError(f"run folder {shown(run)} does not exist")
    values = run / "spec" / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"{shown(values)}: no such file")

    report_path = run / "report.json"
    if report_path.is_file():
        try:
            report = json.loads(report_path.read_text())
            name, verdict, inputs = report["name"], report["verdict"], report.get("inputs", {})
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise DatasheetError(f"{shown(report_path)}: not a signoff report ({error})")
        if name != config.name:
            raise DatasheetError(f"{shown(run)} was written by configuration {name}, not {config.name}")
        if verdict not in WHOLE_VERDICTS:
            raise DatasheetError(f"{shown(run)} has verdict SIGNOFF {verdict}, so it is not a whole sign-off run")
        command = f"signoff run {shown(config.path)}"
        if shown(run) != f"build/signoff/{config.name}":
            command += f" --out {shown(run)}"
        return Run(path=run, command=command, date=file_date(values), verdict=f"SIGNOFF {verdict}",
                   inputs=inputs, cells=read_netlists(run))

    if whole:
        raise DatasheetError(f"{shown(report_path)}: no such file, so {shown(run)} is not a whole sign-off run")
    spec = run / "spec"
    benches = sorted(path.name for path in spec.iterdir() if path.is_dir())
    try:
        corners = sorted({summary.run_condition(folder.name)[0].split()[0]
                          for bench in benches for folder in (spec / bench).iterdir() if folder.is_dir()})
    except summary.SummaryError as error:
        raise DatasheetError(f"{shown(spec)}: {error}")
    command = f"signoff sim run in {shown(run)} ({', '.join(benches)} at {', '.join(corners)})"
    return Run(path=run, command=command, date=file_date(values), verdict="", cells=read_netlists(run))


def changed_inputs(run):
    """Return the inputs recorded by the run that differ from the work tree now."""
    changed = []
    for name, digest in sorted(run.inputs.items()):
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def commit_of(root=ROOT):
    """Return the work tree's commit, marked when it has local changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git could not name the commit of {root}: {error}")
    commit = head.stdout.strip()
    return f"{commit} with local changes" if status.stdout.strip() else commit


def read_trim_codes(run):
    """Return the codes that the 27 C search chose, by corner, from the trim bench's runs."""
    folder = Path(run) / "spec" / TRIM_BENCH
    if not folder.is_dir():
        return {}
    codes = {}
    for case in sorted(path for path in folder.iterdir() if path.is_dir()):
        log = case / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{shown(case)}: no command.log")
        found = [value for name, value in trimmed.figures(log.read_text(errors="replace")) if name == "code"]
        if len(found) != 1:
            raise DatasheetError(f"{shown(log)}: expected one 'code = N' line, found {len(found)}")
        try:
            where, _ = summary.run_condition(case.name)
        except summary.SummaryError as error:
            raise DatasheetError(f"{shown(folder)}: {error}")
        codes.setdefault(where.split()[0], set()).add(int(float(found[0])))
    return {corner: sorted(values) for corner, values in codes.items()}


# Sign-off tables

def read_values(path):
    try:
        rows = summary.read_values(Path(path))
    except summary.SummaryError as error:
        raise DatasheetError(str(error))
    for row, where, _, _, netlist in rows:
        if not WHERE.match(where):
            raise DatasheetError(f"{shown(path)}: row {row}: can't read the place {where!r}")
        if netlist not in NETLIST_WORDS:
            raise DatasheetError(f"{shown(path)}: row {row}: unknown netlist {netlist!r}")
    return rows


def table_number(text, path, row, column):
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{shown(path)}: row {row}: {column} {text!r} is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{shown(path)}: row {row}: {column} is not finite")
    return value


def read_table(path):
    """Return the rows of a spec/table.md as dictionaries."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]

    def cells_of(number, line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{shown(path)}:{number}: not a table line: {line!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells_of(1, lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{shown(path)}: header is not | {' | '.join(TABLE_HEADER)} |")
    if cells_of(2, lines[1]) != ["---"] * len(TABLE_HEADER):
        raise DatasheetError(f"{shown(path)}:2: expected the separator line")

    entries = []
    for number, line in enumerate(lines[2:], start=3):
        cells = cells_of(number, line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{shown(path)}:{number}: expected {len(TABLE_HEADER)} cells, read {len(cells)}")
        entry = dict(zip(TABLE_HEADER, cells))
        status = STATUS.match(entry["Status"])
        if not status:
            raise DatasheetError(f"{shown(path)}:{number}: can't read the status {entry['Status']!r}")
        entry["state"] = status.group("state")
        entry["stretch"] = bool(status.group("stretch"))
        for column in ("Worst", "Least", "Greatest"):
            entry[column] = table_number(entry[column], path, entry["Row"], column)
        measured = entry["state"] != "not measured"
        if measured != (entry["Least"] is not None and entry["Greatest"] is not None):
            raise DatasheetError(f"{shown(path)}:{number}: status {entry['Status']!r} does not fit its figures")
        entries.append(entry)
    return entries


# Rows

@dataclass
class Result:
    row: Row
    status: str
    count: int = 0
    worst: tuple | None = None
    least: tuple | None = None
    greatest: tuple | None = None
    netlists: list = field(default_factory=list)
    places: list = field(default_factory=list)


def worst_index(values, low, high):
    """Return the index of the value nearest to or furthest past a limit, the first of equals.

    A row with no limit has no worst and gives None.
    """
    if low is None and high is None:
        return None

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(range(len(values)), key=lambda index: margin(values[index]))


def close(first, second):
    return abs(first - second) <= TABLE_TOLERANCE * max(abs(first), abs(second), 1e-30)


def on_pending(config, row, pending):
    key = f"{config.name}:spec:{row.name}"
    return any(fnmatch.fnmatchcase(key, item) for item, _ in pending)


def results(config, values, table, pending):
    """Return one result per row of the limits, checked against values.csv and table.md."""
    known = {row.name for row in config.rows}
    strays = sorted({name for name, *_ in values} - known)
    if strays:
        raise DatasheetError(f"values.csv holds rows that the limits do not: {', '.join(strays)}")
    if len(table) != len(config.rows):
        raise DatasheetError(f"table.md has {len(table)} rows and the limits {len(config.rows)}")

    found = []
    for row, entry in zip(config.rows, table):
        if entry["Row"] not in (row.about, row.name):
            raise DatasheetError(f"table.md row {entry['Row']!r} is not row {row.name} of the limits")
        if entry["Unit"] != row.unit:
            raise DatasheetError(f"table.md gives row {row.name} in {entry['Unit']!r}, the limits in {row.unit!r}")
        mine = [(where, value, unit, netlist) for name, where, value, unit, netlist in values if name == row.name]
        pending_row = on_pending(config, row, pending)

        if entry["state"] == "not measured":
            if mine:
                raise DatasheetError(f"row {row.name} is not measured in table.md but has figures in values.csv")
            if not pending_row:
                raise DatasheetError(f"row {row.name} has no figure and is not on the pending list")
            found.append(Result(row=row, status="pending" + (", stretch" if row.stretch else "")))
            continue
        if not mine:
            raise DatasheetError(f"row {row.name} has no figure in values.csv")
        units = sorted({unit for _, _, unit, _ in mine})
        if units != [row.unit]:
            raise DatasheetError(f"values.csv gives row {row.name} in {', '.join(units)}, the limits in {row.unit!r}")

        numbers = [value for _, value, _, _ in mine]
        least = min(range(len(numbers)), key=numbers.__getitem__)
        greatest = max(range(len(numbers)), key=numbers.__getitem__)
        worst = worst_index(numbers, row.low, row.high)
        checks = [("Least", least), ("Greatest", greatest)] + ([("Worst", worst)] if worst is not None else [])
        for column, index in checks:
            if not close(numbers[index], entry[column]):
                raise DatasheetError(f"row {row.name}: values.csv gives {column.lower()} {numbers[index]:g}, "
                                     f"table.md {entry[column]:g}")

        status = entry["state"]
        if pending_row:
            status += ", pending"
        if row.stretch:
            status += ", stretch"

        def pick(index):
            return None if index is None else (numbers[index], mine[index][0])

        found.append(Result(row=row, status=status, count=len(numbers), worst=pick(worst), least=pick(least),
                            greatest=pick(greatest),
                            netlists=sorted({NETLIST_WORDS[netlist] for _, _, _, netlist in mine}),
                            places=[where for where, _, _, _ in mine]))
    return found


# Text

def place_of(where, config):
    """Return the corner, temperature, other settings and sample of a place in values.csv."""
    match = WHERE.match(where)
    if not match:
        raise DatasheetError(f"can't read the place {where!r}")
    corner = match.group("corner")
    if corner not in config.corners:
        raise DatasheetError(f"place {where!r} names an unknown corner")
    settings = dict(setting.split("=", 1) for setting in match.group("settings").split())
    temp = settings.pop("temp", None)
    try:
        temp = float(temp) if temp is not None else float(config.corners[corner]["temp"])
    except ValueError:
        raise DatasheetError(f"place {where!r} has no number for its temperature")
    sample = int(match.group("sample")) if match.group("sample") else None
    return corner, temp, settings, sample


def place_text(where, config, row=None):
    """Return 'corner, temperature, sample' for a place in values.csv."""
    corner, temp, settings, sample = place_of(where, config)
    if row is not None and row.bench in config.cornerless:
        return "no corner"
    parts = [corner, f"{temp:g} C"]
    vdd = settings.pop("vdd", None)
    if vdd is not None:
        parts.append(f"{vdd} V")
    parts += [f"{name}={value}" for name, value in settings.items()]
    if sample is not None:
        parts.append(f"sample {sample}")
    return ", ".join(parts)


def unit_text(unit):
    return "" if not unit else unit if unit == "%" else f" {unit}"


def limit_text(row):
    unit = unit_text(row.unit)
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}{unit}"
    if row.high is not None:
        return f"at most {row.high:g}{unit}"
    if row.low is not None:
        return f"at least {row.low:g}{unit}"
    return "none, reported"


def worst_cells(result, config):
    """Return the worst figure and its place, or the spread of a row with no limit."""
    unit = unit_text(result.row.unit)
    if result.least is None:
        return "", ""
    if result.worst is None:
        return (f"{number_text(result.least[0])} to {number_text(result.greatest[0])}{unit}",
                f"{place_text(result.least[1], config, result.row)} to "
                f"{place_text(result.greatest[1], config, result.row)}")
    return f"{number_text(result.worst[0])}{unit}", place_text(result.worst[1], config, result.row)


def title_of(row):
    return TITLES.get(row.name, row.about)


def coverage_text(result, config):
    """Return the corners, temperatures and samples that a row's figures cover."""
    row = result.row
    if row.bench in config.cornerless:
        return f"no corner, because {config.cornerless[row.bench]}"
    if not result.places:
        return "not run"
    places = [place_of(where, config) for where in result.places]
    corners = [name for name in config.corners if any(corner == name for corner, *_ in places)]
    temps = sorted({temp for _, temp, _, _ in places})
    own = all(temp == config.corners[corner]["temp"] for corner, temp, _, _ in places)
    if len(corners) == 1:
        text = f"{corners[0]} at {', '.join(f'{temp:g}' for temp in temps)} C"
    elif own:
        text = f"{', '.join(corners)}, each at its own temperature"
    else:
        text = f"{', '.join(corners)} at {', '.join(f'{temp:g}' for temp in temps)} C"
    samples = {sample for *_, sample in places if sample is not None}
    if samples:
        text += f", {len(samples)} mismatch samples"
    return text


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cells) + " |" for cells in lines]
    return "\n".join(text)


def pins_table(top_netlist):
    """Return the pin table, after checking it against the top level's ports."""
    path = ROOT / top_netlist
    ports = None
    for line in path.read_text().splitlines() if path.is_file() else []:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == "lpf_top":
            ports = fields[2:]
    if ports is None:
        raise DatasheetError(f"{top_netlist}: no .subckt lpf_top line")
    listed = [name for names, _, _ in PINS for name in names]
    if sorted(listed) != sorted(ports):
        raise DatasheetError(f"the pin table lists {' '.join(listed)}, lpf_top has {' '.join(ports)}")
    return table(["Pin", "Direction", "Function"],
                 [[" to ".join([names[0], names[-1]]) if len(names) > 1 else names[0], direction, function]
                  for names, direction, function in PINS])


def corner_table(config):
    lines = []
    for name, corner in config.corners.items():
        passives = ", ".join(f"{corner[key]} {key}" for key in ("res", "cap") if key in corner) or "typical"
        lines.append([name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    return table(["Corner", "Process", "Supply", "Temperature", "Passives"], lines)


def conditions_table(config):
    supplies = [corner["vdd"] for corner in config.corners.values()]
    temps = [corner["temp"] for corner in config.corners.values()] + [temp for row in config.rows for temp in row.temps]
    lines = [
        ["Supply", f"{min(supplies):g} to {max(supplies):g} V"],
        ["Temperature", f"{min(temps):g} to {max(temps):g} C"],
        ["Input common mode", "0.9 V"],
        ["Source", "0.9 V through 1 kOhm, 1 ns edges, in every testbench"],
        ["Load", "1 pF of cap_mim_m3_1 on vout (the ADC input)"],
        ["Trim code", f"static on trim0 to trim3, chosen once at {trimmed.SEARCH_TEMP:g} C and "
                      f"{trimmed.SEARCH_VDD:g} V for each part, code {trimmed.DEFAULT_CODE} by default"],
    ]
    return table(["Condition", "Value"], lines)


def png_comments(path):
    """Return the text chunks of a PNG file."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{shown(path)} is not a PNG file")
    texts, offset = {}, 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt":
            key, _, value = body.partition(b"\x00")
            texts[key.decode("latin-1")] = value.decode("latin-1")
        elif kind == b"iTXt":
            key, _, rest = body.partition(b"\x00")
            compressed, rest = rest[0], rest[2:]
            rest = rest.split(b"\x00", 2)[2]
            texts[key.decode("latin-1")] = (zlib.decompress(rest) if compressed else rest).decode("utf-8")
        if kind == b"IEND":
            break
        offset += 12 + length
    return texts


def check_figures(folder, run):
    """Raise unless every plot is there and was made from this run."""
    folder = Path(folder)
    for name, _ in FIGURES:
        path = folder / name
        if not path.is_file():
            raise DatasheetError(f"{shown(path)}: no such file, run make figures with this run")
        note = png_comments(path).get("Comment", "")
        if note != figure_note(run.path):
            raise DatasheetError(f"{shown(path)} is not from {shown(run.path)} (its note reads {note!r}); "
                                 f"run make figures with this run")
    layout = folder / LAYOUT_FIGURE[0]
    if not layout.is_file():
        raise DatasheetError(f"{shown(layout)}: no such file, run make layout-png")


def provenance_text(run, commit, changed, config, found):
    lines = [
        f"Every figure below comes from the sign-off run in `{shown(run.path)}`, made by `{run.command}` "
        f"and written on {run.date}, whose verdict is {run.verdict}. The work tree was at commit "
        f"{commit} when this datasheet was written.",
    ]
    recorded = len(run.inputs)
    if changed:
        lines.append(f"Of the {recorded} inputs that the run records, these differ from the work tree: "
                     f"{', '.join(f'`{name}`' for name in changed)}.")
    elif recorded:
        lines.append(f"The {recorded} inputs that the run records equal those of the work tree.")
    parts = []
    for cell, kind in run.cells.items():
        if kind == "extracted":
            detail = PARASITICS.get(config.parasitics.get(cell, "c"), config.parasitics.get(cell, "c"))
            parts.append(f"{cell} from its layout as extracted by Magic ({detail})")
        else:
            parts.append(f"{cell} from its schematic netlist")
    lines.append(f"The run simulates {' and '.join(parts)}. The Netlist column gives what each figure comes "
                 "from. The run's values.csv calls a figure schematic when any cell of its bench is schematic, so a "
                 "transistor figure there is one of the schematic OTAs with the extracted core.")
    return " ".join(lines)


def source_text(result, run):
    """Return what a row's figures come from: the model, the RTL, a layout, or the netlists that the run simulates."""
    simulated = netlist_phrase(run.cells)
    if not result.netlists:
        return ""
    if result.row.bench in BENCH_SOURCES:
        return BENCH_SOURCES[result.row.bench].format(cells=simulated)
    if result.netlists == ["schematic"] and "extracted" in run.cells.values():
        return simulated
    return ", ".join(result.netlists)


def results_lines(found, config, run=None):
    lines = []
    for result in found:
        worst, where = worst_cells(result, config)
        cells = [f"{title_of(result.row)} (`{result.row.name}`)", limit_text(result.row), worst, where]
        if run is not None:
            cells += [str(result.count) if result.count else "", source_text(result, run)]
        lines.append(cells + [result.status])
    return lines


def spread_text(found, config):
    untrimmed = next((result for result in found if result.row.name == UNTRIMMED_ROW), None)
    if untrimmed is None:
        raise DatasheetError(f"the limits have no row {UNTRIMMED_ROW}")
    if untrimmed.least is None:
        return f"The run has no figure of row `{UNTRIMMED_ROW}`, so the untrimmed spread is not known yet."
    unit = unit_text(untrimmed.row.unit)
    return (f"At the default code {trimmed.DEFAULT_CODE} the cutoff lies between "
            f"{number_text(untrimmed.least[0])}{unit} ({place_text(untrimmed.least[1], config)}) and "
            f"{number_text(untrimmed.greatest[0])}{unit} ({place_text(untrimmed.greatest[1], config)}) "
            f"over the {untrimmed.count} figures of row `{UNTRIMMED_ROW}`. The trim removes this spread.")


def codes_text(codes, config):
    if not codes:
        return "The run holds no trim search, so the codes it chose are not known."
    lines = []
    for corner in config.corners:
        if corner in codes:
            values = codes[corner]
            span = f"{values[0]}" if len(values) == 1 else f"{values[0]} to {values[-1]}"
            lines.append([corner, span])
    return (f"The {trimmed.SEARCH_TEMP:g} C search of the run chose these codes over its parts.\n\n"
            + table(["Corner", "Codes chosen"], lines))


def datasheet_text(config, run, commit, changed, found, codes, pending, figures_link):
    blocks = [
        f"<!-- Written by make datasheet ({GENERATOR}) from the sign-off run in {shown(run.path)}. "
        f"Edit the generator, not this file. -->",
        "# ashtrack_lpf datasheet",
        "ashtrack_lpf is a 1 MHz second-order Butterworth gm-C low-pass filter on SKY130, placed ahead of an "
        "image sensor's column ADC as its anti-alias filter. Two symmetric OTAs integrate onto MIM capacitors, "
        "and a beta-multiplier constant-gm reference sets their transconductance to a multiple of 1/R of one "
        "res_high_po resistor, so the cutoff follows an RC product of two PDK parts. A 4-bit trim of that "
        "resistor, chosen once at 27 C, removes the process spread.",
        "## Pins",
        pins_table(TOP_NETLIST),
        "## Operating conditions",
        conditions_table(config),
        "The rows are judged at these corners, each as its definition below gives.",
        corner_table(config),
        codes_text(codes, config),
        "## Results",
        provenance_text(run, commit, changed, config, found),
        table(["Row", "Limit", "Worst", "Where", "Figures", "Netlist", "Status"], results_lines(found, config, run)),
        "A stretch row gates nothing. A pending row is listed in `signoff/pending` below.",
        "### Untrimmed spread",
        spread_text(found, config),
        "### Row definitions",
        table(["Row", "Definition", "Judged at"],
              [[f"`{result.row.name}`", result.row.about, coverage_text(result, config)] for result in found]),
        "## Plots",
        "`make figures` draws these plots from the same run, and each names the run and its netlists underneath.",
    ]
    for name, caption in FIGURES + [LAYOUT_FIGURE]:
        blocks.append(f"![{caption}]({figures_link}/{name})\n\n*{caption}*")
    blocks += [
        "## Open items",
        "These items of `signoff/pending` are open. No release is cut while a binding row stands there.",
        table(["Item", "Reason"], [[f"`{key}`", reason.replace("|", "/")] for key, reason in pending]),
    ]
    return "\n\n".join(blocks) + "\n"


def readme_block(config, run, commit, found):
    return "\n\n".join([
        START_MARKER,
        f"Figures from `{run.command}` on {run.date} ({run.verdict}), at commit {commit}.",
        table(["Row", "Limit", "Worst figure", "Where", "Status"], results_lines(found, config)),
        END_MARKER,
    ])


def updated_readme(text, block):
    """Return the README with the block between the markers and the pointer before them."""
    starts, ends = text.count(START_MARKER), text.count(END_MARKER)
    if starts != 1 or ends != 1:
        raise DatasheetError(f"README needs exactly one '{START_MARKER}' and one '{END_MARKER}', "
                             f"found {starts} and {ends}")
    start, end = text.index(START_MARKER), text.index(END_MARKER)
    if end < start:
        raise DatasheetError("README's end of results marker stands before its start marker")
    before, after = text[:start], text[end + len(END_MARKER):]
    if POINTER not in before + after:
        before = before + POINTER + "\n\n"
    return before + block + after


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.md and the README's results from a sign-off run")
    parser.add_argument("--run", default=DEFAULT_RUN, help=f"run folder of signoff run (default {DEFAULT_RUN})")
    parser.add_argument("--config", default=DEFAULT_CONFIG, help=f"configuration of the run (default {DEFAULT_CONFIG})")
    parser.add_argument("--pending", default=DEFAULT_PENDING, help=f"pending list (default {DEFAULT_PENDING})")
    parser.add_argument("--output", default=DEFAULT_OUTPUT, help=f"datasheet to write (default {DEFAULT_OUTPUT})")
    parser.add_argument("--readme", default=DEFAULT_README, help=f"README to update (default {DEFAULT_README})")
    parser.add_argument("--figures", default=DEFAULT_FIGURES, help=f"folder of the plots (default {DEFAULT_FIGURES})")
    arguments = parser.parse_args(argv)

    try:
        # Read the configuration, the run and the pending list
        config = read_config(arguments.config)
        run = describe_run(arguments.run, config)
        progress(f"reading {shown(run.path)}, made by {run.command} on {run.date}")
        values = read_values(run.path / "spec" / "values.csv")
        entries = read_table(run.path / "spec" / "table.md")
        pending = read_pending(arguments.pending)

        # Match every row of the limits with its figures
        found = results(config, values, entries, pending)
        codes = read_trim_codes(run.path)
        check_figures(arguments.figures, run)
        commit = commit_of()
        changed = changed_inputs(run)
        for name in changed:
            progress(f"note: {name} differs from the file that the run used")

        # Write the datasheet and the README's results
        output = Path(arguments.output)
        link = Path(os.path.relpath(Path(arguments.figures).resolve(), output.resolve().parent)).as_posix()
        text = datasheet_text(config, run, commit, changed, found, codes, pending, link)
        readme = Path(arguments.readme)
        if not readme.is_file():
            raise DatasheetError(f"{shown(readme)}: no such file")
        new_readme = updated_readme(readme.read_text(), readme_block(config, run, commit, found))
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    progress(f"wrote {shown(output)} with {len(found)} rows and {len(pending)} open items")
    readme.write_text(new_readme)
    progress(f"wrote the results of {shown(readme)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
