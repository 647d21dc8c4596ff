# ---------------------------------------------------------------------------
# selector_search.py  Selector widths for IIP3 at -12 dB, by the model
# ---------------------------------------------------------------------------
import os

# one thread for numpy, as for ngspice
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import argparse
import itertools
import math
import pickle
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from eldstep import model
from eldstep.measure import iip3_dbm
from eldstep.model import F1, F2, PIN_DBM
from eldstep.sizing import CORNERS, Corner, SweepError, fingers_for, gate_resistor
from iip3_post import record_phasors
from model_run import BenchError, run_ngspice

SEARCH_CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_hot_low")
NODE_DECK = ROOT / "benches/selector_node.sp"
NODE_CELL = "selector_node"
NODE_PORTS = ("rfin", "p12", "on", "off", "0")

PATHS = (0, 6, 12, 18, 24)
SIDES = ("in", "out")

# The trim runs at 27 C and 1.2 V on the same die, so a corner's step drift
# is taken against its own process at that point.
TRIM_POINTS = {
    "tt": "tt",
    "slow_cold": "slow_trim",
    "slow_hot": "slow_trim",
    "fast_hot": "fast_trim",
    "fast_hot_low": "fast_trim",
}
MODEL_CORNERS = dict(CORNERS)
MODEL_CORNERS["slow_trim"] = Corner("slow_trim", "mos_ss", "res_wcs", 27.0, 1.2)
MODEL_CORNERS["fast_trim"] = Corner("fast_trim", "mos_ff", "res_bcs", 27.0, 1.2)

# top of the return loss band, and the through loss point
BAND_TOP = 2.5e9

# Figures of the extracted macro with today's sizes, from the sign-off runs
# (fast_hot_low from the crossings configuration). The model is moved onto
# them by each corner's offset, and return loss may fall at most
# RL_ALLOWANCE below today's at any corner.
EXTRACTED_TODAY = {
    "iip3": {"tt": 32.62, "slow_cold": 28.71, "fast_hot": 32.19,
             "slow_hot": 27.61, "fast_hot_low": 30.10},
    "rl":   {"tt": 11.99, "slow_cold": 11.63, "fast_hot": 12.095,
             "slow_hot": 11.19, "fast_hot_low": 11.713},
    "il":   {"tt": 1.631, "slow_cold": 1.83, "fast_hot": 1.674,
             "slow_hot": 2.111, "fast_hot_low": 1.967},
}
RL_ALLOWANCE = 0.2
RL_FLOOR_DB = {"slow_hot": 11.0}
IL_LIMIT_DB = 2.2
DRIFT_LIMIT_DB = 0.15

# The trim spans about -0.77 to +0.64 dB and must also take out process and
# mismatch, so an untrimmed step may move at most this far from today's at tt.
STEP_SHIFT_LIMIT_DB = 0.10

# on-channel gate capacitance at tt (sizing table), for R_g C_g = 6 ns
GATE_CAP_UM = 1.697e-15

TODAY = {
    ("in", 0): 81.345, ("in", 6): 101.885, ("in", 12): 88.2, ("in", 18): 81.18,
    ("in", 24): 76.415,
}
TODAY.update({("out", path): TODAY[("in", path)] for path in PATHS})
TODAY_F1, TODAY_FY = 0.15, 0.1320
BRANCH_TITLE = re.compile(r"^\* -12 dB branch\s+f1 ([0-9.]+), fy ([0-9.]+)", re.MULTILINE)


def core_fractions():
    """f1 and fy of the -12 dB branch as cells/att_core.spice gives them, which
    the drawn core follows."""
    match = BRANCH_TITLE.search((ROOT / "cells/att_core.spice").read_text())
    if match is None:
        raise ValueError("cells/att_core.spice gives no f1 and fy for the -12 dB branch")
    return float(match.group(1)), float(match.group(2))


# ---------------------------------------------------------------------------
# Common node of the input selector
# ---------------------------------------------------------------------------

def node_deck(corner):
    """The node deck with the corner's models after its title line."""
    lines = NODE_DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    return "\n".join([lines[0], model.corner_header(corner), *lines[1:]]) + "\n"


def node_cells():
    return model.read_subckts(ROOT / "cells/selector_in.spice", ROOT / "cells/selector_out.spice",
                              ROOT / "cells/att_core.spice", NODE_DECK)


def node_circuit(cells, parameters):
    elements, _ = model.flatten(cells, NODE_CELL, NODE_PORTS, "", [], [])
    return model.build_circuit(elements, {"on": True, "off": False}, parameters, "rfin", "p12")


