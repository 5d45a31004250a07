#!/usr/bin/env python3
"""Plots of a sign-off run"""

import argparse
import io
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy
from PIL import Image, PngImagePlugin

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet
import summary
import thd
import trimmed
from datasheet import DatasheetError, shown

DPI = 120
SIZE = (7.0, 4.4)
LIMIT_KB = 80
PALETTE = 128
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
PLOT_CORNERS = ("tt", "ss_cold", "ff_hot")
STARTUP_CORNER = "ss_cold"
TRIMMED_DATA = re.compile(r"^trimmed_code(\d\d)\.txt$")
SUPPLY_PARAM = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
JUDGED_WINDOW = re.compile(r"^\s*meas\s+tran\s+idd_ramp\s+avg\s+i\(vsupply\)\s+from=(\d+(?:\.\d+)?)u\s+to=(\d+(?:\.\d+)?)u\s*$",
                           re.IGNORECASE | re.MULTILINE)
RAMP_SOURCE = re.compile(r"^\s*vsupply\s+vdd\s+0\s+pwl\(0\s+\{vdd\*\(1-ramp\)\}\s+(\d+(?:\.\d+)?)u\s+\{vdd\}\)\s*$",
                         re.IGNORECASE | re.MULTILINE)


def progress(message):
    print(f"figures: {message}", file=sys.stderr, flush=True)


# Run folders

def bench_folders(run, bench, corner, temp):
    """Return the (folder, sample) pairs of a bench at a corner and its own temperature."""
    folder = run.path / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{shown(folder)}: no such folder, so the run holds no {bench} bench")
    found = []
    for case in sorted(path for path in folder.iterdir() if path.is_dir()):
        try:
            where, sample = summary.run_condition(case.name)
        except summary.SummaryError as error:
            raise DatasheetError(f"{shown(folder)}: {error}")
        name, *settings = where.split()
        settings = dict(setting.split("=", 1) for setting in settings)
        if name != corner or set(settings) - {"temp"}:
            continue
        if "temp" in settings and float(settings["temp"]) != temp:
            continue
        found.append((case, sample))
    if not found:
        raise DatasheetError(f"{shown(folder)}: no run at {corner} and {temp:g} C")
    return sorted(found, key=lambda pair: pair[1] or 0)


def figures_of(case, name):
    """Return the values that a run printed under a name, and fail on a run that failed."""
    try:
        found, failure = summary.read_run(case)
    except summary.SummaryError as error:
        raise DatasheetError(str(error))
    if failure:
        raise DatasheetError(f"{shown(case)} failed: {failure}")
    values = [value for figure, value in found if figure == name]
    if not values:
        raise DatasheetError(f"{shown(case)}: no {name} figure")
    return values


def columns(path):
    try:
        first, second = trimmed.read_columns(path)
    except trimmed.TrimError as error:
        raise DatasheetError(str(error))
    return numpy.array(first), numpy.array(second)


def one_file(case, pattern):
    matches = [path for path in case.iterdir() if pattern.match(path.name)]
    if len(matches) != 1:
        raise DatasheetError(f"{shown(case)}: expected one file like {pattern.pattern}, found {len(matches)}")
    return matches[0]


# Drawing

def new_figure(rows=1, columns_count=1, sharex=False, sharey=False):
    figure, axes = pyplot.subplots(rows, columns_count, figsize=SIZE, dpi=DPI, sharex=sharex, sharey=sharey,
                                   squeeze=False)
    return figure, axes


def finish(figure, title, run, path):
    """Title the plot, name its run underneath, and write it with the run's note."""
    figure.suptitle(title, fontsize=11)
    caption = f"{run.command}, {run.date}\n{datasheet.netlist_phrase(run.cells)}"
    figure.text(0.01, 0.01, caption, fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.06, 1, 1))

    # Store the picture with a palette, which keeps a line plot near a third of its RGB size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)
    note = PngImagePlugin.PngInfo()
    note.add_text("Comment", datasheet.figure_note(run.path))
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE).save(path, format="png", optimize=True, pnginfo=note)
    size = path.stat().st_size
    progress(f"drew {path.name.lstrip('.')} ({size // 1024} kB)")
    if size > LIMIT_KB * 1024:
        raise DatasheetError(f"{shown(path)} is {size // 1024} kB, over the {LIMIT_KB} kB allowed")


