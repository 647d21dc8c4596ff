# ---------------------------------------------------------------------------
# selector_search_states.py  Selector widths for IIP3 in every state
# ---------------------------------------------------------------------------
import os

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import argparse
import math
import pickle
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from eldstep import model
from eldstep.sizing import SweepError
from model_run import BenchError
import selector_search as first
from selector_search import (BAND_TOP, PATHS, SEARCH_CORNERS, SIDES, TODAY, TRIM_POINTS,
                             branch_role, drawn_switch, gain_db, linear_strip, load_all,
                             shunt_resistors, step_shift)

STEPS = model.STEPS

# ---------------------------------------------------------------------------
# Figures of the extracted macro before this search
# ---------------------------------------------------------------------------

# IIP3 in dBm of every attenuating state. tt to slow_hot come from make states
# at commit c873686 (doc/states_table.txt), fast_hot_low from the crossings
# configuration at commit 9bbc503 (signoff sim crossings/eldstep_crossings.toml
# iip3 --corner fast_hot_low --at path=N --samples 0).
EXTRACTED_IIP3 = {
    6:  {"tt": 32.24, "slow_cold": 28.53, "fast_hot": 31.54, "slow_hot": 27.18,
         "fast_hot_low": 29.70},
    12: {"tt": 34.87, "slow_cold": 33.16, "fast_hot": 34.01, "slow_hot": 31.16,
         "fast_hot_low": 33.41},
    18: {"tt": 30.23, "slow_cold": 26.06, "fast_hot": 31.13, "slow_hot": 25.00,
         "fast_hot_low": 28.23},
    24: {"tt": 28.87, "slow_cold": 24.69, "fast_hot": 30.90, "slow_hot": 23.89,
         "fast_hot_low": 27.51},
}

# Worst return loss from 0.4 to 2.5 GHz and through loss at 2.5 GHz in dB, from
# the sparam bench at commit 9bbc503 (signoff/eldstep.toml at the locked
# corners, the crossings configuration at fast_hot_low).
EXTRACTED_RL = {"tt": 12.033, "slow_cold": 11.682, "fast_hot": 12.146, "slow_hot": 11.235,
                "fast_hot_low": 11.772}
EXTRACTED_IL = {"tt": 1.637, "slow_cold": 1.836, "fast_hot": 1.681, "slow_hot": 2.119,
                "fast_hot_low": 1.974}

# ---------------------------------------------------------------------------
# Designs
# ---------------------------------------------------------------------------

SWITCH_LINE = re.compile(r"^XM(\d+)\s+COM\s+gate\d+\s+P\d+\s+VSS\s+sg13_lv_nmos\s+w=([0-9.]+)u",
                         re.MULTILINE)
BRANCH_TITLE = re.compile(r"^\* -(\d+) dB branch\s+f1 ([0-9.]+), fy ([0-9.]+)", re.MULTILINE)


def cell_widths():
    """Selector widths of the cells, ((side, path), um)."""
    widths = {}
    for side in SIDES:
        text = (ROOT / f"cells/selector_{side}.spice").read_text()
        for path, width in SWITCH_LINE.findall(text):
            widths[(side, int(path))] = float(width)
    if len(widths) != 2 * len(PATHS):
        raise ValueError(f"selector cells give {len(widths)} switch widths, not {2 * len(PATHS)}")
    return widths


def cell_fractions():
    """f1 and fy of every branch, as cells/att_core.spice gives them."""
    found = {int(step): (float(f1), float(fy))
             for step, f1, fy in BRANCH_TITLE.findall((ROOT / "cells/att_core.spice").read_text())}
    if sorted(found) != list(STEPS):
        raise ValueError(f"cells/att_core.spice gives fractions for branches {sorted(found)}")
    return found


