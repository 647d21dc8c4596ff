# ---------------------------------------------------------------------------
# test_ground.py  Known answers for the ground bench and its sweep
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
FREQUENCIES = np.array([1.0e9, 1.5e9, 2.0e9, 2.5e9])
EMF = 2.0


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ground_post = load("ground_post")
ground_sweep = load("ground_sweep")


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def port_voltage(gain_db, phase_deg=0.0):
    """Load voltage for an S21 of gain_db with the 2 V source EMF."""
    magnitude = EMF / 2 * 10 ** (np.asarray(gain_db, dtype=float) / 20)
    return magnitude * np.exp(1j * np.radians(phase_deg))


def write_state(folder, path, reference_db, package_db):
    reference = port_voltage(reference_db, -30.0)
    package = port_voltage(package_db, 40.0)
    columns = [FREQUENCIES, reference.real, reference.imag, package.real, package.imag]
    np.savetxt(folder / f"ground_{path}.txt", np.column_stack(columns), fmt="%.12e")


def write_package(folder, lcommon=50e-12, lpin=0.5e-9, lvss=None, lreturn=None):
    values = {"lcommon": lcommon, "lpin": lpin,
              "lvss": lpin if lvss is None else lvss,
              "lreturn": lpin if lreturn is None else lreturn}
    text = "".join(f"{name} = {value:.12e}\n" for name, value in values.items())
    (folder / "ground_package.txt").write_text(text)


def write_run(folder, through_reference=-1.0, through_package=-1.0,
              step_reference=-25.0, step_package=-25.0, **package):
    """A run whose gains are flat except where a list gives one per frequency."""
    ones = np.ones(FREQUENCIES.size)
    write_state(folder, 0, through_reference * ones, through_package * ones)
    write_state(folder, 24, step_reference * ones, step_package * ones)
    write_package(folder, **package)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    for name in ground_post.PACKAGE:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    ground_post.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ---------------------------------------------------------------------------
# ground_post
# ---------------------------------------------------------------------------

def test_step_and_shift_at_both_frequencies(tmp_path, monkeypatch, capsys):
    write_state(tmp_path, 0, [-1.0, -1.2, -1.4, -1.6], [-1.05, -1.2, -1.4, -1.7])
    write_state(tmp_path, 24, [-25.0, -25.5, -26.0, -26.4], [-25.3, -25.5, -26.0, -27.3])
    write_package(tmp_path, lcommon=0.1e-9, lpin=0.5e-9, lvss=0.2e-9)
    figures = run_post(tmp_path, monkeypatch, capsys)

    assert figures["lcommon_nh"] == pytest.approx(0.1)
    assert figures["lpin_nh"] == pytest.approx(0.5)
    assert figures["lvss_nh"] == pytest.approx(0.2)
    assert figures["lreturn_nh"] == pytest.approx(0.5)
    assert figures["step_ideal_1g_db"] == pytest.approx(24.0, abs=1e-4)
    assert figures["step_package_1g_db"] == pytest.approx(24.25, abs=1e-4)
    assert figures["step_shift_1g_db"] == pytest.approx(0.25, abs=1e-4)
    assert figures["step_shift_signed_1g_db"] == pytest.approx(0.25, abs=1e-4)
    assert figures["step_ideal_2g5_db"] == pytest.approx(24.8, abs=1e-4)
    assert figures["step_package_2g5_db"] == pytest.approx(25.6, abs=1e-4)
    assert figures["step_shift_2g5_db"] == pytest.approx(0.8, abs=1e-4)


@pytest.mark.parametrize("package_db, signed", [(-24.6, -0.4), (-25.4, 0.4)])
def test_shift_is_the_size_of_either_sign(tmp_path, monkeypatch, capsys, package_db, signed):
    write_run(tmp_path, step_package=package_db)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["step_shift_signed_1g_db"] == pytest.approx(signed, abs=1e-4)
    assert figures["step_shift_1g_db"] == pytest.approx(0.4, abs=1e-4)
    assert figures["step_shift_2g5_db"] == pytest.approx(0.4, abs=1e-4)