def row_window(config, name):
    """Return the least and greatest limit of a row of the configuration or its includes."""
    top = datasheet.load_toml(config.path)
    includes = top.get("include", [])
    parts = [top] + [datasheet.load_toml(ROOT / part) for part in ([includes] if isinstance(includes, str) else includes)]
    for spec in (spec for part in parts for spec in part.get("spec", [])):
        if spec["name"] == name:
            if "min" not in spec or "max" not in spec:
                raise DatasheetError(f"row {name} has no min and max to shade")
            return spec["min"], spec["max"]
    raise DatasheetError(f"{shown(config.path)} has no row {name}")


def corner_label(config, corner):
    settings = config.corners[corner]
    return f"{corner} ({settings['temp']:g} C, {settings['vdd']:g} V)"


# Plots

def plot_ac(run, config, path, title):
    figure, axes = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI, gridspec_kw={"width_ratios": [2, 1]})
    whole, zoom = axes
    for corner in PLOT_CORNERS:
        cases = bench_folders(run, "trim", corner, config.corners[corner]["temp"])
        codes = []
        for index, (case, sample) in enumerate(cases):
            data = one_file(case, TRIMMED_DATA)
            codes.append(int(TRIMMED_DATA.match(data.name).group(1)))
            frequencies, gains = columns(data)
            label = None
            if index == len(cases) - 1:
                counted = f"{len(cases)} samples, " if sample is not None else ""
                span = f"code {codes[0]}" if len(set(codes)) == 1 else f"codes {min(codes)} to {max(codes)}"
                label = f"{corner_label(config, corner)},\n{counted}{span}"
            whole.semilogx(frequencies, gains, color=COLOURS[corner], linewidth=0.8, alpha=0.8, label=label)
            zoom.plot(frequencies / 1e6, gains, color=COLOURS[corner], linewidth=0.8, alpha=0.8)

    for axis in axes:
        axis.axhline(-3.0103, color="0.5", linestyle=":", linewidth=0.8)
        axis.grid(True, which="both", linewidth=0.3)
    whole.set_xlabel("Frequency (Hz)")
    zoom.set_xlabel("Frequency (MHz)")
    whole.set_ylabel("Gain (dB)")
    whole.set_ylim(-45, 3)
    whole.legend(fontsize=7, loc="lower left")
    low, high = row_window(config, "cutoff")
    zoom.set_xlim(0.6, 1.4)
    zoom.set_ylim(-6, 0.5)
    zoom.axvspan(low, high, color="0.9", zorder=0)
    zoom.set_title(f"near -3 dB, shaded {low:g} to {high:g} MHz", fontsize=8)
    finish(figure, title, run, path)


