"""Flow report tests"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def write_timing(folder, setup, hold, check="check_clean.rpt"):
    """Copy one case report per corner and check into a timing folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for corner in ("slow", "fast"):
        shutil.copy(CASES / setup[corner], folder / f"{corner}_setup.rpt")
        shutil.copy(CASES / hold[corner], folder / f"{corner}_hold.rpt")
        shutil.copy(CASES / check, folder / f"{corner}_check.rpt")
    return folder


# Route DRC report

def test_three_violations():
    assert run_flow.route_violations(text("drc_three.rpt")) == 3


def test_clean_route():
    assert run_flow.drc_violations(CASES / "drc_none.rpt", CASES / "route_zero.json") == 0


def test_report_agrees_with_metrics():
    assert run_flow.drc_violations(CASES / "drc_three.rpt", CASES / "route_three.json") == 3


def test_report_disagrees_with_metrics():
    with pytest.raises(run_flow.FlowError, match="lists 0 violations, the route metrics 3"):
        run_flow.drc_violations(CASES / "drc_none.rpt", CASES / "route_three.json")


def test_truncated_drc_report():
    with pytest.raises(run_flow.FlowError, match="unmatched"):
        run_flow.route_violations(text("drc_truncated.rpt"))


def test_garbled_drc_report():
    with pytest.raises(run_flow.FlowError, match="line 6 not understood"):
        run_flow.route_violations(text("drc_garbled.rpt"))


def test_missing_drc_report(tmp_path):
    with pytest.raises(run_flow.FlowError, match="missing report"):
        run_flow.drc_violations(tmp_path / "5_route_drc.rpt", CASES / "route_zero.json")


def test_metrics_without_count():
    with pytest.raises(run_flow.FlowError, match="drc_errors"):
        run_flow.drc_violations(CASES / "drc_none.rpt", CASES / "route_no_count.json")


def test_garbled_metrics():
    with pytest.raises(run_flow.FlowError, match="not readable"):
        run_flow.drc_violations(CASES / "drc_none.rpt", CASES / "drc_three.rpt")


# Timing reports

def test_setup_met():
    assert run_flow.worst_slack(text("setup_met.rpt"), "max") == pytest.approx(13.7493, abs=1e-6)


def test_setup_violated():
    assert run_flow.worst_slack(text("setup_violated.rpt"), "max") == pytest.approx(-0.3120, abs=1e-6)


def test_hold_met():
    assert run_flow.worst_slack(text("hold_met.rpt"), "min") == pytest.approx(0.6031, abs=1e-6)


def test_violated_zero_reads_negative():
    assert run_flow.worst_slack(text("hold_violated_zero.rpt"), "min") == pytest.approx(-1e-4, abs=1e-9)


def test_hold_report_read_as_setup():
    with pytest.raises(run_flow.FlowError, match="expected max"):
        run_flow.worst_slack(text("hold_met.rpt"), "max")


def test_no_paths():
    with pytest.raises(run_flow.FlowError, match="no path"):
        run_flow.worst_slack(text("no_paths.rpt"), "max")


def test_slack_sign_garbled():
    with pytest.raises(run_flow.FlowError, match="marked MET"):
        run_flow.worst_slack(text("slack_sign_garbled.rpt"), "max")


def test_path_type_missing():
    with pytest.raises(run_flow.FlowError, match="1 path types and 2 slacks"):
        run_flow.worst_slack(text("setup_type_missing.rpt"), "max")


# Worst over the corners

@pytest.mark.parametrize("slow, fast", [("a", "b"), ("b", "a")])
def test_worst_corner_either_order(tmp_path, slow, fast):
    setup = {"a": "setup_met.rpt", "b": "setup_violated.rpt"}
    hold = {"a": "hold_low.rpt", "b": "hold_met.rpt"}
    folder = write_timing(tmp_path, {"slow": setup[slow], "fast": setup[fast]},
                          {"slow": hold[slow], "fast": hold[fast]})
    figures = run_flow.timing_figures(folder, ["slow", "fast"])
    expected = {"a": (13.7493, 0.1725), "b": (-0.3120, 0.6031)}
    assert figures["setup_slack_slow_ns"] == pytest.approx(expected[slow][0], abs=1e-6)
    assert figures["setup_slack_fast_ns"] == pytest.approx(expected[fast][0], abs=1e-6)
    assert figures["hold_slack_slow_ns"] == pytest.approx(expected[slow][1], abs=1e-6)
    assert figures["hold_slack_fast_ns"] == pytest.approx(expected[fast][1], abs=1e-6)
    assert figures["setup_slack_ns"] == pytest.approx(-0.3120, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.1725, abs=1e-6)


def test_missing_corner_report(tmp_path):
    folder = write_timing(tmp_path, {"slow": "setup_met.rpt", "fast": "setup_met.rpt"},
                          {"slow": "hold_met.rpt", "fast": "hold_met.rpt"})
    (folder / "fast_hold.rpt").unlink()
    with pytest.raises(run_flow.FlowError, match="missing report .*fast_hold.rpt"):
        run_flow.timing_figures(folder, ["slow", "fast"])


def test_unconstrained_endpoints(tmp_path):
    folder = write_timing(tmp_path, {"slow": "setup_met.rpt", "fast": "setup_met.rpt"},
                          {"slow": "hold_met.rpt", "fast": "hold_met.rpt"}, check="check_unconstrained.rpt")
    with pytest.raises(run_flow.FlowError, match="unconstrained endpoints"):
        run_flow.timing_figures(folder, ["slow", "fast"])


# Whole script on an earlier run's reports

def rebuild_run(work):
    settings = run_flow.flow_variables(work)
    reports = Path(settings["REPORTS_DIR"])
    logs = Path(settings["LOG_DIR"])
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "drc_three.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "route_three.json", logs / "5_2_route.json")
    write_timing(work / "timing", {"slow": "setup_violated.rpt", "fast": "setup_met.rpt"},
                 {"slow": "hold_met.rpt", "fast": "hold_low.rpt"})


def test_script_prints_figures(tmp_path, capsys):
    rebuild_run(tmp_path)
    assert run_flow.main(["--work", str(tmp_path), "--reread"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "drc_violations = 3" in lines
    assert "setup_slack_ns = -0.3120" in lines
    assert "hold_slack_ns = 0.1725" in lines


def test_script_fails_on_missing_report(tmp_path, capsys):
    rebuild_run(tmp_path)
    (tmp_path / "timing" / "slow_setup.rpt").unlink()
    assert run_flow.main(["--work", str(tmp_path), "--reread"]) != 0
    captured = capsys.readouterr()
    assert "missing report" in captured.err
    assert "slack" not in captured.out


def test_script_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_flow.main(["--reread"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