@dataclass(frozen=True)
class Design:
    widths: tuple        # ((side, path), um)
    fy: tuple            # ((step, fy), ...) of every branch

    def width(self, side, path):
        return dict(self.widths)[(side, path)]

    def fraction(self, step):
        return dict(self.fy)[step]

    def with_input(self, path, scale):
        """Input switch of a path at scale times its pre-search width, the
        output switch keeping the path's on-resistance sum."""
        widths = dict(self.widths)
        inside = TODAY[("in", path)] * scale
        conductance = 1 / TODAY[("in", path)] + 1 / TODAY[("out", path)] - 1 / inside
        if conductance <= 0:
            raise ValueError(f"path {path}: no output switch balances input scale {scale:g}")
        widths[("in", path)] = inside
        widths[("out", path)] = 1 / conductance
        return replace(self, widths=tuple(sorted(widths.items())))

    def with_fy(self, step, value):
        fractions = dict(self.fy)
        fractions[step] = value
        return replace(self, fy=tuple(sorted(fractions.items())))

    def exchanged(self, path):
        widths = dict(self.widths)
        widths[("in", path)], widths[("out", path)] = widths[("out", path)], widths[("in", path)]
        return replace(self, widths=tuple(sorted(widths.items())))


def current():
    return Design(tuple(sorted(cell_widths().items())),
                  tuple(sorted((step, fy) for step, (_, fy) in cell_fractions().items())))


def input_scale(design, path):
    return design.width("in", path) / TODAY[("in", path)]


# ---------------------------------------------------------------------------
# Branches at another fy
# ---------------------------------------------------------------------------

def rebranch(elements, parameters, design, fractions):
    """Elements with every branch moved from the core's fy to the design's,
    leg totals kept. Shunt switch widths scale as 1/fy and the shunt strips
    become linear resistors of their swept value scaled to the rest."""
    for step in STEPS:
        core_fy = fractions[step][1]
        fy = design.fraction(step)
        if abs(fy - core_fy) < 1e-9:
            continue
        legs = shunt_resistors(elements, step)
        if not legs:
            raise ValueError(f"-{step} dB branch: no shunt strips found in the core")
        changed = []
        for element in elements:
            if branch_role(element, step) == "shunt switch":
                params = dict(element.params, w=element.params["w"] * core_fy / fy)
                changed.append(replace(element, params=params))
            elif element.name in legs:
                changed.extend(linear_strip(element, parameters, (1 - fy) / (1 - core_fy)))
            else:
                changed.append(element)
        elements = changed
    return elements


# ---------------------------------------------------------------------------
# Figures of a design
# ---------------------------------------------------------------------------

@dataclass
class Result:
    iip3: dict      # (step, corner) -> dBm
    rl: dict
    il: dict
    drift: dict
    steps: dict     # untrimmed steps at tt, trim code 8
    parts: dict     # (step, corner) -> {group: dBm}


def evaluate(design, core, parameters, folder, corners=SEARCH_CORNERS):
    cells = first.design_cells(design, core, folder)
    base = model.macro_elements(cells)
    fractions = cell_fractions()
    flats = {}

    def flat_at(name):
        if name not in flats:
            flats[name] = (rebranch(base[0], parameters[name], design, fractions), base[1])
        return flats[name]

    steps = {}

    def step_table(name):
        if name not in steps:
            through = gain_db(model.macro_circuit(cells, parameters[name], 0, flat=flat_at(name)),
                              1e9)
            steps[name] = {step: through - gain_db(model.macro_circuit(
                cells, parameters[name], step, flat=flat_at(name)), 1e9) for step in STEPS}
        return steps[name]

    iip3, rl, il, drift, parts = {}, {}, {}, {}, {}
    for name in corners:
        worst = math.inf
        for setting in model.SETTINGS:
            circuit = model.macro_circuit(cells, parameters[name], setting, flat=flat_at(name))
            s21, s11, _ = circuit.prepared().ports(BAND_TOP)
            worst = min(worst, -20 * math.log10(abs(s11)))
            if setting == 0:
                il[name] = -20 * math.log10(abs(s21))
                continue
            figures = model.figures(circuit)
            iip3[(setting, name)] = figures.iip3_dbm
            parts[(setting, name)] = figures.parts_dbm
        rl[name] = worst
        here, trim = step_table(name), step_table(TRIM_POINTS[name])
        drift[name] = max(abs(here[step] - trim[step]) for step in STEPS)
    return Result(iip3, rl, il, drift, step_table("tt"), parts)


