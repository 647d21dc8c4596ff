# ---------------------------------------------------------------------------
# m3_sweep.py  eldstep_t IIP3 at 12 dB against the width of M3
# ---------------------------------------------------------------------------
import os

# one thread for numpy, as for ngspice
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import argparse
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from eldstep import model
from eldstep.measure import dbm_from_peak, iip3_dbm
from eldstep.sizing import CORNERS
from iip3_post import T, read_state, record_phasors, state_record, two_tone_names
from model_run import BenchError, deck_with_cells, run_ngspice

IIP3_DECK = ROOT / "benches/t/iip3.sp"
CELL = ROOT / "cells/att_t.spice"
GATE_DRIVER = ROOT / "cells/gate_drv.spice"
SIZING_TABLE = ROOT / "doc/sizing_t_table.txt"

STEP = 12
MID_CODE = 8
CORNER_NAMES = ("tt", "slow_cold")
SCALES = (0.25, 0.5, 0.7, 0.85, 1.0, 1.15, 1.4, 1.8, 2.5)
WIDTH_GRID_UM = 0.005
MIN_FINGER_UM = 0.15

# M3 and the four trim switches of the branch are scaled together, so that
# every trim code keeps its share of the shunt switch
MAIN_SWITCH = f"xm3_{STEP}"
SHUNT_SWITCHES = (MAIN_SWITCH, *(f"xmt{STEP}_{bit}" for bit in range(4)))
ON_AT_MID_CODE = (MAIN_SWITCH, f"xmt{STEP}_3")

# The resistors stay as drawn, so the step moves with M3 (about 8 to 14 dB
# over the sweep). The gain check only guards against a wrong state.
GAIN_RANGE_DB = (-STEP - 8.0, -STEP + 6.0)

# sign-off runs the variant's benches with KLU
SOLVER_OPTIONS = ".options klu"

_SWITCH = re.compile(r"^(X\S+)(\s.*?\bw=)([0-9.]+)u(.*?\bng=)(\d+)(.*)$", re.IGNORECASE)
_SOLVER_SECTION = "4. Whole M3 at code 8"
_SOLVER_ROW = re.compile(r"^\s*(\d+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s*$")


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    scale: float
    whole_um: float      # M3 and trim switch 3, on at code 8
    gain_db: float
    iip3_dbm: float


# ---------------------------------------------------------------------------
# Scaled cells
# ---------------------------------------------------------------------------

def shunt_sizes(text):
    """Width in um and fingers of every shunt switch of the branch, as drawn."""
    sizes = {}
    for line in text.splitlines():
        match = _SWITCH.match(line)
        if match and match.group(1).lower() in SHUNT_SWITCHES:
            name = match.group(1).lower()
            if name in sizes:
                raise SweepError(f"{CELL.name}: {name.upper()} is drawn twice")
            sizes[name] = (float(match.group(3)), int(match.group(5)))
    missing = [name.upper() for name in SHUNT_SWITCHES if name not in sizes]
    if missing:
        raise SweepError(f"{CELL.name}: no line with w= and ng= for {', '.join(missing)}")
    return sizes


def scaled_size(width_um, fingers, scale):
    """Width on the grid, fingers kept near their drawn width."""
    width = round(width_um * scale / WIDTH_GRID_UM) * WIDTH_GRID_UM
    count = max(1, round(fingers * scale))
    if width / count < MIN_FINGER_UM:
        raise SweepError(f"scale {scale:g} gives {width / count:.3f} um fingers, under "
                         f"{MIN_FINGER_UM} um")
    return round(width, 3), count


def scaled_cell(text, scale):
    """The cell with every shunt switch of the branch scaled, and their new sizes."""
    sizes = {name: scaled_size(*size, scale) for name, size in shunt_sizes(text).items()}
    lines = []
    for line in text.splitlines():
        match = _SWITCH.match(line)
        if match and match.group(1).lower() in sizes:
            width, fingers = sizes[match.group(1).lower()]
            line = (f"{match.group(1)}{match.group(2)}{width:g}u{match.group(4)}{fingers}"
                    f"{match.group(6)}")
        lines.append(line)
    return "\n".join(lines) + "\n", sizes


def whole_width(sizes):
    return sum(sizes[name][0] for name in ON_AT_MID_CODE)


