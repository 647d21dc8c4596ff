# ---------------------------------------------------------------------------
# curve_sweeps.py  IIP3 and trim-code sweeps, transistors against model
# ---------------------------------------------------------------------------
import os

# one thread for numpy, as for ngspice
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import argparse
import dataclasses
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from eldstep import model
from eldstep.measure import dbm_from_peak, iip3_dbm
from eldstep.sizing import CORNERS, SweepError
from iip3_post import (MIN_SAMPLES_PER_PERIOD, TWO_TONE_NAMES, gain_range, read_state,
                       record_phasors, state_record)
from model_run import (AC_FREQUENCY, BenchError, deck_with_cells, parse_labels, run_ngspice,
                       s21_deck)

IIP3_DECK = ROOT / "benches/iip3.sp"
CORE_DECK = ROOT / "benches/core_iip3.sp"

# ---- bench's state and tones ----
STATE_LINE = re.compile(r"^\.param\s+(path=.*)$", re.MULTILINE)
TONE_PARAMS = re.compile(r"^\.param\s+f1=(\S+)\s+f2=(\S+)\s+pin_dbm=(\S+)\s*$", re.MULTILINE)
TONE_SOURCE = re.compile(r"^VT([12])\s+\S+\s+\S+\s+dc 0 sin\(0 \{emf\} \{f([12])\}\)\s*$",
                         re.MULTILINE)
TRAN_LINE = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


class CurveError(RuntimeError):
    pass


def deck_tones(path):
    """Tone frequencies and power per tone that a two-tone deck sets in its body."""
    text = path.read_text()
    found = TONE_PARAMS.findall(text)
    if len(found) != 1:
        raise CurveError(f"{path.name}: {len(found)} .param lines of f1, f2 and pin_dbm, "
                         "expected 1")
    sources = sorted(TONE_SOURCE.findall(text))
    if sources != [("1", "1"), ("2", "2")]:
        raise CurveError(f"{path.name}: tone sources VT1 and VT2 must take {{emf}} and "
                         f"{{f1}}, {{f2}}, found {sources}")
    try:
        return tuple(model.spice_number(field) for field in found[0])
    except model.ModelError as error:
        raise CurveError(f"{path.name}: {error}") from None


def deck_state(path):
    """State and -12 dB trim code that a deck sets in its body."""
    found = STATE_LINE.findall(path.read_text())
    if len(found) != 1:
        raise CurveError(f"{path.name}: {len(found)} .param lines of path, expected 1")
    values = dict(field.split("=", 1) for field in found[0].split())
    if "c12" not in values:
        raise CurveError(f"{path.name}: the .param line of path sets no c12")
    try:
        return int(model.spice_number(values["path"])), int(model.spice_number(values["c12"]))
    except model.ModelError as error:
        raise CurveError(f"{path.name}: {error}") from None


F1, F2, PIN_DBM = deck_tones(IIP3_DECK)

# ---- sweeps ----
CORNER = "tt"
STEP = 12
POWERS_DBM = (-25.0, -20.0, -15.0, -10.0, -5.0, 0.0)
SCALES = (0.5, 0.7, 0.85, 0.95, 1.0, 1.1, 1.3, 1.6)
FINE_SCALES = tuple(round(0.5 + 0.025 * index, 3) for index in range(45))
CORE_POWER_DBM = -15.0
SERIES_SWITCH = "xm1_12"
WIDTH_GRID_UM = 0.005
SPACING = F2 - F1
MODEL_FREQUENCIES_GHZ = tuple(round(0.4 + 0.1 * index, 1) for index in range(22))
CHECK_FREQUENCIES_GHZ = (0.5, 1.0, 1.5, 2.5)
CHECK_CODES = (0, 4, 12, 15)
JOBS = 2

