#!/usr/bin/env python3
"""Datasheet of ashtrack_lpf"""

import argparse
import datetime
import json
import os
import re
import struct
import subprocess
import sys
import tomllib
import zlib
from dataclasses import dataclass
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
TRIM_BENCH = "trim"

START_MARKER = "<!-- results: written by make datasheet -->"
END_MARKER = "<!-- end of results -->"
POINTER = ("The datasheet, `doc/datasheet.md`, is written from the same sign-off run by `make datasheet` "
           "and gives every row with its netlist, where its figures lie and the run that made it.")
RESULTS_HEADER = ["Row", "Limit", "Figure", "Where", "Netlist", "Status"]
FIGURES_TEXT = ("A row with a limit gives its worst figure and where it lies. A row with no limit is reported, "
                "and gives its lowest and highest figures in the run and where each lies.")

WHOLE_VERDICTS = ("PASS", "OPEN", "FAIL")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WHERE = re.compile(r"^(?P<corner>[A-Za-z]\w*)(?P<settings>(?: [A-Za-z]\w*=[^\s=]+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>[a-z]+) of (?P<count>\d+) samples)?$")
NETLIST_WORDS = {"schematic": "schematic", "layout": "extracted", "model": "model", "configured": "configured"}
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}

# What a command bench's figure comes from, beside the netlists that it simulates
BENCH_SOURCES = {
    "swing": "model (input-limit calculation) on OTA sweeps of {cells}",
    "model": "real-number model in Icarus against {cells}",
    "logic": "RTL and real-number model in Icarus",
    "flow": "routed trim register, sky130hd cells",
}

PINS = [
    ("vin", "input", "signal from a source of about 1 kOhm, 0.9 V common mode"),
    ("vout", "output", "filtered signal to the ADC, which loads it with 1 pF"),
    ("vdd", "supply", "1.62 to 1.98 V"),
    ("vss", "supply", "ground"),
    ("trim0 to trim3", "input",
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


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cells) + " |" for cells in lines]
    return "\n".join(text)


# Configuration

@dataclass
class Config:
    path: Path
    name: str
    corners: dict
    benches: dict  # (row name, bench) by the row's name and by its about text
    reported: set  # names of the rows with no limit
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
    """Return the configuration's name, corners, the bench of each row and the extracted cells."""
    path = Path(path)
    top = load_toml(path)
    includes = top.get("include", [])
    parts = [top] + [load_toml(ROOT / name) for name in ([includes] if isinstance(includes, str) else includes)]
    corners = {corner["name"]: corner for part in parts for corner in part.get("corner", [])}
    benches, reported = {}, set()
    for spec in (spec for part in parts for spec in part.get("spec", [])):
        row = (spec["name"], spec.get("figure", "").split(".", 1)[0])
        benches[spec["name"]] = benches[spec.get("about", spec["name"])] = row
        if "min" not in spec and "max" not in spec:
            reported.add(spec["name"])
    if not corners:
        raise DatasheetError(f"{shown(path)}: no [[corner]] in the configuration or its includes")
    parasitics = {cell["name"]: cell.get("parasitics", "c") for cell in top.get("cell", []) if cell.get("layout")}
    cornerless = {bench["name"]: bench["no_corners"] for bench in top.get("bench", []) if bench.get("no_corners")}
    return Config(path=path, name=top.get("name", path.stem), corners=corners, benches=benches,
                  reported=reported, parasitics=parasitics, cornerless=cornerless)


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
    cells: dict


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
        if "extracted" not in path.read_text(errors="replace").split("\n", 1)[0]:
            raise DatasheetError(f"{shown(path)}: neither a schematic netlist nor marked as extracted")
        cells[path.stem] = "extracted"
    if not cells:
        raise DatasheetError(f"{shown(folder)}: no netlists")
    return cells


def netlist_phrase(cells):
    """Return a short phrase for the netlists of a run, as the plots print it."""
    drawn = [cell for cell, kind in cells.items() if kind == "extracted"]
    drawn_text = " and ".join(f"extracted {cell}" for cell in drawn)
    if sorted(cells) == ["lpf_bias_core", "lpf_ota"] and drawn == ["lpf_bias_core"]:
        return "schematic OTAs with the extracted core"
    return ", ".join([drawn_text] * bool(drawn) + [f"schematic {cell}" for cell, kind in cells.items()
                                                   if kind == "schematic"])