def node_transistors(corner, folder):
    run_ngspice(folder, "selector_node", node_deck(corner))
    fund_low, fund_high, im3_low, im3_high = record_phasors(folder / "node.txt", F1, F2)
    return iip3_dbm(PIN_DBM, (fund_low, fund_high), (im3_low, im3_high))


def node_model(corner, folder):
    cells = node_cells()
    elements, _ = model.flatten(cells, NODE_CELL, NODE_PORTS, "", [], [])
    model.run_model_sweeps(model.corner_header(corner), model.strip_geometries(elements),
                           folder / "sweeps")
    parameters = model.load_parameters(folder / "sweeps")
    return model.figures(node_circuit(cells, parameters))


def node_check(names, workdir):
    for name in names:
        corner = CORNERS[name]
        folder = Path(workdir) / "node" / name
        transistors = node_transistors(corner, folder)
        figures = node_model(corner, folder)
        print(f"{name}_node_transistor_iip3_dbm = {transistors:.2f}")
        print(f"{name}_node_model_iip3_dbm = {figures.iip3_dbm:.2f}")
        print(f"{name}_node_gap_db = {figures.iip3_dbm - transistors:+.2f}")
        for group, value in sorted(figures.parts_dbm.items()):
            print(f"{name}_node_model_{group.replace(' ', '_')}_dbm = {value:.2f}")
        sys.stdout.flush()


# ---------------------------------------------------------------------------
# Candidate designs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    widths: tuple            # ((side, path), um) for every selector switch
    f1: float = TODAY_F1     # -12 dB branch
    fy: float = TODAY_FY

    def width(self, side, path):
        return dict(self.widths)[(side, path)]

    def with_widths(self, **changes):
        widths = dict(self.widths)
        for key, value in changes.items():
            side, path = key.split("_")
            widths[(side, int(path))] = value
        return replace(self, widths=tuple(sorted(widths.items())))


def today():
    return Design(tuple(sorted(TODAY.items())))


def drawn_switch(width_um):
    """Fingers, drawn width and gate rhigh length of a selector switch."""
    fingers, drawn = fingers_for(width_um)
    _, length = gate_resistor(drawn, GATE_CAP_UM)
    return fingers, drawn, length


def selector_netlist(name, widths):
    lines = [f".subckt {name} COM P0 P6 P12 P18 P24 G0 G6 G12 G18 G24 VSS"]
    for path in PATHS:
        fingers, drawn, length = drawn_switch(widths[path])
        lines.append(f"XM{path} COM gate{path} P{path} VSS sg13_lv_nmos w={drawn:g}u l=0.13u "
                     f"ng={fingers}")
        lines.append(f"XRG{path} G{path} gate{path} VSS rhigh w=0.5u l={length:g}u b=0")
    lines.append("Cest_com COM VSS 8.6f")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def top_netlist():
    """The top level with its own selector cell on each side."""
    text = (ROOT / "cells/eldstep.spice").read_text()
    text = text.replace("G24 VSS selector\n", "G24 VSS selector_side\n")
    text = text.replace("XSELI RFIN  P0 P6 P12 P18 P24 G0 G6 G12 G18 G24 VSS selector_side",
                        "XSELI RFIN  P0 P6 P12 P18 P24 G0 G6 G12 G18 G24 VSS selector_in")
    text = text.replace("XSELO RFOUT P0 Q6 Q12 Q18 Q24 G0 G6 G12 G18 G24 VSS selector_side",
                        "XSELO RFOUT P0 Q6 Q12 Q18 Q24 G0 G6 G12 G18 G24 VSS selector_out")
    return text


GATE_LENGTHS = tuple(float(length) for length in range(4, 42, 2))


class StripTable(dict):
    """Swept strips, with a gate rhigh of any length between swept ones
    taken on the straight line through its neighbours."""

    def __contains__(self, key):
        return dict.__contains__(self, key) or self.neighbours(key) is not None

    def neighbours(self, key):
        kind, width, length = key
        if kind != "rhigh":
            return None
        lengths = sorted(l for k, w, l in self.keys() if k == kind and w == width)
        below = [l for l in lengths if l < length]
        above = [l for l in lengths if l > length]
        if not below or not above:
            return None
        return (kind, width, below[-1]), (kind, width, above[0])

    def __missing__(self, key):
        pair = self.neighbours(key)
        if pair is None:
            raise KeyError(key)
        (low, high), share = pair, (key[2] - pair[0][2]) / (pair[1][2] - pair[0][2])
        return tuple(a + share * (b - a) for a, b in zip(self[low], self[high]))