def test_through_loss_moves_the_step(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, through_package=-1.3, step_package=-25.0)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["step_package_1g_db"] == pytest.approx(23.7, abs=1e-4)
    assert figures["step_shift_signed_1g_db"] == pytest.approx(-0.3, abs=1e-4)


def test_step_state_must_attenuate(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, step_reference=-1.0, step_package=-1.0)
    with pytest.raises(ValueError, match="-24 dB state"):
        run_post(tmp_path, monkeypatch, capsys)


def test_package_must_match_signoff(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, lcommon=50e-12, lreturn=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_LCOMMON", "0.2n")
    with pytest.raises(ValueError, match="signoff set"):
        ground_post.main()
    monkeypatch.setenv("SIGNOFF_LCOMMON", "50p")
    monkeypatch.setenv("SIGNOFF_LRETURN", "0.5n")
    with pytest.raises(ValueError, match="signoff set"):
        ground_post.main()
    monkeypatch.setenv("SIGNOFF_LRETURN", "0")
    ground_post.main()


def test_negative_inductance_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, lpin=-0.5e-9)
    with pytest.raises(ValueError, match="negative"):
        run_post(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["ground_0.txt", "ground_24.txt", "ground_package.txt"])
def test_missing_record_fails(tmp_path, monkeypatch, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError, match="missing"):
        run_post(tmp_path, monkeypatch, capsys)


