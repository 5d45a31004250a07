#!/usr/bin/env python3
"""Summary of signoff sim runs"""

import argparse
import csv
import fnmatch
import math
import re
import statistics
import sys
from pathlib import Path

from trimmed import ERROR_PREFIX, FAILURE, figures

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER_TEXT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_FOLDER = re.compile(rf"^(?P<corner>.+?)(?P<settings>(?:_(?!sample_)[a-z][a-z0-9]*_{NUMBER_TEXT})*)(?:_sample_(?P<sample>\d+))?$")
SETTING = re.compile(rf"_(?P<name>[a-z][a-z0-9]*)_(?P<value>{NUMBER_TEXT})(?=_|$)")
NOT_A_NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*[-+]?(?:nan|inf)\b", re.IGNORECASE | re.MULTILINE)
RULE = re.compile(r"^(?:(?P<name>[^:<>=]+):)?(?P<pattern>[^:<>=\s]+)\s*(?P<operator><=|>=)\s*(?P<bound>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class SummaryError(Exception):
    pass


def progress(message):
    print(f"summary: {message}", file=sys.stderr, flush=True)


# Run folders and logs

def run_condition(name):
    """Return the corner with its settings (temp=T and any other --at), and the sample number or None."""
    match = RUN_FOLDER.match(name)
    if not match or "_sample_" in match.group("corner"):
        raise SummaryError(f"run folder {name!r} is not named CORNER[_NAME_VALUE ...][_sample_N]")
    where = match.group("corner")
    for setting in SETTING.finditer(match.group("settings")):
        where += f" {setting.group('name')}={float(setting.group('value')):g}"
    sample = match.group("sample")
    return where, int(sample) if sample is not None else None


def read_run(folder):
    """Return the (figure, value) pairs of one run and why it failed, or None if it ran.

    A failed run is voided, as signoff voids it, so its figures are dropped.
    """
    command_log, deck_log = folder / "command.log", folder / "run.log"
    if command_log.is_file():
        log = command_log
        text = log.read_text(errors="replace")
        failure = next((line[len(ERROR_PREFIX):] for line in text.splitlines() if line.startswith(ERROR_PREFIX)), None)
    elif deck_log.is_file():
        log = deck_log
        text = log.read_text(errors="replace")
        match = FAILURE.search(text)
        failure = None
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
            failure = f"ngspice reported: {line.strip()}"
    else:
        raise SummaryError(f"{folder}: no command.log or run.log")
    if failure:
        return [], f"{failure} (in {log})"

    broken = NOT_A_NUMBER.search(text)
    if broken:
        raise SummaryError(f"{log}: figure {broken.group(1)} is not a number")
    found = [(name, float(value)) for name, value in figures(text)]
    if not found:
        raise SummaryError(f"{log}: no figures")
    return found, None


def read_values(path):
    """Return the rows of a values.csv, each as (row, where, value, unit, netlist)."""
    if not path.is_file():
        raise SummaryError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise SummaryError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise SummaryError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, read {len(fields)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise SummaryError(f"{path}:{number}: value {fields[2]!r} is not a number")
        if not math.isfinite(value):
            raise SummaryError(f"{path}:{number}: value is not finite")
        rows.append((fields[0], fields[1], value, fields[3], fields[4]))
    return rows


def collect(folders):
    """Return every figure value as (bench, figure, where, sample, value), the rows of values.csv
    and each failed run as (bench, where, reason)."""
    values, rows, failed = [], [], []
    for folder in folders:
        spec = Path(folder) / "spec"
        rows += read_values(spec / "values.csv")
        benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
        if not benches:
            raise SummaryError(f"{spec}: no bench folders")
        for bench in benches:
            runs = sorted(path for path in bench.iterdir() if path.is_dir())
            if not runs:
                raise SummaryError(f"{bench}: no run folders")
            for run in runs:
                where, sample = run_condition(run.name)
                found, failure = read_run(run)
                if failure:
                    failed.append((bench.name, where if sample is None else f"{where} sample {sample}", failure))
                for name, value in found:
                    values.append((bench.name, name, where, sample, value))
    return values, rows, failed


# Statistics

def where_order(label):
    """Sort key of a corner label: corner, then each setting by name and value, nominal before mismatch."""
    where, mismatch = label.removesuffix(" mismatch"), label.endswith(" mismatch")
    corner, *settings = where.split(" ")
    pairs = []
    for setting in settings:
        name, _, value = setting.partition("=")
        pairs.append((name, float(value)))
    return corner, pairs, mismatch


def statistics_of(entries):
    """Return count, least, greatest, mean, sigma and the samples of the least and greatest."""
    numbers = [value for _, value in entries]
    least = min(entries, key=lambda entry: entry[1])
    greatest = max(entries, key=lambda entry: entry[1])
    sigma = statistics.stdev(numbers) if len(numbers) > 1 else None
    return {"count": len(numbers), "least": least[1], "greatest": greatest[1], "mean": statistics.fmean(numbers),
            "sigma": sigma, "least_at": least[0], "greatest_at": greatest[0]}


def bench_failed(pattern, failed):
    """Tell whether a figure pattern names a bench with a failed run, whose figures were voided."""
    bench = pattern.split(".", 1)[0]
    return any(fnmatch.fnmatchcase(name, bench) for name, _, _ in failed)


def group(values, patterns=None, failed=()):
    """Return the statistics of each bench figure at each corner, in a stable order.

    Mismatch samples are summed up apart from the nominal run at the same corner.
    """
    groups = {}
    for bench, name, where, sample, value in values:
        if patterns and not any(fnmatch.fnmatchcase(f"{bench}.{name}", pattern) for pattern in patterns):
            continue
        label = where if sample is None else f"{where} mismatch"
        groups.setdefault((bench, name, label), []).append((sample, value))
    if patterns:
        for pattern in patterns:
            if not any(fnmatch.fnmatchcase(f"{bench}.{name}", pattern) for bench, name, _ in groups) \
                    and not bench_failed(pattern, failed):
                raise SummaryError(f"no figure matches {pattern}")

    # Keep the order of the patterns, then the order in which the logs print
    first_seen = {}
    for bench, name, _ in groups:
        first_seen.setdefault((bench, name), len(first_seen))

    def rank(key):
        figure = f"{key[0]}.{key[1]}"
        pattern = next((index for index, pattern in enumerate(patterns or []) if fnmatch.fnmatchcase(figure, pattern)), 0)
        return key[0], pattern, first_seen[(key[0], key[1])], where_order(key[2])

    order = sorted(groups, key=rank)
    return [(key, statistics_of(groups[key])) for key in order]


def parse_rule(text):
    match = RULE.match(text.strip())
    if not match:
        raise SummaryError(f"rule {text!r} is not [NAME:]PATTERN>=NUMBER or [NAME:]PATTERN<=NUMBER")
    name = (match.group("name") or "").strip()
    return name, match.group("pattern"), match.group("operator"), float(match.group("bound"))


def misses(values, rules, failed=()):
    """Return a line for each value that breaks a rule; a rule that matches nothing cannot be judged,
    unless a failed run of its bench stands in for it."""
    found = []
    for text in rules:
        label, pattern, operator, bound = parse_rule(text)
        matched = [entry for entry in values if fnmatch.fnmatchcase(f"{entry[0]}.{entry[1]}", pattern)]
        if not matched and not bench_failed(pattern, failed):
            raise SummaryError(f"rule {text} matches no figure")
        for bench, name, where, sample, value in matched:
            if (operator == ">=" and value < bound) or (operator == "<=" and value > bound):
                place = where if sample is None else f"{where} sample {sample}"
                found.append(f"MISS {label + ': ' if label else ''}{bench}.{name} = {value:.5g} at {place}, "
                             f"needs {operator} {bound:g}")
    return found


# Printing

def number(value):
    return "-" if value is None else f"{value:.5g}"


def table(grouped):
    header = ["bench", "figure", "where", "count", "least", "greatest", "mean", "sigma", "sigma %",
              "least at", "greatest at"]
    lines = [header]
    for (bench, name, where), result in grouped:
        share = None
        if result["sigma"] is not None and result["mean"] != 0:
            share = 100 * result["sigma"] / abs(result["mean"])
        lines.append([bench, name, where, str(result["count"]), number(result["least"]), number(result["greatest"]),
                      number(result["mean"]), number(result["sigma"]), number(share),
                      "-" if result["least_at"] is None else f"sample {result['least_at']}",
                      "-" if result["greatest_at"] is None else f"sample {result['greatest_at']}"])
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]


def row_lines(rows):
    """Return one line for each row of values.csv, with where its least and greatest values fell."""
    grouped = {}
    for row, where, value, unit, netlist in rows:
        grouped.setdefault(row, []).append((where, value, unit, netlist))
    lines = []
    for row, entries in grouped.items():
        least = min(entries, key=lambda entry: entry[1])
        greatest = max(entries, key=lambda entry: entry[1])
        unit = f" {entries[0][2]}" if entries[0][2] else ""
        netlists = ", ".join(sorted({entry[3] for entry in entries}))
        lines.append(f"row {row}: least {least[1]:.5g}{unit} at {least[0]}, greatest {greatest[1]:.5g}{unit} "
                     f"at {greatest[0]}, {len(entries)} values, {netlists}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="least, greatest, mean and sigma of each figure that signoff sim left")
    parser.add_argument("folders", nargs="+", help="--out folders of signoff sim")
    parser.add_argument("--figure", action="append", help="BENCH.FIGURE to print, with * allowed (default: all)")
    parser.add_argument("--require", action="append", default=[],
                        help="[NAME:]PATTERN>=NUMBER or [NAME:]PATTERN<=NUMBER, printed as a miss where broken")
    arguments = parser.parse_args(argv)

    try:
        progress(f"reading {' '.join(arguments.folders)}")
        values, rows, failed = collect(arguments.folders)
        grouped = group(values, arguments.figure, failed)
        found = misses(values, arguments.require, failed)
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1

    for line in table(grouped) + row_lines(rows):
        print(line)
    for bench, where, reason in failed:
        print(f"FAILED {bench} at {where}: {reason}")
    for line in found:
        print(line)
    runs = len({(entry[0], entry[2], entry[3]) for entry in values})
    print(f"summary: {len(grouped)} figures at their corners from {runs} runs, "
          f"{len(failed)} failed runs, {len(found)} misses")
    return 1 if failed or found else 0


if __name__ == "__main__":
    sys.exit(main())
