"""Real-number model tests"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

import model_records
import model_run
from model_run import ModelError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "tools" / "model_run.py"

# The model's cutoff must match the equations to this share of f0
TOLERANCE = 2e-3


def ladder(parameters, code):
    return parameters["r_fixed"] + parameters["r_lsb"] * (15 - code)


def phase_term(lag_deg, s):
    """Return the OTA's phase term: a pole for a lag, a zero over a 50 MHz pole for a lead."""
    w = 2 * math.pi * 1e6
    if lag_deg >= 0:
        return 1 / (1 + s * math.tan(math.radians(lag_deg)) / w)
    pole = 1 / (2 * math.pi * 50e6)
    zero = math.tan(math.radians(-lag_deg) + math.atan(w * pole)) / w
    return (1 + s * zero) / (1 + s * pole)


def common_mode_term(gcm, phase_deg, s):
    """Return the common-mode Gm, gcm_hf (s t)^2/(1 + s t)^2 with magnitude gcm and the phase at 1 MHz."""
    if gcm == 0:
        return 0
    ratio = math.tan(math.radians(180 - phase_deg) / 2)
    constant = ratio / (2 * math.pi * 1e6)
    return gcm * (1 + ratio**2) / ratio**2 * (s * constant) ** 2 / (1 + s * constant) ** 2


def small_signal_gain(parameters, code, frequency):
    """Return H(j*2*pi*f) of the two integrators with lag, common mode, go and parasitics."""
    scale = (ladder(parameters, parameters["code_ref"]) / ladder(parameters, code)) ** parameters["exponent"]
    s = 2j * math.pi * frequency
    y1 = parameters["gm1"] * scale * phase_term(parameters["lag1_deg"], s)
    y2 = parameters["gm2"] * scale * phase_term(parameters["lag2_deg"], s)
    mode1 = common_mode_term(parameters["gcm1"], parameters["gcm1_deg"], s)
    mode2 = common_mode_term(parameters["gcm2"], parameters["gcm2_deg"], s)

    # Each OTA drives y (inp - inn) + mode (inp + inn)/2, and OTA2's inn is vout
    node1 = s * (parameters["c1"] + parameters["cp1"]) + parameters["go1"]
    node2 = s * (parameters["c2"] + parameters["cp2"]) + parameters["go2"] + y2 - mode2 / 2
    return (y1 + mode1 / 2) * (y2 + mode2 / 2) / (node1 * node2 + (y1 - mode1 / 2) * (y2 + mode2 / 2))


def small_signal_cutoff(parameters, code):
    """Return the exact -3 dB point against the DC gain, by bisection."""
    level = abs(small_signal_gain(parameters, code, 0.0)) / math.sqrt(2)
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(small_signal_gain(parameters, code, middle)) > level:
            low = middle
        else:
            high = middle
    return low


def natural_hz(parameters):
    return math.sqrt(parameters["gm1"] * parameters["gm2"] / (parameters["c1"] * parameters["c2"])) / (2 * math.pi)


@pytest.fixture
def ideal():
    return model_run.read_parameters(CASES / "model_ideal.json")


# Known answers

def test_small_signal_reference_is_butterworth(ideal):
    assert small_signal_cutoff(ideal, 8) == pytest.approx(natural_hz(ideal), rel=1e-9)
    assert natural_hz(ideal) == pytest.approx(0.99879e6, rel=1e-5)


def test_ideal_model_reads_natural_frequency(ideal, tmp_path):
    result = model_run.cutoff_hz(ideal, 8, tmp_path)
    assert result == pytest.approx(natural_hz(ideal), rel=TOLERANCE)


def test_pole_at_30_f0_raises_cutoff(ideal, tmp_path):
    pole = model_run.read_parameters(CASES / "model_pole30.json")
    assert math.tan(math.radians(pole["lag1_deg"])) == pytest.approx(1 / 30, rel=1e-8)
    f0 = natural_hz(ideal)
    expected = small_signal_cutoff(pole, 8)
    assert expected / f0 - 1 == pytest.approx(0.049, abs=0.002)

    result = model_run.cutoff_hz(pole, 8, tmp_path)
    assert abs(result - expected) / f0 < TOLERANCE


def test_lead_term_leads_by_its_phase():
    term = phase_term(-0.6, 2j * math.pi * 1e6)
    assert math.degrees(math.atan2(term.imag, term.real)) == pytest.approx(0.6, rel=1e-9)
    assert abs(term) == pytest.approx(1, abs=1e-3)


