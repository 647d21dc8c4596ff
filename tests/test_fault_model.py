# ---------------------------------------------------------------------------
# test_fault_model.py  M1 fault table of the model bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import fault_model


def write_log(path, step, iip3, core, extra=""):
    path.write_text(f"ngspice-42 done\nstep_12_db = {step}\niip3_12_dbm = {iip3}\n"
                    f"core_iip3_12_dbm = {core}\nnf_12_db = 13.4\n{extra}")
    return path


def test_moves_are_fault_less_design(tmp_path):
    good = fault_model.read_figures(write_log(tmp_path / "good.log", 12.094, 33.47, 38.2))
    fault = fault_model.read_figures(write_log(tmp_path / "fault.log", 12.784, 28.98, 31.1))
    text = fault_model.table(good, fault, "abc1234")
    assert "abc1234" in text
    step = next(line for line in text.splitlines() if line.startswith("-12 dB step"))
    assert step.split()[-1] == "+0.690"
    iip3 = next(line for line in text.splitlines() if line.startswith("macro IIP3"))
    assert iip3.split()[-1] == "-4.490"


def test_order_of_the_runs_sets_the_sign(tmp_path):
    low = fault_model.read_figures(write_log(tmp_path / "a.log", 12.0, 30.0, 35.0))
    high = fault_model.read_figures(write_log(tmp_path / "b.log", 12.5, 31.0, 36.0))
    forward = fault_model.table(low, high, "x").splitlines()[-3].split()[-1]
    backward = fault_model.table(high, low, "x").splitlines()[-3].split()[-1]
    assert (forward, backward) == ("+0.500", "-0.500")


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "short.log"
    log.write_text("step_12_db = 12.1\niip3_12_dbm = 33.0\n")
    with pytest.raises(fault_model.RecordError):
        fault_model.read_figures(log)


def test_doubled_figure_fails(tmp_path):
    log = write_log(tmp_path / "double.log", 12.1, 33.0, 38.0, "step_12_db = 12.2\n")
    with pytest.raises(fault_model.RecordError):
        fault_model.read_figures(log)


def test_garbled_value_is_not_read(tmp_path):
    log = tmp_path / "garbled.log"
    log.write_text("step_12_db = twelve\niip3_12_dbm = 33.0\ncore_iip3_12_dbm = 38.0\n")
    with pytest.raises(fault_model.RecordError):
        fault_model.read_figures(log)


def test_missing_log_fails(tmp_path):
    assert fault_model.main([str(tmp_path / "none.log"), str(tmp_path / "none.log"), "--commit", "x"]) == 1
