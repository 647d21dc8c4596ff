# ---------------------------------------------------------------------------
# p1db_post.py  Input 1 dB compression from the p1db bench sweep
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from eldstep.measure import dbm_from_peak, load_wrdata, p1db_dbm, tone_phasors

FREQUENCY = 1.0e9
PERIODS = 2
PIN_DBM = list(range(-10, 21, 2))
HARMONICS = [2 * FREQUENCY, 3 * FREQUENCY, 4 * FREQUENCY, 5 * FREQUENCY]


def output_dbm(path):
    data = load_wrdata(path)
    if data.shape[1] != 2:
        raise ValueError(f"{path}: expected time and v(out), got {data.shape[1]} columns")
    t, v = data[:, 0], data[:, 1]
    start = t[-1] - PERIODS / FREQUENCY
    if t[0] > start + 1e-12:
        raise ValueError(f"{path}: record shorter than {PERIODS} periods")
    window = t >= start
    fundamental = tone_phasors(t[window], v[window], [FREQUENCY], HARMONICS)[0]
    return dbm_from_peak(fundamental)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    pout = [output_dbm(folder / f"p1db_{pin}.txt") for pin in PIN_DBM]
    gain = np.array(pout) - np.array(PIN_DBM)
    print(f"gain_small_m12_db = {gain[0]:.3f}")
    print(f"gain_top_m12_db = {gain[-1]:.3f}")
    print(f"ip1db_m12_dbm = {p1db_dbm(PIN_DBM, pout):.2f}")


if __name__ == "__main__":
    main()