@dataclass
class Offsets:
    iip3: dict
    rl: dict
    il: dict


def offsets_of(base):
    """Extracted figure less the model's for the design before the search."""
    missing = [key for key, value in [*((("iip3", s, c), v) for s in STEPS
                                        for c, v in EXTRACTED_IIP3[s].items()),
                                      *((("rl", c), v) for c, v in EXTRACTED_RL.items()),
                                      *((("il", c), v) for c, v in EXTRACTED_IL.items())]
               if value is None]
    if missing:
        raise ValueError(f"no extracted figure for {missing}")
    return Offsets(
        iip3={(step, name): EXTRACTED_IIP3[step][name] - base.iip3[(step, name)]
              for step in STEPS for name in SEARCH_CORNERS},
        rl={name: EXTRACTED_RL[name] - base.rl[name] for name in SEARCH_CORNERS},
        il={name: EXTRACTED_IL[name] - base.il[name] for name in SEARCH_CORNERS})


def predicted(result, offsets, quantity):
    values, shifts = getattr(result, quantity), getattr(offsets, quantity)
    return {key: values[key] + shifts[key] for key in values}


def violations(result, base, offsets):
    return first.violations(result, base, {"rl": offsets.rl, "il": offsets.il})


def score(result, offsets):
    return min(predicted(result, offsets, "iip3").values())


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

class Search:
    def __init__(self, core, parameters, workdir):
        self.core = core
        self.parameters = parameters
        self.folder = Path(workdir) / "design_states"
        self.base_design = current()
        self.base = evaluate(self.base_design, core, parameters, self.folder)
        self.offsets = offsets_of(self.base)
        self.cache_path = Path(workdir) / "results_states.pickle"
        self.cache = pickle.loads(self.cache_path.read_bytes()) if self.cache_path.is_file() else {}
        self.seen = {}

    def run(self, design):
        if design not in self.seen:
            if design not in self.cache:
                self.cache[design] = evaluate(design, self.core, self.parameters, self.folder)
                self.cache_path.write_bytes(pickle.dumps(self.cache))
            result = self.cache[design]
            self.seen[design] = (result, violations(result, self.base, self.offsets),
                                 score(result, self.offsets))
        return self.seen[design]

    def better(self, design, than):
        _, missed, value = self.run(design)
        return not missed and (than is None or value > self.run(than)[2] + 1e-3)


# Input scales are multiples of the widths before the first search (TODAY).
GRID_M12 = (1.00, 1.20, 1.40, 1.68)
GRID_M6 = (0.81, 1.00, 1.15)
GRID_M18_M24 = (1.00, 1.15, 1.31, 1.45)
FY_STEPS = (0.01,)
REFINE_FACTOR = 1.05
REFINE_PASSES = 4
GRID_AXES = (("input -12 dB", GRID_M12), ("input -6 dB", GRID_M6),
             ("input -18 and -24 dB", GRID_M18_M24))


def coarse_grid(start):
    for m12 in GRID_M12:
        for m6 in GRID_M6:
            for m18 in GRID_M18_M24:
                design = start.with_input(12, m12).with_input(6, m6)
                design = design.with_input(18, m18).with_input(24, m18)
                yield f"{m12:.2f} {m6:.2f} {m18:.2f}", design


def fy_trials(search, start, log):
    best = start
    for step in STEPS:
        for delta in FY_STEPS:
            trial = best.with_fy(step, round(best.fraction(step) + delta, 4))
            log(f"-{step} dB fy {trial.fraction(step):.4f}", trial)
            if search.better(trial, best):
                best = trial
    return best