def plot_cutoff(run, config, path, title):
    values = datasheet.read_values(run.path / "spec" / "values.csv")
    temps_needed = (-40.0, 27.0, 125.0)

    # Group each row's figures by corner and sample over temperature
    series = {}
    for row_name in ("cutoff", "cutoff_untrimmed"):
        for name, where, value, unit, _ in values:
            if name != row_name:
                continue
            if unit != "MHz":
                raise DatasheetError(f"row {name} is in {unit}, not MHz")
            match = datasheet.WHERE.match(where)
            settings = dict(setting.split("=", 1) for setting in match.group("settings").split())
            corner = match.group("corner")
            if corner not in config.corners:
                raise DatasheetError(f"values.csv names an unknown corner in {where!r}")
            temp = float(settings.get("temp", config.corners[corner]["temp"]))
            sample = int(match.group("sample") or 0)
            series.setdefault((row_name, corner), {}).setdefault(sample, {})[temp] = value

    low, high = row_window(config, "cutoff")
    figure, axes = new_figure(1, len(PLOT_CORNERS), sharey=True)
    for axis, corner in zip(axes[0], PLOT_CORNERS):
        for row_name, style in (("cutoff", "-"), ("cutoff_untrimmed", "--")):
            samples = series.get((row_name, corner))
            if not samples:
                raise DatasheetError(f"values.csv has no figure of row {row_name} at {corner}")
            for number, (sample, points) in enumerate(sorted(samples.items())):
                missing = [temp for temp in temps_needed if temp not in points]
                if missing:
                    raise DatasheetError(f"row {row_name} at {corner}, sample {sample}, has no figure at "
                                         f"{', '.join(f'{temp:g}' for temp in missing)} C")
                label = None
                if number == 0:
                    label = ("after the 27 C trim" if row_name == "cutoff"
                             else f"untrimmed, code {trimmed.DEFAULT_CODE}")
                axis.plot(temps_needed, [points[temp] for temp in temps_needed], style, marker=".",
                          color=COLOURS[corner] if row_name == "cutoff" else "0.55", linewidth=0.7,
                          markersize=3, label=label)
        axis.axhspan(low, high, color="0.9", zorder=0)
        axis.set_title(f"{corner}, {len(series[('cutoff', corner)])} samples", fontsize=9)
        axis.set_xticks(temps_needed)
        axis.set_xlabel("Temperature (C)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6.5, loc="upper left")
    axes[0][0].set_ylabel(f"Cutoff (MHz), shaded {low:g} to {high:g}")
    finish(figure, title, run, path)


def plot_thd(run, config, path, title):
    # Take the corner with the highest THD, as tools/thd.py computes it
    records = []
    for corner in PLOT_CORNERS:
        cases = [case for case, sample in bench_folders(run, "thd", corner, config.corners[corner]["temp"])
                 if sample is None]
        if len(cases) != 1:
            raise DatasheetError(f"expected one nominal thd run at {corner}, found {len(cases)}")
        try:
            times, values = thd.read_samples(cases[0] / "thd.txt")
            samples, periods = thd.whole_periods(times, values, thd.FUNDAMENTAL_HZ)
            records.append((thd.thd_dbc(samples, periods), corner, samples, periods, times))
        except thd.ThdError as error:
            raise DatasheetError(f"{shown(cases[0])}: {error}")
    result, corner, samples, periods, times = max(records, key=lambda record: record[0])

    # Spectrum relative to the fundamental
    count = len(samples)
    step = (times[-1] - times[0]) / (len(times) - 1)
    spectrum = 2 * numpy.abs(numpy.fft.rfft(samples - numpy.mean(samples))) / count
    frequencies = numpy.arange(len(spectrum)) / (count * step)
    fundamental = spectrum[periods]
    levels = 20 * numpy.log10(numpy.maximum(spectrum / fundamental, 1e-12))
    shown_bins = frequencies <= 10.5 * thd.FUNDAMENTAL_HZ

    figure, axes = new_figure()
    axis = axes[0][0]
    axis.vlines(frequencies[shown_bins] / 1e3, -160, levels[shown_bins], color=COLOURS[corner], linewidth=1.2)
    for harmonic in thd.HARMONICS:
        level = levels[harmonic * periods]
        axis.annotate(f"H{harmonic}", (harmonic * thd.FUNDAMENTAL_HZ / 1e3, level), textcoords="offset points",
                      xytext=(0, 4), ha="center", fontsize=7)
    axis.set_ylim(-160, 10)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Level (dBc)")
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"{corner_label(config, corner)}: THD {result:.1f} dBc over {periods} periods, "
                   f"output {fundamental * 1e3:.0f} mV peak at {thd.FUNDAMENTAL_HZ / 1e3:g} kHz", fontsize=8.5)
    finish(figure, title, run, path)


