# ---------------------------------------------------------------------------
# test_trim.py  Trim code choice on synthetic Pi networks
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from eldstep import trim

Z0 = 50.0
THROUGH = 0.93 * np.exp(-0.21j)


def pi_s21(series_ohm, shunt_siemens):
    """S21 of a symmetric resistive Pi between 50-ohm ports."""
    shunt = np.array([[1.0, 0.0], [shunt_siemens, 1.0]])
    series = np.array([[1.0, series_ohm], [0.0, 1.0]])
    a, b, c, d = (shunt @ series @ shunt).ravel()
    return 2.0 / (a + b / Z0 + c * Z0 + d)


def matched_pi(step_db):
    k = 10 ** (step_db / 20)
    return Z0 * (k * k - 1) / (2 * k), (k - 1) / (k + 1) / Z0


def branch_family(step_db, exact_code, lsb_fraction=0.02, order=None):
    """Sixteen S21 values behind the through loss, exactly nominal at exact_code.

    The shunt conductance moves by lsb_fraction of its matched value per
    unit. order maps code to unit count (binary by default).
    """
    series, shunt = matched_pi(step_db)
    units = np.arange(trim.CODES) if order is None else np.asarray(order)
    offsets = units - units[exact_code]
    return [THROUGH * pi_s21(series, shunt * (1 + lsb_fraction * offset))
            for offset in offsets]


def all_branches(exact):
    return {branch: branch_family(trim.NOMINAL_DB[branch], code)
            for branch, code in exact.items()}


