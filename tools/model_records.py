#!/usr/bin/env python3
"""Distortion records of the real-number model"""

import argparse
import math
import sys
from pathlib import Path

import numpy

import model_run
import thd
from model_run import ModelError

TONE_BENCH = model_run.ROOT / "model" / "lpf_model_tone_tb.sv"
TONE_TOP = "lpf_model_tone_tb"

FREQUENCY_HZ = 200e3
SETTLE_S = 20e-6
LEVELS_MV = (20, 50, 100, 150, 200, 250, 300, 350, 400)
LEVEL_CYCLES = 20
SPECTRUM_MV = 100
SPECTRUM_CYCLES = 500
SPECTRUM_TOP_HZ = 2.05e6
HARMONICS = range(2, 10)


def progress(message):
    print(f"model_records: {message}", file=sys.stderr, flush=True)


def read_figure(text, name):
    """Return the one value printed as 'name = number'."""
    values = []
    for line in text.splitlines():
        key, _, value = line.partition(" = ")
        if key.strip() == name:
            try:
                values.append(float(value))
            except ValueError:
                raise ModelError(f"tone bench printed {line.strip()!r}")
    if len(values) != 1:
        raise ModelError(f"tone bench printed {name} {len(values)} times")
    if not math.isfinite(values[0]):
        raise ModelError(f"tone bench printed {name} = {values[0]}")
    return values[0]


def run_tone(parameters, code, amplitude_mv, cycles, work, name, frequency_hz=FREQUENCY_HZ):
    """Run one tone and return its output record and the figures the bench printed."""
    samples_path = Path(work).resolve() / f"{name}.txt"
    options = model_run.parameter_options(parameters, TONE_TOP, {
        "code": code, "amplitude": amplitude_mv * 1e-3, "frequency_hz": frequency_hz,
        "settle_s": SETTLE_S, "cycles": cycles,
    })
    output = model_run.run_icarus([TONE_BENCH, model_run.MODEL], TONE_TOP, options, work, name,
                                  plusargs=[f"+samples={samples_path}"])
    for line in output.splitlines():
        if line.strip() and line.split(" = ")[0] not in ("tone_hz", "samples", "n1_peak_v", "vout_peak_v"):
            raise ModelError(f"tone bench printed an unexpected line: {line.strip()!r}")
    figures = {key: read_figure(output, key) for key in ("tone_hz", "samples", "n1_peak_v", "vout_peak_v")}

    try:
        times, values = thd.read_samples(samples_path)
        record, periods = thd.whole_periods(times, values, figures["tone_hz"])
    except thd.ThdError as error:
        raise ModelError(str(error))
    if periods != cycles:
        raise ModelError(f"{samples_path} holds {periods} periods, not {cycles}")
    return record, figures


def level_row(parameters, code, amplitude_mv, work, frequency_hz=FREQUENCY_HZ):
    record, figures = run_tone(parameters, code, amplitude_mv, LEVEL_CYCLES, work, f"tone_{amplitude_mv:03d}mv",
                               frequency_hz)
    amplitudes = thd.harmonic_amplitudes(record, LEVEL_CYCLES, [1, *HARMONICS])
    fundamental = amplitudes[1]
    return {
        "amplitude_mv": amplitude_mv,
        "thd_dbc": thd.thd_dbc(record, LEVEL_CYCLES),
        "hd2_dbc": 20 * math.log10(max(amplitudes[2], 1e-30) / fundamental),
        "hd3_dbc": 20 * math.log10(max(amplitudes[3], 1e-30) / fundamental),
        "hd5_dbc": 20 * math.log10(max(amplitudes[5], 1e-30) / fundamental),
        "gain": fundamental / (amplitude_mv * 1e-3),
        "n1_peak_mv": 1e3 * figures["n1_peak_v"],
        "vout_peak_mv": 1e3 * figures["vout_peak_v"],
        "tone_hz": figures["tone_hz"],
    }