def plot_noise(run, config, path, title):
    figure, axes = new_figure()
    axis = axes[0][0]
    for corner in PLOT_CORNERS:
        cases = [case for case, sample in bench_folders(run, "noise", corner, config.corners[corner]["temp"])
                 if sample is None]
        if len(cases) != 1:
            raise DatasheetError(f"expected one nominal noise run at {corner}, found {len(cases)}")
        total = figures_of(cases[0], "noise_uvrms")[0]
        frequencies, density = columns(cases[0] / "noise_density.txt")
        axis.loglog(frequencies, density * 1e9, color=COLOURS[corner],
                    label=f"{corner_label(config, corner)}, {total:.1f} uVrms from 1 kHz to 1 MHz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7.5, loc="lower left")
    finish(figure, title, run, path)


def plot_startup(run, config, path, title):
    cases = [case for case, sample in bench_folders(run, "startup", STARTUP_CORNER,
                                                     config.corners[STARTUP_CORNER]["temp"]) if sample is None]
    if len(cases) != 1:
        raise DatasheetError(f"expected one nominal startup run at {STARTUP_CORNER}, found {len(cases)}")
    case = cases[0]
    times, current = columns(case / "startup_ramp.txt")
    settle = figures_of(case, "settle_pct")

    # Rebuild the supply from the deck's own ramp, since the deck saves only the supply current. A deck
    # bench leaves run.sp, and the trimmed command leaves the deck of the code it chose.
    deck_path = case / "run.sp" if (case / "run.sp").is_file() else one_file(case, re.compile(r"startup_code\d+\.sp$"))
    deck = deck_path.read_text(errors="replace")
    if (case / "header.spice").is_file():
        deck = (case / "header.spice").read_text(errors="replace") + deck
    supply, ramp, window = SUPPLY_PARAM.search(deck), RAMP_SOURCE.search(deck), JUDGED_WINDOW.search(deck)
    if not supply or not ramp or not window:
        raise DatasheetError(f"{shown(deck_path)}: can't read the supply, its ramp or the judged window")
    vdd, ramp_s = float(supply.group(1)), float(ramp.group(1)) * 1e-6
    start_us, stop_us = float(window.group(1)), float(window.group(2))
    voltage = vdd * numpy.clip(times / ramp_s, 0, 1)

    figure, axes = new_figure(2, 1, sharex=True)
    upper, lower = axes[0][0], axes[1][0]
    upper.plot(times * 1e6, voltage, color="0.3")
    upper.set_ylabel("vdd (V)")
    upper.grid(True, linewidth=0.3)
    lower.plot(times * 1e6, -current * 1e6, color=COLOURS[STARTUP_CORNER], linewidth=0.8)
    lower.axvspan(start_us, stop_us, color="0.85")
    lower.set_ylabel("Supply current (uA)")
    lower.set_xlabel("Time (us)")
    lower.set_ylim(bottom=min(0.0, float(numpy.min(-current * 1e6))))
    lower.grid(True, linewidth=0.3)
    upper.set_title(f"{corner_label(config, STARTUP_CORNER)}: ramp to {vdd:g} V in {ramp_s * 1e6:g} us, current "
                    f"{settle[0]:.2g}% off its forced-on value at {start_us:g} to {stop_us:g} us (shaded)", fontsize=8)
    finish(figure, title, run, path)


PLOTS = {
    "ac_response.png": plot_ac,
    "cutoff_temperature.png": plot_cutoff,
    "thd_spectrum.png": plot_thd,
    "noise_density.png": plot_noise,
    "startup.png": plot_startup,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the plots of doc/figures from a sign-off or signoff sim run")
    parser.add_argument("--run", default=datasheet.DEFAULT_RUN, help=f"run folder (default {datasheet.DEFAULT_RUN})")
    parser.add_argument("--config", default=datasheet.DEFAULT_CONFIG, help="configuration of the run")
    parser.add_argument("--output", default=str(Path(__file__).resolve().parent), help="folder of the plots")
    parser.add_argument("--only", action="append", choices=list(PLOTS), help="write only this plot (repeatable)")
    arguments = parser.parse_args(argv)

    if list(PLOTS) != [name for name, _ in datasheet.FIGURES]:
        print("figures: error: the plots differ from the datasheet's list", file=sys.stderr)
        return 1
    titles = dict(datasheet.FIGURES)
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    names = arguments.only or list(PLOTS)
    asides = {name: output / f".{name}" for name in names}
    try:
        config = datasheet.read_config(arguments.config)
        run = datasheet.describe_run(arguments.run, config, whole=False)
        progress(f"reading {shown(run.path)}, {run.command} of {run.date}")

        # Draw every plot aside first, so that a failure leaves no mixture of runs
        for name in names:
            PLOTS[name](run, config, asides[name], titles[name])
        for name in names:
            asides[name].replace(output / name)
    except DatasheetError as error:
        print(f"figures: error: {error}", file=sys.stderr)
        return 1
    finally:
        for aside in asides.values():
            aside.unlink(missing_ok=True)
    progress(f"wrote {len(names)} plots in {shown(output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
