# ---------------------------------------------------------------------------
# sparam_post.py  return loss and through loss from the sparam bench
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from eldstep.measure import (insertion_loss_db, load_wrdata, min_return_loss_db,
                             s11, s21)

SOURCE_EMF = 2.0
BAND = (0.4e9, 2.5e9)
STATES = [(0, 8)] + [(path, code) for path in (6, 12, 18, 24) for code in (0, 8, 15)]


def read_state(folder, path, code):
    data = load_wrdata(folder / f"sp_{path}_{code}.txt")
    if data.shape[1] != 5:
        raise ValueError(f"sp_{path}_{code}.txt: expected 5 columns, got {data.shape[1]}")
    freq = data[:, 0]
    v_in = data[:, 1] + 1j * data[:, 2]
    v_out = data[:, 3] + 1j * data[:, 4]
    return freq, s11(v_in, SOURCE_EMF), s21(v_out, SOURCE_EMF)


def point(freq, target):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1.0:
        raise ValueError(f"no AC point at {target:g} Hz")
    return index


def report(folder, states):
    """Print each state's return loss, the worst, and the through loss."""
    worst = None
    for path, code in states:
        freq, reflection, transmission = read_state(folder, path, code)
        return_loss = min_return_loss_db(freq, reflection, *BAND)
        print(f"rl_{path}_c{code}_db = {return_loss:.3f}")
        if worst is None or return_loss < worst:
            worst = return_loss
        if path == 0:
            through_loss = insertion_loss_db(transmission)
            loss_1g = through_loss[point(freq, 1.0e9)]
            loss_2g5 = through_loss[point(freq, 2.5e9)]
            print(f"il_thru_1g_db = {loss_1g:.3f}")
    print(f"rl_min_db = {worst:.3f}")
    print(f"il_thru_2g5_db = {loss_2g5:.3f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("sparam_post: SIGNOFF_DIR is not set")
    report(Path(folder), STATES)


if __name__ == "__main__":
    main()
