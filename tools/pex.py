#!/usr/bin/env python3
"""Extracted against schematic bias core"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

from summary import SummaryError, collect

CELL = "lpf_bias_core"
LEAF = re.compile(r"^\s*\.subckt\s+lpf_beta_ref\b", re.IGNORECASE | re.MULTILINE)
FIGURES = ("cutoff_mhz", "untrimmed_mhz", "code")


class PexError(Exception):
    pass


def layout_of(config, root="."):
    """Return the layout file that a configuration gives the bias core."""
    path = Path(root, config)
    if not path.is_file():
        raise PexError(f"{config}: no such file")
    with open(path, "rb") as stream:
        settings = tomllib.load(stream)

    # Take the core's own entry, else the library's template
    layout = ""
    for cell in settings.get("cell", []):
        if cell.get("name") == CELL and cell.get("layout"):
            layout = cell["layout"]
    if not layout and CELL in settings.get("library", {}).get("cells", []):
        layout = settings["library"].get("layout", "").replace("{cell}", CELL)
    if not layout:
        raise PexError(f"{config} gives {CELL} no layout key, so every bench still simulates the schematic core "
                       f"and there is no extracted cutoff to compare; draw the core and add its layout key first")

    location = Path(root, os.path.expandvars(layout))
    if not location.is_file():
        raise PexError(f"{config} gives {CELL} the layout {layout}, which is missing; build it first")
    return location


def trim_figures(folder, extracted):
    """Return the trim bench's figures from one signoff sim folder of a single nominal run."""
    runs = sorted(path for path in Path(folder, "spec", "trim").glob("*") if path.is_dir())
    if len(runs) != 1:
        raise PexError(f"{folder}: expected one trim run, found {len(runs)}")
    cells = runs[0] / "cells.spice"
    if not cells.is_file():
        raise PexError(f"{cells}: no such file")
    if extracted and LEAF.search(cells.read_text(errors="replace")):
        raise PexError(f"{cells} still defines lpf_beta_ref, so the run simulated the schematic core")
    if not extracted and not LEAF.search(cells.read_text(errors="replace")):
        raise PexError(f"{cells} defines no lpf_beta_ref, so the run did not simulate the schematic core")

    try:
        values, _, failed = collect([folder])
    except SummaryError as error:
        raise PexError(str(error))
    if failed:
        bench, where, reason = failed[0]
        raise PexError(f"{bench} at {where} failed: {reason}")
    found = {}
    for bench, name, _, _, value in values:
        if bench == "trim" and name in FIGURES:
            if name in found:
                raise PexError(f"{folder}: trim printed {name} twice")
            found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise PexError(f"{folder}: trim printed no {' '.join(missing)}")
    return found


def compare(extracted_folder, schematic_folder):
    extracted = trim_figures(extracted_folder, extracted=True)
    schematic = trim_figures(schematic_folder, extracted=False)
    lines = [("figure", "extracted", "schematic", "difference")]
    for name in FIGURES:
        change = "-" if schematic[name] == 0 else f"{100 * (extracted[name] / schematic[name] - 1):+.2f} %"
        lines.append((name, f"{extracted[name]:.5g}", f"{schematic[name]:.5g}", change))
    widths = [max(len(line[column]) for line in lines) for column in range(4)]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim bench on the extracted and the schematic bias core")
    commands = parser.add_subparsers(dest="command", required=True)
    layout = commands.add_parser("layout", help="fail unless the configuration gives the core a layout")
    layout.add_argument("config")
    side = commands.add_parser("compare", help="print the trim figures of two signoff sim folders side by side")
    side.add_argument("extracted")
    side.add_argument("schematic")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "layout":
            print(f"pex: {CELL} layout {layout_of(arguments.config)}", file=sys.stderr)
        else:
            for line in compare(arguments.extracted, arguments.schematic):
                print(line)
    except PexError as error:
        print(f"pex: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