def test_lead_at_30_f0_lowers_cutoff(ideal, tmp_path):
    lead = dict(ideal, lag1_deg=-math.degrees(math.atan(1 / 30)), lag2_deg=-math.degrees(math.atan(1 / 30)))
    f0 = natural_hz(ideal)
    expected = small_signal_cutoff(lead, 8)
    assert expected / f0 - 1 == pytest.approx(-0.045, abs=0.004)

    result = model_run.cutoff_hz(lead, 8, tmp_path)
    assert abs(result - expected) / f0 < TOLERANCE


def test_common_mode_term_has_its_phasor():
    term = common_mode_term(2e-6, 160.0, 2j * math.pi * 1e6)
    assert abs(term) == pytest.approx(2e-6, rel=1e-9)
    assert math.degrees(math.atan2(term.imag, term.real)) == pytest.approx(160.0, rel=1e-9)
    assert abs(common_mode_term(2e-6, 160.0, 2j * math.pi * 1e4)) < 1e-3 * 2e-6


def test_common_mode_gm_lowers_cutoff(ideal, tmp_path):
    # A common-mode Gm of 5% of Gm at 160 degrees takes 6.5% off the cutoff
    mode = dict(ideal, gcm1=0.05 * ideal["gm1"], gcm1_deg=160.0, gcm2=0.05 * ideal["gm2"], gcm2_deg=160.0)
    f0 = natural_hz(ideal)
    expected = small_signal_cutoff(mode, 8)
    assert expected / f0 - 1 == pytest.approx(-0.065, abs=0.002)

    result = model_run.cutoff_hz(mode, 8, tmp_path)
    assert abs(result - expected) / f0 < TOLERANCE


def test_common_mode_gm_of_one_ota(ideal, tmp_path):
    mode = dict(ideal, gcm2=0.05 * ideal["gm2"], gcm2_deg=150.0)
    expected = small_signal_cutoff(mode, 8)
    assert abs(expected / natural_hz(ideal) - 1) > 0.01
    assert model_run.cutoff_hz(mode, 8, tmp_path) == pytest.approx(expected, rel=TOLERANCE)


def test_design_values_match_equations(tmp_path):
    design = model_run.read_parameters(CASES / "model_design.json")
    expected = small_signal_cutoff(design, 8)
    assert model_run.cutoff_hz(design, 8, tmp_path) == pytest.approx(expected, rel=1e-3)


def test_code_follows_ladder_law(ideal, tmp_path):
    highest = model_run.cutoff_hz(ideal, 15, tmp_path / "code15")
    lowest = model_run.cutoff_hz(ideal, 0, tmp_path / "code0")
    law = (ladder(ideal, 0) / ladder(ideal, 15)) ** ideal["exponent"]
    assert law == pytest.approx(2.2811, rel=1e-4)
    assert highest > lowest
    assert highest / lowest == pytest.approx(law, rel=TOLERANCE)


def test_doubled_gm_doubles_cutoff(ideal, tmp_path):
    doubled = dict(ideal, gm1=2 * ideal["gm1"], gm2=2 * ideal["gm2"])
    result = model_run.cutoff_hz(doubled, 8, tmp_path)
    assert result == pytest.approx(2 * natural_hz(ideal), rel=TOLERANCE)


# Parameter files

@pytest.mark.parametrize(
    "name, message",
    [
        ("model_missing_key.json", "missing parameter.*go2"),
        ("model_extra_key.json", "unknown parameter.*f0"),
        ("model_not_number.json", "gm1 = '35.5u' is not a number"),
        ("model_not_finite.json", "NaN is not a number"),
        ("model_garbled.json", "not valid JSON"),
        ("model_absent.json", "can't read parameter file"),
    ],
)
def test_bad_parameter_file(name, message):
    with pytest.raises(ModelError, match=message):
        model_run.read_parameters(CASES / name)


def test_infinite_value(ideal):
    with pytest.raises(ModelError, match="vs2 = inf is not finite"):
        model_run.check_parameters(dict(ideal, vs2=math.inf))


def test_fractional_code_ref(ideal):
    with pytest.raises(ModelError, match="code_ref = 8.5 is not an integer"):
        model_run.check_parameters(dict(ideal, code_ref=8.5))


def test_command_fails_on_bad_file(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--params", str(CASES / "model_missing_key.json"), "--code", "8",
         "--work", str(tmp_path)],
        capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "missing parameter(s): go2" in result.stderr
    assert "cutoff_hz" not in result.stdout


# Icarus runs and output

def test_model_rejection_raises(ideal, tmp_path):
    with pytest.raises(ModelError, match="lag must lie in -45 to 90 degrees"):
        model_run.cutoff_hz(dict(ideal, lag1_deg=95.0), 8, tmp_path)


def test_model_rejects_large_lead(ideal, tmp_path):
    with pytest.raises(ModelError, match="lag must lie in -45 to 90 degrees"):
        model_run.cutoff_hz(dict(ideal, lag2_deg=-50.0), 8, tmp_path)


