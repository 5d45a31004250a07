"""Datasheet generator tests"""

import json
import math
import shutil
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import pytest

import datasheet

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
SCRIPT = ROOT / "tools" / "datasheet.py"


def write_png(path, comment=None):
    """Write a one-pixel grey PNG, with a Comment text chunk when one is given."""
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body) & 0xFFFFFFFF)

    data = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
    if comment is not None:
        data += chunk(b"tEXt", b"Comment\x00" + comment.encode("latin-1"))
    data += chunk(b"IDAT", zlib.compress(b"\x00\x80")) + chunk(b"IEND", b"")
    path.write_bytes(data)


@pytest.fixture
def case(tmp_path):
    """Copy the case run, README and pending list, write plots that name the run, and make a clean git tree."""
    run = tmp_path / "whole"
    shutil.copytree(CASES / "whole", run)
    shutil.copy(CASES / "README.md", tmp_path / "README.md")
    shutil.copy(CASES / "pending", tmp_path / "pending")
    figures = tmp_path / "figures"
    figures.mkdir()
    for name, _ in datasheet.FIGURES:
        write_png(figures / name, datasheet.figure_note(run))
    write_png(figures / datasheet.LAYOUT_FIGURE[0])

    # Commit one file in a tree of its own, so that the test does not depend on the project's tree
    tree = tmp_path / "tree"
    tree.mkdir()
    (tree / "design.txt").write_text("design\n")
    for command in (["init", "-q"], ["add", "design.txt"],
                    ["-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "design"]):
        subprocess.run(["git"] + command, cwd=tree, check=True, capture_output=True)
    return tmp_path


def generate(case, run=None):
    command = [sys.executable, str(SCRIPT), "--run", str(run or case / "whole"),
               "--config", "tests/cases/datasheet/case.toml", "--pending", str(case / "pending"),
               "--output", str(case / "doc" / "datasheet.md"), "--readme", str(case / "README.md"),
               "--figures", str(case / "figures"), "--tree", str(case / "tree")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    return result


def written(case):
    return (case / "doc" / "datasheet.md").read_text()


def row_line(text, name):
    lines = [line for line in text.splitlines() if f"(`{name}`)" in line]
    assert len(lines) == 1, f"expected one results line of {name}"
    return lines[0]


# Rows as the command's table gives them

def test_known_rows(case):
    result = generate(case)
    assert result.returncode == 0
    text = written(case)
    assert text.startswith("<!-- Written by make datasheet (tools/datasheet.py) from the sign-off run in ")
    assert row_line(text, "cutoff") == (
        "| cutoff after the trim (`cutoff`) | at least 0.9, at most 1.1 MHz | 0.931 MHz | ss_cold temp=125 sample 2 "
        "| schematic OTAs with the extracted core | met on the schematic |")
    assert row_line(text, "thd").endswith("| at most -35 dBc | -50.015 dBc | ss_cold | "
                                          "schematic OTAs with the extracted core | met on the schematic |")
    assert row_line(text, "input_bound").endswith("| at least 120 mV |  |  |  | not measured |")


SPAN = ("| no limit | 0.647 to 0.88 MHz | lowest at ss_cold temp=-40 sample 2, "
        "highest at tt temp=-40 sample 1 |")


def test_row_with_no_limit_gives_its_span(case):
    # The command's Worst column holds the first figure, 0.88 MHz, which is the highest here
    assert generate(case).returncode == 0
    text = written(case)
    assert SPAN in row_line(text, "cutoff_untrimmed")
    assert datasheet.FIGURES_TEXT in text
    assert SPAN in row_line((case / "README.md").read_text(), "cutoff_untrimmed")


def test_span_in_either_order(case):
    values = case / "whole" / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines()
    values.write_text("\n".join([header] + lines[::-1]) + "\n")
    assert generate(case).returncode == 0
    assert SPAN in row_line(written(case), "cutoff_untrimmed")


@pytest.mark.parametrize("order", [1, -1])
def test_span_of_negative_figures(order):
    values = [("psr_1k", "tt sample 1", -81.6, "dB", "schematic"),
              ("psr_1k", "tt sample 2", -49.8, "dB", "schematic"),
              ("thd", "tt", -20.0, "dBc", "schematic")][::order]
    assert datasheet.reported_text("psr_1k", values) == (
        "-81.6 to -49.8", "lowest at tt sample 1, highest at tt sample 2")


def test_reported_row_with_one_figure():
    values = [("psr_1k", "tt", -81.608, "dB", "schematic")]
    assert datasheet.reported_text("psr_1k", values) == ("-81.608", "tt")


def test_table_is_taken_as_it_stands(case):
    # A worst figure that values.csv does not hold is printed as the table gives it
    edit(case / "whole" / "spec" / "table.md", "| -50.015 | dBc |", "| -51.015 | dBc |")
    assert generate(case).returncode == 0
    assert "| -51.015 dBc |" in row_line(written(case), "thd")


def test_run_and_netlists_are_named(case):
    assert generate(case).returncode == 0
    text = written(case)
    assert f"made by `signoff run tests/cases/datasheet/case.toml --out {case / 'whole'}`" in text
    assert "whose verdict is SIGNOFF OPEN" in text
    assert "lpf_bias_core from its layout as extracted by Magic (capacitance only)" in text
    assert "lpf_ota from its schematic netlist" in text
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=case / "tree", capture_output=True,
                            text=True).stdout.strip()
    assert f"written at commit {commit} with no local changes" in text


def test_trim_codes_by_corner(case):
    assert generate(case).returncode == 0
    text = written(case)
    assert "| tt | 9 |" in text
    assert "| ss_cold | 13 to 14 |" in text


def test_open_items(case):
    assert generate(case).returncode == 0
    text = written(case)
    assert "| `case:spec:input_bound` | the swing bench is not built yet |" in text
    assert "| `datasheet` | an item of the project's own |" in text


# README

def test_readme_between_markers(case):
    assert generate(case).returncode == 0
    readme = (case / "README.md").read_text()
    before, rest = readme.split(datasheet.START_MARKER)
    inside, after = rest.split(datasheet.END_MARKER)
    assert before == "# case\n\nText above the results.\n\n" + datasheet.POINTER + "\n\n"
    assert after == "\n\nText below the results.\n"
    assert "0.5 MHz" not in inside
    assert "| Row | Limit | Figure | Where | Netlist | Status |" in inside
    assert ("| cutoff after the trim (`cutoff`) | at least 0.9, at most 1.1 MHz | 0.931 MHz | ss_cold temp=125 sample 2 "
            "| schematic OTAs with the extracted core | met on the schematic |") in inside

    # Run again: the pointer is not added twice
    assert generate(case).returncode == 0
    assert (case / "README.md").read_text() == readme


def test_readme_without_markers_fails(case):
    (case / "README.md").write_text("# case\n\nNo results here.\n")
    result = generate(case)
    assert result.returncode == 1
    assert "README needs exactly one" in result.stderr


# Inputs that must fail

def failure(case, run=None):
    result = generate(case, run)
    assert result.returncode == 1
    assert not (case / "doc" / "datasheet.md").exists()
    return result.stderr


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_local_changes_fail(case):
    (case / "tree" / "design.txt").write_text("changed\n")
    assert "the work tree has local changes (design.txt)" in failure(case)


def test_missing_run_folder(case):
    assert "does not exist" in failure(case, case / "nowhere")


@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_missing_file(case, name):
    (case / "whole" / "spec" / name).unlink()
    assert f"{name}: no such file" in failure(case)


def test_missing_report_is_no_whole_run(case):
    (case / "whole" / "report.json").unlink()
    assert "not a whole sign-off run" in failure(case)


def test_partial_run(case):
    report = case / "whole" / "report.json"
    report.write_text(report.read_text().replace('"OPEN"', '"PARTIAL"'))
    assert "not a whole sign-off run" in failure(case)


def test_report_of_another_configuration(case):
    report = case / "whole" / "report.json"
    report.write_text(report.read_text().replace('"name": "case"', '"name": "other"'))
    assert "was written by configuration other, not case" in failure(case)


def test_garbled_table_line(case):
    edit(case / "whole" / "spec" / "table.md", "| THD | at most -35 |", "| THD at most -35 |")
    assert "expected 8 cells" in failure(case)


def test_garbled_table_header(case):
    edit(case / "whole" / "spec" / "table.md", "| Row | Limit |", "| Name | Limit |")
    assert "header is not" in failure(case)


def test_row_of_another_configuration(case):
    edit(case / "whole" / "spec" / "table.md", "| THD |", "| distortion |")
    assert "table.md row 'distortion' is no row of" in failure(case)


def test_reported_row_without_figures(case):
    values = case / "whole" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("cutoff_untrimmed,")))
    assert "values.csv has no figure of the reported row cutoff_untrimmed" in failure(case)


