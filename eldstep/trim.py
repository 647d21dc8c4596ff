# ---------------------------------------------------------------------------
# trim.py  Production trim code choice from S21 at 1 GHz
# ---------------------------------------------------------------------------

import math
import re

import numpy as np

CODES = 16
NOMINAL_DB = {"6": 6.0, "12": 12.0, "18": 18.0, "24": 24.0}
T_NOMINAL_DB = {str(3 * n): 3.0 * n for n in range(1, 8)}

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"^s21_(?:(thru)|b(\d+)_c(\d+))\s*=\s*({_NUMBER})\s*,\s*({_NUMBER})$",
                   re.IGNORECASE)


# ---------------------------------------------------------------------------
# Step and code choice
# ---------------------------------------------------------------------------

def _finite_complex(value, name):
    number = complex(value)
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise ValueError(f"{name} is not finite: {value!r}")
    if number == 0:
        raise ValueError(f"{name} is zero")
    return number


def step_db(s21_through, s21_branch):
    """Attenuation of a branch relative to the through state, in dB."""
    through = _finite_complex(s21_through, "through S21")
    branch = _finite_complex(s21_branch, "branch S21")
    return 20 * math.log10(abs(through) / abs(branch))


def choose_codes(s21_through, s21_codes, nominal=None):
    """Trim code for each branch, as {branch: code}.

    Each branch takes the code whose step relative to through lies nearest
    its nominal step. A tie goes to the lower code.
    """
    nominal = dict(NOMINAL_DB if nominal is None else nominal)
    missing = sorted(set(nominal) - set(s21_codes), key=float)
    if missing:
        raise ValueError(f"no measurement for branch {', '.join(missing)}")
    unknown = sorted(set(s21_codes) - set(nominal))
    if unknown:
        raise ValueError(f"measurement for unknown branch {', '.join(unknown)}")

    chosen = {}
    for branch, target in nominal.items():
        values = list(s21_codes[branch])
        if len(values) != CODES:
            raise ValueError(f"branch {branch} has {len(values)} codes, not {CODES}")
        steps = np.array([step_db(s21_through, value) for value in values])
        chosen[branch] = int(np.argmin(np.abs(steps - target)))
    return chosen


def step_errors(s21_through, s21_branches, nominal):
    """Step of each branch less its nominal step, as {branch: dB}."""
    missing = sorted(set(nominal) - set(s21_branches), key=float)
    if missing:
        raise ValueError(f"no measurement for branch {', '.join(missing)}")
    unknown = sorted(set(s21_branches) - set(nominal), key=float)
    if unknown:
        raise ValueError(f"measurement for unknown branch {', '.join(unknown)}")
    return {branch: step_db(s21_through, s21_branches[branch]) - target
            for branch, target in nominal.items()}


def worst_error(errors):
    """Branch and error of the largest magnitude, as (branch, dB)."""
    if not errors:
        raise ValueError("no step error to compare")
    worst = None
    for branch, error in errors.items():
        if not math.isfinite(error):
            raise ValueError(f"error of branch {branch} is not finite")
        if worst is None or abs(error) > abs(worst[1]):
            worst = (branch, error)
    return worst


# ---------------------------------------------------------------------------
# ngspice log
# ---------------------------------------------------------------------------

def _s21_values(text, branches):
    """Through S21 and {(branch, code): S21} of every s21_ line of a log."""
    through = None
    found = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line.lower().startswith("s21_"):
            continue
        match = _LINE.match(line)
        if match is None:
            raise ValueError(f"line {number}: garbled S21 line {line!r}")
        is_through, branch, code, real, imag = match.groups()
        value = complex(float(real), float(imag))

        if is_through:
            if through is not None:
                raise ValueError(f"line {number}: through S21 given twice")
            through = value
            continue
        code = int(code)
        if branch not in branches:
            raise ValueError(f"line {number}: unknown branch b{branch}")
        if code >= CODES:
            raise ValueError(f"line {number}: code {code} is beyond {CODES - 1}")
        if (branch, code) in found:
            raise ValueError(f"line {number}: b{branch} code {code} given twice")
        found[(branch, code)] = value

    if through is None:
        raise ValueError("no through S21 line (s21_thru)")
    return through, found


def parse_s21_lines(text, branches=tuple(NOMINAL_DB)):
    """Through S21 and {branch: [S21 at codes 0..15]} from an ngspice log.

    The session prints each complex S21 on one line, real and imaginary parts
    separated by a comma, as ngspice's ``print`` does for complex values::

        s21_thru = 9.772e-01,-1.203e-01
        s21_b12_c7 = 2.461e-01,-3.015e-02

    A branch is named by its nominal step in dB (b6 to b24 of the Pi macro,
    b3 to b21 of the T variant) and the code runs from c0 to c15. Other lines
    of the log are ignored. A line that starts with s21_ and does not follow
    this form, a repeated name, and a missing branch or code are errors.
    """
    through, found = _s21_values(text, branches)
    codes = {}
    for branch in branches:
        absent = [code for code in range(CODES) if (branch, code) not in found]
        if absent:
            raise ValueError(f"branch b{branch} lacks codes {absent}")
        codes[branch] = [found[(branch, code)] for code in range(CODES)]
    return through, codes


def parse_s21_chosen(text, codes):
    """Through S21 and {branch: S21} of a log taken at one code a branch.

    codes is {branch: code}, the codes that the session was asked to hold.
    The lines are those of parse_s21_lines, exactly one for each branch and
    at its own code.
    """
    through, found = _s21_values(text, tuple(codes))
    values = {}
    for branch, code in codes.items():
        held = sorted(c for b, c in found if b == branch)
        if held != [code]:
            raise ValueError(f"branch b{branch} is measured at codes {held}, not at {code} alone")
        values[branch] = found[(branch, code)]
    return through, values