def test_garbled_records_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    with open(tmp_path / "ground_24.txt", "a") as file:
        file.write("2.5e9 nan-ish 0 0 0\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        run_post(tmp_path, monkeypatch, capsys)

    write_run(tmp_path)
    (tmp_path / "ground_package.txt").write_text("lcommon = 5e-11\nlpin = ?\n")
    with pytest.raises(ValueError, match="garbled"):
        run_post(tmp_path, monkeypatch, capsys)


def test_missing_frequency_or_column_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    data = np.loadtxt(tmp_path / "ground_0.txt")
    np.savetxt(tmp_path / "ground_0.txt", data[:-1], fmt="%.12e")
    with pytest.raises(ValueError, match="no AC point at 2.5e"):
        run_post(tmp_path, monkeypatch, capsys)

    write_run(tmp_path)
    np.savetxt(tmp_path / "ground_24.txt", data[:, :3], fmt="%.12e")
    with pytest.raises(ValueError, match="expected 5 columns"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        ground_post.main()


# ---------------------------------------------------------------------------
# ground_sweep
# ---------------------------------------------------------------------------

def test_limit_interpolates_the_first_crossing():
    points = [(0.0, 0.02), (0.1e-9, 0.06), (0.2e-9, 0.14), (0.3e-9, 0.3)]
    assert ground_sweep.largest_within(points, 0.1) == pytest.approx(0.15e-9)


def test_limit_reads_points_in_either_order():
    points = [(0.2e-9, 0.16), (0.0, 0.02), (0.1e-9, 0.04)]
    assert ground_sweep.largest_within(points, 0.1) == pytest.approx(0.15e-9)
    assert ground_sweep.largest_within(points[::-1], 0.1) == pytest.approx(0.15e-9)


def test_limit_stops_at_the_first_crossing_of_a_dip():
    points = [(0.0, 0.02), (0.1e-9, 0.12), (0.2e-9, 0.05), (0.3e-9, 0.2)]
    assert ground_sweep.largest_within(points, 0.1) == pytest.approx(0.08e-9)
    spans = ground_sweep.within_intervals(points, 0.1)
    assert spans == [pytest.approx((0.0, 0.08e-9)), pytest.approx((0.1286e-9, 0.2333e-9), rel=1e-3)]


def test_limit_outside_the_sweep():
    assert ground_sweep.largest_within([(0.0, 0.15), (0.1e-9, 0.3)], 0.1) is None
    assert math.isinf(ground_sweep.largest_within([(0.0, 0.01), (0.1e-9, 0.05)], 0.1))
    with pytest.raises(ValueError):
        ground_sweep.largest_within([], 0.1)


def test_span_that_opens_inside_the_sweep():
    points = [(0.0, 0.6), (0.1e-9, 0.4), (0.2e-9, 0.05), (0.3e-9, 0.5)]
    assert ground_sweep.largest_within(points, 0.1) is None
    spans = ground_sweep.within_intervals(points, 0.1)
    assert spans == [pytest.approx((0.18571e-9, 0.21111e-9), rel=1e-4)]
    text = ground_sweep.limit_text(points, 0.1, "common")
    assert text.startswith("none") and "0.186 to 0.211 nH" in text


POINT = {"lcommon": 0.1e-9, "lpin": 0.5e-9}


def write_sweep_run(folder, point, shift_1g=0.05, shift_2g5=0.12, extra=""):
    run = folder / ground_sweep.run_name(point) / "spec" / "ground" / "tt_x"
    run.mkdir(parents=True)
    held = ground_sweep.expected(point)
    text = "".join(f"{name}_nh = {value * 1e9:.4f}\n" for name, value in held.items())
    text += (f"step_ideal_1g_db = 24.0\nstep_ideal_2g5_db = 24.5\n"
             f"step_shift_signed_1g_db = {shift_1g}\nstep_shift_signed_2g5_db = {-shift_2g5}\n"
             f"step_shift_1g_db = {abs(shift_1g)}\nstep_shift_2g5_db = {abs(shift_2g5)}\n" + extra)
    (run / "post.log").write_text(text)
    return folder / ground_sweep.run_name(point)


def test_sweep_reads_a_run(tmp_path):
    out = write_sweep_run(tmp_path, POINT)
    figures = ground_sweep.read_run(out, POINT)
    assert figures["step_shift_1g_db"] == pytest.approx(0.05)
    assert figures["step_shift_signed_2g5_db"] == pytest.approx(-0.12)


def test_sweep_pin_kinds_follow_lpin_unless_set():
    assert ground_sweep.expected({"lcommon": 0.0, "lpin": 0.5e-9, "lvss": 0.0}) == {
        "lcommon": 0.0, "lpin": 0.5e-9, "lvss": 0.0, "lreturn": 0.5e-9}


def test_sweep_run_must_hold_its_inductances(tmp_path):
    out = write_sweep_run(tmp_path, POINT)
    with pytest.raises(ground_sweep.RunFailed, match="lcommon"):
        ground_sweep.read_run(out, {"lcommon": 0.2e-9, "lpin": 0.5e-9})
    with pytest.raises(ground_sweep.RunFailed, match="lpin"):
        ground_sweep.read_run(out, {"lcommon": 0.1e-9, "lpin": 0.0})
    with pytest.raises(ground_sweep.RunFailed, match="lvss"):
        ground_sweep.read_run(out, {**POINT, "lvss": 0.0})


def test_sweep_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ground_sweep.RunFailed, match="post outputs"):
        ground_sweep.read_run(tmp_path / "none", POINT)
    out = write_sweep_run(tmp_path, POINT, extra="step_shift_2g5_db = lots\n")
    with pytest.raises(ground_sweep.RunFailed, match="unparsed"):
        ground_sweep.read_run(out, POINT)


def test_sweep_run_missing_figure_fails(tmp_path):
    run = tmp_path / "spec" / "ground" / "tt_x"
    run.mkdir(parents=True)
    (run / "post.log").write_text("lcommon_nh = 0.1000\nlpin_nh = 0.5000\n")
    with pytest.raises(ground_sweep.RunFailed, match="no lvss_nh"):
        ground_sweep.read_run(tmp_path, POINT)


def test_sweep_log_names_the_netlists(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ground tt: step_shift_1g_db=0.04\n"
                   "Not a sign-off. Schematic of selector_in, selector_out, gate_drv; runs in x\n")
    assert ground_sweep.netlist_line(log) == "Schematic of selector_in, selector_out, gate_drv"
    log.write_text("ground tt: step_shift_1g_db=0.04\n")
    with pytest.raises(ground_sweep.RunFailed):
        ground_sweep.netlist_line(log)
