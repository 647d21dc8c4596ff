# ---------------------------------------------------------------------------
# ground_post.py  -24 dB step with and without the package ground
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from eldstep.measure import insertion_loss_db, load_wrdata, s21
from iip3_post import gain_range, read_state

SOURCE_EMF = 2.0
STATE = 24
FREQUENCIES = {"1g": 1.0e9, "2g5": 2.5e9}
PACKAGE = ("lcommon", "lpin", "lvss", "lreturn")


def read_gains(path):
    """Frequencies and the gains in dB of the reference and the package macro."""
    data = load_wrdata(path)
    if data.shape[1] != 5:
        raise ValueError(f"{path}: expected 5 columns, got {data.shape[1]}")
    freq = data[:, 0]
    reference = -insertion_loss_db(s21(data[:, 1] + 1j * data[:, 2], SOURCE_EMF))
    package = -insertion_loss_db(s21(data[:, 3] + 1j * data[:, 4], SOURCE_EMF))
    return freq, reference, package


def check_state(path, gain_db, state, target):
    """The ideal-ground macro shows that the run set its state."""
    low, high = gain_range(state)
    if not low <= gain_db <= high:
        raise ValueError(f"{path}: gain at {target / 1e9:g} GHz is {gain_db:.2f} dB, outside "
                         f"{low:g} to {high:g} dB for the -{state} dB state")


def point(freq, target, path):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1.0:
        raise ValueError(f"{path}: no AC point at {target:g} Hz")
    return index


def measure(folder):
    """Package model, and the -24 dB step of both macros at each frequency."""
    folder = Path(folder)
    package = read_state(folder / "ground_package.txt", PACKAGE)
    if any(value < 0 for value in package.values()):
        raise ValueError(f"{folder / 'ground_package.txt'}: negative inductance")

    through_path = folder / "ground_0.txt"
    step_path = folder / f"ground_{STATE}.txt"
    freq_through, through_reference, through_package = read_gains(through_path)
    freq_step, step_reference, step_package = read_gains(step_path)

    figures = dict(package)
    for label, target in FREQUENCIES.items():
        i = point(freq_through, target, through_path)
        j = point(freq_step, target, step_path)
        check_state(through_path, through_reference[i], 0, target)
        check_state(step_path, step_reference[j] - through_reference[i], STATE, target)
        ideal = through_reference[i] - step_reference[j]
        packaged = through_package[i] - step_package[j]
        figures[f"step_ideal_{label}_db"] = ideal
        figures[f"step_package_{label}_db"] = packaged
        figures[f"step_shift_{label}_db"] = abs(packaged - ideal)
        figures[f"step_shift_signed_{label}_db"] = packaged - ideal
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("ground_post.py: SIGNOFF_DIR is not set")
    figures = measure(folder)

    for name in PACKAGE:
        print(f"{name}_nh = {figures[name] * 1e9:.4f}")
    for label in FREQUENCIES:
        for name in ("step_ideal", "step_package", "step_shift", "step_shift_signed"):
            print(f"{name}_{label}_db = {figures[f'{name}_{label}_db']:.4f}")


if __name__ == "__main__":
    main()
