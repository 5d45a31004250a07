"""Model bench parameters"""

import pytest

import model_run
from model_bench import gm_exponent, ladder, parameters, resistance
from trimmed import TrimError


def test_ladder_comes_from_the_trim_generator():
    assert ladder() == (10.0, 1.0)
    assert resistance(15, 10.0, 1.0) == 10.0
    assert resistance(0, 10.0, 1.0) == 25.0


@pytest.mark.parametrize("code, other", [(9, 5), (3, 7)])
def test_exponent_of_a_known_law_in_both_directions(code, other):
    gm = {value: 30e-6 * (resistance(8, 10, 1) / resistance(value, 10, 1)) ** 0.9 for value in (code, other)}
    assert gm_exponent(gm[code], gm[other], code, other, 10, 1) == pytest.approx(0.9, rel=1e-9)


def test_exponent_of_a_swapped_pair_fails():
    # A Gm that falls as the code rises gives a negative power, which no reference makes
    with pytest.raises(TrimError):
        gm_exponent(30e-6, 36e-6, 12, 8, 10, 1)


@pytest.mark.parametrize("first, second", [(0, 30e-6), (30e-6, -1e-6)])
def test_exponent_of_a_missing_gm_fails(first, second):
    with pytest.raises(TrimError):
        gm_exponent(first, second, 9, 5, 10, 1)


def test_parameters_keep_each_ota_apart():
    otas = {
        "xota1": {"gm": 34e-6, "gm1meg": 35e-6, "lag_deg": 0.8, "gcm": 4e-7, "gcm_deg": 161.0, "go": 5e-8,
                  "is": 8e-6, "vs": 0.5},
        "xota2": {"gm": 35e-6, "gm1meg": 36e-6, "lag_deg": 0.9, "gcm": 5e-7, "gcm_deg": 162.0, "go": 6e-8,
                  "is": 9e-6, "vs": 0.6},
    }
    parts = {"c1": 8e-12, "c2": 4e-12, "cp1": 2e-14, "cp2": 3e-14}
    values = parameters(9, otas, 0.92, parts, 10.0, 1.0)
    assert values["gm1"] == 35e-6 and values["gm2"] == 36e-6
    assert values["lag1_deg"] == 0.8 and values["lag2_deg"] == 0.9
    assert values["gcm1"] == 4e-7 and values["gcm2_deg"] == 162.0
    model_run.check_parameters(values)
    assert values["is1"] == 8e-6 and values["vs2"] == 0.6
    assert values["cp2"] == 3e-14 and values["code_ref"] == 9
