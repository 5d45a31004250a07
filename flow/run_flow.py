#!/usr/bin/env python3
"""Trim register through the stock flow"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "lpf_trim_reg.sdc"
DERATE = 0.05
REPORT_DIGITS = 4
NUM_CORES = 2
FLOW_VARIABLES = ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR",
                  "LOG_DIR", "OBJECTS_DIR", "OPENROAD_EXE")
CHECKS = {"setup": "max", "hold": "min"}

VIOLATION_LINES = {
    "type": re.compile(r"^violation type: \S.*$"),
    "srcs": re.compile(r"^srcs:( .*)?$"),
    "bbox": re.compile(r"^bbox = \( ?-?[\d.]+, -?[\d.]+ ?\) - \( ?-?[\d.]+, -?[\d.]+ ?\) on Layer \S+$"),
}
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")

TIMING_TCL = """\
# Load the routed design at one corner
define_corners {corner}
foreach library {{{libraries}}} {{
  read_liberty -corner {corner} $library
}}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

# Derate here too, so that the figure never rests on the SDC alone
set_timing_derate -early -cell_delay {early}
set_timing_derate -early -net_delay {early}
set_timing_derate -late -cell_delay {late}
set_timing_derate -late -net_delay {late}

# Write the constraint check and the worst paths
sta::redirect_file_begin {folder}/{corner}_check.rpt
check_setup -verbose
sta::redirect_file_end
report_checks -path_delay max -digits {digits} > {folder}/{corner}_setup.rpt
report_checks -path_delay min -digits {digits} > {folder}/{corner}_hold.rpt
"""


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def route_violations(report):
    counts = {kind: 0 for kind in VIOLATION_LINES}
    for number, line in enumerate(report.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        kind = next((kind for kind, pattern in VIOLATION_LINES.items() if pattern.match(line)), None)
        if kind is None:
            raise FlowError(f"route DRC report line {number} not understood: {line!r}")
        counts[kind] += 1
    if len(set(counts.values())) != 1:
        raise FlowError(f"route DRC report has unmatched entries: {counts}")
    return counts["type"]


def route_metric(metrics):
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool):
        raise FlowError("route metrics hold no integer detailedroute__route__drc_errors")
    return value


def drc_violations(report_path, metrics_path):
    count = route_violations(read_text(report_path))
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics {metrics_path} not readable: {error}") from error
    logged = route_metric(metrics)
    if logged != count:
        raise FlowError(f"route DRC report lists {count} violations, the route metrics {logged}")
    return count


def worst_slack(report, path_type):
    types = []
    slacks = []
    for line in report.splitlines():
        found = PATH_TYPE.match(line)
        if found:
            types.append(found.group(1))
            continue
        found = SLACK.match(line)
        if found:
            text, state = found.groups()
            if text.startswith("-") != (state == "VIOLATED"):
                raise FlowError(f"slack {text} marked {state}")

            # Read a violated slack that prints as zero as one step of the report below it
            value = float(text)
            if state == "VIOLATED" and value == 0:
                value = -(10.0 ** -REPORT_DIGITS)
            slacks.append(value)
    if not slacks:
        raise FlowError("timing report holds no path")
    if len(types) != len(slacks):
        raise FlowError(f"timing report holds {len(types)} path types and {len(slacks)} slacks")
    if set(types) != {path_type}:
        raise FlowError(f"timing report has paths of type {sorted(set(types))}, expected {path_type}")
    return min(slacks)


def constraints_clean(report):
    if report.strip():
        raise FlowError("check_setup reports untimed or ill-constrained paths:\n" + report.strip())


def timing_figures(folder, corners):
    figures = {}
    for corner in corners:
        constraints_clean(read_text(Path(folder) / f"{corner}_check.rpt"))
        for check, path_type in CHECKS.items():
            text = read_text(Path(folder) / f"{corner}_{check}.rpt")
            try:
                figures[f"{check}_slack_{corner}_ns"] = worst_slack(text, path_type)
            except FlowError as error:
                raise FlowError(f"{corner} {check}: {error}") from error
    for check in CHECKS:
        figures[f"{check}_slack_ns"] = min(figures[f"{check}_slack_{corner}_ns"] for corner in corners)
    return figures


def run(command, log, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def make_command(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to OpenROAD-flow-scripts")
    return ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}"]


def flow_variables(work):
    command = make_command(work) + [f"print-{name}" for name in FLOW_VARIABLES]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not read the flow settings:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in FLOW_VARIABLES:
            values[name] = value.strip()
    missing = [name for name in FLOW_VARIABLES if not values.get(name)]
    if missing:
        raise FlowError(f"the flow settings lack {', '.join(missing)}")
    return values


def run_flow(work, settings):
    # Clear the last run so that no stale step is reused
    for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR"):
        folder = Path(settings[name])
        if work not in folder.parents:
            raise FlowError(f"{name} {folder} lies outside {work}")
        if folder.exists():
            shutil.rmtree(folder)

    progress(f"running the stock flow in {work} (log make.log)")
    run(make_command(work) + ["finish"], work / "make.log", work)


def run_timing(work, settings, corners):
    folder = work / "timing"
    folder.mkdir(exist_ok=True)
    results = Path(settings["RESULTS_DIR"])
    for corner in corners:
        for old in folder.glob(f"{corner}_*.rpt"):
            old.unlink()

        # Write and run one session for the corner
        libraries = settings[f"{corner.upper()}_LIB_FILES"].split()
        script = folder / f"{corner}.tcl"
        script.write_text(TIMING_TCL.format(
            corner=corner, libraries=" ".join(libraries), odb=results / "6_final.odb", sdc=SDC,
            spef=results / "6_final.spef", early=f"{1 - DERATE:.4f}", late=f"{1 + DERATE:.4f}",
            folder=folder, digits=REPORT_DIGITS))
        progress(f"timing the routed design at the {corner} corner")
        run([settings["OPENROAD_EXE"], "-no_init", "-threads", "1", "-exit", str(script)],
            folder / f"{corner}.log", work)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="output folder (default $SIGNOFF_DIR)")
    parser.add_argument("--reread", action="store_true", help="read the reports of an earlier run only")
    args = parser.parse_args(argv)

    try:
        work = args.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
        if work is None:
            raise FlowError("give --work or set SIGNOFF_DIR")
        work = work.resolve()
        work.mkdir(parents=True, exist_ok=True)
        settings = flow_variables(work)
        corners = settings["CORNERS"].split()
        if sorted(corners) != ["fast", "slow"]:
            raise FlowError(f"the flow's CORNERS are {corners}, expected slow and fast")

        # Run the flow and time the routed design
        if not args.reread:
            run_flow(work, settings)
            run_timing(work, settings, corners)

        # Read the figures
        progress(f"reading the reports in {work}")
        reports = Path(settings["REPORTS_DIR"])
        figures = {"drc_violations": drc_violations(reports / "5_route_drc.rpt",
                                                     Path(settings["LOG_DIR"]) / "5_2_route.json")}
        figures.update(timing_figures(work / "timing", corners))
    except (FlowError, OSError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.{REPORT_DIGITS}f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