def design_cells(design, core, folder):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for side in SIDES:
        path = folder / f"selector_{side}.spice"
        path.write_text(selector_netlist(f"selector_{side}",
                                         {p: design.width(side, p) for p in PATHS}))
        paths.append(path)
    top = folder / "eldstep.spice"
    top.write_text(top_netlist())
    cells = model.read_subckts(*paths, core, ROOT / "cells/gate_drv.spice", top)
    cells["selector"] = cells["selector_in"]
    return cells


# ---------------------------------------------------------------------------
# The -12 dB branch at another f1 and fy
# ---------------------------------------------------------------------------

def branch_role(element, step=12):
    """Role of an att_core element in one branch, or None."""
    if not element.name.startswith("xcore."):
        return None
    nodes = element.nodes
    if element.kind == "nmos":
        if {nodes[0], nodes[2]} == {f"xcore.ma_{step}", f"xcore.mb_{step}"}:
            return "m1"
        if nodes[1] in (f"s{step}", *(f"t{step}_{bit}" for bit in range(model.TRIM_BITS))):
            return "shunt switch"
        return None
    if element.kind != "rppd":
        return None
    ends = set(nodes[:2])
    if ends in ({f"i{step}", f"xcore.ma_{step}"}, {f"xcore.mb_{step}", f"o{step}"}):
        return "series resistor"
    return None


def shunt_resistors(elements, step=12):
    """Strips of a branch's shunt legs: every rppd joined through rppd strips
    to one of its shunt switches' drains, short of the ports."""
    drains = {e.nodes[0] if e.nodes[2] == "0" else e.nodes[2]
              for e in elements if branch_role(e, step) == "shunt switch"}
    strips = [e for e in elements if e.kind == "rppd" and e.name.startswith("xcore.")]
    found, frontier = set(), set(drains)
    while frontier:
        node = frontier.pop()
        for element in strips:
            if element.name in found or node not in element.nodes[:2]:
                continue
            found.add(element.name)
            for other in element.nodes[:2]:
                if other not in (f"i{step}", f"o{step}"):
                    frontier.add(other)
    return found


def linear_strip(element, parameters, factor):
    """A strip as a linear resistor of its swept value times factor, with its
    capacitance split between its ends."""
    ohms, farads = model.strip_values(element, parameters)
    copies = element.params.get("m", 1.0)
    a, b, body = element.nodes
    return [model.Element("resistor", element.name, (a, b), {"value": factor * ohms / copies}),
            model.Element("capacitor", element.name + ":a", (a, body),
                          {"value": copies * farads / 2}),
            model.Element("capacitor", element.name + ":b", (b, body),
                          {"value": copies * farads / 2})]


def rebranch(elements, parameters, design, core=None):
    """Elements with the -12 dB branch moved from the core's f1 and fy to the
    design's, leg totals kept.

    Switch widths scale with the fraction, and every strip of the legs becomes a
    linear resistor of its swept value scaled to the rest, its capacitance kept."""
    core_f1, core_fy = core_fractions() if core is None else core
    if design.f1 == core_f1 and design.fy == core_fy:
        return elements
    series_scale = (1 - design.f1) / (1 - core_f1)
    shunt_scale = (1 - design.fy) / (1 - core_fy)
    legs = shunt_resistors(elements)
    changed = []
    for element in elements:
        role = branch_role(element)
        if role == "m1":
            scale = core_f1 / design.f1
        elif role == "shunt switch":
            scale = core_fy / design.fy
        else:
            scale = None
        if scale is not None:
            params = dict(element.params, w=element.params["w"] * scale)
            changed.append(replace(element, params=params))
            continue
        if role == "series resistor" or element.name in legs:
            factor = series_scale if role == "series resistor" else shunt_scale
            changed.extend(linear_strip(element, parameters, factor))
            continue
        changed.append(element)
    return changed


# ---------------------------------------------------------------------------
# Figures of a design
# ---------------------------------------------------------------------------

@dataclass
class Result:
    iip3: dict
    rl: dict
    il: dict
    drift: dict
    parts: dict
    steps: dict             # untrimmed steps at tt, trim code 8


def gain_db(circuit, frequency):
    s21, _, _ = circuit.prepared().ports(frequency)
    return 20 * math.log10(abs(s21))


