# ---------------------------------------------------------------------------
# iip3_post.py  Two-tone IIP3 from the iip3 bench record
# ---------------------------------------------------------------------------
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from eldstep.measure import dbm_from_peak, iip3_dbm, load_wrdata, tone_phasors
from eldstep.model import ModelError, spice_number

STATES = (0, 6, 12, 18, 24)
CODES = range(16)
TWO_TONE_NAMES = ("path", "c6", "c12", "c18", "c24", "f1", "f2", "pin_dbm")
MIN_SAMPLES_PER_PERIOD = 50


@dataclass(frozen=True)
class Variant:
    states: tuple
    prefix: str     # of the figure names, m12 for the Pi's -12 dB state

    @property
    def codes(self):
        return tuple(f"c{state}" for state in self.states if state)


PI = Variant(STATES, "m")
T = Variant(tuple(range(0, 22, 3)), "t")

# eldstep_t's decks print variant_t = 1 in their state record. A record
# without the line is the Pi macro's.
VARIANT_FIELD = "variant_t"

# The gain at f1 must sit near the state's own step below the through loss.
# A gain far from it means the wrong state or a broken path, not a linear one.
GAIN_BELOW_STEP_DB = 5.0
GAIN_ABOVE_STEP_DB = 3.0

_FIELD = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# ---------------------------------------------------------------------------
# Record of the run's state
# ---------------------------------------------------------------------------

def state_record(record):
    """The state record that a deck writes beside its data file X.txt."""
    record = Path(record)
    return record.with_name(f"{record.stem}_state.txt")


