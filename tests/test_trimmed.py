"""Trim search tests"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import trimmed
from trimmed import TrimError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "tools" / "trimmed.py"


def butterworth(cutoff, points=121):
    """Return the frequencies and dB gains of a second-order Butterworth on the AC grid."""
    frequencies = [10e3 * 10 ** (index / 40) for index in range(points)]
    gains = [-10 * math.log10(1 + (frequency / cutoff) ** 4) for frequency in frequencies]
    return frequencies, gains


# Cutoff from an AC sweep

@pytest.mark.parametrize("cutoff", [0.8e6, 1.0e6, 1.014e6, 1.3e6])
def test_cutoff_known_answer(cutoff):
    assert trimmed.cutoff_hz(*butterworth(cutoff)) == pytest.approx(cutoff, rel=1e-3)


def test_cutoff_follows_passband_gain():
    frequencies, gains = butterworth(1e6)
    shifted = [gain - 0.5 for gain in gains]
    assert trimmed.cutoff_hz(frequencies, shifted) == pytest.approx(1e6, rel=1e-3)


def test_cutoff_takes_first_falling_edge():
    frequencies = [1e4, 1e5, 1e6, 2e6, 4e6, 8e6]
    gains = [0.0, -1.0, -5.0, -2.0, -6.0, -9.0]
    expected = math.exp(math.log(1e5) + ((10 * math.log10(2) - 1.0) / 4.0) * (math.log(1e6) - math.log(1e5)))
    assert trimmed.cutoff_hz(frequencies, gains) == pytest.approx(expected, rel=1e-9)


def test_cutoff_needs_a_crossing():
    with pytest.raises(TrimError, match="never falls"):
        trimmed.cutoff_hz(*butterworth(50e6))


def test_cutoff_rejects_dead_filter():
    frequencies, gains = butterworth(1e6)
    with pytest.raises(TrimError, match="not near 0 dB"):
        trimmed.cutoff_hz(frequencies, [gain - 20 for gain in gains])


def test_cutoff_rejects_unsorted_frequencies():
    frequencies, gains = butterworth(1e6)
    with pytest.raises(TrimError, match="rising"):
        trimmed.cutoff_hz(list(reversed(frequencies)), gains)


# Simulator output

def test_read_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.0000000000e+04 -1.0000000000e-03 \n 1.7782794100e+04 -2.0000000000e-03 \n")
    assert trimmed.read_columns(path) == ([1e4, 1.77827941e4], [-1e-3, -2e-3])


@pytest.mark.parametrize("text", [
    " 1.0e+04 -1.0e-03 \n 1.7e+04 nonsense \n",
    " 1.0e+04 -1.0e-03 \n 1.7e+04 -2.0e-03 0.0 \n",
    " 1.0e+04 -1.0e-03 \n",
    " 1.0e+04 -1.0e-03 \n 1.7e+04 nan \n",
])
def test_read_columns_rejects(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(TrimError):
        trimmed.read_columns(path)


def test_read_columns_missing(tmp_path):
    with pytest.raises(TrimError, match="no such file"):
        trimmed.read_columns(tmp_path / "ac.txt")


def test_log_at_search_point():
    trimmed.check_log((CASES / "search_27c.log").read_text(), 27, 1.8)


def test_log_at_other_temperature():
    text = (CASES / "search_27c.log").read_text().replace("TEMP = 27.000000", "TEMP = 125.000000")
    trimmed.check_log(text, 125, 1.8)
    with pytest.raises(TrimError, match="125 C instead of 27 C"):
        trimmed.check_log(text, 27, 1.8)


def test_log_at_other_supply():
    text = (CASES / "search_27c.log").read_text().replace("1.8000000000e+00", "1.9800000000e+00")
    with pytest.raises(TrimError, match="1.98 V instead of 1.8 V"):
        trimmed.check_log(text, 27, 1.8)


def test_log_without_analysis():
    with pytest.raises(TrimError, match="no analysis"):
        trimmed.check_log("Circuit: empty\n", 27)


@pytest.mark.parametrize("case", ["step_failed_meas.log", "timestep.log"])
def test_log_with_failure(case):
    with pytest.raises(TrimError, match="ngspice reported"):
        trimmed.check_log((CASES / case).read_text(), -40 if case.startswith("step") else 27)


def test_log_failure_names_its_line():
    with pytest.raises(TrimError, match=r"ngspice reported: Error: measure  vdd_90  find\(AT\) : out of interval"):
        trimmed.check_log((CASES / "start_supply_dead.log").read_text(), -40)
    with pytest.raises(TrimError, match=r"ngspice reported: meas tran v_after avg v\(vout\) from=10u to=12u failed!"):
        trimmed.check_log((CASES / "step_failed_meas.log").read_text(), -40)


def test_figures():
    found = trimmed.figures((CASES / "step_ok.log").read_text())
    assert found == [("v_before", "8.999994e-01"), ("v_after", "9.199993e-01"),
                     ("v_peak", "9.231500e-01"), ("overshoot_pct", "15.75")]
    trimmed.check_log((CASES / "step_ok.log").read_text(), -40)


def test_figures_skip_vectors_and_blanks():
    text = (CASES / "search_27c.log").read_text() + "overshoot_pct = \n"
    assert trimmed.figures(text) == []


# Code search

def geometric(start, ratio):
    return lambda code: start * ratio**code


@pytest.mark.parametrize("law", [geometric(0.79e6, 1.036), geometric(0.6e6, 1.05), lambda code: 0.9e6 + 0.02e6 * code])
def test_search_matches_exhaustive(law):
    for target in [0.5e6 + 0.01e6 * step for step in range(120)]:
        calls = []

        def measure(code):
            calls.append(code)
            return law(code)

        code, cutoffs = trimmed.search_code(measure, target)
        best = min(range(16), key=lambda candidate: abs(law(candidate) - target))
        assert abs(law(code) - target) == pytest.approx(abs(law(best) - target), rel=1e-12), target
        assert len(calls) <= 5
        assert len(set(calls)) == len(calls)
        assert cutoffs == {candidate: law(candidate) for candidate in calls}


def test_search_picks_nearer_neighbour_in_both_orders():
    table = {code: 0.9e6 + 0.01e6 * code for code in range(16)}
    assert trimmed.search_code(table.get, 0.9715e6)[0] == 7
    assert trimmed.search_code(table.get, 0.9785e6)[0] == 8
    assert trimmed.search_code(table.get, 1.0015e6)[0] == 10
    assert trimmed.search_code(table.get, 1.0085e6)[0] == 11


def test_search_ends_of_range():
    law = geometric(0.8e6, 1.036)
    assert trimmed.search_code(law, 0.5e6)[0] == 0
    assert trimmed.search_code(law, 3e6)[0] == 15


def test_search_rejects_falling_cutoff():
    with pytest.raises(TrimError, match="does not rise"):
        trimmed.search_code(geometric(1.3e6, 1 / 1.036), 1.014e6)


# Deck editing

DECK = """ashtrack_lpf test deck
.include spice/lpf_top.spice
.param code=8
vsupply vdd 0 {vdd}
.control
tran 1n 1u
.endc
.end
"""


def test_split_deck_and_set_code():
    title, netlist, control = trimmed.split_deck(DECK)
    assert title == "ashtrack_lpf test deck"
    assert control == [".control", "tran 1n 1u", ".endc"]
    assert trimmed.set_code(netlist, 11) == [".include spice/lpf_top.spice", ".param code=11", "vsupply vdd 0 {vdd}"]


@pytest.mark.parametrize("lines, code", [
    ([".param codes=8"], 8),
    ([".param code=8", ".param code=9"], 8),
    ([".param code=8"], 16),
    ([".param code=8"], -1),
])
def test_set_code_rejects(lines, code):
    with pytest.raises(TrimError):
        trimmed.set_code(lines, code)


def test_split_deck_rejects_open_control():
    with pytest.raises(TrimError, match="without .endc"):
        trimmed.split_deck("title\n.control\nop\n.end\n")


def test_resolve_includes(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "lpf_top.spice").write_text("* top\n")
    lines = trimmed.resolve_includes([".include spice/lpf_top.spice", ".include /abs/models.spice"], tmp_path)
    assert lines == [f".include {tmp_path / 'spice' / 'lpf_top.spice'}", ".include /abs/models.spice"]
    with pytest.raises(TrimError, match="missing"):
        trimmed.resolve_includes([".include spice/lpf_bias_core.spice"], tmp_path)


# Cells that signoff supplies

def test_check_cells_passes_instances_and_other_names(tmp_path):
    lines = ["* .subckt lpf_ota is supplied", "xcore vdd vss t0 t1 t2 t3 ib1 ib2 lpf_bias_core",
             ".subckt lpf_ota_probe a b", ".ends", ".subckt lpf_top vin vout"]
    trimmed.check_cells(lines, tmp_path / "deck.sp", tmp_path)


@pytest.mark.parametrize("line", [".subckt lpf_bias_core vdd vss", "  .SUBCKT Lpf_Ota vdd vss ib inp inn out",
                                  ".subckt lpf_startup vdd vss vbn vbp"])
def test_check_cells_refuses_definition(tmp_path, line):
    with pytest.raises(TrimError, match="deck.sp:2 defines"):
        trimmed.check_cells(["* deck", line], tmp_path / "deck.sp", tmp_path)


def test_check_cells_follows_includes(tmp_path):
    (tmp_path / "spice").mkdir()
    shutil.copy(CASES / "old_leaves.spice", tmp_path / "spice")
    shutil.copy(CASES / "old_rtrim.spice", tmp_path / "spice")
    with pytest.raises(TrimError, match=r"old_rtrim.spice:2 defines LPF_RTRIM"):
        trimmed.check_cells([".include spice/old_leaves.spice"], tmp_path / "benches" / "deck.sp", tmp_path)
    with pytest.raises(TrimError, match="missing"):
        trimmed.check_cells([".include spice/lost.spice"], tmp_path / "benches" / "deck.sp", tmp_path)


def test_compose_overrides_follow_header():
    text = trimmed.compose("title", "/run/header.spice", "/run/cells.spice", ["x"], [".control", ".endc"], temp=27, vdd=1.8)
    assert text.splitlines() == ["title", ".include /run/header.spice", ".temp 27", ".param vdd=1.8",
                                 ".include /run/cells.spice", "x", ".control", ".endc", ".end"]


# Whole script with a stand-in simulator

def fake_cutoff(code, temp):
    return 0.75e6 * 1.04**code * (1 - 1e-3 * (temp - 27))


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    shutil.copy(ROOT / "benches" / "trim.cir", root / "benches")
    shutil.copy(CASES / "top_only.spice", root / "spice" / "lpf_top.spice")
    (root / "benches" / "peak.sp").write_text(DECK.replace("tran 1n 1u", "ac dec 10 1k 1meg"))
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* ss_cold\n.temp -40\n.param vdd=1.62\n")
    (run / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(run / "header.spice"),
                       SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_TEMP="-40", SIGNOFF_VDD="1.62",
                       NGSPICE=str(CASES / "fake_ngspice.py"))
    return root, run, environment


def run_script(root, environment, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=root, env=environment,
                          capture_output=True, text=True)


def test_script_trim(project):
    root, run, environment = project
    result = run_script(root, environment, "trim")
    assert result.returncode == 0, result.stderr
    code = min(range(16), key=lambda candidate: abs(fake_cutoff(candidate, 27) - 1.014e6))
    lines = result.stdout.splitlines()
    assert lines[2] == f"code = {code}"
    assert float(lines[0].split("=")[1]) == pytest.approx(fake_cutoff(code, -40) / 1e6, rel=1e-3)
    assert float(lines[1].split("=")[1]) == pytest.approx(fake_cutoff(8, -40) / 1e6, rel=1e-3)
    assert "Doing analysis at TEMP = 27.000000" in (run / "search_code08.log").read_text()
    assert "chose code" in result.stderr


def test_script_deck_with_post(project):
    root, run, environment = project
    (root / "post.py").write_text("import os\nprint('extra_db =', len(os.environ['SIGNOFF_DIR']) > 0)\nprint('extra_db = 2.5')\n")
    result = run_script(root, environment, "benches/peak.sp", "--post", "post.py")
    assert result.returncode == 0, result.stderr
    code = min(range(16), key=lambda candidate: abs(fake_cutoff(candidate, 27) - 1.014e6))
    assert result.stdout.splitlines() == [f"peaking_db = {0.01 * code:.4f}", "v_peak = 9.2e-01",
                                          "extra_db = True", "extra_db = 2.5", f"code = {code}"]
    assert f".param code={code}" in (run / f"peak_code{code:02d}.sp").read_text()


@pytest.mark.parametrize("mode", ["exit", "error"])
def test_script_fails_with_simulator(project, mode):
    root, _, environment = project
    result = run_script(root, dict(environment, FAKE_NGSPICE=mode), "trim")
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_with_post(project):
    root, _, environment = project
    (root / "post.py").write_text("import sys\nsys.exit(3)\n")
    result = run_script(root, environment, "benches/peak.sp", "--post", "post.py")
    assert result.returncode != 0
    assert "post script exited with 3" in result.stderr


def test_script_needs_environment(project):
    root, _, environment = project
    del environment["SIGNOFF_HEADER"]
    result = run_script(root, environment, "trim")
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def no_simulation(run):
    return not any(run.glob("*.sp")) and not any(run.glob("*.log"))


def test_script_refuses_deck_defining_core(project):
    root, run, environment = project
    shutil.copy(CASES / "deck_defines_core.sp", root / "benches")
    result = run_script(root, environment, "benches/deck_defines_core.sp")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "deck_defines_core.sp:3 defines lpf_bias_core" in result.stderr
    assert no_simulation(run)


def test_script_refuses_included_leaf(project):
    root, run, environment = project
    shutil.copy(CASES / "deck_includes_leaves.sp", root / "benches")
    shutil.copy(CASES / "old_leaves.spice", root / "spice")
    shutil.copy(CASES / "old_rtrim.spice", root / "spice")
    result = run_script(root, environment, "benches/deck_includes_leaves.sp")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "old_rtrim.spice:2 defines LPF_RTRIM" in result.stderr
    assert no_simulation(run)


def test_script_trim_refuses_top_defining_ota(project):
    root, run, environment = project
    with open(root / "spice" / "lpf_top.spice", "a") as stream:
        stream.write(".subckt lpf_ota vdd vss ib inp inn out trim0 trim1 trim2 trim3\n.ends lpf_ota\n")
    result = run_script(root, environment, "trim")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "lpf_top.spice:7 defines lpf_ota" in result.stderr
    assert no_simulation(run)


def test_script_keeps_stderr_notes_out_of_figures(project):
    root, run, environment = project
    result = run_script(root, dict(environment, FAKE_NGSPICE="note"), "benches/peak.sp")
    assert result.returncode == 0, result.stderr
    code = min(range(16), key=lambda candidate: abs(fake_cutoff(candidate, 27) - 1.014e6))
    assert result.stdout.splitlines()[0] == f"peaking_db = {0.01 * code:.4f}"
    assert "gmin stepping" in (run / f"peak_code{code:02d}.log").read_text()
