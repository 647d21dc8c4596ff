# ---------------------------------------------------------------------------
# test_trim_t.py  T trim bench on synthetic T networks
# ---------------------------------------------------------------------------

import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from eldstep import trim

ROOT = Path(__file__).resolve().parent.parent
Z0 = 50.0
THROUGH = 0.905 * np.exp(-0.13j)
LSB_FRACTION = 0.02


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim_run = load("benches/t/trim_run.py", "t_trim_run")
BRANCHES = tuple(trim.T_NOMINAL_DB)


# ---------------------------------------------------------------------------
# Synthetic T networks
# ---------------------------------------------------------------------------

def t_s21(series_ohm, shunt_ohm):
    """S21 of a symmetric resistive T between 50-ohm ports."""
    series = np.array([[1.0, series_ohm], [0.0, 1.0]])
    shunt = np.array([[1.0, 0.0], [1.0 / shunt_ohm, 1.0]])
    a, b, c, d = (series @ shunt @ series).ravel()
    return 2.0 / (a + b / Z0 + c * Z0 + d)


def matched_t(step_db):
    k = 10 ** (step_db / 20)
    return Z0 * (k - 1) / (k + 1), 2 * Z0 * k / (k * k - 1)


def step_family(step_db, exact_code, offset_db=0.0):
    """Sixteen S21 values behind the through loss, exactly step_db + offset_db
    at exact_code. The shunt conductance moves by LSB_FRACTION per code."""
    series, shunt = matched_t(step_db + offset_db)
    return [THROUGH * t_s21(series, shunt / (1 + LSB_FRACTION * (code - exact_code)))
            for code in range(trim.CODES)]


@pytest.mark.parametrize("step", [3.0, 12.0, 21.0])
def test_matched_t_gives_its_step(step):
    assert -20 * math.log10(abs(t_s21(*matched_t(step)))) == pytest.approx(step)


def test_t_branches_are_seven_steps_of_3_db():
    assert trim.T_NOMINAL_DB == {"3": 3.0, "6": 6.0, "9": 9.0, "12": 12.0, "15": 15.0,
                                 "18": 18.0, "21": 21.0}


def test_t_codes_at_both_ends_and_middle():
    exact = {"3": 0, "6": 15, "9": 8, "12": 3, "15": 12, "18": 7, "21": 1}
    codes = {branch: step_family(trim.T_NOMINAL_DB[branch], code)
             for branch, code in exact.items()}
    assert trim.choose_codes(THROUGH, codes, trim.T_NOMINAL_DB) == exact


# ---------------------------------------------------------------------------
# step_errors and worst_error
# ---------------------------------------------------------------------------

def test_step_errors_known_answer():
    branches = {"3": THROUGH * 10 ** (-3.05 / 20), "12": THROUGH * 10 ** (-11.8 / 20)}
    errors = trim.step_errors(THROUGH, branches, {"3": 3.0, "12": 12.0})
    assert errors["3"] == pytest.approx(0.05)
    assert errors["12"] == pytest.approx(-0.2)


def test_step_errors_missing_or_unknown_branch_fails():
    with pytest.raises(ValueError, match="no measurement for branch 12"):
        trim.step_errors(THROUGH, {"3": 0.5}, {"3": 3.0, "12": 12.0})
    with pytest.raises(ValueError, match="unknown branch 24"):
        trim.step_errors(THROUGH, {"3": 0.5, "24": 0.1}, {"3": 3.0})


@pytest.mark.parametrize("errors, worst", [({"3": 0.05, "6": -0.12}, ("6", -0.12)),
                                           ({"6": -0.12, "3": 0.05}, ("6", -0.12)),
                                           ({"9": 0.3, "21": -0.1}, ("9", 0.3)),
                                           ({"21": -0.1, "9": 0.3}, ("9", 0.3))])
def test_worst_error_either_order(errors, worst):
    assert trim.worst_error(errors) == worst


@pytest.mark.parametrize("errors", [{}, {"3": math.nan}, {"3": 0.1, "6": math.inf}])
def test_worst_error_empty_or_not_finite_fails(errors):
    with pytest.raises(ValueError):
        trim.worst_error(errors)


# ---------------------------------------------------------------------------
# parse_s21_chosen
# ---------------------------------------------------------------------------

CHOSEN = {"3": 8, "6": 9, "9": 7, "12": 8, "15": 0, "18": 15, "21": 8}


def chosen_log(codes=CHOSEN, extra=()):
    lines = ["Circuit: check", f"s21_thru = {THROUGH.real:e},{THROUGH.imag:e}"]
    for branch, code in codes.items():
        value = THROUGH * 10 ** (-trim.T_NOMINAL_DB[branch] / 20)
        lines.append(f"s21_b{branch}_c{code} = {value.real:e},{value.imag:e}")
    return "\n".join(lines + list(extra)) + "\n"


def test_parse_chosen_round_trip():
    through, values = trim.parse_s21_chosen(chosen_log(), CHOSEN)
    assert through == pytest.approx(THROUGH, rel=1e-6)
    errors = trim.step_errors(through, values, trim.T_NOMINAL_DB)
    assert max(abs(error) for error in errors.values()) < 1e-5