def refine(search, start, log):
    best = start
    for _ in range(REFINE_PASSES):
        start_pass = best
        for path in STEPS:
            for factor in (REFINE_FACTOR, 1 / REFINE_FACTOR):
                trial = best.with_input(path, input_scale(best, path) * factor)
                if search.better(trial, best):
                    best = trial
                    log(f"input -{path} dB x{factor:.3f}", trial)
        if best == start_pass:
            break
    return best


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

CORNER_SHORT = {"tt": "tt", "slow_cold": "sc", "fast_hot": "fh", "slow_hot": "sh",
                "fast_hot_low": "fhl"}
HEADER = (f"  {'design':<26}{'min':>7}" + "".join(f"{'-' + str(s):>7}" for s in STEPS)
          + f"{'RL sh':>7}{'RL min':>7}{'IL max':>7}{'drift':>7}{'shift':>7}  constraints")


def format_row(label, search, design):
    result, missed, value = search.run(design)
    iip3 = predicted(result, search.offsets, "iip3")
    rl = predicted(result, search.offsets, "rl")
    il = predicted(result, search.offsets, "il")
    worst = [min(iip3[(step, name)] for name in SEARCH_CORNERS) for step in STEPS]
    text = f"  {label:<26}{value:>7.2f}" + "".join(f"{figure:>7.2f}" for figure in worst)
    text += f"{rl['slow_hot']:>7.2f}{min(rl.values()):>7.2f}{max(il.values()):>7.3f}"
    text += f"{max(result.drift.values()):>7.3f}{step_shift(result, search.base):>7.3f}"
    return text + "  " + ("met" if not missed else ", ".join(missed))


def design_lines(search, design, title):
    result, missed, value = search.run(design)
    add = []
    add.append(f"  {title}")
    add.append("")
    add.append(f"  {'path':<9}{'input W':>9}{'ng':>5}{'rhigh L':>9}{'output W':>10}{'ng':>5}"
               f"{'rhigh L':>9}{'in scale':>10}")
    for path in PATHS:
        row = f"  {str(-path) + ' dB' if path else 'through':<9}"
        for side in SIDES:
            fingers, drawn, length = drawn_switch(design.width(side, path))
            row += f"{drawn:>9.3f}{fingers:>5d}{length:>9.2f}" + (" " if side == "in" else "")
        add.append(row + f"{input_scale(design, path):>10.3f}")
    add.append("  fy " + ", ".join(f"-{step} dB {design.fraction(step):.4f}" for step in STEPS))
    add.append("")
    add.append("  Predicted IIP3 in dBm (model plus each state's and corner's offset)")
    add.append("")
    add.append(f"  {'state':<9}" + "".join(f"{name:>14}" for name in SEARCH_CORNERS))
    iip3 = predicted(result, search.offsets, "iip3")
    for step in STEPS:
        add.append(f"  {'-' + str(step) + ' dB':<9}"
                   + "".join(f"{iip3[(step, name)]:>14.2f}" for name in SEARCH_CORNERS))
    rl = predicted(result, search.offsets, "rl")
    il = predicted(result, search.offsets, "il")
    add.append(f"  {'RL dB':<9}" + "".join(f"{rl[name]:>14.2f}" for name in SEARCH_CORNERS))
    add.append(f"  {'IL dB':<9}" + "".join(f"{il[name]:>14.3f}" for name in SEARCH_CORNERS))
    add.append(f"  {'drift dB':<9}" + "".join(f"{result.drift[name]:>14.3f}"
                                              for name in SEARCH_CORNERS))
    add.append(f"  untrimmed steps at tt, model: "
               + ", ".join(f"{result.steps[step]:.3f}" for step in STEPS)
               + f" dB (shift {step_shift(result, search.base):.3f} dB)")
    add.append(f"  constraints: {'met' if not missed else ', '.join(missed)}")
    return add