EXTRACTED = ROOT / "build/extracted/att_core_merged.spice"
SCHEMATIC = ROOT / "cells/att_core.spice"
MACRO_CELLS = (ROOT / "cells/selector_in.spice", ROOT / "cells/selector_out.spice", EXTRACTED,
               ROOT / "cells/gate_drv.spice")

# sign-off runs every bench of the macro with KLU (notes/extracted-core-solver.md)
SOLVER_OPTIONS = ".options klu"

SWITCH_LINE = re.compile(rf"^({SERIES_SWITCH}\s.*?\bw=)([0-9.]+)u(.*?\bng=)(\d+)",
                         re.MULTILINE | re.IGNORECASE)


def tone_emf(pin_dbm):
    """Peak EMF behind 50 ohm for an available power of pin_dbm."""
    return math.sqrt(8 * model.PORT_OHMS * 1e-3 * 10 ** (pin_dbm / 10))


# ---------------------------------------------------------------------------
# Two-tone record at any tone power
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class ToneFigures:
    pin_dbm: float
    fund_dbm: float      # output tone next to the worse IM3 sideband
    im3_dbm: float       # worse IM3 sideband at the output
    iip3_dbm: float
    gain_db: float


def measure_tones(path, pin_dbm, f1=F1, f2=F2):
    """Output tone, IM3 and IIP3 of a two-tone record taken at pin_dbm per tone."""
    fund_low, fund_high, im3_low, im3_high = record_phasors(path, f1, f2)

    # The gain is taken against the power actually applied, so the range
    # of the iip3 bench holds at every point of the sweep.
    gain_db = dbm_from_peak(abs(fund_low)) - pin_dbm
    low, high = gain_range(STEP)
    if not low <= gain_db <= high:
        raise ValueError(f"{path}: gain at f1 is {gain_db:.2f} dB at {pin_dbm:g} dBm, outside "
                         f"{low:g} to {high:g} dB")

    iip3 = iip3_dbm(pin_dbm, (fund_low, fund_high), (im3_low, im3_high))
    if abs(fund_low / im3_low) <= abs(fund_high / im3_high):
        tone, product = fund_low, im3_low
    else:
        tone, product = fund_high, im3_high
    return ToneFigures(pin_dbm, dbm_from_peak(abs(tone)), dbm_from_peak(abs(product)),
                       iip3, gain_db)


def model_tones(solver, pin_dbm, f1=F1, f2=F2):
    """The model's figures at pin_dbm. Its spectra are two-sided, so a tone's
    peak is twice its component."""
    fundamental, im3, _ = model.two_tone(solver, tone_emf(pin_dbm), f1, f2)
    iip3 = model.iip3_dbm(fundamental, im3, pin_dbm)
    lower = abs(fundamental[(1, 0)]) / abs(im3[(2, -1)])
    upper = abs(fundamental[(0, 1)]) / abs(im3[(-1, 2)])
    tone, product = ((1, 0), (2, -1)) if lower <= upper else ((0, 1), (-1, 2))
    return ToneFigures(pin_dbm, dbm_from_peak(2 * abs(fundamental[tone])),
                       dbm_from_peak(2 * abs(im3[product])), iip3,
                       dbm_from_peak(2 * abs(fundamental[(1, 0)])) - pin_dbm)


# ---------------------------------------------------------------------------
# Decks and netlists
# ---------------------------------------------------------------------------

def tone_deck(header, netlist, pin_dbm=PIN_DBM, f1=F1, f2=F2):
    """The iip3 deck with its tones at f1 and f2 and pin_dbm per tone."""
    deck = deck_with_cells(IIP3_DECK, header, netlist)
    deck_tones(IIP3_DECK)
    line = f".param f1={f1:.10g} f2={f2:.10g} pin_dbm={pin_dbm:.6g}"
    deck, count = TONE_PARAMS.subn(line, deck)
    if count != 1:
        raise CurveError(f"{IIP3_DECK.name}: found {count} lines of tone parameters, expected 1")
    check_tran(deck, f1, f2)
    return deck


