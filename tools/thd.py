#!/usr/bin/env python3
"""Distortion of the thd bench"""

import argparse
import math
import os
import sys

import numpy

from trimmed import TrimError, read_columns

FUNDAMENTAL_HZ = 200e3
HARMONICS = range(2, 10)

# A step or a window edge may be off by this share of a step, which covers
# the ten digits that wrdata prints
STEP_TOLERANCE = 1e-3


class ThdError(Exception):
    pass


def read_samples(path):
    """Return the time and value columns that ngspice's wrdata wrote."""
    try:
        times, values = read_columns(path)
    except TrimError as error:
        raise ThdError(str(error))
    return numpy.array(times), numpy.array(values)


def whole_periods(times, values, frequency):
    """Return the samples of a whole number of periods and that number.

    The last sample is dropped when it repeats the phase of the first, as it
    does when ngspice linearizes a window that holds whole periods.
    """
    if len(times) < 3:
        raise ThdError(f"only {len(times)} samples")

    steps = numpy.diff(times)
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > STEP_TOLERANCE * step:
        raise ThdError(f"time step is not uniform (from {steps.min():.4g} s to {steps.max():.4g} s)")

    # Try the window without and then with the last sample
    for count in (len(times) - 1, len(times)):
        periods = count * step * frequency
        whole = round(periods)
        if whole >= 1 and abs(periods - whole) / frequency <= STEP_TOLERANCE * step:
            return values[:count], whole
    span = len(times) * step
    raise ThdError(f"window of {span:.6g} s holds {span * frequency:.4f} periods of {frequency:g} Hz, not a whole number")


def harmonic_amplitudes(samples, periods, harmonics):
    """Return the peak amplitude of each harmonic of a whole-period record."""
    count = len(samples)
    highest = max(harmonics)
    if count <= 2 * highest * periods:
        raise ThdError(f"{count} samples over {periods} periods can't resolve harmonic {highest}")

    # Remove DC, then take the exact bins of the harmonics
    spectrum = numpy.fft.rfft(samples - numpy.mean(samples))
    return {harmonic: 2 * abs(spectrum[harmonic * periods]) / count for harmonic in harmonics}


def thd_dbc(samples, periods):
    amplitudes = harmonic_amplitudes(samples, periods, [1, *HARMONICS])
    fundamental = amplitudes.pop(1)
    if fundamental <= 0:
        raise ThdError("no fundamental in the record")
    distortion = math.sqrt(sum(amplitude**2 for amplitude in amplitudes.values()))
    if distortion == 0:
        return -math.inf
    return 20 * math.log10(distortion / fundamental)


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of the thd bench output")
    parser.add_argument("path", nargs="?", help="two-column wrdata file (default: $SIGNOFF_DIR/thd.txt)")
    parser.add_argument("--frequency", type=float, default=FUNDAMENTAL_HZ, help="fundamental in Hz")
    arguments = parser.parse_args(argv)

    path = arguments.path
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("thd: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(os.environ["SIGNOFF_DIR"], "thd.txt")

    try:
        times, values = read_samples(path)
        samples, periods = whole_periods(times, values, arguments.frequency)
        result = thd_dbc(samples, periods)
    except ThdError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"thd: {len(samples)} samples over {periods} periods from {path}", file=sys.stderr)
    print(f"thd_dbc = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
