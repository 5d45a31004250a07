"""Logic bench tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import logic_bench
from logic_bench import LogicError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "tools" / "logic_bench.py"
SLIP = ROOT / "tests" / "faults" / "trim_reset_slip.patch"


def case(name):
    return (CASES / name).read_text()


# Trim register bench output

def test_trim_bench_passing():
    assert logic_bench.parse_trim_bench(case("logic_trim_ok.txt")) == 0


def test_trim_bench_failures():
    assert logic_bench.parse_trim_bench(case("logic_trim_fail.txt")) == 2


@pytest.mark.parametrize(
    "name, message",
    [
        ("logic_trim_missing.txt", "no failures line"),
        ("logic_trim_garbled.txt", "garbled line 'failures = 0x'"),
        ("logic_trim_unparsed.txt", "unparsed line 11 of the trim bench: 'ERROR:"),
        ("logic_trim_mismatch.txt", "counts 1 failures but printed 2 FAIL lines"),
    ],
)
def test_trim_bench_bad_output(name, message):
    with pytest.raises(LogicError, match=message):
        logic_bench.parse_trim_bench(case(name))


def test_trim_bench_twice():
    with pytest.raises(LogicError, match="failures twice"):
        logic_bench.parse_trim_bench(case("logic_trim_ok.txt") + "failures = 0\n")


def test_trim_bench_without_checks():
    text = case("logic_trim_ok.txt").replace("checks = 27", "checks = 0")
    with pytest.raises(LogicError, match="made no checks"):
        logic_bench.parse_trim_bench(text)


# Reset test output

def test_reset_test_clean():
    assert logic_bench.parse_reset_test(case("logic_reset_ok.txt")) == 0


def test_reset_test_unknown():
    assert logic_bench.parse_reset_test(case("logic_reset_unknown.txt")) == 4


@pytest.mark.parametrize(
    "name, message",
    [
        ("logic_reset_missing.txt", "no unknown_outputs line"),
        ("logic_reset_garbled.txt", "garbled line 'unknown_outputs = -'"),
    ],
)
def test_reset_test_bad_output(name, message):
    with pytest.raises(LogicError, match=message):
        logic_bench.parse_reset_test(case(name))


def test_reset_test_stray_line():
    with pytest.raises(LogicError, match="unparsed line 1 of the reset test"):
        logic_bench.parse_reset_test("VCD info: dumpfile x.vcd opened\n" + case("logic_reset_ok.txt"))


# Whole bench

def copy_project(destination):
    for folder in ("rtl", "model", "tb"):
        shutil.copytree(ROOT / folder, destination / folder)
    (destination / "tools").mkdir()
    for script in ("model_run.py", "logic_bench.py"):
        shutil.copy(ROOT / "tools" / script, destination / "tools" / script)


def run_bench(project, work):
    return subprocess.run(
        [sys.executable, str(project / "tools" / "logic_bench.py"), "--work", str(work)],
        capture_output=True, text=True,
    )


def test_clean_register(tmp_path):
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_reset_slip_fails(tmp_path):
    project = tmp_path / "project"
    copy_project(project)
    subprocess.run(["patch", "-p1", "-s", "-i", str(SLIP)], cwd=project, check=True)
    result = run_bench(project, tmp_path / "work")
    assert result.returncode == 0, result.stderr
    failures = int(result.stdout.splitlines()[0].removeprefix("failures = "))
    assert failures > 0


def test_compile_error_fails(tmp_path):
    project = tmp_path / "project"
    copy_project(project)
    register = project / "rtl" / "lpf_trim_reg.sv"
    register.write_text(register.read_text().replace("endmodule", ""))
    result = run_bench(project, tmp_path / "work")
    assert result.returncode == 1
    assert "iverilog failed" in result.stderr
    assert "failures" not in result.stdout


def test_no_work_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) == 2