def check_run(record, pin_dbm, f1, f2):
    """The state record of a two-tone run must hold the -12 dB state, trim code 8
    and the tones and power that the sweep asked for."""
    values = read_state(state_record(record), TWO_TONE_NAMES)
    asked = {"path": STEP, f"c{STEP}": model.MID_CODE, "f1": f1, "f2": f2, "pin_dbm": pin_dbm}
    for name, value in asked.items():
        if not math.isclose(values[name], value, rel_tol=1e-9, abs_tol=1e-9):
            raise CurveError(f"{record}: the run holds {name} = {values[name]:g}, "
                             f"the sweep asked for {value:g}")


def check_tran(deck, f1, f2):
    """The transient must hold one beat period, sampled finely at the upper tone."""
    lines = TRAN_LINE.findall(deck)
    if len(lines) != 1:
        raise CurveError(f"benches/iip3.sp: {len(lines)} tran lines, expected 1")
    step, stop, start, ceiling = (model.spice_number(field) for field in lines[0])
    beat = 1 / (f2 - f1)
    if stop - start < beat:
        raise CurveError(f"benches/iip3.sp: the tran record of {(stop - start) * 1e9:.2f} ns "
                         f"is shorter than the beat period of {beat * 1e9:.2f} ns")
    if 1 / (f2 * max(step, ceiling)) < MIN_SAMPLES_PER_PERIOD:
        raise CurveError(f"benches/iip3.sp: a tran step of {max(step, ceiling) * 1e12:g} ps "
                         f"gives fewer than {MIN_SAMPLES_PER_PERIOD} samples per period "
                         f"at {f2 / 1e9:.2f} GHz")


def code_deck(header, netlist):
    """S21 of the through state and of every branch at each checked trim code."""
    title = (f"eldstep S21 at {AC_FREQUENCY / 1e9:g} GHz, through and every branch at trim "
             f"codes {', '.join(map(str, CHECK_CODES))}")
    return s21_deck(title, header, netlist, code_states())


def code_states():
    """(label, parameters) of the through state and each branch at each code."""
    states = [("through", (("path", 0),))]
    for code in CHECK_CODES:
        for step in model.STEPS:
            states.append((f"{step}_code_{code}", (("path", step), (f"c{step}", code))))
    return states


def parse_codes(log):
    return parse_labels(log, [label for label, _ in code_states()])


def drawn_switch(text):
    matches = SWITCH_LINE.findall(text)
    if len(matches) != 1:
        raise CurveError(f"{SCHEMATIC.name}: {len(matches)} lines of {SERIES_SWITCH.upper()} "
                         "with w= and ng=, expected 1")
    _, width, _, fingers = matches[0]
    return float(width), int(fingers)


def scaled_size(drawn_um, drawn_fingers, scale):
    """Width on the kit's grid, fingers kept near the drawn finger width."""
    width = round(drawn_um * scale / WIDTH_GRID_UM) * WIDTH_GRID_UM
    return round(width, 3), max(1, round(drawn_fingers * scale))


def scaled_core(text, width_um, fingers):
    def resize(match):
        return f"{match.group(1)}{width_um:g}u{match.group(3)}{fingers}"
    return SWITCH_LINE.sub(resize, text, count=1)


def scaled_cells(cells, width_um):
    """Parsed cells with the series switch of the branch at width_um."""
    core = cells["att_core"]
    lines, found = [], 0
    for line in core.lines:
        if line.name == SERIES_SWITCH:
            fingers = max(1, round(line.params["ng"] * width_um * 1e-6 / line.params["w"]))
            line = dataclasses.replace(line, params={**line.params, "w": width_um * 1e-6,
                                                     "ng": fingers})
            found += 1
        lines.append(line)
    if found != 1:
        raise CurveError(f"parsed att_core holds {found} elements {SERIES_SWITCH}")
    return {**cells, "att_core": dataclasses.replace(core, lines=lines)}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_jobs(jobs):
    """Run (label, function) pairs, each one ngspice process, JOBS at a time."""
    def timed(job):
        label, function = job
        start = time.monotonic()
        try:
            function()
        except (BenchError, SweepError, CurveError, OSError) as error:
            return label, time.monotonic() - start, str(error)
        return label, time.monotonic() - start, None

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(timed, jobs))
    for label, seconds, error in results:
        print(f"{label:<16}{seconds:8.1f} s  {'failed: ' + error if error else 'done'}",
              flush=True)
    failed = [label for label, _, error in results if error]
    if failed:
        raise CurveError(f"{len(failed)} of {len(results)} runs failed: {', '.join(failed)}")


