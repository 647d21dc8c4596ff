# ---------------------------------------------------------------------------
# settle_post.py  Settling and peak gain of each code change, T variant
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from eldstep.measure import (envelope, first_crossing, load_wrdata, peak_gain_db,
                             settling_time, tone_phasors)

TONE_HZ = 1e9
SOURCE_EMF = 0.1125
TOLERANCE_DB = 0.1

# Timing of the deck's code sources
FIRST_S = 150.5e-9
SLOT_S = 240e-9
CODES = [7, 0, 7, 1, 6, 3]
CODE_BITS = 3

# A code move is looked for this close to its nominal time
CODE_SEARCH_S = 5e-9
CODE_SETTLED_S = 2e-9

# Settled level over the last whole periods before the next code moves
WINDOW_PERIODS = 30
GUARD_S = 2e-9
ENVELOPE_LEAD_S = 20e-9


def level_db(t, v, end):
    """S21 in dB from the tone over the window that ends GUARD_S before end."""
    stop = end - GUARD_S
    start = stop - WINDOW_PERIODS / TONE_HZ
    slack = 1e-3 / TONE_HZ
    if t[0] > start + slack or t[-1] < stop - slack:
        raise ValueError(f"record {t[0]:.4g} to {t[-1]:.4g} s does not cover the "
                         f"window {start:.4g} to {stop:.4g} s")
    inside = (t >= start - slack) & (t <= stop + slack)
    amplitude = abs(tone_phasors(t[inside], v[inside], [TONE_HZ])[0])
    if not amplitude > 0.0:
        raise ValueError(f"no tone at the output before {end:.4g} s")
    return 20 * math.log10(2 * amplitude / SOURCE_EMF)


def code_value(t, bits, vdd, when):
    """Code on the input bits (most significant first) at time when."""
    index = min(np.searchsorted(t, when), t.size - 1)
    value = 0
    for bit in bits:
        value = 2 * value + int(bit[index] > vdd / 2)
    return value


def code_change(t, bits, vdd, nominal, old, new):
    """Moment the code input first crosses vdd/2 on its way from old to new."""
    found = [first_crossing(t, bit, vdd / 2, nominal - CODE_SEARCH_S, nominal + CODE_SEARCH_S)
             for bit in bits]
    found = [moment for moment in found if moment is not None]
    if not found:
        raise ValueError(f"no code bit crosses vdd/2 within {CODE_SEARCH_S * 1e9:g} ns "
                         f"of {nominal * 1e9:.2f} ns")
    moment = min(found)
    before = code_value(t, bits, vdd, moment - CODE_SETTLED_S)
    after = code_value(t, bits, vdd, moment + CODE_SETTLED_S)
    if (before, after) != (old, new):
        raise ValueError(f"code at {moment * 1e9:.2f} ns moves from {before} to {after}, "
                         f"not from {old} to {new}")
    return moment


def changes(t, v, bits, vdd):
    """Settling time from the code change, peak gain and overshoot of every change."""
    centres, amplitude = envelope(t, v, TONE_HZ, periods=2)
    if np.any(amplitude <= 0.0):
        raise ValueError("the output envelope reaches zero")
    gain = 20 * np.log10(2 * amplitude / SOURCE_EMF)

    results = []
    for index in range(1, len(CODES)):
        nominal = FIRST_S + (index - 1) * SLOT_S
        t_code = code_change(t, bits, vdd, nominal, CODES[index - 1], CODES[index])
        t_next = nominal + SLOT_S
        before_db = level_db(t, v, t_code)
        final_db = level_db(t, v, t_next)

        inside = (centres >= t_code - ENVELOPE_LEAD_S) & (centres <= t_next - GUARD_S)
        settle = settling_time(centres[inside], gain[inside], t_code, final_db, TOLERANCE_DB)
        peak = peak_gain_db(centres, gain, t_code, t_next - GUARD_S)
        results.append({
            "name": f"{CODES[index - 1]}to{CODES[index]}",
            "settle_s": settle,
            "peak_db": peak - final_db,
            "overshoot_db": peak - max(before_db, final_db),
        })
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("settle_post: SIGNOFF_DIR is not set")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not vdd_text:
        raise SystemExit("settle_post: SIGNOFF_VDD is not set")
    vdd = float(vdd_text)
    data = load_wrdata(Path(folder) / "settle.txt")
    if data.shape[1] != 2 + CODE_BITS:
        raise ValueError(f"settle.txt: expected {2 + CODE_BITS} columns, got {data.shape[1]}")

    results = changes(data[:, 0], data[:, 1], data[:, 2:].T, vdd)
    for change in results:
        print(f"settle_{change['name']}_ns = {1e9 * change['settle_s']:.2f}")
        print(f"peak_gain_{change['name']}_db = {change['peak_db']:.3f}")
        print(f"overshoot_{change['name']}_db = {change['overshoot_db']:.3f}")
    print(f"settle_ns = {1e9 * max(change['settle_s'] for change in results):.2f}")


if __name__ == "__main__":
    main()
