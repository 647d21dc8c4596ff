# ---------------------------------------------------------------------------
# p1db_post.py  Input 1 dB compression from the p1db bench sweep
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from eldstep.measure import dbm_from_peak, load_wrdata, p01db_dbm, p1db_dbm, tone_phasors
from iip3_post import check_gain, read_state, record_variant, state_code, state_label

PERIODS = 2
PIN_DBM = list(range(-10, 21, 2))


def output_dbm(path, frequency):
    data = load_wrdata(path)
    if data.shape[1] != 2:
        raise ValueError(f"{path}: expected time and v(out), got {data.shape[1]} columns")
    t, v = data[:, 0], data[:, 1]
    start = t[-1] - PERIODS / frequency
    if t[0] > start + 1e-12:
        raise ValueError(f"{path}: record shorter than {PERIODS} periods")
    window = t >= start
    harmonics = [order * frequency for order in range(2, 6)]
    fundamental = tone_phasors(t[window], v[window], [frequency], harmonics)[0]
    return dbm_from_peak(fundamental)


def measure_sweep(folder):
    """State, trim code, small-signal and top gain, input P0.1dB and P1dB of a sweep."""
    folder = Path(folder)
    record = folder / "p1db_state.txt"
    variant = record_variant(record)
    values = read_state(record, ("path",) + variant.codes + ("freq",))
    state, code = state_code(values, variant)
    frequency = values["freq"]
    if frequency <= 0:
        raise ValueError(f"{folder / 'p1db_state.txt'}: tone at {frequency:g} Hz")

    pout = [output_dbm(folder / f"p1db_{pin}.txt", frequency) for pin in PIN_DBM]
    gain = np.array(pout) - np.array(PIN_DBM)
    check_gain(folder / f"p1db_{PIN_DBM[0]}.txt", gain[0], state)
    return {"state": state, "code": code, "freq": frequency, "gain_db": gain[0],
            "gain_top_db": gain[-1], "ip1db_dbm": p1db_dbm(PIN_DBM, pout),
            "ip01db_dbm": p01db_dbm(PIN_DBM, pout),
            "label": state_label(state, variant)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("p1db_post.py: SIGNOFF_DIR is not set")
    figures = measure_sweep(folder)
    label = figures["label"]

    print(f"state_db = {figures['state']}")
    if figures["code"] is not None:
        print(f"trim_code = {figures['code']}")
    print(f"freq_ghz = {figures['freq'] / 1e9:.6g}")
    print(f"gain_db = {figures['gain_db']:.3f}")
    print(f"gain_top_{label}_db = {figures['gain_top_db']:.3f}")
    print(f"ip01db_{label}_dbm = {figures['ip01db_dbm']:.2f}")
    print(f"ip1db_{label}_dbm = {figures['ip1db_dbm']:.2f}")


if __name__ == "__main__":
    main()
