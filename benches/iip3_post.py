# ---------------------------------------------------------------------------
# iip3_post.py  Two-tone IIP3 from the iip3 bench record
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from eldstep.measure import dbm_from_peak, iip3_dbm, load_wrdata, tone_phasors

F1 = 1.00e9
F2 = 1.03e9
PIN_DBM = -15.0


# ---- fitted frequencies ----
def fitted_frequencies(f1, f2):
    """Both tones and IM3 sidebands, and the products fitted beside them."""
    tones = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    nuisance = [f2 - f1, 2 * (f2 - f1),
                3 * f1 - 2 * f2, 3 * f2 - 2 * f1,
                2 * f1, f1 + f2, 2 * f2,
                3 * f1, 2 * f1 + f2, f1 + 2 * f2, 3 * f2]
    return tones, nuisance


# The -12 dB state with its selectors must show a gain near -13 dB. A gain
# far from it means the wrong state or a broken path, not a linear one.
GAIN_RANGE_DB = (-17.0, -9.0)
MIN_SAMPLES_PER_PERIOD = 50


def record_phasors(path, f1=F1, f2=F2):
    """Phasors of the two tones and the two IM3 sidebands over the last beat period."""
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
    fund_low, fund_high, im3_low, im3_high = record_phasors(path)
    fund = (fund_low, fund_high)
    im3 = (im3_low, im3_high)

    gain_db = dbm_from_peak(abs(fund_low)) - PIN_DBM
    if not GAIN_RANGE_DB[0] <= gain_db <= GAIN_RANGE_DB[1]:
        raise ValueError(f"{path}: gain at f1 is {gain_db:.2f} dB, outside "
                         f"{GAIN_RANGE_DB[0]} to {GAIN_RANGE_DB[1]} dB")

    im3_dbc = max(20 * np.log10(abs(im3_low) / abs(fund_low)),
                  20 * np.log10(abs(im3_high) / abs(fund_high)))
    return iip3_dbm(PIN_DBM, fund, im3), gain_db, im3_dbc


def main():
    if len(sys.argv) > 3:
        sys.exit("usage: iip3_post.py [record [label]]")
    if len(sys.argv) > 1:
        record = Path(sys.argv[1])
    else:
        record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "iip3.txt"
    label = sys.argv[2] if len(sys.argv) > 2 else "m12"

    iip3, gain_db, im3_dbc = measure_record(record)
    print(f"gain_{label}_db = {gain_db:.3f}")
    print(f"im3_{label}_dbc = {im3_dbc:.2f}")
    print(f"iip3_{label}_dbm = {iip3:.2f}")


if __name__ == "__main__":
    main()
