#!/usr/bin/env python3
"""Input limit of the two-OTA low-pass"""

import argparse
import cmath
import math
import sys

# Points of the band search; the peak found on the grid is then refined
GRID_POINTS = 4000
REFINE_STEPS = 60


class InputLimitError(Exception):
    pass


def number(name, value):
    """Return a finite, positive float, or raise."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise InputLimitError(f"{name} is not a number: {value!r}")
    if not math.isfinite(result) or result <= 0:
        raise InputLimitError(f"{name} must be finite and positive, not {value!r}")
    return result


def responses(frequency, gm1, gm2, c1, c2):
    """Return H1, H2, Y1 and Y2 at one frequency.

    OTA1 integrates vin - vout onto C1 at n1, and OTA2 integrates n1 - vout
    onto C2 at vout. Hk is the gain from vin to OTA k's output node and Yk
    the transadmittance from vin to OTA k's output current.
    """
    s = 2j * math.pi * frequency
    denominator = s * s * c1 * c2 + s * c1 * gm2 + gm1 * gm2
    h2 = gm1 * gm2 / denominator
    h1 = gm1 * (s * c2 + gm2) / denominator
    y1 = gm1 * (1 - h2)
    y2 = gm2 * (h1 - h2)
    return {"h1": h1, "h2": h2, "y1": y1, "y2": y2}


def band_maxima(gm1, gm2, c1, c2, top_hz):
    """Return the greatest magnitude of H1, H2, Y1 and Y2 from 0 Hz to top_hz, and where each lies."""
    gm1, gm2 = number("gm1", gm1), number("gm2", gm2)
    c1, c2 = number("c1", c1), number("c2", c2)
    top_hz = number("top of the band", top_hz)

    def magnitudes(frequency):
        return {name: abs(value) for name, value in responses(frequency, gm1, gm2, c1, c2).items()}

    # Grid from DC to the top, logarithmic above a ten-thousandth of it
    lowest = top_hz * 1e-4
    grid = [0.0] + [lowest * (top_hz / lowest) ** (index / (GRID_POINTS - 1)) for index in range(GRID_POINTS)]
    grid[-1] = top_hz
    table = [magnitudes(frequency) for frequency in grid]

    maxima = {}
    for name in ("h1", "h2", "y1", "y2"):
        index = max(range(len(grid)), key=lambda place: table[place][name])
        best_frequency, best = grid[index], table[index][name]

        # Refine an inner peak by golden-section search between its neighbours
        if 0 < index < len(grid) - 1:
            low, high = grid[index - 1], grid[index + 1]
            ratio = (math.sqrt(5) - 1) / 2
            for _ in range(REFINE_STEPS):
                first = high - ratio * (high - low)
                second = low + ratio * (high - low)
                if magnitudes(first)[name] >= magnitudes(second)[name]:
                    high = second
                else:
                    low = first
            middle = (low + high) / 2
            if magnitudes(middle)[name] > best:
                best_frequency, best = middle, magnitudes(middle)[name]
        maxima[name] = (best, best_frequency)
    return maxima


def input_bound(otas, gm1, gm2, c1, c2, top_hz):
    """Return the input bound and its terms.

    otas holds, for OTA 1 and 2, a mapping with its saturation voltage "vs"
    (V, about the common mode) and saturation current "is" (A). The bound is
    the least of Vs_k/abs(Hk)max and Is_k/abs(Yk)max over the band.
    """
    if len(otas) != 2:
        raise InputLimitError(f"expected two OTAs, got {len(otas)}")
    maxima = band_maxima(gm1, gm2, c1, c2, top_hz)
    terms = {}
    for place, ota in enumerate(otas, start=1):
        for key in ("vs", "is"):
            if key not in ota:
                raise InputLimitError(f"OTA{place} has no {key}")
        vs = number(f"vs of OTA{place}", ota["vs"])
        current = number(f"is of OTA{place}", ota["is"])
        terms[f"vs{place}/h{place}"] = vs / maxima[f"h{place}"][0]
        terms[f"is{place}/y{place}"] = current / maxima[f"y{place}"][0]
    binding = min(terms, key=terms.get)
    return {"bound": terms[binding], "binding": binding, "terms": terms, "maxima": maxima}


def main(argv=None):
    parser = argparse.ArgumentParser(description="input bound of the two-OTA low-pass over a band")
    parser.add_argument("--gm1", required=True, help="transconductance of OTA1, A/V")
    parser.add_argument("--gm2", required=True, help="transconductance of OTA2, A/V")
    parser.add_argument("--c1", required=True, help="capacitance on n1, F")
    parser.add_argument("--c2", required=True, help="capacitance on vout, F")
    parser.add_argument("--vs1", required=True, help="saturation voltage of OTA1, V")
    parser.add_argument("--vs2", required=True, help="saturation voltage of OTA2, V")
    parser.add_argument("--is1", required=True, help="saturation current of OTA1, A")
    parser.add_argument("--is2", required=True, help="saturation current of OTA2, A")
    parser.add_argument("--top", required=True, help="top of the band, Hz")
    arguments = parser.parse_args(argv)

    try:
        result = input_bound([{"vs": arguments.vs1, "is": arguments.is1}, {"vs": arguments.vs2, "is": arguments.is2}],
                             arguments.gm1, arguments.gm2, arguments.c1, arguments.c2, arguments.top)
    except InputLimitError as error:
        print(f"input_limit: error: {error}", file=sys.stderr)
        return 1

    for name in ("h1", "h2"):
        value, frequency = result["maxima"][name]
        print(f"{name}_max = {value:.6g}")
        print(f"{name}_max_hz = {frequency:.6g}")
    for name in ("y1", "y2"):
        value, frequency = result["maxima"][name]
        print(f"{name}_max_uav = {value * 1e6:.6g}")
        print(f"{name}_max_hz = {frequency:.6g}")
    for name, value in result["terms"].items():
        print(f"term {name}: {value * 1e3:.4g} mV")
    print(f"binding term: {result['binding']}")
    print(f"bound_mv = {result['bound'] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