def evaluate(design, core, parameters, folder, corners=SEARCH_CORNERS):
    """Model figures of a design at the corners.

    Return loss falls steadily with frequency in every state, so it is taken
    at the band's top."""
    cells = design_cells(design, core, folder)
    base = model.macro_elements(cells)
    fractions = core_fractions()
    iip3, rl, il, drift, parts = {}, {}, {}, {}, {}
    steps = {}

    def flat_at(name):
        return rebranch(base[0], parameters[name], design, fractions), base[1]

    def step_table(name):
        if name not in steps:
            flat = flat_at(name)
            through = gain_db(model.macro_circuit(cells, parameters[name], 0, flat=flat), 1e9)
            steps[name] = {step: through - gain_db(model.macro_circuit(
                cells, parameters[name], step, flat=flat), 1e9) for step in model.STEPS}
        return steps[name]

    for name in corners:
        flat = flat_at(name)
        worst = math.inf
        for setting in model.SETTINGS:
            circuit = model.macro_circuit(cells, parameters[name], setting, flat=flat)
            s21, s11, _ = circuit.prepared().ports(BAND_TOP)
            worst = min(worst, -20 * math.log10(abs(s11)))
            if setting == 0:
                il[name] = -20 * math.log10(abs(s21))
            if setting == 12:
                figures = model.figures(circuit)
                iip3[name] = figures.iip3_dbm
                parts[name] = figures.parts_dbm
        rl[name] = worst
        here, trim = step_table(name), step_table(TRIM_POINTS[name])
        drift[name] = max(abs(here[step] - trim[step]) for step in model.STEPS)
    return Result(iip3, rl, il, drift, parts, step_table("tt"))


def offsets_of(today_result):
    """Extracted figure less the model's, each corner, for today's design."""
    return {quantity: {name: EXTRACTED_TODAY[quantity][name] - getattr(today_result, quantity)[name]
                       for name in EXTRACTED_TODAY[quantity]}
            for quantity in EXTRACTED_TODAY}


def predicted(result, offsets, quantity):
    values = getattr(result, quantity)
    return {name: values[name] + offsets[quantity].get(name, 0.0) for name in values}


def violations(result, today_result, offsets):
    missed = []
    rl = predicted(result, offsets, "rl")
    il = predicted(result, offsets, "il")
    for name in result.rl:
        if result.rl[name] < today_result.rl[name] - RL_ALLOWANCE - 1e-9:
            missed.append(f"rl {name}")
        if name in RL_FLOOR_DB and rl[name] < RL_FLOOR_DB[name]:
            missed.append(f"rl floor {name}")
        if il[name] > IL_LIMIT_DB:
            missed.append(f"il {name}")
        if result.drift[name] > DRIFT_LIMIT_DB:
            missed.append(f"drift {name}")
    if step_shift(result, today_result) > STEP_SHIFT_LIMIT_DB:
        missed.append("step tt")
    return missed


def step_shift(result, today_result):
    return max(abs(result.steps[step] - today_result.steps[step]) for step in model.STEPS)


def score(result, offsets):
    return min(predicted(result, offsets, "iip3").values())


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def load_all(core, workdir, reuse):
    """Block sweeps at every corner and trim point, with every strip the
    designs can use."""
    cells = design_cells(today(), core, Path(workdir) / "today")
    elements, _ = model.macro_elements(cells)
    geometries = sorted(set(model.strip_geometries(elements))
                        | {("rhigh", 0.5, length) for length in GATE_LENGTHS})
    parameters = {}
    for name in list(SEARCH_CORNERS) + ["slow_trim", "fast_trim"]:
        folder = Path(workdir) / "sweeps" / name
        if not reuse:
            model.run_model_sweeps(model.corner_header(MODEL_CORNERS[name]), geometries, folder)
        loaded = model.load_parameters(folder)
        parameters[name] = replace(loaded, strips=StripTable(loaded.strips))
    return parameters


SCALES_IN12 = (1.2, 1.4, 1.6, 1.8)
SCALES_THROUGH = (0.95, 1.0)
SCALES_OFF_IN = (0.85, 1.0)
GRID_AXES = (("input -12", SCALES_IN12), ("input 0", SCALES_THROUGH),
             ("input 6/18/24", SCALES_OFF_IN))
REFINE_FACTORS = (1.05,)
REFINE_PASSES = 2
FRACTIONS = ((0.15, 0.15), (0.15, 0.16), (0.15, 0.17), (0.15, 0.18))