def read_record(path):
    """Every parameter printed by the deck as 'name = value', each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"state record {path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = _FIELD.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: garbled state line {line.strip()!r}")
        name = match.group(1).lower()
        if name in values:
            raise ValueError(f"{path}: {name} is given twice")
        values[name] = value
    return values


def record_variant(path):
    """The macro whose deck wrote the state record."""
    flag = read_record(path).get(VARIANT_FIELD, 0.0)
    if flag not in (0.0, 1.0):
        raise ValueError(f"{path}: {VARIANT_FIELD} = {flag:g} is neither 0 nor 1")
    return T if flag == 1.0 else PI


def read_state(path, names):
    """Parameters printed by the deck as 'name = value', each exactly once.

    A parameter that signoff set for the run (SIGNOFF_<NAME>) must agree with
    the record, which catches a deck that overrides it in .control.
    """
    path = Path(path)
    values = read_record(path)
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")

    for name in names:
        told = os.environ.get(f"SIGNOFF_{name.upper()}")
        if told is None:
            continue
        try:
            expected = spice_number(told.strip())
        except ModelError:
            raise ValueError(f"SIGNOFF_{name.upper()}={told!r} is not a number") from None
        if not math.isclose(values[name], expected, rel_tol=1e-9, abs_tol=1e-12):
            raise ValueError(f"{path}: the run holds {name} = {values[name]:g}, "
                             f"but signoff set {told}")
    return {name: values[name] for name in names}


def whole(value, name, allowed):
    if value != round(value) or round(value) not in allowed:
        raise ValueError(f"{name} = {value:g} is not one of {', '.join(map(str, allowed))}")
    return int(round(value))


def state_code(values, variant=PI):
    """State in dB and the trim code of its branch (None for the through state)."""
    state = whole(values["path"], "path", variant.states)
    if state == 0:
        return state, None
    return state, whole(values[f"c{state}"], f"c{state}", CODES)


def state_label(state, variant=PI):
    return f"{variant.prefix}{state}"


def two_tone_names(variant):
    return ("path",) + variant.codes + ("f1", "f2", "pin_dbm")


def gain_range(state):
    return (-state - GAIN_BELOW_STEP_DB, -state + GAIN_ABOVE_STEP_DB)


def check_gain(path, gain_db, state):
    low, high = gain_range(state)
    if not low <= gain_db <= high:
        raise ValueError(f"{path}: gain at f1 is {gain_db:.2f} dB, outside {low:g} to "
                         f"{high:g} dB for the -{state} dB state")


# ---------------------------------------------------------------------------
# Two-tone record
# ---------------------------------------------------------------------------

def fitted_frequencies(f1, f2):
    """Both tones and IM3 sidebands, and the products fitted beside them."""
    tones = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    nuisance = [f2 - f1, 2 * (f2 - f1),
                3 * f1 - 2 * f2, 3 * f2 - 2 * f1,
                2 * f1, f1 + f2, 2 * f2,
                3 * f1, 2 * f1 + f2, f1 + 2 * f2, 3 * f2]
    return tones, nuisance


def record_phasors(path, f1, f2):
    """Phasors of the two tones and the two IM3 sidebands over the last beat period."""
    if not 0 < f1 < f2:
        raise ValueError(f"tones at {f1:g} and {f2:g} Hz: f1 must be positive and below f2")
    data = load_wrdata(path)
    if data.shape[1] != 2:
        raise ValueError(f"{path}: expected time and v(out), got {data.shape[1]} columns")
    t, v = data[:, 0], data[:, 1]

    beat = 1 / (f2 - f1)
    start = t[-1] - beat
    if t[0] > start + 1e-3 * beat:
        raise ValueError(f"{path}: record of {(t[-1] - t[0]) * 1e9:.2f} ns is shorter "
                         f"than one beat period ({beat * 1e9:.2f} ns)")
    window = t >= start
    if np.count_nonzero(window) < MIN_SAMPLES_PER_PERIOD * f2 * beat:
        raise ValueError(f"{path}: fewer than {MIN_SAMPLES_PER_PERIOD} samples per period "
                         f"at {f2 / 1e9:.2f} GHz")
    tones, nuisance = fitted_frequencies(f1, f2)
    return tone_phasors(t[window], v[window], tones, nuisance)


def measure_record(path):
    """State, trim code, gain at f1, worse IM3 in dBc and IIP3 of a two-tone run."""
    record = state_record(path)
    variant = record_variant(record)
    values = read_state(record, two_tone_names(variant))
    state, code = state_code(values, variant)
    f1, f2, pin_dbm = values["f1"], values["f2"], values["pin_dbm"]

    fund_low, fund_high, im3_low, im3_high = record_phasors(path, f1, f2)
    gain_db = dbm_from_peak(abs(fund_low)) - pin_dbm
    check_gain(path, gain_db, state)

    im3_dbc = max(20 * np.log10(abs(im3_low) / abs(fund_low)),
                  20 * np.log10(abs(im3_high) / abs(fund_high)))
    iip3 = iip3_dbm(pin_dbm, (fund_low, fund_high), (im3_low, im3_high))
    return {"state": state, "code": code, "f1": f1, "f2": f2, "pin_dbm": pin_dbm,
            "gain_db": gain_db, "im3_dbc": im3_dbc, "iip3_dbm": iip3,
            "label": state_label(state, variant)}


def report(figures, label):
    print(f"state_db = {figures['state']}")
    if figures["code"] is not None:
        print(f"trim_code = {figures['code']}")
    print(f"f1_ghz = {figures['f1'] / 1e9:.6g}")
    print(f"f2_ghz = {figures['f2'] / 1e9:.6g}")
    print(f"pin_dbm = {figures['pin_dbm']:.6g}")
    print(f"gain_db = {figures['gain_db']:.3f}")
    print(f"im3_{label}_dbc = {figures['im3_dbc']:.2f}")
    print(f"iip3_{label}_dbm = {figures['iip3_dbm']:.2f}")

    # same figure under one name in every state, for rows held over states
    if label == figures["label"]:
        print(f"iip3_dbm = {figures['iip3_dbm']:.2f}")


def main():
    if len(sys.argv) > 3:
        sys.exit("usage: iip3_post.py [record [label]]")
    if len(sys.argv) > 1:
        record = Path(sys.argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            sys.exit("iip3_post.py: SIGNOFF_DIR is not set and no record is given")
        record = Path(folder) / "iip3.txt"

    figures = measure_record(record)
    label = sys.argv[2] if len(sys.argv) > 2 else figures["label"]
    report(figures, label)


if __name__ == "__main__":
    main()