@pytest.mark.parametrize("extra, message", [(["s21_b12_c9 = 1,0"], "codes \\[8, 9\\]"),
                                            (["s21_b12_c8 = 1,0"], "twice"),
                                            (["s21_b24_c8 = 1,0"], "unknown"),
                                            (["s21_b12_c8 = 1;0"], "garbled")])
def test_parse_chosen_extra_lines_fail(extra, message):
    with pytest.raises(ValueError, match=message):
        trim.parse_s21_chosen(chosen_log(extra=extra), CHOSEN)


def test_parse_chosen_other_code_or_missing_branch_fails():
    with pytest.raises(ValueError, match="b6 is measured at codes \\[9\\], not at 8"):
        trim.parse_s21_chosen(chosen_log(), {**CHOSEN, "6": 8})
    codes = dict(CHOSEN)
    del codes["21"]
    with pytest.raises(ValueError, match="b21 is measured at codes \\[\\]"):
        trim.parse_s21_chosen(chosen_log(codes), CHOSEN)


def test_parse_lines_takes_t_branches():
    lines = [f"s21_thru = {THROUGH.real:e},{THROUGH.imag:e}"]
    for branch in BRANCHES:
        lines += [f"s21_b{branch}_c{code} = 0.1,0" for code in range(trim.CODES)]
    _, codes = trim.parse_s21_lines("\n".join(lines), BRANCHES)
    assert sorted(codes, key=float) == list(BRANCHES)
    with pytest.raises(ValueError, match="unknown branch b3"):
        trim.parse_s21_lines("\n".join(lines))


# ---------------------------------------------------------------------------
# Plans and deck of the bench
# ---------------------------------------------------------------------------

def test_trim_plan_sweeps_each_branch_alone():
    plan = trim_run.trim_plan()
    assert len(plan) == 1 + 7 * 16
    assert plan[0].name == "s21_thru" and plan[0].path == 0
    item = plan[1 + 3 * 16 + 5]
    assert (item.name, item.path) == ("s21_b12_c5", 12)
    assert item.codes == {**{branch: 8 for branch in BRANCHES}, "12": 5}
    assert all((entry.temp, entry.vdd) == (27.0, 1.2) for entry in plan)


def test_check_plan_holds_every_bank_at_its_code():
    plan = trim_run.check_plan(CHOSEN, -40.0, 1.08)
    assert [item.name for item in plan] == ["s21_thru"] + [
        f"s21_b{branch}_c{code}" for branch, code in CHOSEN.items()]
    assert all(item.codes == CHOSEN and (item.temp, item.vdd) == (-40.0, 1.08) for item in plan)
    assert plan[4].held() == (12, 8, 9, 7, 8, 0, 15, 8, 1.08)


def test_control_sets_temperature_after_reset():
    lines = trim_run.control_lines(trim_run.check_plan(CHOSEN, 85.0, 1.32))
    first = lines[:lines.index("destroy all") + 1]
    assert first.index("option temp=85") == first.index("reset") + 1
    assert "alterparam vdd=1.32" in first and "alterparam c18=15" in first
    assert first.index("alterparam path=0") < first.index("reset")
    assert first[-2] == 'echo "s21_thru = $&s21re,$&s21im"'


def test_deck_reads_the_static_inputs():
    text = trim_run.deck_text("title", [("trim", trim_run.trim_plan()[:2])], "h.spice", "n.spice")
    assert text.startswith("* title\n.include h.spice\n.include n.spice\n")
    assert "benches/t/static_inputs.inc" in text
    assert "eldstep_t_state state={path} trim3={c3}" in text
    assert text.count(".csparam") == len(trim_run.HELD)


# ---------------------------------------------------------------------------
# Log of the bench
# ---------------------------------------------------------------------------

def session(plan, s21):
    """Log lines of one pass as ngspice prints them, S21 given by name."""
    lines = []
    for item in plan:
        lines += ["Reset re-loads circuit",
                  f"Doing analysis at TEMP = {item.temp:f} and TNOM = 27.000000",
                  "No. of Data Rows : 1"]
        lines.append("held = " + ",".join(f"{value:g}" for value in item.held()))
        value = s21[item.name]
        lines.append(f"{item.name} = {value.real:g},{value.imag:g}")
    return lines


def trim_log(exact, offsets=None):
    """Log of a trim pass whose branches are nominal at the exact codes."""
    offsets = offsets or {}
    s21 = {"s21_thru": THROUGH}
    for branch, code in exact.items():
        family = step_family(trim.T_NOMINAL_DB[branch], code, offsets.get(branch, 0.0))
        for index, value in enumerate(family):
            s21[f"s21_b{branch}_c{index}"] = value
    return "\n".join(["pass trim"] + session(trim_run.trim_plan(), s21)) + "\n"


EXACT = {"3": 8, "6": 9, "9": 9, "12": 8, "15": 2, "18": 14, "21": 8}


def test_trim_codes_known_answer():
    assert trim_run.trim_codes(trim_log(EXACT)) == EXACT