def test_garbled_pending_line(case):
    (case / "pending").write_text("case:spec:input_bound\n")
    assert "expected a key and a reason" in failure(case)


def test_plot_of_another_run(case):
    write_png(case / "figures" / "noise_density.png", datasheet.figure_note(case / "other"))
    assert "noise_density.png is not from" in failure(case)


def test_missing_plot(case):
    (case / "figures" / "startup.png").unlink()
    assert "startup.png: no such file" in failure(case)


# Plots

PLOTTER = ROOT / "doc" / "figures" / "plot_figures.py"


@pytest.fixture
def waves(tmp_path):
    """Write a signoff sim run with a startup run at ss_cold and a noise run at each corner."""
    run = tmp_path / "sim"
    shutil.copytree(CASES / "whole" / "netlists", run / "netlists")
    (run / "spec").mkdir()
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")

    # Supply current that stays off through the ramp, then rises to 27 uA
    startup = run / "spec" / "startup" / "ss_cold"
    startup.mkdir(parents=True)
    with open(startup / "startup_ramp.txt", "w") as stream:
        for index in range(61):
            time = index * 0.5e-6
            current = 0.0 if time < 12e-6 else 27e-6 * (1 - math.exp(-(time - 12e-6) / 1e-6))
            stream.write(f" {time:.10e} {-current:.10e} \n")
    (startup / "run.sp").write_text("ashtrack_lpf bias start-up\n.param vdd=1.62\n"
                                    "vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})\n.control\n"
                                    "meas tran idd_ramp avg i(vsupply) from=29.5u to=30u\n.endc\n.end\n")
    (startup / "run.log").write_text("idd_ua = 27.008\nsettle_pct = 0.00011\nsettle_pct = 0.0027\n")

    # White output noise from 1 kHz to 1 MHz
    for corner, level in (("tt", 150e-9), ("ss_cold", 140e-9), ("ff_hot", 170e-9)):
        noise = run / "spec" / "noise" / corner
        noise.mkdir(parents=True)
        with open(noise / "noise_density.txt", "w") as stream:
            for index in range(13):
                stream.write(f" {1e3 * 10 ** (index / 4):.10e} {level:.10e} \n")
        (noise / "command.log").write_text(f"noise_uvrms = {level * math.sqrt(1e6 - 1e3) * 1e6:.5g}\ncode = 9\n")
    return run