def balanced(widths, path, scale):
    """Input switch of a path at scale times today's, and the output switch
    that keeps the sum of their on-resistances, so that the untrimmed step
    and its first-order drift stay as sized."""
    inside = TODAY[("in", path)] * scale
    outside = 1.0 / (1.0 / TODAY[("in", path)] + 1.0 / TODAY[("out", path)] - 1.0 / inside)
    if outside <= 0:
        raise ValueError(f"path {path}: no output switch balances an input {scale:g} times today's")
    widths[f"in_{path}"] = inside
    widths[f"out_{path}"] = outside
    return widths


def input_scale(design, path):
    return design.width("in", path) / TODAY[("in", path)]


def coarse_grid():
    """Today's input widths scaled by group, each output balancing its input."""
    base = today()
    for in12, through, off_in in itertools.product(*(values for _, values in GRID_AXES)):
        widths = {}
        balanced(widths, 12, in12)
        balanced(widths, 0, through)
        for path in (6, 18, 24):
            balanced(widths, path, off_in)
        label = " ".join(f"{value:.2f}" for value in (in12, through, off_in))
        yield label, base.with_widths(**widths)


class Search:
    def __init__(self, core, parameters, workdir):
        self.core = core
        self.parameters = parameters
        self.folder = Path(workdir) / "design"
        self.today = evaluate(today(), core, parameters, self.folder)
        self.offsets = offsets_of(self.today)
        self.cache_path = Path(workdir) / "results.pickle"
        self.seen = {}
        self.cache = pickle.loads(self.cache_path.read_bytes()) if self.cache_path.is_file() else {}
        self.count = 0

    def run(self, design):
        if design not in self.seen:
            if design in self.cache:
                result = self.cache[design]
            else:
                result = evaluate(design, self.core, self.parameters, self.folder)
                self.cache[design] = result
                self.cache_path.write_bytes(pickle.dumps(self.cache))
            missed = violations(result, self.today, self.offsets)
            self.seen[design] = (result, missed, score(result, self.offsets))
            self.count += 1
        return self.seen[design]

    def better(self, design, than):
        result, missed, value = self.run(design)
        return not missed and (than is None or value > self.run(than)[2] + 1e-3)


def refine(search, start, log):
    """Coordinate steps on every path's input scale, its output balancing it."""
    best = start
    for factor in REFINE_FACTORS:
        for _ in range(REFINE_PASSES):
            start_pass = best
            for path in PATHS:
                for scale in (factor, 1 / factor):
                    widths = balanced({}, path, input_scale(best, path) * scale)
                    trial = best.with_widths(**widths)
                    if search.better(trial, best):
                        best = trial
                        log(f"input {path} x{scale:.3f}", trial)
            if best == start_pass:
                break
    return best


def fraction_trials(search, start, log):
    best = start
    for f1, fy in FRACTIONS:
        trial = replace(start, f1=f1, fy=fy)
        log(f"f1 {f1:.2f} fy {fy:.2f}", trial)
        if search.better(trial, best):
            best = trial
    return best


HEADER = (f"  {'design':<34}" + "".join(f"{name[:7]:>8}" for name in SEARCH_CORNERS)
          + f"{'RL min':>8}{'IL max':>8}{'drift':>7}{'shift':>7}  constraints")


def format_row(label, search, design):
    result, missed, _ = search.run(design)
    iip3 = predicted(result, search.offsets, "iip3")
    rl = predicted(result, search.offsets, "rl")
    il = predicted(result, search.offsets, "il")
    text = f"  {label:<34}" + "".join(f"{iip3[name]:>8.2f}" for name in SEARCH_CORNERS)
    text += f"{min(rl.values()):>8.2f}{max(il.values()):>8.3f}{max(result.drift.values()):>7.3f}"
    text += f"{step_shift(result, search.today):>7.3f}"
    return text + "  " + ("met" if not missed else ", ".join(missed))


