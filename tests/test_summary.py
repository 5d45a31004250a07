"""Run summary tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import summary
from summary import SummaryError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "tools" / "summary.py"


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "summary_runs", folder)
    return folder


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def rows_of(stdout):
    """Return the table lines keyed by bench, figure and where."""
    found = {}
    for line in stdout.splitlines()[1:]:
        if line.startswith(("row ", "MISS ", "summary:")):
            continue
        cells = [cell for cell in line.split("  ") if cell.strip()]
        found[tuple(cell.strip() for cell in cells[:3])] = [cell.strip() for cell in cells[3:]]
    return found


# Run folders

@pytest.mark.parametrize("name, where, sample", [
    ("tt", "tt", None),
    ("tt_sample_7", "tt", 7),
    ("ss_cold_temp_-40_sample_2", "ss_cold temp=-40", 2),
    ("ff_hot_temp_125.0", "ff_hot temp=125", None),
    ("ss_cold_low_rc", "ss_cold_low_rc", None),
    ("ff_hot_code_0.0_temp_27.0_vdd_1.8", "ff_hot code=0 temp=27 vdd=1.8", None),
    ("tt_code_15.0_temp_-40.0_sample_3", "tt code=15 temp=-40", 3),
])
def test_run_condition(name, where, sample):
    assert summary.run_condition(name) == (where, sample)


@pytest.mark.parametrize("name", ["_sample_3", "tt_sample_x_sample_2"])
def test_run_condition_rejects(name):
    with pytest.raises(summary.SummaryError, match="not named"):
        summary.run_condition(name)


# Statistics

def test_known_answer(runs):
    result = run_script(runs, "--figure", "core.iref_ua")
    assert result.returncode == 0, result.stderr
    table = rows_of(result.stdout)
    assert table[("core", "iref_ua", "tt mismatch")] == ["4", "2", "5", "3.5", "1.291", "36.886", "sample 1", "sample 4"]
    assert len(table) == 2


def test_worst_in_both_orders(runs):
    result = run_script(runs, "--figure", "core.ib1_code0_ua", "--figure", "trim.cutoff_mhz")
    assert result.returncode == 0, result.stderr
    table = rows_of(result.stdout)
    assert table[("core", "ib1_code0_ua", "tt mismatch")][1:3] == ["3.5", "6.5"]
    assert table[("core", "ib1_code0_ua", "tt mismatch")][-2:] == ["sample 4", "sample 1"]
    assert table[("trim", "cutoff_mhz", "ss_cold temp=-40 mismatch")][1:3] == ["0.981", "1.012"]
    assert table[("trim", "cutoff_mhz", "ss_cold temp=-40 mismatch")][-2:] == ["sample 1", "sample 2"]
    assert table[("trim", "cutoff_mhz", "ss_cold temp=125 mismatch")][1:3] == ["0.921", "0.934"]
    assert table[("trim", "cutoff_mhz", "ss_cold temp=125 mismatch")][-2:] == ["sample 2", "sample 1"]


def test_rows_of_values_csv(runs):
    result = run_script(runs, "--figure", "trim.*")
    assert result.returncode == 0, result.stderr
    assert ("row cutoff: least 0.921 MHz at ss_cold temp=125 sample 2, greatest 1.012 MHz "
            "at ss_cold temp=-40 sample 2, 4 values, schematic") in result.stdout.splitlines()


def test_meas_lines_count_as_figures(runs):
    values, _, _ = summary.collect([runs])
    currents = sorted(value for bench, name, _, _, value in values if name == "ib1_8")
    assert currents == pytest.approx([4e-6, 6e-6, 8e-6, 10e-6, 18e-6])


def test_nominal_run_stands_apart(runs):
    result = run_script(runs, "--figure", "core.iref_ua")
    assert rows_of(result.stdout)[("core", "iref_ua", "tt")] == ["1", "9", "9", "9", "-", "-", "-", "-"]


def test_single_value_has_no_sigma(runs):
    result = run_script(runs, "--figure", "ota.gm_uav_cm078")
    assert rows_of(result.stdout)[("ota", "gm_uav_cm078", "ss_cold_low_rc")] == \
        ["1", "36.6", "36.6", "36.6", "-", "-", "-", "-"]


def test_two_folders_add_up(runs, tmp_path):
    other = tmp_path / "other"
    shutil.copytree(runs, other)
    result = run_script(runs, other, "--figure", "core.iref_ua")
    assert rows_of(result.stdout)[("core", "iref_ua", "tt mismatch")][:4] == ["8", "2", "5", "3.5"]


# Rules

def test_rules_print_misses(runs):
    result = run_script(runs, "--figure", "ota.*", "--require", "unsaturated OTA device:ota.least_sat_mv_*>=0",
                        "--require", "trim.code<=13", "--require", "dead bias:core.iref_ua>=0.2")
    assert result.returncode == 1
    misses = [line for line in result.stdout.splitlines() if line.startswith("MISS")]
    assert misses == ["MISS unsaturated OTA device: ota.least_sat_mv_cm078 = -4.5 at ss_cold_low_rc, needs >= 0",
                      "MISS trim.code = 14 at ss_cold temp=-40 sample 1, needs <= 13",
                      "MISS trim.code = 14 at ss_cold temp=125 sample 1, needs <= 13"]
    assert result.stdout.splitlines()[-1].endswith("3 misses")


def test_rules_met(runs):
    result = run_script(runs, "--figure", "trim.code", "--require", "trim.code>=1", "--require", "trim.code<=14")
    assert result.returncode == 0, result.stderr
    assert "MISS" not in result.stdout


@pytest.mark.parametrize("rule", ["swing.bound_mv>=120", "trim.code=14", "trim.code>=high", "end:trim:code<=14"])
def test_rule_that_cannot_be_judged(runs, rule):
    result = run_script(runs, "--require", rule)
    assert result.returncode != 0
    assert result.stdout == ""


def test_figure_that_is_not_there(runs):
    result = run_script(runs, "--figure", "core.vbn_v")
    assert result.returncode != 0
    assert "no figure matches core.vbn_v" in result.stderr


# Missing and garbled input

def garble(runs, case):
    spec = runs / "spec"
    if case == "no values":
        (spec / "values.csv").unlink()
    elif case == "values header":
        (spec / "values.csv").write_text("row,value\ncutoff,0.98\n")
    elif case == "values number":
        text = (spec / "values.csv").read_text().replace("0.934", "0.9x4")
        (spec / "values.csv").write_text(text)
    elif case == "values fields":
        (spec / "values.csv").write_text("row,where,value,unit,netlist\ncutoff,tt,0.98\n")
    elif case == "no log":
        (spec / "core" / "tt_sample_3" / "run.log").unlink()
    elif case == "no figures":
        (spec / "trim" / "ss_cold_temp_125_sample_2" / "command.log").write_text("trimmed: chose code 13\n")
    elif case == "nan":
        log = spec / "core" / "tt_sample_2" / "run.log"
        log.write_text(log.read_text().replace("iref_ua = 4.0", "iref_ua = nan"))
    elif case == "no spec":
        shutil.rmtree(spec)
    elif case == "run folder":
        (spec / "core" / "tt_sample_1").rename(spec / "core" / "tt_sample_1_temp_hot")


@pytest.mark.parametrize("case", ["no values", "values header", "values number", "values fields", "no log",
                                  "no figures", "nan", "no spec", "run folder"])
def test_bad_input_fails(runs, case):
    garble(runs, case)
    result = run_script(runs, "--figure", "core.*")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines()[-1].startswith("summary: ")


# Failed runs

def test_failed_deck_run_is_voided(runs):
    log = runs / "spec" / "core" / "tt_sample_4" / "run.log"
    shutil.copy(CASES / "start_supply_dead.log", log)
    result = run_script(runs, "--figure", "core.iref_ua")
    assert result.returncode == 1
    assert rows_of(result.stdout)[("core", "iref_ua", "tt mismatch")][:4] == ["3", "2", "4", "3"]
    assert ("FAILED core at tt sample 4: ngspice reported: Error: measure  vdd_90  find(AT) : out of interval "
            f"(in {log})") in result.stdout.splitlines()
    assert result.stdout.splitlines()[-1].endswith("1 failed runs, 0 misses")


def test_failed_command_run_is_voided(runs):
    log = runs / "spec" / "trim" / "ss_cold_temp_125_sample_2" / "command.log"
    log.write_text(log.read_text() + "trimmed: error: post script exited with 3\n")
    result = run_script(runs, "--figure", "trim.cutoff_mhz")
    assert result.returncode == 1
    assert rows_of(result.stdout)[("trim", "cutoff_mhz", "ss_cold temp=125 mismatch")][:3] == ["1", "0.934", "0.934"]
    assert any(line.startswith("FAILED trim at ss_cold temp=125 sample 2: post script exited with 3")
               for line in result.stdout.splitlines())


def test_rule_on_a_failed_bench_stands_aside(runs):
    for sample in (1, 2, 3, 4):
        shutil.copy(CASES / "start_supply_dead.log", runs / "spec" / "core" / f"tt_sample_{sample}" / "run.log")
    shutil.rmtree(runs / "spec" / "core" / "tt")
    result = run_script(runs, "--figure", "core.iref_ua", "--require", "core.*_ua>=0.2", "--require", "trim.code<=14")
    assert result.returncode == 1
    assert sum(line.startswith("FAILED core at tt sample") for line in result.stdout.splitlines()) == 4
    assert result.stdout.splitlines()[-1].endswith("4 failed runs, 0 misses")
    result = run_script(runs, "--require", "ota.gain_db_*>=40")
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_folder_fails(tmp_path):
    result = run_script(tmp_path / "absent")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_figures_follow_pattern_order(runs):
    result = run_script(runs, "--figure", "core.ib1_code0_ua", "--figure", "core.iref_ua")
    figures = [line.split()[1] for line in result.stdout.splitlines()[1:] if line.startswith("core")]
    assert figures == ["ib1_code0_ua", "ib1_code0_ua", "iref_ua", "iref_ua"]