def plot(run, output, *names):
    command = [sys.executable, str(PLOTTER), "--run", str(run), "--output", str(output)]
    for name in names:
        command += ["--only", name]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    return result


@pytest.mark.parametrize("name", ["startup.png", "noise_density.png"])
def test_plot_names_its_run(waves, tmp_path, name):
    assert plot(waves, tmp_path / "figures", name).returncode == 0
    path = tmp_path / "figures" / name
    assert path.stat().st_size < 80 * 1024
    assert datasheet.png_comments(path)["Comment"] == datasheet.figure_note(waves)


def test_plot_without_the_ramp_fails(waves, tmp_path):
    (waves / "spec" / "startup" / "ss_cold" / "run.sp").write_text("ashtrack_lpf bias start-up\n.param vdd=1.62\n")
    result = plot(waves, tmp_path / "figures", "startup.png")
    assert result.returncode == 1
    assert "can't read the supply, its ramp or the judged window" in result.stderr
    assert not (tmp_path / "figures" / "startup.png").exists()


def test_plot_without_a_corner_fails(waves, tmp_path):
    shutil.rmtree(waves / "spec" / "noise" / "ff_hot")
    result = plot(waves, tmp_path / "figures", "noise_density.png")
    assert result.returncode == 1
    assert "no run at ff_hot" in result.stderr


def test_failed_plot_replaces_nothing(waves, tmp_path):
    figures = tmp_path / "figures"
    assert plot(waves, figures, "startup.png", "noise_density.png").returncode == 0
    before = (figures / "startup.png").read_bytes()
    (waves / "spec" / "noise" / "tt" / "noise_density.txt").write_text(" 1e3 garbled \n")
    result = plot(waves, figures, "startup.png", "noise_density.png")
    assert result.returncode == 1
    assert "expected two numbers" in result.stderr
    assert (figures / "startup.png").read_bytes() == before
    assert sorted(path.name for path in figures.iterdir()) == ["noise_density.png", "startup.png"]


# Places in values.csv

@pytest.mark.parametrize("where, corner, sample, statistic", [
    ("tt temp=-40 sample 3", "tt", "3", None),
    ("ff_hot", "ff_hot", None, None),
    ("tt, sigma of 20 samples", "tt", None, "sigma"),
])
def test_place_reads(where, corner, sample, statistic):
    match = datasheet.WHERE.match(where)
    assert match and match.group("corner") == corner
    assert match.group("sample") == sample and match.group("statistic") == statistic


@pytest.mark.parametrize("where", ["tt, sigma of samples", "tt sigma of 20 samples", "tt sample", ""])
def test_garbled_place_fails(tmp_path, where):
    values = tmp_path / "values.csv"
    values.write_text(f"row,where,value,unit,netlist\noffset_sigma,\"{where}\",5.9,mV,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(values)
