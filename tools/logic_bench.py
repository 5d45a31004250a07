#!/usr/bin/env python3
"""Trim register bench and reset test"""

import argparse
import os
import re
import sys
from pathlib import Path

import model_run
from model_run import ModelError

ROOT = model_run.ROOT
REGISTER = ROOT / "rtl" / "lpf_trim_reg.sv"
TRIM_BENCH = ROOT / "tb" / "lpf_trim_reg_tb.sv"
RESET_TEST = ROOT / "tb" / "lpf_trim_reg_reset_tb.sv"

# The bench's own timescale comes first and covers the register, which has none
TRIM_SOURCES = (TRIM_BENCH, model_run.MODEL, REGISTER)
RESET_SOURCES = (RESET_TEST, REGISTER)

TRIM_NOTE = re.compile(r"^(?:lpf_trim_reg_tb|lpf_model): ")
TRIM_FAILURE = re.compile(r"^FAIL \S.*$")
RESET_NOTE = re.compile(r"^lpf_trim_reg_reset_tb: ")


class LogicError(Exception):
    pass


def progress(message):
    print(f"logic_bench: {message}", file=sys.stderr, flush=True)


def read_count(line, name):
    """Return N from a 'name = N' line, or None when the line is another one."""
    match = re.match(rf"^{name}\s*=\s*(\S*)$", line)
    if not match:
        return None
    if not re.fullmatch(r"\d+", match.group(1)):
        raise LogicError(f"garbled line {line!r}")
    return int(match.group(1))


def parse_trim_bench(text):
    """Return the failure count of the trim register bench, which must match its FAIL lines."""
    checks = failures = None
    failure_lines = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or TRIM_NOTE.match(line):
            continue
        if TRIM_FAILURE.match(line):
            failure_lines += 1
            continue
        for name in ("checks", "failures"):
            value = read_count(line, name)
            if value is not None:
                if (checks if name == "checks" else failures) is not None:
                    raise LogicError(f"trim bench printed {name} twice")
                if name == "checks":
                    checks = value
                else:
                    failures = value
                break
        else:
            raise LogicError(f"unparsed line {number} of the trim bench: {line!r}")
    if checks is None or failures is None:
        raise LogicError(f"trim bench printed no {'checks' if checks is None else 'failures'} line")
    if checks == 0:
        raise LogicError("trim bench made no checks")
    if failures != failure_lines:
        raise LogicError(f"trim bench counts {failures} failures but printed {failure_lines} FAIL lines")
    return failures


def parse_reset_test(text):
    """Return the count of unknown output bits from the reset test."""
    unknown = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or RESET_NOTE.match(line):
            continue
        value = read_count(line, "unknown_outputs")
        if value is None:
            raise LogicError(f"unparsed line {number} of the reset test: {line!r}")
        if unknown is not None:
            raise LogicError("reset test printed unknown_outputs twice")
        unknown = value
    if unknown is None:
        raise LogicError("reset test printed no unknown_outputs line")
    return unknown


def run(work):
    try:
        progress(f"trim register bench in {work}")
        trim_output = model_run.run_icarus(TRIM_SOURCES, "lpf_trim_reg_tb", [], work, "trim_bench")
        progress(f"reset test in {work}")
        reset_output = model_run.run_icarus(RESET_SOURCES, "lpf_trim_reg_reset_tb", [], work, "reset_test")
    except ModelError as error:
        raise LogicError(str(error))
    return parse_trim_bench(trim_output), parse_reset_test(reset_output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the trim register bench and reset test in Icarus")
    parser.add_argument("--work", help="work folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    work = arguments.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("logic_bench: error: SIGNOFF_DIR is not set and no --work was given", file=sys.stderr)
        return 2
    try:
        failures, unknown = run(Path(work))
    except LogicError as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
