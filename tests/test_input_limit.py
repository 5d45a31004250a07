"""Input limit calculation"""

import math

import pytest

import input_limit
from input_limit import InputLimitError, band_maxima, input_bound

# Published 3 MHz Butterworth case, Analog Signal Processing, section 8.3
PUBLISHED = {"gm1": 1.33e-3, "gm2": 1.33e-3, "c1": 100e-12, "c2": 50e-12}
PUBLISHED_OTA = {"vs": 3.27, "is": 560e-6}

# This filter at its design values
DESIGN = {"gm1": 35.5e-6, "gm2": 35.5e-6, "c1": 8e-12, "c2": 4e-12}


def test_published_case_over_its_passband():
    result = input_bound([PUBLISHED_OTA, PUBLISHED_OTA], top_hz=3e6, **PUBLISHED)
    assert result["maxima"]["y1"][0] == pytest.approx(1632e-6, rel=0.005)
    assert result["maxima"]["y2"][0] == pytest.approx(666e-6, rel=0.005)
    assert result["bound"] == pytest.approx(0.34, rel=0.015)
    assert result["binding"] == "is1/y1"


def test_wider_band_raises_y1():
    narrow = band_maxima(top_hz=3e6, **PUBLISHED)
    wide = input_bound([PUBLISHED_OTA, PUBLISHED_OTA], top_hz=10e6, **PUBLISHED)
    assert wide["maxima"]["y1"][0] == pytest.approx(1692e-6, rel=0.003)
    assert wide["maxima"]["y1"][0] > narrow["y1"][0] * 1.03
    assert wide["bound"] == pytest.approx(0.331, rel=0.003)

    # Y2 and both gains peak inside 3 MHz, so they do not move
    for name in ("h1", "h2", "y2"):
        assert wide["maxima"][name][0] == pytest.approx(narrow[name][0], rel=1e-6)


def test_design_maxima_scale_with_gm():
    maxima = band_maxima(top_hz=10e6, **DESIGN)
    gm = DESIGN["gm1"]
    assert maxima["y1"][0] == pytest.approx(1.272 * gm, rel=0.002)
    assert maxima["y1"][1] == pytest.approx(1.27e6, rel=0.01)
    assert maxima["y2"][0] == pytest.approx(0.5 * gm, rel=0.002)
    assert maxima["h1"][0] == pytest.approx(1.029, rel=0.001)
    assert maxima["h2"][0] == pytest.approx(1.0, rel=1e-6)


def test_saturation_current_binds():
    ota = {"vs": 0.45, "is": 8.8e-6}
    result = input_bound([ota, ota], top_hz=10e6, **DESIGN)
    assert result["binding"] == "is1/y1"
    assert result["bound"] == pytest.approx(8.8e-6 / (1.272 * 35.5e-6), rel=0.003)


def test_saturation_voltage_binds():
    ota = {"vs": 0.1, "is": 8.8e-6}
    result = input_bound([ota, ota], top_hz=10e6, **DESIGN)
    assert result["binding"] == "vs1/h1"
    assert result["bound"] == pytest.approx(0.1 / 1.029, rel=0.002)


@pytest.mark.parametrize("weak", [1, 2])
def test_weaker_ota_binds_in_either_place(weak):
    strong = {"vs": 0.5, "is": 20e-6}
    low = {"vs": 0.5, "is": 5e-6}
    otas = [low, strong] if weak == 1 else [strong, low]
    result = input_bound(otas, top_hz=10e6, **DESIGN)
    share = 1.272 if weak == 1 else 0.5
    assert result["binding"] == f"is{weak}/y{weak}"
    assert result["bound"] == pytest.approx(5e-6 / (share * 35.5e-6), rel=0.003)


@pytest.mark.parametrize("weak", [1, 2])
def test_lower_swing_binds_in_either_place(weak):
    strong = {"vs": 0.6, "is": 50e-6}
    low = {"vs": 0.05, "is": 50e-6}
    otas = [low, strong] if weak == 1 else [strong, low]
    result = input_bound(otas, top_hz=10e6, **DESIGN)
    assert result["binding"] == f"vs{weak}/h{weak}"
    gain = 1.029 if weak == 1 else 1.0
    assert result["bound"] == pytest.approx(0.05 / gain, rel=0.002)


@pytest.mark.parametrize("ota", [
    {"vs": 0.4},
    {"is": 8e-6},
    {"vs": "abc", "is": 8e-6},
    {"vs": 0.4, "is": -8e-6},
    {"vs": 0.4, "is": math.nan},
    {"vs": 0.4, "is": math.inf},
])
def test_bad_ota_input_fails(ota):
    with pytest.raises(InputLimitError):
        input_bound([ota, {"vs": 0.4, "is": 8e-6}], top_hz=10e6, **DESIGN)


@pytest.mark.parametrize("name, value", [("gm1", 0), ("c2", "4p"), ("top_hz", None), ("c1", -8e-12)])
def test_bad_filter_input_fails(name, value):
    parts = dict(DESIGN, top_hz=10e6)
    parts[name] = value
    with pytest.raises(InputLimitError):
        input_bound([{"vs": 0.4, "is": 8e-6}] * 2, **parts)


def test_one_ota_fails():
    with pytest.raises(InputLimitError):
        input_bound([{"vs": 0.4, "is": 8e-6}], top_hz=10e6, **DESIGN)


ARGUMENTS = ["--gm1", "1.33e-3", "--gm2", "1.33e-3", "--c1", "100e-12", "--c2", "50e-12",
             "--vs1", "3.27", "--vs2", "3.27", "--is1", "560e-6", "--is2", "560e-6", "--top", "3e6"]


def test_command_prints_bound(capsys):
    assert input_limit.main(ARGUMENTS) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "binding term: is1/y1" in lines
    value = float(next(line for line in lines if line.startswith("bound_mv = ")).split("=")[1])
    assert value == pytest.approx(343.5, abs=0.5)


def test_command_fails_on_garbled_value(capsys):
    garbled = list(ARGUMENTS)
    garbled[garbled.index("--is2") + 1] = "560u"
    assert input_limit.main(garbled) == 1
    assert "bound_mv" not in capsys.readouterr().out


def test_command_fails_on_missing_value():
    with pytest.raises(SystemExit) as stop:
        input_limit.main(ARGUMENTS[:-2])
    assert stop.value.code != 0