def design_lines(search, design):
    result, missed, _ = search.run(design)
    lines = [f"  {'path':<8}{'input W':>9}{'ng':>5}{'rhigh L':>9}{'output W':>10}{'ng':>5}"
             f"{'rhigh L':>9}"]
    for path in PATHS:
        row = f"  {str(-path) + ' dB' if path else 'through':<8}"
        for side in SIDES:
            fingers, drawn, length = drawn_switch(design.width(side, path))
            row += f"{drawn:>9.3f}{fingers:>5d}{length:>9.2f}"
            if side == "in":
                row += " "
        lines.append(row)
    lines.append(f"  -12 dB branch f1 {design.f1:.3f}, fy {design.fy:.4f}")
    lines.append("")
    lines.append(f"  {'corner':<14}{'IIP3 model':>11}{'predicted':>10}{'RL model':>9}"
                 f"{'predicted':>10}{'IL model':>9}{'predicted':>10}{'drift':>7}")
    iip3 = predicted(result, search.offsets, "iip3")
    rl = predicted(result, search.offsets, "rl")
    il = predicted(result, search.offsets, "il")
    for name in SEARCH_CORNERS:
        lines.append(f"  {name:<14}{result.iip3[name]:>11.2f}{iip3[name]:>10.2f}"
                     f"{result.rl[name]:>9.2f}{rl[name]:>10.2f}{result.il[name]:>9.3f}"
                     f"{il[name]:>10.3f}{result.drift[name]:>7.3f}")
    lines.append("")
    lines.append(f"  {'corner':<14}" + "".join(f"{group:>18}" for group in GROUPS))
    for name in SEARCH_CORNERS:
        lines.append(f"  {name:<14}" + "".join(f"{result.parts[name].get(group, math.inf):>18.2f}"
                                                for group in GROUPS))
    return lines


GROUPS = ("selector switches", "off switches", "junctions", "branch switches")


def run_search(core, workdir, reuse, output, command):
    parameters = load_all(core, workdir, reuse)
    search = Search(core, parameters, workdir)
    lines = [f"generated by: {command}", ""]
    add = lines.append

    add("1. Today's design against the extracted macro")
    add("")
    add(f"  {'corner':<14}{'quantity':<10}{'extracted':>10}{'model':>9}{'offset':>9}")
    for quantity in ("iip3", "rl", "il"):
        for name in SEARCH_CORNERS:
            model_value = getattr(search.today, quantity)[name]
            add(f"  {name:<14}{quantity:<10}{EXTRACTED_TODAY[quantity][name]:>10.3f}"
                f"{model_value:>9.3f}{search.offsets[quantity][name]:>+9.3f}")
    add("")

    add("2. Coarse grid (input widths as multiples of today's, each output switch")
    add("   keeping its path's sum of on-resistance)")
    add("")
    for name, values in GRID_AXES:
        add(f"  {name:<16}" + " ".join(f"{value:.2f}" for value in values))
    add("")
    add(HEADER)
    add(format_row("today", search, today()))
    best = None
    for label, design in coarse_grid():
        add(format_row(label, search, design))
        print(lines[-1], flush=True)
        if search.better(design, best):
            best = design
    add("")

    def log(label, design):
        add(format_row(label, search, design))
        print(lines[-1], flush=True)

    add("3. -12 dB branch fractions at the best grid point, the selectors in its")
    add("   cancellation sum")
    add("")
    add(HEADER)
    add(format_row("start", search, best))
    best = fraction_trials(search, best, log)
    add("")
    add("4. Refinement, one path's input scale at a time")
    add("")
    add(HEADER)
    add(format_row("start", search, best))
    best = refine(search, best, log)
    add("")
    add(f"5. Best design ({search.count} designs evaluated)")
    add("")
    lines.extend(design_lines(search, best))
    add("")
    add("  IIP3, RL and IL are the model's, and 'predicted' adds each corner's offset of")
    add("  section 1. Drift is the largest change of a step at 1 GHz, trim code 8, from")
    add("  the same process at 27 C and 1.2 V. Shift is the largest change of an untrimmed")
    add("  step at tt from today's. RL is the worst state at 2.5 GHz.")
    text = "\n".join(lines) + "\n"
    Path(output).write_text(text)
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="selector_search.py")
    parser.add_argument("action", choices=("node", "search"))
    parser.add_argument("--corner", nargs="+", default=list(SEARCH_CORNERS),
                        choices=sorted(CORNERS))
    parser.add_argument("--core", default="build/extracted/att_core_merged.spice")
    parser.add_argument("--workdir", default="build/selector_search")
    parser.add_argument("--reuse", action="store_true", help="fit the sweeps already there")
    parser.add_argument("--output", default="doc/selector_search.txt")
    args = parser.parse_args(argv)
    if args.action == "node":
        node_check(args.corner, args.workdir)
    else:
        command = (f"python benches/selector_search.py search --core {args.core} "
                   f"--workdir {args.workdir} --output {args.output}")
        run_search(args.core, args.workdir, args.reuse, args.output, command)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SweepError, model.ModelError, ValueError) as error:
        sys.stderr.write(f"selector_search: {error}\n")
        sys.exit(1)
