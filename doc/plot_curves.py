# ---------------------------------------------------------------------------
# plot_curves.py  datasheet curves from recorded runs
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from eldstep.measure import envelope, load_wrdata, s11, s21

SOURCE_EMF = 2.0
STATES = (0, 6, 12, 18, 24)
BRANCHES = (6, 12, 18, 24)
TEMPERATURES = (-40, 27, 85)
TONE_HZ = 1.0e9
SIZE = (6.4, 4.0)
DPI = 100
FIGURE = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


def read_figures(path):
    if not path.is_file():
        raise SystemExit(f"plot_curves: no log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SystemExit(f"plot_curves: {path} holds no figure")
    return figures


# ---------------------------------------------------------------------------
# S21 and S11 in every state
# ---------------------------------------------------------------------------

def plot_sparam(spec, label, output):
    folder = spec / "sparam" / "tt"
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    for state in STATES:
        path = folder / f"sp_{state}_8.txt"
        if not path.is_file():
            raise SystemExit(f"plot_curves: no record {path}")
        data = load_wrdata(path)
        freq = data[:, 0] / 1e9
        reflection = s11(data[:, 1] + 1j * data[:, 2], SOURCE_EMF)
        transmission = s21(data[:, 3] + 1j * data[:, 4], SOURCE_EMF)
        name = "through" if state == 0 else f"-{state} dB"
        top.plot(freq, 20 * np.log10(np.abs(transmission)), label=name)
        bottom.plot(freq, 20 * np.log10(np.abs(reflection)), label=name)
    top.set_ylabel("S21 (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.axhline(-10, color="0.5", linestyle=":", linewidth=1)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    top.set_ylim(-30, 6)
    top.legend(fontsize=8, ncol=5, loc="upper center")
    top.set_title("S-parameters at tt, trim code 8")
    footer(figure, f"{label}, sparam bench at tt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Step error against temperature
# ---------------------------------------------------------------------------

def plot_trim(spec, label, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for branch, colour in zip(BRANCHES, ("C0", "C1", "C2", "C3")):
        trimmed, untrimmed = [], []
        for temp in TEMPERATURES:
            figures = read_figures(spec / "trim" / f"tt_temp_{temp}_vdd_1.2" / "command.log")
            trimmed.append(figures[f"error_{branch}_db"])
            untrimmed.append(figures[f"untrimmed_{branch}_db"])
        axes.plot(TEMPERATURES, trimmed, "o-", color=colour, label=f"-{branch} dB trimmed")
        axes.plot(TEMPERATURES, untrimmed, "s--", color=colour, label=f"-{branch} dB code 8")
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("step error at 1 GHz (dB)")
    axes.set_title("Step error at tt and 1.2 V, trim codes chosen at 27 C")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    footer(figure, f"{label}, trim bench at tt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Output envelope through code changes
# ---------------------------------------------------------------------------

def plot_settling(spec, label, output):
    path = spec / "settle" / "slow_cold" / "settle.txt"
    if not path.is_file():
        raise SystemExit(f"plot_curves: no record {path}")
    data = load_wrdata(path)
    time, out = data[:, 0], data[:, 1]
    code = sum((data[:, 2 + bit] > data[:, 2:5].max() / 2) * (4 >> bit) for bit in range(3))
    centres, amplitude = envelope(time, out, TONE_HZ)
    through = amplitude[(centres > 100e-9) & (centres < 220e-9)].mean()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True,
                                         gridspec_kw={"height_ratios": (3, 1)})
    top.plot(centres * 1e9, 20 * np.log10(amplitude / through))
    top.set_ylabel("output re through (dB)")
    top.set_ylim(-28, 2)
    top.grid(True, alpha=0.3)
    top.set_title("Output envelope at 1 GHz through code changes, slow_cold")
    bottom.plot(time * 1e9, code, drawstyle="steps-post", color="C3")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (ns)")
    bottom.set_yticks(range(0, 5))
    bottom.grid(True, alpha=0.3)
    footer(figure, f"{label}, settle bench at slow_cold")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_curves.py")
    parser.add_argument("run", help="signoff's folder of the run, e.g. build/signoff/eldstep")
    parser.add_argument("label", help="the run's name printed on every plot")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    spec = Path(args.run) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"plot_curves: no spec folder in {args.run}")
    out = Path(args.out)
    plot_sparam(spec, args.label, out / "curve_sparam.png")
    plot_trim(spec, args.label, out / "curve_step_error.png")
    plot_settling(spec, args.label, out / "curve_settling.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