def run_search(core, workdir, reuse, output, command):
    started = time.process_time()
    parameters = load_all(core, workdir, reuse)
    search = Search(core, parameters, workdir)
    lines = [f"generated by: {command}", ""]
    add = lines.append

    def log(label, design):
        add(format_row(label, search, design))
        print(lines[-1], flush=True)

    add("1. Design before the search against the extracted macro")
    add("")
    add(f"  {'corner':<14}{'quantity':<12}{'extracted':>10}{'model':>9}{'offset':>9}")
    for name in SEARCH_CORNERS:
        for step in STEPS:
            add(f"  {name:<14}{'IIP3 -' + str(step):<12}{EXTRACTED_IIP3[step][name]:>10.2f}"
                f"{search.base.iip3[(step, name)]:>9.2f}{search.offsets.iip3[(step, name)]:>+9.2f}")
        add(f"  {name:<14}{'RL':<12}{EXTRACTED_RL[name]:>10.2f}{search.base.rl[name]:>9.2f}"
            f"{search.offsets.rl[name]:>+9.2f}")
        add(f"  {name:<14}{'IL':<12}{EXTRACTED_IL[name]:>10.3f}{search.base.il[name]:>9.3f}"
            f"{search.offsets.il[name]:>+9.3f}")
    add("")

    add("2. Named trials")
    add("")
    add(HEADER)
    log("before the search", search.base_design)
    exchange = search.base_design.exchanged(18).exchanged(24)
    log("exchange -18 and -24 dB", exchange)
    add("")

    add("3. Coarse grid, input scales against the widths before the first search,")
    add("   each output switch keeping its path's on-resistance sum")
    add("")
    for name, values in GRID_AXES:
        add(f"  {name:<22}" + " ".join(f"{value:.2f}" for value in values))
    add("")
    add(HEADER)
    best = None
    for candidate in (search.base_design, exchange):
        if search.better(candidate, best):
            best = candidate
    for label, design in coarse_grid(search.base_design):
        log(label, design)
        if search.better(design, best):
            best = design
    add("")

    add("4. Shunt fraction fy of each branch, its selectors in its cancellation sum")
    add("")
    add(HEADER)
    log("start", best)
    best = fy_trials(search, best, log)
    add("")

    add("5. Refinement, one path's input scale at a time, steps of 5 %")
    add("")
    add(HEADER)
    log("start", best)
    best = refine(search, best, log)
    add("")

    add(f"6. Best design ({len(search.seen)} designs evaluated, "
        f"{time.process_time() - started:.0f} s of CPU time)")
    add("")
    lines.extend(design_lines(search, best, "best design"))
    add("")
    lines.extend(design_lines(search, exchange, "exchange trial"))
    add("")
    add("  min is the lowest predicted IIP3 over the four states and five corners, and")
    add("  each state's column its lowest over the corners (dBm). RL is the worst state")
    add("  at 2.5 GHz, predicted; sh is slow_hot. Drift is the largest change of a step")
    add("  at 1 GHz, trim code 8, from the same process at 27 C and 1.2 V. Shift is the")
    add("  largest change of an untrimmed step at tt from the design before the search.")
    Path(output).write_text("\n".join(lines) + "\n")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="selector_search_states.py")
    parser.add_argument("--core", default="build/extracted/att_core_merged.spice")
    parser.add_argument("--workdir", default="build/selector_search")
    parser.add_argument("--reuse", action="store_true", help="fit the sweeps already there")
    parser.add_argument("--output", default="doc/selector_search_states.txt")
    args = parser.parse_args(argv)
    command = (f"python benches/selector_search_states.py --core {args.core} "
               f"--workdir {args.workdir} --output {args.output}")
    run_search(args.core, args.workdir, args.reuse, args.output, command)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SweepError, model.ModelError, ValueError) as error:
        sys.stderr.write(f"selector_search_states: {error}\n")
        sys.exit(1)
