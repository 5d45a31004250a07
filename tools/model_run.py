#!/usr/bin/env python3
"""Real-number model runs"""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "lpf_model.sv"
CUTOFF_BENCH = ROOT / "model" / "lpf_model_cutoff_tb.sv"
CUTOFF_TOP = "lpf_model_cutoff_tb"

KEYS = (
    "code_ref", "exponent", "r_fixed", "r_lsb", "vcm", "c1", "c2", "cp1", "cp2",
    "gm1", "lag1_deg", "go1", "is1", "vs1", "gcm1", "gcm1_deg",
    "gm2", "lag2_deg", "go2", "is2", "vs2", "gcm2", "gcm2_deg",
)
INTEGER_KEYS = ("code_ref",)
CODES = 16

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CUTOFF_LINES = (
    re.compile(r"^lpf_model_cutoff_tb: code \d+, gm1 \S+ A/V, gm2 \S+ A/V, step \S+ s$"),
    re.compile(rf"^reference_hz = {NUMBER} gain = {NUMBER}$"),
    re.compile(rf"^dc_gain = {NUMBER}$"),
    re.compile(rf"^bracket_hz = {NUMBER} {NUMBER}$"),
    re.compile(rf"^cutoff_hz = {NUMBER}$"),
)


class ModelError(Exception):
    pass


def progress(message):
    print(f"model_run: {message}", file=sys.stderr, flush=True)


# Parameters

def check_parameters(parameters):
    """Return the parameters as numbers, or raise on a missing, extra or bad key."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be a JSON object")
    missing = [key for key in KEYS if key not in parameters]
    extra = sorted(key for key in parameters if key not in KEYS)
    if missing:
        raise ModelError(f"missing parameter(s): {', '.join(missing)}")
    if extra:
        raise ModelError(f"unknown parameter(s): {', '.join(extra)}")

    checked = {}
    for key in KEYS:
        value = parameters[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"parameter {key} = {value!r} is not a number")
        if not math.isfinite(value):
            raise ModelError(f"parameter {key} = {value!r} is not finite")
        if key in INTEGER_KEYS:
            if value != int(value):
                raise ModelError(f"parameter {key} = {value!r} is not an integer")
            checked[key] = int(value)
        else:
            checked[key] = float(value)
    if not 0 <= checked["code_ref"] < CODES:
        raise ModelError(f"parameter code_ref = {checked['code_ref']} is outside 0 to {CODES - 1}")
    return checked


def reject_constant(text):
    raise ValueError(f"{text} is not a number")


def read_parameters(path):
    """Read a parameter file, which must hold exactly the model's keys."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"can't read parameter file {path}: {error.strerror}")
    try:
        parameters = json.loads(text, parse_constant=reject_constant)
    except ValueError as error:
        raise ModelError(f"parameter file {path} is not valid JSON: {error}")
    try:
        return check_parameters(parameters)
    except ModelError as error:
        raise ModelError(f"{path}: {error}")


def parameter_options(parameters, top, extra=None):
    """Return the iverilog options that set the bench's parameters."""
    values = dict(parameters)
    values.update(extra or {})
    options = []
    for key, value in values.items():
        text = str(value) if isinstance(value, int) else repr(float(value))
        options.append(f"-P{top}.{key}={text}")
    return options


# Icarus runs

def run_icarus(sources, top, options, work, name, plusargs=()):
    """Compile and run one bench in its work folder, and return what it printed."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    program = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compile_command = ["iverilog", "-g2012", "-I", str(MODEL.parent), "-s", top, "-o", str(program), *options,
                       *map(str, sources)]
    run_command = ["vvp", "-n", str(program), *plusargs]

    try:
        compiled = subprocess.run(compile_command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed")
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise ModelError(f"iverilog failed (exit {compiled.returncode}): {compiled.stderr.strip()[-2000:]}")

    try:
        ran = subprocess.run(run_command, capture_output=True, text=True, cwd=work)
    except FileNotFoundError:
        raise ModelError("vvp is not installed")
    log.write_text(" ".join(compile_command) + "\n" + compiled.stderr + ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ModelError(f"vvp failed (exit {ran.returncode}), see {log}: {(ran.stdout + ran.stderr).strip()[-2000:]}")
    if ran.stderr.strip():
        raise ModelError(f"vvp wrote to stderr, see {log}: {ran.stderr.strip()[-2000:]}")
    return ran.stdout


def parse_cutoff(text):
    """Return the cutoff from the cutoff bench's output, which must hold only known lines."""
    cutoff = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not any(pattern.match(line) for pattern in CUTOFF_LINES):
            raise ModelError(f"unexpected line {number} of the cutoff bench: {line!r}")
        if line.startswith("cutoff_hz"):
            if cutoff is not None:
                raise ModelError("the cutoff bench printed cutoff_hz twice")
            cutoff = float(line.split("=", 1)[1])
    if cutoff is None:
        raise ModelError("the cutoff bench printed no cutoff_hz")
    if not math.isfinite(cutoff) or cutoff <= 0:
        raise ModelError(f"the cutoff bench printed cutoff_hz = {cutoff}")
    return cutoff


def cutoff_hz(parameters, code, work_folder):
    """Return the model's -3 dB frequency at a trim code, from an Icarus run."""
    parameters = check_parameters(parameters)
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ModelError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
    options = parameter_options(parameters, CUTOFF_TOP, {"code": code})
    output = run_icarus([CUTOFF_BENCH, MODEL], CUTOFF_TOP, options, work_folder, f"cutoff_code{code:02d}")
    return parse_cutoff(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cutoff of the real-number model at one trim code")
    parser.add_argument("--params", required=True, help="JSON parameter file")
    parser.add_argument("--code", required=True, type=int, help="trim code, 0 to 15")
    parser.add_argument("--work", required=True, help="folder for the compiled bench and its log")
    arguments = parser.parse_args(argv)

    try:
        parameters = read_parameters(arguments.params)
        progress(f"running the cutoff bench at code {arguments.code} in {arguments.work}")
        result = cutoff_hz(parameters, arguments.code, arguments.work)
    except ModelError as error:
        print(f"model_run: error: {error}", file=sys.stderr)
        return 1
    print(f"cutoff_hz = {result:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