def ngspice_log(through, codes):
    lines = ["No. of Data Rows : 1", ""]
    lines.append(f"s21_thru = {through.real:e},{through.imag:e}")
    for branch, values in codes.items():
        for code, value in enumerate(values):
            lines.append(f"s21_b{branch}_c{code} = {value.real:e},{value.imag:e}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Synthetic network itself
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("step", [6.0, 12.0, 18.0, 24.0])
def test_matched_pi_gives_its_step(step):
    assert -20 * math.log10(abs(pi_s21(*matched_pi(step)))) == pytest.approx(step)


# ---------------------------------------------------------------------------
# step_db and choose_codes
# ---------------------------------------------------------------------------

def test_step_is_relative_to_through():
    assert trim.step_db(0.5, 0.125) == pytest.approx(20 * math.log10(4))
    assert trim.step_db(0.5j, -0.25) == pytest.approx(20 * math.log10(2))
    assert trim.step_db(0.125, 0.5) == pytest.approx(-20 * math.log10(4))


def test_codes_at_both_ends_and_middle():
    exact = {"6": 0, "12": 15, "18": 8, "24": 3}
    assert trim.choose_codes(THROUGH, all_branches(exact)) == exact


def test_codes_swapped_ends():
    exact = {"6": 15, "12": 0, "18": 3, "24": 8}
    assert trim.choose_codes(THROUGH, all_branches(exact)) == exact


def test_through_loss_is_taken_out():
    # Against an ideal through the 0.63 dB loss would move every choice
    exact = {"6": 8, "12": 8, "18": 8, "24": 8}
    codes = all_branches(exact)
    assert trim.choose_codes(THROUGH, codes) == exact
    assert trim.choose_codes(1.0, codes) != exact


def test_nearest_code_between_two():
    # Nominal lies 0.3 of an LSB above code 5, so code 5 is nearest
    series, shunt = matched_pi(12.0)
    values = [THROUGH * pi_s21(series, shunt * (1 + 0.02 * (code - 5.3)))
              for code in range(trim.CODES)]
    codes = all_branches({"6": 8, "18": 8, "24": 8})
    codes["12"] = values
    assert trim.choose_codes(THROUGH, codes)["12"] == 5


def test_non_monotonic_bank():
    # A scrambled bank puts unit count 8 at code 1, between 3 and 13
    order = [(5 * code + 3) % trim.CODES for code in range(trim.CODES)]
    codes = all_branches({"6": 8, "12": 8, "24": 8})
    codes["18"] = branch_family(18.0, 1, order=order)
    assert trim.choose_codes(THROUGH, codes)["18"] == 1


def test_choose_codes_custom_nominal():
    codes = {"12": branch_family(12.5, 11)}
    assert trim.choose_codes(THROUGH, codes, nominal={"12": 12.5}) == {"12": 11}


def test_missing_branch_fails():
    codes = all_branches({"6": 8, "12": 8, "18": 8})
    with pytest.raises(ValueError, match="branch 24"):
        trim.choose_codes(THROUGH, codes)


def test_unknown_branch_fails():
    codes = all_branches({"6": 8, "12": 8, "18": 8, "24": 8})
    codes["30"] = codes["24"]
    with pytest.raises(ValueError, match="unknown"):
        trim.choose_codes(THROUGH, codes)


def test_wrong_count_fails():
    codes = all_branches({"6": 8, "12": 8, "18": 8, "24": 8})
    codes["12"] = codes["12"][:15]
    with pytest.raises(ValueError, match="15 codes"):
        trim.choose_codes(THROUGH, codes)


@pytest.mark.parametrize("bad", [complex(math.nan, 0), complex(0, math.inf), 0j])
def test_non_finite_or_zero_fails(bad):
    codes = all_branches({"6": 8, "12": 8, "18": 8, "24": 8})
    codes["6"][4] = bad
    with pytest.raises(ValueError):
        trim.choose_codes(THROUGH, codes)
    with pytest.raises(ValueError):
        trim.choose_codes(bad, all_branches({"6": 8, "12": 8, "18": 8, "24": 8}))


# ---------------------------------------------------------------------------
# parse_s21_lines
# ---------------------------------------------------------------------------

def test_parse_round_trip():
    exact = {"6": 0, "12": 15, "18": 8, "24": 3}
    codes = all_branches(exact)
    through, parsed = trim.parse_s21_lines(ngspice_log(THROUGH, codes))
    assert through == pytest.approx(THROUGH, rel=1e-6)
    assert parsed["18"][8] == pytest.approx(codes["18"][8], rel=1e-6)
    assert trim.choose_codes(through, parsed) == exact


def test_parse_accepts_ngspice_integers():
    codes = all_branches({"6": 8, "12": 8, "18": 8, "24": 8})
    text = ngspice_log(THROUGH, codes).replace(
        f"s21_thru = {THROUGH.real:e},{THROUGH.imag:e}", "s21_thru = 1,0")
    through, _ = trim.parse_s21_lines(text)
    assert through == 1.0


def log_lines():
    return ngspice_log(THROUGH, all_branches({"6": 8, "12": 8, "18": 8, "24": 8})).splitlines()


def test_parse_missing_code_fails():
    lines = [line for line in log_lines() if not line.startswith("s21_b18_c11 ")]
    with pytest.raises(ValueError, match="b18 lacks codes \\[11\\]"):
        trim.parse_s21_lines("\n".join(lines))


def test_parse_missing_through_fails():
    lines = [line for line in log_lines() if not line.startswith("s21_thru")]
    with pytest.raises(ValueError, match="through"):
        trim.parse_s21_lines("\n".join(lines))


def test_parse_empty_fails():
    with pytest.raises(ValueError):
        trim.parse_s21_lines("")


@pytest.mark.parametrize("bad", ["s21_b12_c7 = 2.4e-01",
                                 "s21_b12_c7 = 2.4e-01;3.0e-02",
                                 "s21_b12_c7 = nan,0",
                                 "s21_b12_c7 = 2.4e-01,3.0e-0x",
                                 "s21_b12 = 2.4e-01,3.0e-02"])
def test_parse_garbled_line_fails(bad):
    lines = [bad if line.startswith("s21_b12_c7 ") else line for line in log_lines()]
    with pytest.raises(ValueError, match="garbled"):
        trim.parse_s21_lines("\n".join(lines))


@pytest.mark.parametrize("extra, message", [("s21_b12_c7 = 1,0", "twice"),
                                            ("s21_thru = 1,0", "twice"),
                                            ("s21_b30_c7 = 1,0", "unknown"),
                                            ("s21_b12_c16 = 1,0", "beyond")])
def test_parse_repeated_or_foreign_lines_fail(extra, message):
    with pytest.raises(ValueError, match=message):
        trim.parse_s21_lines("\n".join(log_lines() + [extra]))
