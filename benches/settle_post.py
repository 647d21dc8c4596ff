# ---------------------------------------------------------------------------
# settle_post.py  Settling and peak gain of each code change
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from eldstep.measure import envelope, load_wrdata, peak_gain_db, settling_time, tone_phasors

TONE_HZ = 1e9
SOURCE_EMF = 0.1125
TOLERANCE_DB = 0.1

# Timing of the deck's sources
CLOCK_EDGE_S = 10.05e-9
CLOCK_PERIOD_S = 20e-9
FIRST_S = 232e-9
SLOT_S = 240e-9
CODES = [0, 4, 0, 1, 3, 2]

# Settled level over the last whole periods before the next code moves
WINDOW_PERIODS = 30
GUARD_S = 2e-9


def sampling_edge(t_change):
    """Middle of the first rising clock edge after t_change."""
    cycles = math.ceil((t_change - CLOCK_EDGE_S) / CLOCK_PERIOD_S)
    return CLOCK_EDGE_S + cycles * CLOCK_PERIOD_S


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


def changes(t, v):
    """Settling time, peak gain and overshoot of every code change."""
    centres, amplitude = envelope(t, v, TONE_HZ, periods=2)
    if np.any(amplitude <= 0.0):
        raise ValueError("the output envelope reaches zero")
    gain = 20 * np.log10(2 * amplitude / SOURCE_EMF)

    results = []
    for index in range(1, len(CODES)):
        t_change = FIRST_S + (index - 1) * SLOT_S
        t_next = t_change + SLOT_S
        edge = sampling_edge(t_change)
        before_db = level_db(t, v, t_change)
        final_db = level_db(t, v, t_next)

        inside = (centres >= edge - CLOCK_PERIOD_S) & (centres <= t_next - GUARD_S)
        settle = settling_time(centres[inside], gain[inside], edge, final_db, TOLERANCE_DB)
        peak = peak_gain_db(centres, gain, edge, t_next - GUARD_S)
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
    data = load_wrdata(Path(folder) / "settle.txt")
    if data.shape[1] != 2:
        raise ValueError(f"settle.txt: expected 2 columns, got {data.shape[1]}")

    results = changes(data[:, 0], data[:, 1])
    for change in results:
        print(f"settle_{change['name']}_ns = {1e9 * change['settle_s']:.2f}")
        print(f"peak_gain_{change['name']}_db = {change['peak_db']:.3f}")
        print(f"overshoot_{change['name']}_db = {change['overshoot_db']:.3f}")
    print(f"settle_ns = {1e9 * max(change['settle_s'] for change in results):.2f}")


if __name__ == "__main__":
    main()
