"""Filter parts from OTA sweeps and the netlist"""

import math
import shutil
from pathlib import Path

import pytest

from filter_parts import (check_common_mode, node_capacitors, read_swing, saturation_current, saturation_voltage,
                          small_signal, spice_number, switch_tables, switched_current)
from trimmed import TrimError, figures

CASES = Path(__file__).parent / "cases" / "parts"


@pytest.mark.parametrize("text, value", [
    ("15f", 15e-15), ("22.2", 22.2), ("1.5meg", 1.5e6), ("1M", 1e-3), ("4pF", 4e-12), ("2e-3u", 2e-9),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "p4"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(TrimError):
        spice_number(text)


def steps(share_at, current=8e-6, rise=1e-6):
    """Return switching steps whose off share falls tenfold every 0.05 V of half drive."""
    points = []
    for index in range(9):
        half = 0.1 + 0.05 * index
        share = share_at * 10 ** (-index)
        points.append((half, current + rise * index, 1e-5 * (1 - share), 1e-5 * share))
    return points


def test_switched_current_is_read_at_one_percent_off():
    # Off share 10% at the first step and 1% at the second, exactly
    current, drive = switched_current(steps(0.1))
    assert current == pytest.approx(9e-6, rel=1e-9)
    assert drive == pytest.approx(0.3, rel=1e-9)


def test_switched_current_between_steps():
    # 1% lies halfway between 0.03 and 0.003 on a log scale
    current, drive = switched_current(steps(0.3))
    share = math.log(0.3 / 0.01) / math.log(10)
    assert drive == pytest.approx(2 * (0.1 + 0.05 * share), rel=1e-9)
    assert current == pytest.approx(8e-6 + 1e-6 * share, rel=1e-9)


def test_pair_that_never_switches_fails():
    with pytest.raises(TrimError):
        switched_current(steps(0.5)[:2])


@pytest.mark.parametrize("bad", ["falling", "wrong sign", "no current"])
def test_bad_switching_steps_fail(bad):
    points = steps(0.5)
    if bad == "falling":
        points = points[::-1]
    elif bad == "wrong sign":
        points[1] = (points[1][0], -points[1][1], points[1][2], points[1][3])
    else:
        points[0] = (points[0][0], points[0][1], 0.0, 0.0)
    with pytest.raises(TrimError):
        switched_current(points)


def tables(low=None):
    found = {}
    for mode in ("cm078", "cm090", "cm102"):
        for direction in ("source", "sink"):
            found[("xota1", mode, direction)] = steps(0.1)
    if low:
        found[low] = steps(0.1, current=4e-6)
    return found


@pytest.mark.parametrize("low", [("xota1", "cm078", "source"), ("xota1", "cm102", "sink")])
def test_least_current_is_found_in_either_place(low):
    value, where = saturation_current(tables(low), "xota1")
    assert value == pytest.approx(5e-6, rel=1e-9)
    assert where.startswith(f"{low[2]} at {low[1]}")


def test_missing_switching_steps_fail():
    found = tables()
    del found[("xota1", "cm090", "sink")]
    with pytest.raises(TrimError):
        saturation_current(found, "xota1")


def test_switching_lines_are_read():
    text = (CASES / "switch.log").read_text()
    found = switch_tables(text)
    assert sorted(found) == [("xota1", "cm078", "sink"), ("xota1", "cm078", "source")]
    assert found[("xota1", "cm078", "source")][1] == (0.125, 6e-06, 5e-06, 1e-08)


def test_garbled_switching_line_fails():
    with pytest.raises(TrimError):
        switch_tables((CASES / "switch_garbled.log").read_text())


def test_swing_crossing_is_interpolated():
    voltages = [0.9, 1.0, 1.1, 1.2, 1.3]
    value, at_end = saturation_voltage(voltages, [10e-6, 10e-6, 9.5e-6, 8.5e-6, 5e-6])
    assert value == pytest.approx(0.25, abs=1e-9)
    assert not at_end


def test_sinking_swing_runs_down():
    voltages = [0.9, 0.8, 0.7, 0.6]
    value, at_end = saturation_voltage(voltages, [-10e-6, -9.6e-6, -8.6e-6, -4e-6])
    assert value == pytest.approx(0.1 + 0.1 * 0.6, abs=1e-9)
    assert not at_end


def test_swing_that_never_falls_gives_the_span():
    value, at_end = saturation_voltage([0.9, 1.0, 1.1], [10e-6, 9.9e-6, 9.8e-6])
    assert value == pytest.approx(0.2)
    assert at_end


@pytest.mark.parametrize("voltages", [[1.0, 1.1, 1.2], [0.9, 1.0, 0.95], [0.9]])
def test_bad_swing_sweep_fails(voltages):
    with pytest.raises(TrimError):
        saturation_voltage(voltages, [10e-6] * len(voltages))


def test_swing_files_give_the_lesser_direction(tmp_path):
    shutil.copy(CASES / "swing_source.txt", tmp_path / "swing_source_xota1.txt")
    shutil.copy(CASES / "swing_sink.txt", tmp_path / "swing_sink_xota1.txt")
    value, direction, at_end = read_swing(tmp_path, "xota1")
    assert value == pytest.approx(0.25, abs=1e-9)
    assert direction == "source"
    assert not at_end

    # Swap the files' roles, so the sink sweep now has the shorter swing
    (tmp_path / "swing_source_xota1.txt").write_text("0.9 1e-5\n1.0 9.9e-6\n1.1 9.8e-6\n1.2 9.7e-6\n")
    (tmp_path / "swing_sink_xota1.txt").write_text("0.9 -1e-5\n0.8 -9.5e-6\n0.7 -8.5e-6\n")
    value, direction, _ = read_swing(tmp_path, "xota1")
    assert value == pytest.approx(0.15, abs=1e-9)
    assert direction == "sink"


def test_swing_file_of_the_wrong_sign_fails(tmp_path):
    shutil.copy(CASES / "swing_sink.txt", tmp_path / "swing_source_xota1.txt")
    shutil.copy(CASES / "swing_sink.txt", tmp_path / "swing_sink_xota1.txt")
    with pytest.raises(TrimError):
        read_swing(tmp_path, "xota1")


def test_garbled_or_missing_swing_file_fails(tmp_path):
    shutil.copy(CASES / "swing_source.txt", tmp_path / "swing_source_xota1.txt")
    with pytest.raises(TrimError):
        read_swing(tmp_path, "xota1")
    shutil.copy(CASES / "swing_garbled.txt", tmp_path / "swing_sink_xota1.txt")
    with pytest.raises(TrimError):
        read_swing(tmp_path, "xota1")


def test_capacitors_on_each_node():
    found = node_capacitors((CASES / "top.spice").read_text(), ("n1", "vout"))
    assert found["n1"]["mim"] == [(22.2, 22.2), (10.0, 20.0)]
    assert found["vout"]["mim"] == [(22.2, 22.2)]
    assert found["n1"]["plain"] == pytest.approx(15e-15)
    assert found["vout"]["plain"] == pytest.approx(20e-15)


@pytest.mark.parametrize("case", ["mim_no_size.spice", "mim_upside_down.spice"])
def test_bad_capacitor_line_fails(case):
    with pytest.raises(TrimError):
        node_capacitors((CASES / case).read_text(), ("n1",))


# Small-signal figures

LIMITS_LOG = """gmid_xota1 = 15.5847
gm_xota1 = 3.69101E-05
lag_deg_xota1 = -0.128575
gm1meg_xota1 = 3.72119E-05
gcm_xota1 = 4.92045E-07
gcm_deg_xota1 = 161.156
cinp_xota1 = 5.706E-14
cinn_xota1 = 5.69168E-14
go_xota1 = 3.50206E-08
cout_xota1 = 3.9855E-14
"""


def limits_values(text):
    return {name: float(value) for name, value in figures(text)}


def test_small_signal_figures_of_one_ota():
    entry = small_signal(limits_values(LIMITS_LOG), "xota1", "limits")
    assert entry["gm1meg"] == pytest.approx(37.2119e-6, rel=1e-9)
    assert entry["gcm"] == pytest.approx(0.492045e-6, rel=1e-9)
    assert entry["gcm_deg"] == pytest.approx(161.156, rel=1e-9)
    assert entry["lag_deg"] < 0


@pytest.mark.parametrize("edit, message", [
    (("gcm_deg_xota1 = 161.156\n", ""), "gcm_deg_xota1 was not printed"),
    (("gcm_xota1 = 4.92045E-07", "gcm_xota1 = 4.92045E-07x"), "gcm_xota1 was not printed"),
    (("gcm_xota1 = 4.92045E-07", "gcm_xota1 = 0"), "gcm of xota1 is 0, not positive"),
    (("gcm_deg_xota1 = 161.156", "gcm_deg_xota1 = -18.844"), "outside 90 to 180"),
])
def test_bad_small_signal_figures_fail(edit, message):
    with pytest.raises(TrimError, match=message):
        small_signal(limits_values(LIMITS_LOG.replace(*edit)), "xota1", "limits")


def test_common_mode_gm_near_gm_fails():
    check_common_mode(0.1 * 37e-6, 160.0, 37e-6, "limits")
    with pytest.raises(TrimError, match="above 20%"):
        check_common_mode(0.5 * 37e-6, 160.0, 37e-6, "limits")
