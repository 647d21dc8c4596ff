# ---------------------------------------------------------------------------
# function_post.py  Step of every state of the T variant
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from eldstep.measure import load_wrdata, tone_phasors

TONE_HZ = 1e9

# Timing of the deck's sources
RELEASE_S = 85e-9
FIRST_S = 232e-9
SLOT_S = 100e-9

# Measurement window, ending just before the next code moves
WINDOW_PERIODS = 20
GUARD_S = 2e-9

# Reset holds the 21 dB path, and code n selects 3n dB.
NOMINAL_DB = {"reset": -21.0, **{f"code{code}": -3.0 * code for code in range(8)}}


def state_ends():
    """Time at which each state gives way to the next."""
    ends = {"reset": RELEASE_S, "code0": FIRST_S}
    for code in range(1, 8):
        ends[f"code{code}"] = FIRST_S + code * SLOT_S
    return ends


def state_amplitudes(t, v):
    """Peak output amplitude at the tone over the last whole periods of each state."""
    amplitudes = {}
    slack = 1e-3 / TONE_HZ
    for state, end in state_ends().items():
        stop = end - GUARD_S
        start = stop - WINDOW_PERIODS / TONE_HZ
        if t[0] > start + slack or t[-1] < stop - slack:
            raise ValueError(f"record {t[0]:.4g} to {t[-1]:.4g} s does not cover the "
                             f"{state} window {start:.4g} to {stop:.4g} s")
        inside = (t >= start - slack) & (t <= stop + slack)
        amplitudes[state] = abs(tone_phasors(t[inside], v[inside], [TONE_HZ])[0])
    return amplitudes


def steps_db(amplitudes):
    """Each state's gain relative to the through state (code 0)."""
    through = amplitudes["code0"]
    if not through > 0.0:
        raise ValueError("no tone at the output in the through state")
    steps = {}
    for state, amplitude in amplitudes.items():
        if not amplitude > 0.0:
            raise ValueError(f"no tone at the output in state {state}")
        steps[state] = 20 * math.log10(amplitude / through)
    return steps


def largest_deviation_db(steps):
    missing = sorted(set(NOMINAL_DB) - set(steps))
    if missing:
        raise ValueError(f"no step for {', '.join(missing)}")
    return max(abs(steps[state] - NOMINAL_DB[state]) for state in NOMINAL_DB)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("function_post: SIGNOFF_DIR is not set")
    data = load_wrdata(Path(folder) / "function.txt")
    if data.shape[1] != 2:
        raise ValueError(f"function.txt: expected 2 columns, got {data.shape[1]}")

    amplitudes = state_amplitudes(data[:, 0], data[:, 1])
    steps = steps_db(amplitudes)

    print(f"through_amplitude_mv = {1e3 * amplitudes['code0']:.3f}")
    for state in NOMINAL_DB:
        print(f"step_{state}_db = {steps[state]:.4f}")
    print(f"max_step_dev_db = {largest_deviation_db(steps):.4f}")


if __name__ == "__main__":
    main()