def describe_run(run, config, whole=True):
    """Return the command, date, verdict and netlists of a run folder.

    signoff records neither the command line nor the date of a run, so a whole
    run is named by the configuration in its report and by its folder, and the
    date is the time of its values.csv.
    """
    run = Path(run)
    if not run.is_dir():
        raise DatasheetError(f"run folder {shown(run)} does not exist")
    values = run / "spec" / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"{shown(values)}: no such file")
    stamp = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
    date = stamp.strftime("%Y-%m-%d %H:%M UTC")

    report = run / "report.json"
    if report.is_file():
        try:
            content = json.loads(report.read_text())
            name, verdict = content["name"], content["verdict"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise DatasheetError(f"{shown(report)}: not a signoff report ({error})")
        if name != config.name:
            raise DatasheetError(f"{shown(run)} was written by configuration {name}, not {config.name}")
        if verdict not in WHOLE_VERDICTS:
            raise DatasheetError(f"{shown(run)} has verdict SIGNOFF {verdict}, so it is not a whole sign-off run")
        command = f"signoff run {shown(config.path)}"
        if shown(run) != f"build/signoff/{config.name}":
            command += f" --out {shown(run)}"
        return Run(path=run, command=command, date=date, verdict=f"SIGNOFF {verdict}", cells=read_netlists(run))
    if whole:
        raise DatasheetError(f"{shown(report)}: no such file, so {shown(run)} is not a whole sign-off run")

    spec = run / "spec"
    benches = sorted(path.name for path in spec.iterdir() if path.is_dir())
    try:
        corners = sorted({summary.run_condition(folder.name)[0].split()[0]
                          for bench in benches for folder in (spec / bench).iterdir() if folder.is_dir()})
    except summary.SummaryError as error:
        raise DatasheetError(f"{shown(spec)}: {error}")
    command = f"signoff sim run in {shown(run)} ({', '.join(benches)} at {', '.join(corners)})"
    return Run(path=run, command=command, date=date, verdict="", cells=read_netlists(run))


def tree_state(root=ROOT):
    """Return the commit of the work tree, and raise if the tree has local changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git could not name the commit of {root}: {error}")
    if status.stdout.strip():
        changed = ", ".join(line[3:] for line in status.stdout.splitlines()[:5])
        raise DatasheetError(f"the work tree has local changes ({changed}); commit them and run again")
    return head.stdout.strip()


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


def read_values(path):
    """Return the figures of a values.csv, each with a place that the plots can read."""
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


def read_table(path):
    """Return the rows of the command's spec/table.md as dictionaries of its cells."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    cells = []
    for number, line in enumerate(lines, start=1):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{shown(path)}:{number}: not a table line: {line!r}")
        cells.append([cell.strip() for cell in line[1:-1].split("|")])
    if len(cells) < 2 or cells[0] != TABLE_HEADER or cells[1] != ["---"] * len(TABLE_HEADER):
        raise DatasheetError(f"{shown(path)}: header is not | {' | '.join(TABLE_HEADER)} | and its separator")
    for number, entry in enumerate(cells[2:], start=3):
        if len(entry) != len(TABLE_HEADER):
            raise DatasheetError(f"{shown(path)}:{number}: expected {len(TABLE_HEADER)} cells, read {len(entry)}")
    return [dict(zip(TABLE_HEADER, entry)) for entry in cells[2:]]


# Text

def row_of(entry, config):
    """Return the name and bench of a row of table.md."""
    if entry["Row"] not in config.benches:
        raise DatasheetError(f"table.md row {entry['Row']!r} is no row of {shown(config.path)}")
    return config.benches[entry["Row"]]


def source_text(entry, config, run):
    """Return what a row's figures come from: the model, the RTL, or the netlists that the run simulates."""
    _, bench = row_of(entry, config)
    if not entry["Worst"] and not entry["Least"]:
        return ""
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench].format(cells=netlist_phrase(run.cells))
    return netlist_phrase(run.cells)


def reported_text(name, values):
    """Return the figure and place of a row with no limit, as its lowest and highest figures."""
    found = [(where, value) for row, where, value, _, _ in values if row == name]
    if not found:
        raise DatasheetError(f"values.csv has no figure of the reported row {name}")
    span = summary.statistics_of(found)
    if len(found) == 1:
        return f"{span['least']:.5g}", span["least_at"]
    return (f"{span['least']:.5g} to {span['greatest']:.5g}",
            f"lowest at {span['least_at']}, highest at {span['greatest_at']}")


def results_lines(entries, config, run, values):
    lines = []
    for entry in entries:
        unit = entry["Unit"]
        figure = entry["Worst"] or (f"{entry['Least']} to {entry['Greatest']}" if entry["Least"] else "")
        name, bench = row_of(entry, config)
        where = "no corner" if bench in config.cornerless else entry["Where"]
        if name in config.reported and figure:
            figure, where = reported_text(name, values)
        limit = entry["Limit"] if name in config.reported else f"{entry['Limit']} {unit}".strip()
        lines.append([f"{entry['Row']} (`{name}`)", limit, f"{figure} {unit}".strip() if figure else "",
                      where, source_text(entry, config, run), entry["Status"]])
    return lines