def spectrum(parameters, code, work, frequency_hz=FREQUENCY_HZ):
    """Return the output spectrum of the long record in dBc, and the tone frequency."""
    record, figures = run_tone(parameters, code, SPECTRUM_MV, SPECTRUM_CYCLES, work, f"spectrum_{SPECTRUM_MV:03d}mv",
                               frequency_hz)
    bins = numpy.abs(numpy.fft.rfft(record - numpy.mean(record))) * 2 / len(record)
    levels = 20 * numpy.log10(numpy.maximum(bins, 1e-30) / bins[SPECTRUM_CYCLES])
    frequencies = numpy.arange(len(bins)) * figures["tone_hz"] / SPECTRUM_CYCLES
    return frequencies, levels, figures["tone_hz"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD over input level and a long output spectrum of the model")
    parser.add_argument("--params", required=True, help="JSON parameter file")
    parser.add_argument("--out", required=True, help="folder for the records")
    parser.add_argument("--code", type=int, help="trim code (default: the parameters' code_ref)")
    parser.add_argument("--frequency", type=float, default=FREQUENCY_HZ, help="tone frequency, Hz (default 200 kHz)")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    try:
        parameters = model_run.read_parameters(arguments.params)
        code = parameters["code_ref"] if arguments.code is None else arguments.code
        if not 0 < arguments.frequency < 5e6:
            raise ModelError(f"tone frequency {arguments.frequency:g} Hz is outside 0 to 5 MHz")
        if not 0 <= code < model_run.CODES:
            raise ModelError(f"code {code} is outside 0 to {model_run.CODES - 1}")
        out.mkdir(parents=True, exist_ok=True)

        # THD over input level
        rows = []
        for amplitude_mv in LEVELS_MV:
            progress(f"{amplitude_mv} mV at {arguments.frequency / 1e3:g} kHz, code {code}")
            rows.append(level_row(parameters, code, amplitude_mv, out, arguments.frequency))
        columns = list(rows[0])
        with open(out / "thd_levels.csv", "w") as stream:
            stream.write(",".join(columns) + "\n")
            for row in rows:
                stream.write(",".join(f"{row[column]:.6g}" for column in columns) + "\n")

        # Long spectrum
        progress(f"{SPECTRUM_MV} mV over {SPECTRUM_CYCLES} cycles for the spectrum")
        frequencies, levels, tone_hz = spectrum(parameters, code, out, arguments.frequency)
        shown = frequencies <= SPECTRUM_TOP_HZ
        with open(out / "spectrum.csv", "w") as stream:
            stream.write("frequency_hz,level_dbc\n")
            for frequency, level in zip(frequencies[shown], levels[shown]):
                stream.write(f"{frequency:.6g},{level:.3f}\n")
        harmonic_bins = {harmonic: harmonic * SPECTRUM_CYCLES for harmonic in HARMONICS}
        others = numpy.ones(len(levels), dtype=bool)
        others[0] = False
        others[[SPECTRUM_CYCLES, *harmonic_bins.values()]] = False
        others &= shown
        spur = int(numpy.argmax(numpy.where(others, levels, -numpy.inf)))
    except (ModelError, thd.ThdError) as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1

    print(f"params = {arguments.params}")
    print(f"code = {code}")
    print("amplitude_mv  thd_dbc  hd2_dbc  hd3_dbc  hd5_dbc  gain    n1_peak_mv  vout_peak_mv")
    for row in rows:
        print(f"{row['amplitude_mv']:12d}  {row['thd_dbc']:7.2f}  {row['hd2_dbc']:7.1f}  {row['hd3_dbc']:7.2f}  "
              f"{row['hd5_dbc']:7.2f}  {row['gain']:.4f}  {row['n1_peak_mv']:10.1f}  {row['vout_peak_mv']:12.1f}")
    print(f"spectrum_tone_hz = {tone_hz:.6f}")
    for harmonic, index in harmonic_bins.items():
        print(f"spectrum_hd{harmonic}_dbc = {levels[index]:.2f}")
    print(f"spectrum_spur_dbc = {levels[spur]:.2f} at {frequencies[spur]:.6g} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
