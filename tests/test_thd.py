"""THD post script tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import thd

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "tools" / "thd.py"


def write_tone(path, harmonics_dbc, start=20e-6, stop=45e-6, step=5e-9, frequency=200e3, endpoint=True):
    """Write a 100 mV tone on 0.9 V in wrdata's format, with harmonics given in dBc."""
    count = round((stop - start) / step) + (1 if endpoint else 0)
    with open(path, "w") as stream:
        for index in range(count):
            time = start + index * step
            value = 0.9 + 0.1 * math.sin(2 * math.pi * frequency * time)
            for harmonic, level in harmonics_dbc.items():
                value += 0.1 * 10 ** (level / 20) * math.cos(2 * math.pi * harmonic * frequency * time + 0.3 * harmonic)
            stream.write(f" {time:.10e} {value:.10e} \n")
    return path


def compute(path):
    times, values = thd.read_samples(path)
    samples, periods = thd.whole_periods(times, values, 200e3)
    return thd.thd_dbc(samples, periods), periods


def test_second_and_third_harmonic(tmp_path):
    result, periods = compute(write_tone(tmp_path / "thd.txt", {2: -40, 3: -50}))
    expected = 20 * math.log10(math.hypot(10 ** (-40 / 20), 10 ** (-50 / 20)))
    assert periods == 5
    assert result == pytest.approx(-39.586, abs=0.01)
    assert result == pytest.approx(expected, abs=0.01)


def test_window_without_endpoint(tmp_path):
    result, periods = compute(write_tone(tmp_path / "thd.txt", {2: -40}, endpoint=False))
    assert periods == 5
    assert result == pytest.approx(-40.0, abs=0.01)


def test_ninth_counts_and_tenth_does_not(tmp_path):
    ninth, _ = compute(write_tone(tmp_path / "ninth.txt", {9: -45}))
    tenth, _ = compute(write_tone(tmp_path / "tenth.txt", {3: -60, 10: -20}))
    assert ninth == pytest.approx(-45.0, abs=0.01)
    assert tenth == pytest.approx(-60.0, abs=0.01)


def test_pure_sine(tmp_path):
    result, _ = compute(write_tone(tmp_path / "thd.txt", {}))
    assert result < -120


def test_missing_file(tmp_path):
    with pytest.raises(thd.ThdError, match="no such file"):
        thd.read_samples(tmp_path / "thd.txt")


def test_garbled_line():
    with pytest.raises(thd.ThdError, match=r"thd_garbled.txt:3"):
        thd.read_samples(CASES / "thd_garbled.txt")


def test_window_not_whole(tmp_path):
    path = write_tone(tmp_path / "thd.txt", {2: -40}, stop=42.5e-6)
    times, values = thd.read_samples(path)
    with pytest.raises(thd.ThdError, match="not a whole number"):
        thd.whole_periods(times, values, 200e3)


def test_step_not_uniform():
    times, values = thd.read_samples(CASES / "thd_nonuniform.txt")
    with pytest.raises(thd.ThdError, match="not uniform"):
        thd.whole_periods(times, values, 200e3)


def test_too_few_points():
    times, values = thd.read_samples(CASES / "thd_short.txt")
    samples, periods = thd.whole_periods(times, values, 200e3)
    assert periods == 1
    with pytest.raises(thd.ThdError, match="can't resolve harmonic 9"):
        thd.thd_dbc(samples, periods)


def run_script(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_prints_figure(tmp_path):
    write_tone(tmp_path / "thd.txt", {2: -40, 3: -50})
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "thd_dbc = -39.586\n"


@pytest.mark.parametrize("case", [None, "thd_garbled.txt", "thd_nonuniform.txt", "thd_short.txt"])
def test_script_fails(tmp_path, case):
    if case:
        (tmp_path / "thd.txt").write_text((CASES / case).read_text())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("thd: ")