@pytest.mark.parametrize("gcm, phase", [(-1e-6, 160.0), (1e-6, 60.0), (1e-6, 180.0)])
def test_model_rejects_bad_common_mode(ideal, tmp_path, gcm, phase):
    with pytest.raises(ModelError, match="gcm must not be negative|phase between 90 and 180"):
        model_run.cutoff_hz(dict(ideal, gcm1=gcm, gcm1_deg=phase), 8, tmp_path)


def test_code_out_of_range(ideal, tmp_path):
    with pytest.raises(ModelError, match="code 16"):
        model_run.cutoff_hz(ideal, 16, tmp_path)


GOOD_OUTPUT = """lpf_model_cutoff_tb: code 8, gm1 3.55e-05 A/V, gm2 3.55e-05 A/V, step 5e-09 s
reference_hz = 4.993757803e+04 gain = 1.000114772e+00
reference_hz = 9.990009990e+04 gain = 1.000425337e+00
dc_gain = 1.000011297e+00
bracket_hz = 1.047120419e+06 1.048951049e+06
cutoff_hz = 1.047318869e+06
"""


def test_parse_known_output():
    assert model_run.parse_cutoff(GOOD_OUTPUT) == pytest.approx(1.047318869e6, rel=1e-12)


@pytest.mark.parametrize(
    "text, message",
    [
        (GOOD_OUTPUT.replace("cutoff_hz = 1.047318869e+06\n", ""), "no cutoff_hz"),
        (GOOD_OUTPUT.replace("cutoff_hz = 1.047318869e+06", "cutoff_hz = 1.04731x"), "unexpected line 6"),
        (GOOD_OUTPUT.replace("cutoff_hz = 1.047318869e+06", "cutoff_hz = nan"), "unexpected line 6"),
        (GOOD_OUTPUT + "cutoff_hz = 1.0e6\n", "twice"),
        (GOOD_OUTPUT.replace("cutoff_hz = 1.047318869e+06", "cutoff_hz = -1.0e6"), "cutoff_hz = -1000000.0"),
        ("ERROR: lpf_model_cutoff_tb.sv:90: something\n" + GOOD_OUTPUT, "unexpected line 1"),
    ],
)
def test_parse_bad_output(text, message):
    with pytest.raises(ModelError, match=message):
        model_run.parse_cutoff(text)


# Distortion records

def test_record_gain_and_purity(ideal, tmp_path):
    row = model_records.level_row(ideal, 8, 20, tmp_path)
    ratio = row["tone_hz"] / natural_hz(ideal)
    assert row["tone_hz"] == pytest.approx(200e3, rel=1e-4)
    assert row["gain"] == pytest.approx(1 / math.sqrt(1 + ratio**4), rel=1e-4)
    assert row["vout_peak_mv"] == pytest.approx(20 * row["gain"], rel=1e-3)
    assert row["thd_dbc"] < -150


def test_record_third_harmonic_is_cubic(tmp_path):
    design = model_run.read_parameters(CASES / "model_design.json")
    low = model_records.level_row(design, 8, 50, tmp_path)
    high = model_records.level_row(design, 8, 100, tmp_path)
    assert high["hd3_dbc"] - low["hd3_dbc"] == pytest.approx(20 * math.log10(2) * 2, abs=0.3)
    assert high["thd_dbc"] == pytest.approx(high["hd3_dbc"], abs=0.1)


@pytest.mark.parametrize(
    "text, message",
    [
        ("tone_hz = 2.0e5\nsamples = 100\n", "vout_peak_v 0 times"),
        ("vout_peak_v = 1.0\nvout_peak_v = 1.0\n", "vout_peak_v 2 times"),
        ("vout_peak_v = 1.0x\n", "printed 'vout_peak_v = 1.0x'"),
        ("vout_peak_v = nan\n", "vout_peak_v = nan"),
    ],
)
def test_record_figure_bad(text, message):
    with pytest.raises(ModelError, match=message):
        model_records.read_figure(text, "vout_peak_v")


# Limits

def test_swing_limit_holds_output(ideal, tmp_path):
    row = model_records.level_row(dict(ideal, vs2=0.05), 8, 200, tmp_path)
    assert row["vout_peak_mv"] == pytest.approx(50.0, abs=1e-6)


def test_current_limit_sets_slew_rate(ideal, tmp_path):
    limited = dict(ideal, is2=1e-7)
    record, _ = model_records.run_tone(limited, 8, 200, 4, tmp_path, "slew")
    step_s = 5e-9
    slew = max(abs(later - earlier) for earlier, later in zip(record, record[1:])) / step_s
    assert slew == pytest.approx(limited["is2"] / limited["c2"], rel=0.02)
    assert slew <= limited["is2"] / limited["c2"] * (1 + 1e-9)