def provenance_text(run, commit, config):
    parts = []
    for cell, kind in run.cells.items():
        if kind == "extracted":
            detail = PARASITICS.get(config.parasitics.get(cell, "c"), config.parasitics.get(cell, "c"))
            parts.append(f"{cell} from its layout as extracted by Magic ({detail})")
        else:
            parts.append(f"{cell} from its schematic netlist")
    return (f"Every figure below comes from the sign-off run in `{shown(run.path)}`, made by `{run.command}`, "
            f"whose verdict is {run.verdict}. Its date is the time of its values.csv, {run.date}, because the run "
            f"folder records no date. The datasheet was written at commit {commit} with no local changes to "
            f"tracked files, and those two facts are all that were compared to take the run as current: the run "
            f"folder records no commit. The run simulates {' and '.join(parts)}. The table gives the command's "
            f"own table.md as it stands, with the netlist of each row beside it. The figures and places of a "
            f"reported row are the lowest and highest of its values in the run's values.csv.")


def codes_text(codes, config):
    if not codes:
        return "The run holds no trim search, so the codes that it chose are not known."
    lines = []
    for corner in (name for name in config.corners if name in codes):
        values = codes[corner]
        lines.append([corner, f"{values[0]}" if len(values) == 1 else f"{values[0]} to {values[-1]}"])
    return (f"The {trimmed.SEARCH_TEMP:g} C search of the run chose these codes over its parts.\n\n"
            + table(["Corner", "Codes chosen"], lines))


def corner_table(config):
    lines = []
    for name, corner in config.corners.items():
        passives = ", ".join(f"{corner[key]} {key}" for key in ("res", "cap") if key in corner) or "typical"
        lines.append([name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    return table(["Corner", "Process", "Supply", "Temperature", "Passives"], lines)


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
            compressed, rest = rest[0], rest[2:].split(b"\x00", 2)[2]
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
    if not (folder / LAYOUT_FIGURE[0]).is_file():
        raise DatasheetError(f"{shown(folder / LAYOUT_FIGURE[0])}: no such file, run make layout-png")


def datasheet_text(config, run, commit, entries, values, codes, pending, figures_link):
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
        table(["Pin", "Direction", "Function"], [list(pin) for pin in PINS]),
        "## Operating conditions",
        f"The input is 0.9 V through 1 kOhm, the load 1 pF of cap_mim_m3_1 on vout, and the trim code is chosen "
        f"once at {trimmed.SEARCH_TEMP:g} C and {trimmed.SEARCH_VDD:g} V for each part. The rows are judged at "
        f"these corners.",
        corner_table(config),
        codes_text(codes, config),
        "## Results",
        provenance_text(run, commit, config),
        FIGURES_TEXT,
        table(RESULTS_HEADER, results_lines(entries, config, run, values)),
        "A stretch row gates nothing. A pending row is listed in `signoff/pending` below.",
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


def readme_block(config, run, commit, entries, values):
    return "\n\n".join([
        START_MARKER,
        f"Figures from `{run.command}` on {run.date} ({run.verdict}), at commit {commit}. {FIGURES_TEXT}",
        table(RESULTS_HEADER, results_lines(entries, config, run, values)),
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
    parser.add_argument("--tree", default=str(ROOT), help="git work tree whose commit is named (default the project)")
    arguments = parser.parse_args(argv)

    try:
        # Read the run, the command's table and the pending list
        config = read_config(arguments.config)
        run = describe_run(arguments.run, config)
        progress(f"reading {shown(run.path)}, made by {run.command} on {run.date}")
        entries = read_table(run.path / "spec" / "table.md")
        values = read_values(run.path / "spec" / "values.csv")
        pending = read_pending(arguments.pending)
        codes = read_trim_codes(run.path)
        check_figures(arguments.figures, run)
        commit = tree_state(arguments.tree)

        # Write the datasheet and the README's results
        output = Path(arguments.output)
        link = Path(os.path.relpath(Path(arguments.figures).resolve(), output.resolve().parent)).as_posix()
        text = datasheet_text(config, run, commit, entries, values, codes, pending, link)
        readme = Path(arguments.readme)
        if not readme.is_file():
            raise DatasheetError(f"{shown(readme)}: no such file")
        new_readme = updated_readme(readme.read_text(), readme_block(config, run, commit, entries, values))
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    progress(f"wrote {shown(output)} with {len(entries)} rows and {len(pending)} open items")
    readme.write_text(new_readme)
    progress(f"wrote the results of {shown(readme)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
