# ---------------------------------------------------------------------------
# test_t_m3_sweep.py  Scaled cells, peak and table of the M3 sweep
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


m3_sweep = load("benches/t/m3_sweep.py", "t_m3_sweep")
CELL_TEXT = (ROOT / "cells/att_t.spice").read_text()
CORNERS = m3_sweep.CORNERS


# ---------------------------------------------------------------------------
# Scaled cells
# ---------------------------------------------------------------------------

def test_drawn_shunt_switches_of_the_branch():
    sizes = m3_sweep.shunt_sizes(CELL_TEXT)
    assert sizes["xm3_12"] == (48.0, 20)
    assert sizes["xmt12_3"] == (7.365, 3)
    assert m3_sweep.whole_width(sizes) == pytest.approx(55.365)


def test_half_scale_changes_the_five_switches_alone():
    text, sizes = m3_sweep.scaled_cell(CELL_TEXT, 0.5)
    changed = [(old, new) for old, new in zip(CELL_TEXT.splitlines(), text.splitlines())
               if old != new]
    assert len(text.splitlines()) == len(CELL_TEXT.splitlines())
    assert sorted(new.split()[0] for _, new in changed) == [
        "XM3_12", "XMT12_0", "XMT12_1", "XMT12_2", "XMT12_3"]
    assert "XM3_12        r3_12     S12       VSS       VSS sg13_lv_nmos w=24u l=0.13u ng=10" \
        in text.splitlines()
    assert sizes["xmt12_2"] == (1.84, 1)
    assert m3_sweep.shunt_sizes(text) == sizes


@pytest.mark.parametrize("size, scale, expected", [((48.0, 20), 2.5, (120.0, 50)),
                                                   ((7.365, 3), 0.85, (6.26, 3)),
                                                   ((0.92, 1), 0.25, (0.23, 1))])
def test_scaled_size_on_the_grid(size, scale, expected):
    assert m3_sweep.scaled_size(*size, scale) == expected


def test_too_narrow_finger_fails():
    with pytest.raises(m3_sweep.SweepError, match="fingers"):
        m3_sweep.scaled_size(0.92, 1, 0.1)


@pytest.mark.parametrize("name", ["XM3_12", "XMT12_2"])
def test_missing_or_repeated_switch_fails(name):
    lines = CELL_TEXT.splitlines()
    line = next(line for line in lines if line.startswith(name + " "))
    with pytest.raises(m3_sweep.SweepError, match=name):
        m3_sweep.shunt_sizes("\n".join(entry for entry in lines if entry != line))
    with pytest.raises(m3_sweep.SweepError, match="twice"):
        m3_sweep.shunt_sizes(CELL_TEXT + line + "\n")


# ---------------------------------------------------------------------------
# Solver widths
# ---------------------------------------------------------------------------

def test_solver_widths_from_the_sizing_table():
    text = (ROOT / "doc/sizing_t_table.txt").read_text()
    assert m3_sweep.solver_widths(text) == (55.38, 55.84, 49.93)
    assert m3_sweep.solver_widths(text, 3) == (23.62, 23.88, 17.60)


def test_solver_widths_missing_section_or_row_fails():
    text = (ROOT / "doc/sizing_t_table.txt").read_text()
    with pytest.raises(m3_sweep.SweepError, match="0 sections"):
        m3_sweep.solver_widths(text.replace("4. Whole M3", "4. M3"))
    with pytest.raises(m3_sweep.SweepError, match="12 dB branch"):
        m3_sweep.solver_widths(text.replace("55.38     55.84", "55.38x    55.84"))


# ---------------------------------------------------------------------------
# Peak
# ---------------------------------------------------------------------------

def test_peak_vertex_of_a_known_parabola():
    widths = np.array([20.0, 30.0, 45.0, 60.0, 90.0])
    values = 35.0 - 8.0 * np.log(widths / 50.0) ** 2
    width, best, vertex, top = m3_sweep.peak(widths, values)
    assert (width, vertex, top) == (45.0, pytest.approx(50.0), pytest.approx(35.0))
    assert best == pytest.approx(values[2])


def test_peak_follows_the_values_not_the_order():
    widths = [10.0, 20.0, 40.0, 80.0]
    assert m3_sweep.peak(widths, [1.0, 5.0, 3.0, 0.0])[0] == 20.0
    assert m3_sweep.peak(widths, [0.0, 3.0, 5.0, 1.0])[0] == 40.0


def test_peak_at_either_end_has_no_vertex():
    assert m3_sweep.peak([10.0, 20.0, 40.0], [5.0, 3.0, 1.0]) == (10.0, 5.0, None, None)
    assert m3_sweep.peak([10.0, 20.0, 40.0], [1.0, 3.0, 5.0]) == (40.0, 5.0, None, None)


@pytest.mark.parametrize("widths, values", [([10.0, 20.0], [1.0, 2.0]),
                                            ([10.0, 30.0, 20.0], [1.0, 3.0, 2.0]),
                                            ([10.0, 20.0, 30.0], [1.0, 2.0])])