def test_check_errors_and_report(capsys):
    trimmed = {"3": 0.02, "6": -0.15, "9": 0.0, "12": 0.05, "15": -0.01, "18": 0.11, "21": 0.0}
    untrimmed = {"3": 0.3, "6": -0.1, "9": 0.2, "12": -0.45, "15": 0.0, "18": 0.1, "21": 0.0}
    plans = {"trimmed": trim_run.check_plan(CHOSEN, 85.0, 1.08),
             "untrimmed": trim_run.check_plan({branch: 8 for branch in BRANCHES}, 85.0, 1.08)}
    lines = []
    for label, errors in (("trimmed", trimmed), ("untrimmed", untrimmed)):
        s21 = {"s21_thru": THROUGH}
        for item in plans[label][1:]:
            branch = str(item.path)
            s21[item.name] = THROUGH * 10 ** (-(trim.T_NOMINAL_DB[branch] + errors[branch]) / 20)
        lines += [f"pass {label}"] + session(plans[label], s21)
    errors = trim_run.check_errors("\n".join(lines), plans)
    for branch in BRANCHES:
        assert errors["trimmed"][branch] == pytest.approx(trimmed[branch], abs=1e-4)
        assert errors["untrimmed"][branch] == pytest.approx(untrimmed[branch], abs=1e-4)

    trim_run.report(CHOSEN, errors)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["step_error_db"]) == pytest.approx(0.15, abs=1e-4)
    assert float(figures["untrimmed_error_db"]) == pytest.approx(0.45, abs=1e-4)
    assert figures["code_6"] == "9"


def test_pass_at_other_temperature_fails():
    text = trim_log(EXACT).replace("TEMP = 27.000000", "TEMP = 85.000000", 1)
    with pytest.raises(ValueError, match="ran at 85.0 C, expected 27 C"):
        trim_run.trim_codes(text)


def test_state_not_held_fails():
    # A skipped alterparam leaves the previous code in place
    text = trim_log(EXACT).replace("held = 3,7,8,8,8,8,8,8,1.2", "held = 3,6,8,8,8,8,8,8,1.2", 1)
    with pytest.raises(ValueError, match="s21_b3_c7 held 3,6,8"):
        trim_run.trim_codes(text)


def test_missing_readback_fails():
    lines = trim_log(EXACT).splitlines()
    lines.remove(next(line for line in lines if line.startswith("held = 12,8,8,8,5")))
    with pytest.raises(ValueError, match="s21_b12_c5 has no readback"):
        trim_run.trim_codes("\n".join(lines))


@pytest.mark.parametrize("change, message", [("drop", "measurement 3 is s21_b3_c2"),
                                             ("last", "112 S21 lines of the 113"),
                                             ("swap", "measurement 2 is s21_b3_c1"),
                                             ("garble", "garbled")])
def test_missing_swapped_or_garbled_measurement_fails(change, message):
    lines = trim_log(EXACT).splitlines()
    first = lines.index(next(line for line in lines if line.startswith("s21_b3_c0 ")))
    second = lines.index(next(line for line in lines if line.startswith("s21_b3_c1 ")))
    if change == "drop":
        del lines[second]
    elif change == "last":
        del lines[-1]
    elif change == "swap":
        lines[first], lines[second] = lines[second], lines[first]
    else:
        lines[first] = lines[first].replace(",", ";")
    with pytest.raises(ValueError, match=message):
        trim_run.trim_codes("\n".join(lines))


@pytest.mark.parametrize("labels, markers, message", [
    (["trimmed", "untrimmed"], ["pass untrimmed", "pass trimmed"], "passes"),
    (["trimmed", "untrimmed"], ["pass trimmed"], "passes"),
    (["trim"], ["pass trim", "pass trim"], "unexpected"),
    (["trim"], ["pass check"], "unexpected")])
def test_pass_markers_out_of_order_or_missing_fail(labels, markers, message):
    with pytest.raises(ValueError, match=message):
        trim_run.split_passes("\n".join(markers), labels)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        trim_run.trim_codes("")


# ---------------------------------------------------------------------------
# ngspice run
# ---------------------------------------------------------------------------

class Finished:
    def __init__(self, returncode, stdout="", stderr=""):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


@pytest.mark.parametrize("result", [Finished(1, "pass trim\n"),
                                    Finished(0, "pass trim\n",
                                             "Error: parameter 'c12' not found,\n"),
                                    Finished(0, "ERROR: unknown subckt\n")])
def test_failed_or_erring_ngspice_fails(tmp_path, monkeypatch, result):
    monkeypatch.setattr(trim_run.subprocess, "run", lambda *args, **kwargs: result)
    with pytest.raises(SystemExit):
        trim_run.run(tmp_path, "trim", "* deck\n")
    assert (tmp_path / "trim.log").is_file()


def test_clean_ngspice_returns_its_output(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_run.subprocess, "run",
                        lambda *args, **kwargs: Finished(0, "pass trim\nwarning: none\n"))
    assert trim_run.run(tmp_path, "trim", "* deck\n") == "pass trim\nwarning: none\n"


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        trim_run.main()
