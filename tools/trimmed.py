#!/usr/bin/env python3
"""Trimmed filter runs"""

import argparse
import math
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

# Aim 1.4% above 1 MHz, the middle of the cutoff drift that res_high_po alone
# would give (+2.9% at -40 C, -5.8% at 125 C), so that whatever the OTA leaves
# of that drift uncancelled is centred in the cutoff row's window
TARGET_HZ = 1.014e6
SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8
CODES = 16
DEFAULT_CODE = 8
TEMPLATE = "benches/trim.cir"
DROP_DB = 10 * math.log10(2)

# The filter passes DC at unity gain, so a larger error means a dead bias
# or a broken loop rather than a cutoff worth trimming
DC_GAIN_LIMIT_DB = 1.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
TEMPERATURE = re.compile(rf"Doing analysis at TEMP = ({NUMBER})")
SUPPLY = re.compile(rf"^\s*v\(vdd\)\s*=\s*({NUMBER})\s*$", re.MULTILINE)
FAILURE = re.compile(
    r"^[ \t]*(?:error|fatal)\b|failed!|timestep too small|simulation\(s\) aborted",
    re.IGNORECASE | re.MULTILINE,
)
ERROR_PREFIX = "trimmed: error: "
CODE_PARAM = re.compile(r"^\s*\.param\s+code\s*=\s*\S+\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^(\s*\.include\s+)(['\"]?)([^'\"\s]+)\2\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
INCLUDED = re.compile(r"^\s*\.(?:include|inc)\s+(['\"]?)([^'\"\s]+)\1\s*$", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\s+(['\"]?)([^'\"\s]+)\1\s+\S+\s*$", re.IGNORECASE)

# Cells that signoff supplies through $SIGNOFF_NETLIST, extracted or schematic.
# A deck that defines one of them again would simulate its own copy.
SUPPLIED_CELLS = ("lpf_bias_core", "lpf_beta_ref", "lpf_rtrim", "lpf_startup", "lpf_bias_mirrors", "lpf_ota")


class TrimError(Exception):
    pass


def progress(message):
    print(f"trimmed: {message}", file=sys.stderr, flush=True)


# Deck editing

def split_deck(text):
    """Return the title, the netlist lines and the control lines of a deck."""
    lines = text.splitlines()
    if not lines:
        raise TrimError("empty deck")
    title, netlist, control = lines[0], [], []
    inside = False
    for line in lines[1:]:
        keyword = line.strip().lower()
        if keyword.startswith(".control"):
            if inside:
                raise TrimError("nested .control")
            inside = True
        if inside:
            control.append(line)
        elif keyword != ".end":
            netlist.append(line)
        if keyword.startswith(".endc"):
            inside = False
    if inside:
        raise TrimError(".control without .endc")
    return title, netlist, control


def set_code(lines, code):
    """Replace the deck's single '.param code=...' line by the given code."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is out of range")
    places = [index for index, line in enumerate(lines) if CODE_PARAM.match(line)]
    if len(places) != 1:
        raise TrimError(f"expected one '.param code=' line, found {len(places)}")
    edited = list(lines)
    edited[places[0]] = f".param code={code}"
    return edited


def resolve_includes(lines, root):
    """Make relative .include paths absolute, because ngspice runs in the run folder."""
    resolved = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(3)):
            path = Path(root, match.group(3)).resolve()
            if not path.is_file():
                raise TrimError(f"included file {path} is missing")
            line = f"{match.group(1)}{path}"
        resolved.append(line)
    return resolved


def check_cells(lines, origin, root, visited=None, first=1):
    """Raise if the lines, or any file that they include, define a cell that signoff supplies."""
    visited = set() if visited is None else visited
    for number, line in enumerate(lines, start=first):
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in SUPPLIED_CELLS:
            raise TrimError(f"{origin}:{number} defines {match.group(1)}, which signoff supplies from the "
                            f"bench's cell list; remove it so that the listed netlist is simulated")
        match = INCLUDED.match(line) or LIBRARY.match(line)
        if not match:
            continue
        name = match.group(2)
        places = [Path(name)] if os.path.isabs(name) else [Path(origin).parent / name, Path(root, name)]
        path = next((place.resolve() for place in places if place.is_file()), None)
        if path is None:
            raise TrimError(f"{origin}:{number}: included file {name} is missing")
        if path in visited:
            continue
        visited.add(path)
        check_cells(path.read_text(errors="replace").splitlines(), path, root, visited)


def compose(title, header, cells, netlist, control, temp=None, vdd=None):
    """Return deck text with the sign-off header, optional overrides and the cells."""
    lines = [title, f".include {header}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    lines.append(f".include {cells}")
    lines += netlist + control + [".end"]
    return "\n".join(lines) + "\n"


def ac_control(path):
    return [
        ".control",
        "save v(vout) v(vdd)",
        "op",
        "print v(vdd)",
        "ac dec 40 10k 10meg",
        f"wrdata {path} vdb(vout)",
        ".endc",
    ]


# Simulator output

def read_columns(path):
    """Return the two columns that ngspice's wrdata wrote."""
    if not os.path.isfile(path):
        raise TrimError(f"{path}: no such file")
    first, second = [], []
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) != 2:
                    raise ValueError
                x, y = (float(field) for field in fields)
            except ValueError:
                raise TrimError(f"{path}:{number}: expected two numbers, read {line.strip()!r}")
            if not (math.isfinite(x) and math.isfinite(y)):
                raise TrimError(f"{path}:{number}: value is not finite")
            first.append(x)
            second.append(y)
    if len(first) < 2:
        raise TrimError(f"{path}: {len(first)} points")
    return first, second


def cutoff_hz(frequencies, gains_db):
    """Return the first frequency where the gain falls 3.01 dB below its low-frequency value."""
    if len(frequencies) != len(gains_db) or len(frequencies) < 2:
        raise TrimError("frequency and gain lists do not match")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise TrimError("frequencies are not positive and rising")
    reference = gains_db[0]
    if abs(reference) > DC_GAIN_LIMIT_DB:
        raise TrimError(f"low-frequency gain is {reference:.2f} dB, not near 0 dB")

    # Interpolate linearly in dB over log frequency
    level = reference - DROP_DB
    for index in range(1, len(frequencies)):
        above, below = gains_db[index - 1], gains_db[index]
        if above >= level > below:
            share = (above - level) / (above - below)
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            return math.exp(low + share * (high - low))
    raise TrimError(f"gain never falls 3 dB below {reference:.2f} dB up to {frequencies[-1]:.4g} Hz")


def check_log(text, temp, vdd=None):
    """Raise if the log shows an error, another temperature or another supply."""
    failure = FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0]
        raise TrimError(f"ngspice reported: {line.strip()}")

    temperatures = [float(value) for value in TEMPERATURE.findall(text)]
    if not temperatures:
        raise TrimError("no analysis ran")
    for value in temperatures:
        if abs(value - temp) > 1e-6:
            raise TrimError(f"analysis ran at {value:g} C instead of {temp:g} C")

    if vdd is not None:
        supplies = [float(value) for value in SUPPLY.findall(text)]
        if not supplies:
            raise TrimError("the supply was not printed")
        for value in supplies:
            if abs(value - vdd) > 1e-6:
                raise TrimError(f"supply was {value:g} V instead of {vdd:g} V")


def figures(text):
    """Return the (name, value) pairs printed as 'name = number', in order."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), match.group(2)))
    return found


# Code search

def search_code(measure, target_hz=TARGET_HZ, codes=CODES):
    """Return the code whose cutoff is closest to the target, and the cutoffs measured.

    The cutoff must rise with the code. A bisection over the codes brackets the
    target with four measurements, and the code below the bracket is measured
    only when the bisection never reached it, so at most five are taken.
    """
    cutoffs = {}

    def cutoff(code):
        if code not in cutoffs:
            cutoffs[code] = measure(code)
        return cutoffs[code]

    # Bisect for the highest code at or below the target, taking code 0 if none is
    low, high = 0, codes
    while high - low > 1:
        middle = (low + high) // 2
        if cutoff(middle) <= target_hz:
            low = middle
        else:
            high = middle
    candidates = [low] + ([high] if high < codes else [])
    for code in candidates:
        cutoff(code)

    # Check that the measured cutoffs rise with the code
    measured = sorted(cutoffs.items())
    for (code, value), (next_code, next_value) in zip(measured, measured[1:]):
        if next_value <= value:
            raise TrimError(f"cutoff does not rise with the code: {value:.6g} Hz at code {code}, "
                            f"{next_value:.6g} Hz at code {next_code}")

    best = min(candidates, key=lambda code: abs(cutoffs[code] - target_hz))
    return best, cutoffs


# Runs

class Runner:
    def __init__(self, environment=os.environ, root="."):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
                   if not environment.get(name)]
        if missing:
            raise TrimError(f"not set: {' '.join(missing)}")
        self.environment = environment
        self.root = Path(root).resolve()
        self.directory = Path(environment["SIGNOFF_DIR"])
        self.header = environment["SIGNOFF_HEADER"]
        self.cells = environment["SIGNOFF_NETLIST"]
        self.temp = float(environment["SIGNOFF_TEMP"])
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.simulator = environment.get("NGSPICE", "ngspice")

    def deck(self, path):
        location = Path(self.root, path)
        with open(location) as stream:
            text = stream.read()
        title, netlist, control = split_deck(text)

        # Skip the title line, which ngspice never reads as a statement
        check_cells(text.splitlines()[1:], location, self.root, first=2)
        return title, resolve_includes(netlist, self.root), control

    def simulate(self, name, text):
        """Run one deck in the run folder and return its log."""
        deck = self.directory / f"{name}.sp"
        deck.write_text(text)
        # Keep the two streams apart, because ngspice writes its notes (gmin
        # stepping) to stderr in the middle of a line of echoed figures
        result = subprocess.run([self.simulator, "-b", str(deck)], cwd=self.directory,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        log = result.stdout
        if result.stderr:
            log += ("" if log.endswith("\n") or not log else "\n") + result.stderr
        (self.directory / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise TrimError(f"ngspice exited with {result.returncode} on {deck}")
        return log

    def cutoff(self, name, code, search):
        """Measure the cutoff of the template at a code, at 27 C and 1.8 V or at the corner."""
        title, netlist, _ = self.deck(TEMPLATE)
        data = self.directory / f"{name}.txt"
        if data.exists():
            data.unlink()
        temp, vdd = (SEARCH_TEMP, SEARCH_VDD) if search else (None, None)
        text = compose(f"{title}, code {code}", self.header, self.cells, set_code(netlist, code),
                       ac_control(data), temp=temp, vdd=vdd)
        log = self.simulate(name, text)
        try:
            check_log(log, SEARCH_TEMP if search else self.temp, SEARCH_VDD if search else self.vdd)
            value = cutoff_hz(*read_columns(data))
        except TrimError as error:
            raise TrimError(f"{name}: {error}")
        return value

    def search(self):
        progress(f"code search at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V for {TARGET_HZ / 1e6:g} MHz")

        def measure(code):
            value = self.cutoff(f"search_code{code:02d}", code, search=True)
            progress(f"code {code:2d} gives {value / 1e6:.4f} MHz")
            return value

        code, cutoffs = search_code(measure)
        progress(f"chose code {code} after {len(cutoffs)} runs")
        if code in (0, CODES - 1):
            progress(f"code {code} is at the end of the trim range")
        return code


def run_trim(runner):
    runner.deck(TEMPLATE)
    code = runner.search()
    progress(f"AC at {runner.temp:g} C and {runner.vdd:g} V")
    trimmed = runner.cutoff(f"trimmed_code{code:02d}", code, search=False)
    untrimmed = runner.cutoff(f"untrimmed_code{DEFAULT_CODE:02d}", DEFAULT_CODE, search=False)
    print(f"cutoff_mhz = {trimmed / 1e6:.6g}")
    print(f"untrimmed_mhz = {untrimmed / 1e6:.6g}")
    print(f"code = {code}")


def run_deck(runner, deck, post=None):
    title, netlist, control = runner.deck(deck)
    runner.deck(TEMPLATE)
    code = runner.search()
    name = f"{Path(deck).stem}_code{code:02d}"
    progress(f"{deck} at code {code}, {runner.temp:g} C and {runner.vdd:g} V")
    log = runner.simulate(name, compose(title, runner.header, runner.cells, set_code(netlist, code), control))
    try:
        check_log(log, runner.temp)
    except TrimError as error:
        raise TrimError(f"{name}: {error}")
    for figure, value in figures(log):
        print(f"{figure} = {value}")

    if post:
        command = shlex.split(post)
        if command[0].endswith(".py"):
            command.insert(0, sys.executable)
        progress(f"post script {' '.join(command)}")
        result = subprocess.run(command, cwd=runner.root, env=runner.environment,
                                stdout=subprocess.PIPE, text=True)
        sys.stdout.write(result.stdout)
        if result.returncode != 0:
            raise TrimError(f"post script exited with {result.returncode}")
    print(f"code = {code}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="filter runs at the code chosen by the 27 C trim search")
    parser.add_argument("target", help="'trim' for the trim bench, or a deck with a '.param code=8' line")
    parser.add_argument("--post", help="script to run after the deck, in the project root")
    arguments = parser.parse_args(argv)

    try:
        runner = Runner()
        if arguments.target == "trim":
            if arguments.post:
                raise TrimError("the trim bench takes no post script")
            run_trim(runner)
        else:
            run_deck(runner, arguments.target, arguments.post)
    except TrimError as error:
        print(f"{ERROR_PREFIX}{error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
