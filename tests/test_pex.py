"""Extracted against schematic tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import pex
from pex import PexError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "tools" / "pex.py"


def run_script(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=cwd, capture_output=True, text=True)


# Layout key

def test_no_layout_key_fails():
    result = run_script("layout", CASES / "pex_configs" / "no_layout.toml")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "gives lpf_bias_core no layout key" in result.stderr


@pytest.mark.parametrize("config", ["cell_layout.toml", "library_layout.toml"])
def test_layout_key(tmp_path, config):
    shutil.copy(CASES / "pex_configs" / config, tmp_path / "lpf.toml")
    with pytest.raises(PexError, match="build/gds/lpf_bias_core.gds, which is missing"):
        pex.layout_of("lpf.toml", tmp_path)
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "gds" / "lpf_bias_core.gds").write_bytes(b"\0")
    assert pex.layout_of("lpf.toml", tmp_path) == tmp_path / "build" / "gds" / "lpf_bias_core.gds"


def test_missing_config_fails(tmp_path):
    with pytest.raises(PexError, match="no such file"):
        pex.layout_of("lpf.toml", tmp_path)


# Side by side

def test_compare_known_answer():
    result = run_script("compare", CASES / "pex_extracted", CASES / "pex_schematic")
    assert result.returncode == 0, result.stderr
    assert [line.split() for line in result.stdout.splitlines()] == [
        ["figure", "extracted", "schematic", "difference"],
        ["cutoff_mhz", "1.0064", "1.0269", "-2.00", "%"],
        ["untrimmed_mhz", "0.96527", "0.98496", "-2.00", "%"],
        ["code", "10", "9", "+11.11", "%"],
    ]


def test_compare_swapped_folders_fail():
    result = run_script("compare", CASES / "pex_schematic", CASES / "pex_extracted")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "simulated the schematic core" in result.stderr


@pytest.mark.parametrize("damage", ["figure", "cells", "log", "second run"])
def test_compare_bad_folder_fails(tmp_path, damage):
    extracted = tmp_path / "extracted"
    shutil.copytree(CASES / "pex_extracted", extracted)
    run = extracted / "spec" / "trim" / "tt"
    if damage == "figure":
        (run / "command.log").write_text((run / "command.log").read_text().replace("untrimmed_mhz", "spread_mhz"))
    elif damage == "cells":
        (run / "cells.spice").unlink()
    elif damage == "log":
        (run / "command.log").unlink()
    else:
        shutil.copytree(run, run.parent / "tt_sample_1")
    result = run_script("compare", extracted, CASES / "pex_schematic")
    assert result.returncode != 0
    assert result.stdout == ""
