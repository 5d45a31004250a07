#!/usr/bin/env python3
"""Real-number model against the transistor filter"""

import importlib.util
import json
import math
import sys
from pathlib import Path

import model_run
from filter_parts import filter_parts, run_limits
from trimmed import CODES, ERROR_PREFIX, Runner, TrimError, progress

ROOT = Path(__file__).resolve().parent.parent
PARAMETER_FILE = "model_parameters.json"

# Codes apart for the slope of Gm against the trim resistor
SLOPE_CODES = 4


def ladder():
    """Return the fixed and least-bit units of the trim resistor, from its schematic's generator."""
    specification = importlib.util.spec_from_file_location("lpf_rtrim", ROOT / "xschem" / "lpf_rtrim.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    bits = list(module.BIT_UNITS)
    if bits != [bits[0] * 2 ** index for index in range(4)]:
        raise TrimError(f"trim segments {bits} are not binary")
    return float(module.FIXED_UNITS), float(bits[0])


def resistance(code, fixed, lsb):
    return fixed + lsb * (CODES - 1 - code)


def gm_exponent(gm_code, gm_other, code, other, fixed, lsb):
    """Return the power of 1/R that Gm follows between two codes."""
    if gm_code <= 0 or gm_other <= 0:
        raise TrimError("Gm must be positive at both codes")
    ratio = math.log(resistance(other, fixed, lsb) / resistance(code, fixed, lsb))
    exponent = math.log(gm_code / gm_other) / ratio
    if not 0.3 < exponent < 1.5:
        raise TrimError(f"Gm follows R to the power -{exponent:.3f}, far from a constant-gm reference")
    return exponent


def parameters(code, otas, slope, parts, fixed, lsb):
    """Return the model's parameter set from the sweeps at the code."""
    result = {"code_ref": code, "exponent": slope, "r_fixed": fixed, "r_lsb": lsb, "vcm": 0.9}
    result.update({key: parts[key] for key in ("c1", "c2", "cp1", "cp2")})
    for place, name in ((1, "xota1"), (2, "xota2")):
        ota = otas[name]
        result[f"gm{place}"] = ota["gm1meg"]
        result[f"lag{place}_deg"] = ota["lag_deg"]
        result[f"gcm{place}"] = ota["gcm"]
        result[f"gcm{place}_deg"] = ota["gcm_deg"]
        result[f"go{place}"] = ota["go"]
        result[f"is{place}"] = ota["is"]
        result[f"vs{place}"] = ota["vs"]
    return result


def run(runner):
    fixed, lsb = ladder()

    # Trim at 27 C, then the transistor filter at the corner
    code = runner.search()
    progress(f"transistor AC at code {code}, {runner.temp:g} C and {runner.vdd:g} V")
    transistor = runner.cutoff(f"filter_code{code:02d}", code, search=False)

    # OTA sweeps at the code and at a second code for the slope. Gm is taken
    # at 1 MHz with its phase, because MCD1 and MCD2 lift it by about
    # 0.8% between 10 kHz and the cutoff.
    otas = run_limits(runner, code, f"ota_limits_code{code:02d}")
    other = code + SLOPE_CODES if code < CODES // 2 else code - SLOPE_CODES
    progress(f"OTA Gm at code {other} for the slope against the resistor")
    others = run_limits(runner, other, f"ota_limits_code{other:02d}")
    slopes = [gm_exponent(otas[name]["gm1meg"], others[name]["gm1meg"], code, other, fixed, lsb) for name in otas]
    slope = sum(slopes) / len(slopes)
    parts = filter_parts(runner, otas)

    # Model in Icarus with the measured parameters
    values = parameters(code, otas, slope, parts, fixed, lsb)
    (runner.directory / PARAMETER_FILE).write_text(json.dumps(values, indent=1) + "\n")
    progress(f"model parameters in {runner.directory / PARAMETER_FILE}")
    model = model_run.cutoff_hz(values, code, runner.directory / "model")

    error = 100 * (model - transistor) / transistor
    for place in (1, 2):
        print(f"gm{place}_uav = {values[f'gm{place}'] * 1e6:.6g}")
        print(f"lag{place}_deg = {values[f'lag{place}_deg']:.6g}")
        print(f"go{place}_uav = {values[f'go{place}'] * 1e6:.6g}")
        print(f"gcm{place}_uav = {values[f'gcm{place}'] * 1e6:.6g}")
        print(f"gcm{place}_deg = {values[f'gcm{place}_deg']:.6g}")
    print(f"gm_exponent = {slope:.6g}")
    print(f"c1_pf = {(values['c1'] + values['cp1']) * 1e12:.6g}")
    print(f"c2_pf = {(values['c2'] + values['cp2']) * 1e12:.6g}")
    print(f"transistor_mhz = {transistor / 1e6:.6g}")
    print(f"model_mhz = {model / 1e6:.6g}")
    print(f"cutoff_diff_pct = {error:.4g}")
    print(f"cutoff_err_pct = {abs(error):.4g}")
    print(f"code = {code}")


def main():
    try:
        run(Runner())
    except (TrimError, model_run.ModelError) as error:
        print(f"{ERROR_PREFIX}{error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