def test_peak_bad_sweep_fails(widths, values):
    with pytest.raises(m3_sweep.SweepError):
        m3_sweep.peak(widths, values)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def points(top_width, top):
    rows = []
    for scale in m3_sweep.SCALES:
        width = 55.365 * scale
        rows.append(m3_sweep.Point(scale, width, -12.8 + 0.1 * math.log(scale),
                                   top - 6.0 * math.log(width / top_width) ** 2))
    return rows


def test_table_round_trip():
    results = [(CORNERS["tt"], points(52.0, 33.0)), (CORNERS["slow_cold"], points(60.0, 31.0))]
    text = m3_sweep.format_table("m3_sweep.py", "abc1234 (clean working tree)", 55.365,
                                 (55.38, 55.84, 49.93), results)
    head, curves, solver = m3_sweep.read_table(text)
    assert head["commit"] == "abc1234 (clean working tree)"
    assert list(curves) == ["tt", "slow_cold"]
    assert curves["slow_cold"].shape == (len(m3_sweep.SCALES), 4)
    assert curves["tt"][4, 1] == pytest.approx(55.365, abs=1e-3)
    assert solver == (55.38, 55.84, 49.93)
    assert "tt (mos_tt, res_typ, 27 C, 1.2 V)" in text
    assert "slow_cold (mos_ss, res_wcs, -40 C, 1.08 V)" in text


def test_table_without_head_or_points_fails():
    results = [(CORNERS["tt"], points(52.0, 33.0))]
    text = m3_sweep.format_table("m3_sweep.py", "abc1234", 55.365, (55.38, 55.84, 49.93),
                                 results)
    with pytest.raises(m3_sweep.SweepError, match="commit"):
        m3_sweep.read_table(text.replace("commit: ", "commit "))
    with pytest.raises(m3_sweep.SweepError, match="no corner"):
        m3_sweep.read_table("\n".join(text.splitlines()[:10]))
    with pytest.raises(m3_sweep.SweepError, match="solver"):
        m3_sweep.read_table(text.replace("  solver ", "  solver: "))


def test_plot_writes_a_png(tmp_path):
    results = [(CORNERS["tt"], points(52.0, 33.0))]
    text = m3_sweep.format_table("m3_sweep.py", "abc1234 (clean working tree)", 55.365,
                                 (55.38, 55.84, 49.93), results)
    m3_sweep.plot(text, tmp_path / "curve.png")
    assert (tmp_path / "curve.png").read_bytes()[:4] == b"\x89PNG"


# ---------------------------------------------------------------------------
# Two-tone record
# ---------------------------------------------------------------------------

def peak_volts(dbm):
    return math.sqrt(2 * 50.0 * 1e-3 * 10 ** (dbm / 10))


def two_tone(folder, path=12, code=8, gain_db=-12.8, iip3=31.0, pin_dbm=-15.0):
    f1, f2 = 1.00e9, 1.03e9
    t = np.arange(44.9e-9, 78.334e-9, 4e-12)
    tone = pin_dbm + gain_db
    im3 = tone - 2 * (iip3 - pin_dbm)
    v = (peak_volts(tone) * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t - 0.7))
         + peak_volts(im3) * (np.cos(2 * np.pi * (2 * f1 - f2) * t + 1.0)
                              + np.cos(2 * np.pi * (2 * f2 - f1) * t)))
    np.savetxt(folder / "iip3.txt", np.column_stack((t, v)), fmt="%.9e")
    codes = {f"c{step}": 8 for step in range(3, 22, 3)}
    codes["c12"] = code
    values = {"variant_t": 1, "path": path, **codes, "f1": f1, "f2": f2, "pin_dbm": pin_dbm}
    (folder / "iip3_state.txt").write_text(
        "".join(f"{name} = {value:.12e}\n" for name, value in values.items()))
    return folder / "iip3.txt"


def test_measure_known_gain_and_iip3(tmp_path):
    gain, iip3 = m3_sweep.measure(two_tone(tmp_path, gain_db=-9.1, iip3=24.5))
    assert gain == pytest.approx(-9.1, abs=0.01)
    assert iip3 == pytest.approx(24.5, abs=0.02)


@pytest.mark.parametrize("change, message", [({"path": 9}, "path 9"),
                                             ({"code": 5}, "code 5"),
                                             ({"gain_db": -4.0}, "gain"),
                                             ({"gain_db": -22.0}, "gain")])
def test_measure_wrong_state_or_gain_fails(tmp_path, change, message):
    with pytest.raises(m3_sweep.SweepError, match=message):
        m3_sweep.measure(two_tone(tmp_path, **change))


def test_measure_missing_record_fails(tmp_path):
    record = two_tone(tmp_path)
    (tmp_path / "iip3_state.txt").unlink()
    with pytest.raises(ValueError, match="missing"):
        m3_sweep.measure(record)