def power_folder(workdir, pin_dbm):
    return workdir / "power" / f"pin_{pin_dbm:+.0f}"


def frequency_folder(workdir, ghz):
    """Run of the tones at ghz. The bench's own tones are section 1's run at the
    bench's tone power."""
    if ghz * 1e9 == F1:
        return power_folder(workdir, PIN_DBM)
    return workdir / "frequency" / f"f1_{ghz:.2f}"


def tree_state():
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise CurveError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no")
               .splitlines() if line.strip()]
    if changed:
        return f"{commit} (working tree differs in {', '.join(changed)})"
    return f"{commit} (clean working tree)"


def relative(path):
    path = Path(path).absolute()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def format_table(command, tree, corner, power_rows, width_rows, fine_rows, drawn,
                 frequency_rows, check_rows, step_rows):
    drawn_um, drawn_fingers = drawn
    lines = [f"generated by: {command}",
             f"commit: {tree}",
             f"power sweep netlist: extracted ({relative(EXTRACTED)})",
             f"width sweep netlist: schematic ({relative(SCHEMATIC)})",
             f"frequency sweep netlist: extracted ({relative(EXTRACTED)})",
             f"trim code netlist: extracted ({relative(EXTRACTED)})",
             f"corner: {corner.name} ({corner.mos}, {corner.res}, {corner.temp:g} C, "
             f"{corner.vdd:g} V)",
             ""]
    add = lines.append
    add(f"Two-tone IIP3 of eldstep at -{STEP} dB, trim code {model.MID_CODE}, tones at "
        f"{F1 / 1e9:.2f} and {F2 / 1e9:.2f} GHz in")
    add("sections 1 to 3 and across the band in section 4. Section 5 holds the steps at other")
    add("trim codes. Transistor figures come from ngspice runs of the benches' decks, the")
    add("transients fitted over one beat period, and model figures from eldstep.model at the")
    add("same tone EMF.")
    add("Input powers are available powers of one tone. The fundamental is the output")
    add("tone next to the worse IM3 sideband, and IIP3 is extrapolated from each point.")
    add("")
    add("1. IIP3 against input power, macro on the iip3 deck, extracted att_core")
    add("")
    add(f"  {'':9}{'transistors':<30}{'model'}")
    add(f"  {'pin dBm':>7}{'fund dBm':>10}{'IM3 dBm':>10}{'IIP3 dBm':>10}"
        f"{'fund dBm':>10}{'IM3 dBm':>10}{'IIP3 dBm':>10}")
    for transistors, model_figures in power_rows:
        add(f"  {transistors.pin_dbm:>7.2f}{transistors.fund_dbm:>10.3f}"
            f"{transistors.im3_dbm:>10.2f}{transistors.iip3_dbm:>10.2f}"
            f"{model_figures.fund_dbm:>10.3f}{model_figures.im3_dbm:>10.2f}"
            f"{model_figures.iip3_dbm:>10.2f}")
    add("")
    add(f"2. IIP3 of the -{STEP} dB branch alone against the width of M1, core_iip3 deck,")
    add(f"   schematic att_core, tones of {CORE_POWER_DBM:g} dBm, {SERIES_SWITCH.upper()} drawn "
        f"at {drawn_um:g} um with ng={drawn_fingers}")
    add("")
    add(f"  {'':24}{'transistors':<20}{'model'}")
    add(f"  {'scale':>5}{'width um':>10}{'ng':>4}{'gain dB':>10}{'IIP3 dBm':>10}"
        f"{'gain dB':>10}{'IIP3 dBm':>10}")
    for (scale, width, fingers), transistors, model_figures in width_rows:
        add(f"  {scale:>5.3f}{width:>10.3f}{fingers:>4d}{transistors.gain_db:>10.3f}"
            f"{transistors.iip3_dbm:>10.2f}{model_figures.gain_db:>10.3f}"
            f"{model_figures.iip3_dbm:>10.2f}")
    add("")
    add("3. Model of the branch alone on a finer grid of M1 widths")
    add("")
    add(f"  {'scale':>5}{'width um':>10}{'IIP3 dBm':>10}")
    for scale, width, iip3 in fine_rows:
        add(f"  {scale:>5.3f}{width:>10.3f}{iip3:>10.2f}")
    add("")

    transistors = peak([row[0][1] for row in width_rows], [row[1].iip3_dbm for row in width_rows])
    fine = peak([row[1] for row in fine_rows], [row[2] for row in fine_rows])
    add(f"Peaks of the -{STEP} dB branch's IIP3 against the width of M1, at the best point")
    add("and at the vertex of the parabola through it and its two neighbours:")
    add("")
    add(f"  {'':13}{'section':>8}{'width um':>10}{'IIP3 dBm':>10}{'vertex um':>11}{'IIP3 dBm':>10}")
    for label, section, (width, iip3, vertex, top) in (("transistors", 2, transistors),
                                                       ("model", 3, fine)):
        add(f"  {label:<13}{section:>8d}{width:>10.3f}{iip3:>10.2f}{vertex:>11.3f}{top:>10.2f}")
    add("")

    add("4. IIP3 against frequency, macro on the iip3 deck, extracted att_core, tones of")
    add(f"   {PIN_DBM:g} dBm at f1 and f1 + {SPACING / 1e6:g} MHz")
    add("")
    add("  The model at every frequency:")
    add("")
    add(f"  {'f1 GHz':>6}{'gain dB':>10}{'IIP3 dBm':>10}")
    for ghz, model_figures in frequency_rows:
        add(f"  {ghz:>6.2f}{model_figures.gain_db:>10.3f}{model_figures.iip3_dbm:>10.2f}")
    add("")
    add(f"  The transistors at {len(check_rows)} of the frequencies, with the model less the "
        "transistors.")
    add(f"  The point at {F1 / 1e9:.2f} GHz is the {PIN_DBM:g} dBm record of section 1.")
    add("")
    add(f"  {'':6}{'transistors':<20}{'model'}")
    add(f"  {'f1 GHz':>6}{'gain dB':>10}{'IIP3 dBm':>10}{'gain dB':>10}{'IIP3 dBm':>10}"
        f"{'diff dB':>9}")
    for ghz, transistors, model_figures in check_rows:
        add(f"  {ghz:>6.2f}{transistors.gain_db:>10.3f}{transistors.iip3_dbm:>10.2f}"
            f"{model_figures.gain_db:>10.3f}{model_figures.iip3_dbm:>10.2f}"
            f"{model_figures.iip3_dbm - transistors.iip3_dbm:>9.2f}")
    add("")

    add(f"5. Steps against the through state at {AC_FREQUENCY / 1e9:g} GHz, macro on an AC "
        "deck, extracted att_core")
    add("")
    add("  The difference is the model less the transistors.")
    add("")
    add(f"  {'code':>4}{'branch dB':>11}{'transistors dB':>16}{'model dB':>10}{'diff dB':>9}")
    for code, step, transistors, model_step in step_rows:
        add(f"  {code:>4d}{step:>11d}{transistors:>16.4f}{model_step:>10.4f}"
            f"{model_step - transistors:>9.4f}")
    code, step, transistors, model_step = max(step_rows, key=lambda row: abs(row[3] - row[2]))
    add("")
    add(f"Worst step difference over codes {', '.join(map(str, CHECK_CODES))}: "
        f"{model_step - transistors:+.4f} dB, -{step} dB at code {code}.")
    return "\n".join(lines) + "\n"