def solver_widths(text, step=STEP):
    """Whole M3 of the branch from the sizing table: solver, DC alone, equation 9."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(_SOLVER_SECTION)]
    if len(starts) != 1:
        raise SweepError(f"sizing table holds {len(starts)} sections '{_SOLVER_SECTION}'")
    for line in lines[starts[0] + 1:]:
        if re.match(r"^\d+\.\s", line):
            break
        match = _SOLVER_ROW.match(line)
        if match and int(match.group(1)) == step:
            return tuple(float(field) for field in match.groups()[1:])
    raise SweepError(f"sizing table gives no whole M3 for the {step} dB branch")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def corner_label(corner):
    return f"{corner.name} ({corner.mos}, {corner.res}, {corner.temp:g} C, {corner.vdd:g} V)"


def run_folder(workdir, corner, scale):
    return workdir / corner / f"scale_{scale:.3f}"


def measure(record):
    """Gain at f1 and IIP3 of one two-tone record of the 12 dB state at code 8."""
    values = read_state(state_record(record), two_tone_names(T))
    if (values["path"], values[f"c{STEP}"]) != (STEP, MID_CODE):
        raise SweepError(f"{record}: the run holds path {values['path']:g} at code "
                         f"{values[f'c{STEP}']:g}, not {STEP} dB at code {MID_CODE}")
    f1, f2, pin = values["f1"], values["f2"], values["pin_dbm"]
    fund_low, fund_high, im3_low, im3_high = record_phasors(record, f1, f2)
    gain = dbm_from_peak(abs(fund_low)) - pin
    if not GAIN_RANGE_DB[0] <= gain <= GAIN_RANGE_DB[1]:
        raise SweepError(f"{record}: gain at f1 is {gain:.2f} dB, outside "
                         f"{GAIN_RANGE_DB[0]:g} to {GAIN_RANGE_DB[1]:g} dB")
    return gain, iip3_dbm(pin, (fund_low, fund_high), (im3_low, im3_high))


def sweep_corner(workdir, corner, text):
    """Run the two-tone deck at every scale of one corner, one ngspice at a time."""
    header = workdir / corner.name / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(f"* {corner.name}\n{model.corner_header(corner)}\n{SOLVER_OPTIONS}\n")
    points = []
    for scale in SCALES:
        folder = run_folder(workdir, corner.name, scale)
        folder.mkdir(parents=True, exist_ok=True)
        cell, sizes = scaled_cell(text, scale)
        (folder / "att_t.spice").write_text(cell)
        netlist = folder / "cells.spice"
        netlist.write_text(f".include {folder / 'att_t.spice'}\n.include {GATE_DRIVER}\n")

        start = time.monotonic()
        for stale in ("iip3.txt", "iip3_state.txt"):
            (folder / stale).unlink(missing_ok=True)
        run_ngspice(folder, "iip3", deck_with_cells(IIP3_DECK, header, netlist))
        gain, iip3 = measure(folder / "iip3.txt")
        print(f"{corner.name:<10} x{scale:<5.3f} {whole_width(sizes):8.3f} um  "
              f"{iip3:7.2f} dBm  {time.monotonic() - start:6.1f} s", flush=True)
        points.append(Point(scale, whole_width(sizes), gain, iip3))
    return points


# ---------------------------------------------------------------------------
# Peak and table
# ---------------------------------------------------------------------------

def peak(widths, values):
    """Best point, and the vertex of the parabola in log width through it and
    its two neighbours, as (width, value, vertex width, vertex value). A best
    point at either end of the sweep has no vertex."""
    widths = np.asarray(widths, dtype=float)
    values = np.asarray(values, dtype=float)
    if widths.size < 3 or widths.size != values.size:
        raise SweepError("a peak needs three or more points, one value each")
    if not np.all(np.diff(widths) > 0):
        raise SweepError("widths must rise")
    index = int(np.argmax(values))
    if index in (0, widths.size - 1):
        return float(widths[index]), float(values[index]), None, None
    around = slice(index - 1, index + 2)
    curvature, slope, offset = np.polyfit(np.log(widths[around]), values[around], 2)
    vertex = -slope / (2 * curvature)
    return (float(widths[index]), float(values[index]), float(math.exp(vertex)),
            float(offset - slope ** 2 / (4 * curvature)))


def tree_state():
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise SweepError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no")
               .splitlines() if line.strip()]
    if changed:
        return f"{commit} (working tree differs in {', '.join(changed)})"
    return f"{commit} (clean working tree)"


def format_table(command, tree, drawn, solver, results):
    solver_um, dc_um, closed_um = solver
    lines = [f"generated by: {command}",
             f"commit: {tree}",
             "netlist: schematic (cells/att_t.spice), M3 and its trim switches scaled together",
             ""]
    add = lines.append
    add(f"Two-tone IIP3 of eldstep_t in its {STEP} dB state at trim code {MID_CODE}, from the")
    add("variant's iip3 deck (tones of -15 dBm at 1.00 and 1.03 GHz, fitted over one beat")
    add(f"period). M3 of the {STEP} dB branch and its four trim switches are scaled by one")
    add("factor, fingers kept near their drawn width, and every resistor is kept, so the")
    add("step moves with the width. The width is the whole shunt switch that is on at")
    add(f"code {MID_CODE} (M3 and trim switch 3), drawn at {drawn:.3f} um.")
    add("")
    for number, (corner, points) in enumerate(results, start=1):
        add(f"{number}. {corner_label(corner)}")
        add("")
        add(f"  {'scale':>5}{'width um':>10}{'gain dB':>10}{'IIP3 dBm':>10}")
        for point in points:
            add(f"  {point.scale:>5.3f}{point.whole_um:>10.3f}{point.gain_db:>10.3f}"
                f"{point.iip3_dbm:>10.2f}")
        add("")

    add("Peaks of IIP3 against the width, at the best point and at the vertex of the")
    add("parabola in log width through it and its two neighbours, beside the widths of")
    add("the sizing table (solver, the branch cancelled at DC alone, and equation 9 of the")
    add("cancellation paper, section II-B):")
    add("")
    add(f"  {'corner':<11}{'width um':>9}{'IIP3 dBm':>10}{'vertex um':>11}{'IIP3 dBm':>10}"
        f"{'vertex/solver':>15}")
    for corner, points in results:
        width, best, vertex, top = peak([p.whole_um for p in points],
                                        [p.iip3_dbm for p in points])
        if vertex is None:
            add(f"  {corner.name:<11}{width:>9.3f}{best:>10.2f}   best point at the end of the sweep")
            continue
        add(f"  {corner.name:<11}{width:>9.3f}{best:>10.2f}{vertex:>11.3f}{top:>10.2f}"
            f"{vertex / solver_um:>15.3f}")
    add("")
    add(f"  solver {solver_um:g} um, DC alone {dc_um:g} um, equation 9 {closed_um:g} um")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

_CORNER_HEADING = re.compile(r"^\d+\.\s+(\w+)\s+\(")
_POINT_ROW = re.compile(r"^\s+([0-9.]+)\s+([0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*$")
_SOLVER_LINE = re.compile(r"^\s+solver ([0-9.]+) um, DC alone ([0-9.]+) um, "
                          r"equation 9 ([0-9.]+) um\s*$")


def read_table(text):
    """Points of each corner and the solver widths from a table of this script."""
    head = dict(line.split(": ", 1) for line in text.splitlines()[:3] if ": " in line)
    for key in ("generated by", "commit", "netlist"):
        if key not in head:
            raise SweepError(f"sweep table has no '{key}' line")
    curves, corner, solver = {}, None, None
    for line in text.splitlines():
        match = _CORNER_HEADING.match(line)
        if match:
            corner = match.group(1)
            curves[corner] = []
            continue
        match = _SOLVER_LINE.match(line)
        if match:
            solver = tuple(float(field) for field in match.groups())
            continue
        match = _POINT_ROW.match(line)
        if match and corner is not None:
            curves[corner].append(tuple(float(field) for field in match.groups()))
        elif not line.strip() and corner is not None and curves[corner]:
            corner = None
    if not curves or any(len(points) < 3 for points in curves.values()):
        raise SweepError("sweep table holds no corner with three or more points")
    if solver is None:
        raise SweepError("sweep table gives no solver width")
    return head, {name: np.array(points) for name, points in curves.items()}, solver


def plot(text, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    head, curves, (solver_um, _, closed_um) = read_table(text)
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for index, (corner, points) in enumerate(curves.items()):
        axes.plot(points[:, 1], points[:, 3], "o-", color=f"C{index}", label=corner)
    for width, label, style in ((solver_um, "solver", ":"), (closed_um, "eq. 9", "--")):
        axes.axvline(width, color="0.5", linestyle=style, linewidth=1)
        axes.annotate(f"{label} {width:g} um", (width, axes.get_ylim()[0]), xytext=(3, 4),
                      textcoords="offset points", fontsize=7, color="0.35", rotation=90)
    axes.set_xscale("log")
    axes.set_xticks([15, 20, 30, 40, 60, 80, 100, 140])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel(f"width of M3 on at code {MID_CODE} (um)")
    axes.set_ylabel("IIP3 (dBm)")
    axes.set_title(f"IIP3 of eldstep_t at {STEP} dB against the width of M3, tones of -15 dBm",
                   fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.text(0.01, 0.01, f"make t-m3-sweep at {head['commit'].split()[0]}, "
                            f"schematic att_t", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=100)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def relative(path):
    path = Path(path).absolute()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="m3_sweep.py")
    parser.add_argument("--workdir", default="build/t_m3_sweep")
    parser.add_argument("--output", default="doc/t_m3_sweep.txt")
    parser.add_argument("--plot", default="doc/curve_t_iip3_width.png")
    parser.add_argument("--replot", action="store_true",
                        help="draw the plot from the table alone, without running")
    args = parser.parse_args(argv)
    output = Path(args.output)

    if not args.replot:
        command = " ".join([relative(sys.executable), relative(__file__),
                            *(sys.argv[1:] if argv is None else argv)])
        tree = tree_state()
        text = CELL.read_text()
        drawn = whole_width(shunt_sizes(text))
        solver = solver_widths(SIZING_TABLE.read_text())
        workdir = Path(args.workdir).resolve()
        results = [(CORNERS[name], sweep_corner(workdir, CORNERS[name], text))
                   for name in CORNER_NAMES]
        table = format_table(command, tree, drawn, solver, results)
        sys.stdout.write(table)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(table)

    plot(output.read_text(), args.plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, BenchError, model.ModelError, ValueError, OSError) as error:
        sys.stderr.write(f"m3_sweep: {error}\n")
        sys.exit(1)