def peak(widths, values):
    """Best point, and the vertex of the parabola through it and its neighbours."""
    index = int(np.argmax(values))
    if index in (0, len(values) - 1):
        raise CurveError(f"IIP3 peaks at the end of the width sweep ({widths[index]:g} um)")
    around = slice(index - 1, index + 2)
    curvature, slope, offset = np.polyfit(widths[around], values[around], 2)
    vertex = -slope / (2 * curvature)
    return widths[index], values[index], vertex, offset - slope ** 2 / (4 * curvature)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="curve_sweeps.py")
    parser.add_argument("--workdir", default="build/curves")
    parser.add_argument("--output", default="doc/curve_table.txt")
    args = parser.parse_args(argv)
    command = " ".join([relative(sys.executable), *sys.argv]) if argv is None else \
        " ".join(["curve_sweeps.py", *argv])
    tree = tree_state()

    corner = CORNERS[CORNER]
    for deck in (IIP3_DECK, CORE_DECK):
        if deck_state(deck) != (STEP, model.MID_CODE):
            raise CurveError(f"{deck.name} does not set the -{STEP} dB state at trim code "
                             f"{model.MID_CODE}")
    if deck_tones(CORE_DECK) != (F1, F2, CORE_POWER_DBM):
        raise CurveError(f"{CORE_DECK.name} does not set the tones and power of section 2")
    if PIN_DBM not in POWERS_DBM:
        raise CurveError(f"the power sweep leaves out the bench's {PIN_DBM:g} dBm")
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (EXTRACTED, SCHEMATIC, *MACRO_CELLS):
        if not path.is_file():
            raise CurveError(f"netlist {relative(path)} is missing (make extracted)")

    # ---- shared header and macro cells ----
    header = workdir / "header.spice"
    header.write_text(f"* {corner.name}\n{model.corner_header(corner)}\n{SOLVER_OPTIONS}\n")
    macro_netlist = workdir / "macro_cells.spice"
    macro_netlist.write_text("".join(f".include {path}\n" for path in MACRO_CELLS))

    # ---- copies of the schematic core, M1 scaled ----
    schematic_text = SCHEMATIC.read_text()
    drawn = drawn_switch(schematic_text)
    sizes = [(scale, *scaled_size(*drawn, scale)) for scale in SCALES]
    width_folders = {}
    for scale, width, fingers in sizes:
        folder = workdir / "width" / f"scale_{scale:.3f}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "att_core.spice").write_text(scaled_core(schematic_text, width, fingers))
        width_folders[scale] = folder

    # ---- block sweeps of the model and every transistor run ----
    macro_cells = model.read_subckts(*model.default_netlists(EXTRACTED))
    schematic_cells = model.read_subckts(*model.default_netlists(SCHEMATIC))
    geometries = sorted(set(model.strip_geometries(model.macro_elements(macro_cells)[0]))
                        | set(model.strip_geometries(model.macro_elements(schematic_cells)[0])))
    sweeps = workdir / "sweeps"

    def power_run(pin_dbm):
        deck = tone_deck(header, macro_netlist, pin_dbm)
        return lambda: run_ngspice(power_folder(workdir, pin_dbm), "iip3", deck)

    def frequency_run(ghz):
        f1 = ghz * 1e9
        deck = tone_deck(header, macro_netlist, PIN_DBM, f1, f1 + SPACING)
        return lambda: run_ngspice(frequency_folder(workdir, ghz), "iip3", deck)

    def width_run(folder):
        deck = deck_with_cells(CORE_DECK, header, folder / "att_core.spice")
        return lambda: run_ngspice(folder, "core_iip3", deck)

    jobs = [("model sweeps", lambda: model.run_model_sweeps(model.corner_header(corner),
                                                             geometries, sweeps))]
    jobs += [(f"power {pin:+.0f} dBm", power_run(pin)) for pin in POWERS_DBM]
    jobs += [(f"width x{scale:.3f}", width_run(width_folders[scale])) for scale in SCALES]
    jobs += [(f"tones {ghz:.2f} GHz", frequency_run(ghz)) for ghz in CHECK_FREQUENCIES_GHZ
             if ghz * 1e9 != F1]
    trim_deck = code_deck(header, macro_netlist)
    jobs.append(("trim codes", lambda: run_ngspice(workdir / "codes", "codes", trim_deck)))
    run_jobs(jobs)
    parameters = model.load_parameters(sweeps)

    # ---- power sweep ----
    solver = model.macro_circuit(macro_cells, parameters, STEP, model.MID_CODE).prepared()
    power_rows = []
    for pin in POWERS_DBM:
        record = power_folder(workdir, pin) / "iip3.txt"
        check_run(record, pin, F1, F2)
        power_rows.append((measure_tones(record, pin), model_tones(solver, pin)))

    # ---- width sweep ----
    width_rows = []
    for scale, width, fingers in sizes:
        record = width_folders[scale] / "iip3.txt"
        check_run(record, CORE_POWER_DBM, F1, F2)
        transistors = measure_tones(record, CORE_POWER_DBM)
        circuit = model.branch_circuit(scaled_cells(schematic_cells, width), parameters, STEP)
        width_rows.append(((scale, width, fingers), transistors,
                           model_tones(circuit.prepared(), CORE_POWER_DBM)))
    fine_rows = []
    for scale in FINE_SCALES:
        width, _ = scaled_size(*drawn, scale)
        circuit = model.branch_circuit(scaled_cells(schematic_cells, width), parameters, STEP)
        fine_rows.append((scale, width, model_tones(circuit.prepared(), CORE_POWER_DBM).iip3_dbm))

    # ---- frequency sweep ----
    frequency_rows = []
    for ghz in MODEL_FREQUENCIES_GHZ:
        f1 = ghz * 1e9
        frequency_rows.append((ghz, model_tones(solver, PIN_DBM, f1, f1 + SPACING)))
    check_rows = []
    for ghz in CHECK_FREQUENCIES_GHZ:
        f1 = ghz * 1e9
        record = frequency_folder(workdir, ghz) / "iip3.txt"
        check_run(record, PIN_DBM, f1, f1 + SPACING)
        check_rows.append((ghz, measure_tones(record, PIN_DBM, f1, f1 + SPACING),
                           model_tones(solver, PIN_DBM, f1, f1 + SPACING)))

    # ---- steps at the checked codes ----
    transistors = parse_codes((workdir / "codes" / "codes.log").read_text())
    flat = model.macro_elements(macro_cells)

    def model_s21(setting, code=model.MID_CODE):
        circuit = model.macro_circuit(macro_cells, parameters, setting, code, flat=flat)
        return circuit.prepared().ports(AC_FREQUENCY)[0]

    through = model_s21(0)
    step_rows = []
    for code in CHECK_CODES:
        for step in model.STEPS:
            measured = transistors[f"{step}_code_{code}"]
            step_rows.append((code, step, 20 * math.log10(abs(transistors["through"] / measured)),
                              20 * math.log10(abs(through / model_s21(step, code)))))

    table = format_table(command, tree, corner, power_rows, width_rows, fine_rows, drawn,
                         frequency_rows, check_rows, step_rows)
    sys.stdout.write(table)
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(table)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CurveError, BenchError, SweepError, model.ModelError, ValueError) as error:
        sys.stderr.write(f"curve_sweeps: {error}\n")
        sys.exit(1)
