# ---------------------------------------------------------------------------
# sizing.py  Pi branch width solver from switch sweeps
# ---------------------------------------------------------------------------

import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

PORT_OHMS = 50.0
STEPS_DB = (6.0, 12.0, 18.0, 24.0)
SWEEP_HALF_RANGE = 0.2
SWEEP_STEP = 0.001
SWEEP_WIDTH_UM = 10.0
SWEEP_FINGERS = 4
FIT_DEGREE = 7
MID_CODE = 8
TRIM_BITS = 4

RPPD_SHEET = 260.0
RPPD_ENDS = 70.0
RPPD_WIDTH_OFFSET = 0.012
RHIGH_SHEET = 1360.0
RHIGH_ENDS = 160.0
RHIGH_WIDTH_OFFSET = -0.08
MIN_STRIP_WIDTH = 0.5
MAX_STRIP_WIDTH = 5.0
UNIT_STRIP_WIDTH = 0.5
GRID = 0.005

GATE_TIME_CONSTANT = 6e-9
GATE_RES_WIDTH = 0.5
MAX_FINGER = 2.5

THROUGH_SELECTOR_OHMS = 8.0
SERIES_FRACTIONS = {6.0: 0.22, 12.0: 0.15, 18.0: 0.12, 24.0: 0.12}
LSB_TARGET_DB = 0.098


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    temp: float
    vdd: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", "res_typ", 27.0, 1.2),
    "slow_cold": Corner("slow_cold", "mos_ss", "res_wcs", -40.0, 1.08),
    "fast_hot": Corner("fast_hot", "mos_ff", "res_bcs", 85.0, 1.32),
}


class SweepError(RuntimeError):
    pass


class SolverError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Switch sweeps
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class SwitchFit:
    ron_um: float    # on-resistance times width, ohm.um
    g3_um: float     # third-order conductance per width, A/V^3/um

    def ohms(self, width_um):
        return self.ron_um / width_um

    def width(self, ohms):
        return self.ron_um / ohms

    def g3(self, ohms):
        return self.g3_um * self.width(ohms)


@dataclass(frozen=True)
class SwitchData:
    series: SwitchFit
    shunt: SwitchFit
    gate_cap_um: float   # F/um


SWEEP_DECK = """\
* single-switch sweeps, {corner}
.lib {models}/cornerMOSlv.lib {mos}
.temp {temp}

vx x 0 0
vg g 0 {vdd}

* series switch, gate and body at the channel midpoint
ed d_series 0 x 0 0.5
es s_series 0 x 0 -0.5
vm_series d_series dm_series 0
xm_series dm_series g s_series 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}

* shunt switch
vm_shunt x dm_shunt 0
xm_shunt dm_shunt g 0 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}

* gate capacitance, channel on
vgc gc 0 dc {vdd} ac 1
xm_gate 0 gc 0 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}

.control
dc vx -{half} {half} {step}
wrdata series.dat i(vm_series)
wrdata shunt.dat i(vm_shunt)
ac lin 1 1e6 1e6
let cg = abs(imag(i(vgc))) / (2 * pi * frequency)
wrdata gate.dat cg
.endc
.end
"""


def write_spiceinit(workdir):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set, so the kit's models cannot be found")
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi '{osdi / (name + '.osdi')}'")
    (workdir / ".spiceinit").write_text("\n".join(lines) + "\n")
    return Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"


def run_sweeps(corner, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    models = write_spiceinit(workdir)
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")
    for name in ("series.dat", "shunt.dat", "gate.dat"):
        (workdir / name).unlink(missing_ok=True)

    deck = SWEEP_DECK.format(corner=corner.name, models=models, mos=corner.mos,
                             temp=corner.temp, vdd=corner.vdd, width=SWEEP_WIDTH_UM,
                             fingers=SWEEP_FINGERS, half=SWEEP_HALF_RANGE,
                             step=SWEEP_STEP)
    (workdir / "sweeps.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", "sweeps.log", "sweeps.sp"],
                            cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed in {workdir} (see sweeps.log)")
    return workdir


def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"sweep file {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SweepError(f"sweep file {path} is garbled: {error}") from None
    if data.shape[0] == 0 or data.shape[1] < columns:
        raise SweepError(f"sweep file {path} holds {data.shape[1]} columns, "
                         f"expected at least {columns}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"sweep file {path} holds values that are not finite")
    return data


def read_sweep(path):
    data = read_columns(path, 2)
    voltage, current = data[:, 0], data[:, 1]
    if len(voltage) < 21:
        raise SweepError(f"sweep file {path} holds only {len(voltage)} points")
    if np.any(np.diff(voltage) <= 0):
        raise SweepError(f"sweep file {path} is not a rising voltage sweep")
    if voltage[0] > -0.9 * SWEEP_HALF_RANGE or voltage[-1] < 0.9 * SWEEP_HALF_RANGE:
        raise SweepError(f"sweep file {path} spans {voltage[0]:g} to {voltage[-1]:g} V, "
                         f"not +-{SWEEP_HALF_RANGE:g} V")
    return voltage, current


def fit_switch(voltage, current, width_um):
    inside = np.abs(voltage) <= SWEEP_HALF_RANGE + 1e-9
    coefficients = np.polynomial.polynomial.polyfit(voltage[inside], current[inside],
                                                    FIT_DEGREE)
    g1, g3 = coefficients[1], coefficients[3]
    if not g1 > 0:
        raise SweepError("the sweep gives no positive on-conductance")
    return SwitchFit(ron_um=width_um / g1, g3_um=g3 / width_um)


def load_switches(workdir):
    workdir = Path(workdir)
    series = fit_switch(*read_sweep(workdir / "series.dat"), SWEEP_WIDTH_UM)
    shunt = fit_switch(*read_sweep(workdir / "shunt.dat"), SWEEP_WIDTH_UM)
    gate = read_columns(workdir / "gate.dat", 2)
    gate_cap = gate[0, 1] / SWEEP_WIDTH_UM
    if not 0.5e-15 < gate_cap < 5e-15:
        raise SweepError(f"gate capacitance {gate_cap:g} F/um in {workdir} is implausible")
    return SwitchData(series, shunt, gate_cap)


# ---------------------------------------------------------------------------
# Linear network with third-order switch currents
# ---------------------------------------------------------------------------

class Network:
    def __init__(self):
        self.nodes = {"0": -1}
        self.elements = []

    def node(self, name):
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes) - 1
        return self.nodes[name]

    def resistor(self, name, a, b, ohms):
        self.add(name, a, b, ohms, 0.0)

    def switch(self, name, a, b, ohms, g3):
        self.add(name, a, b, ohms, g3)

    def add(self, name, a, b, ohms, g3):
        if not ohms > 0:
            raise SolverError(f"{name} has a resistance of {ohms:g} ohm")
        self.elements.append((name, self.node(a), self.node(b), 1.0 / ohms, g3))

    def solve(self, source, load, port_ohms=PORT_OHMS):
        size = len(self.nodes) - 1
        conductance = np.zeros((size, size))
        for _, a, b, g, _ in self.elements:
            for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if i >= 0 and j >= 0:
                    conductance[i, j] += sign * g
        source_index, load_index = self.nodes[source], self.nodes[load]
        conductance[source_index, source_index] += 1.0 / port_ohms
        conductance[load_index, load_index] += 1.0 / port_ohms
        impedance = np.linalg.inv(conductance)
        drive = np.zeros(size)
        drive[source_index] = 2.0 / port_ohms
        return Solution(self, impedance @ drive, impedance, source_index, load_index,
                        port_ohms)


class Solution:
    """Node voltages per volt of available input (source EMF of 2 V)."""

    def __init__(self, network, voltages, impedance, source, load, port_ohms):
        self.network = network
        self.voltages = voltages
        self.impedance = impedance
        self.source = source
        self.load = load
        self.port_ohms = port_ohms

    def voltage(self, index):
        return 0.0 if index < 0 else self.voltages[index]

    def transfer(self, index):
        return 0.0 if index < 0 else self.impedance[self.load, index]

    def gain(self):
        return self.voltages[self.load]

    def input_ohms(self):
        v = self.voltages[self.source]
        return v * self.port_ohms / (2.0 - v)

    def im3_terms(self, names=None):
        terms = {}
        for name, a, b, _, g3 in self.network.elements:
            if g3 == 0.0 or (names is not None and name not in names):
                continue
            across = self.voltage(a) - self.voltage(b)
            terms[name] = g3 * across ** 3 * (self.transfer(b) - self.transfer(a))
        return terms

    def im3(self, names=None):
        return sum(self.im3_terms(names).values())


def iip3_dbm(gain, im3_sum, port_ohms=PORT_OHMS):
    if im3_sum == 0.0:
        return math.inf
    amplitude_squared = 4.0 / 3.0 * abs(gain / im3_sum)
    return 10.0 * math.log10(amplitude_squared / (2.0 * port_ohms) / 1e-3)


# ---------------------------------------------------------------------------
# Pi branch between its selectors
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Branch:
    step_db: float
    f1: float                 # series switch over series leg total
    fy: float                 # shunt switch over shunt leg total, every leg
    series_ohms: float        # series leg total, resistor plus switch
    shunt_ohms: float         # each shunt leg total at the mid code
    selector_ohms: float      # this path's selector switch, each side
    unit_siemens: float = 0.0 # trim sub-leg 0 total conductance


def pi_legs(branch, code):
    main = 1.0 / branch.shunt_ohms - MID_CODE * branch.unit_siemens
    if main <= 0:
        raise SolverError(f"-{branch.step_db:g} dB: trim unit leaves no main shunt leg")
    legs = [("main", main)]
    for bit in range(TRIM_BITS):
        if code >> bit & 1 and branch.unit_siemens > 0:
            legs.append((f"trim{bit}", 2 ** bit * branch.unit_siemens))
    return legs


def branch_network(branch, switches, scale=1.0, code=MID_CODE, selectors=True):
    network = Network()
    r_series = branch.f1 * branch.series_ohms
    r_resistor = (1.0 - branch.f1) * branch.series_ohms
    inner_in, inner_out = ("i", "o") if selectors else ("rfin", "rfout")

    if selectors:
        r_selector = branch.selector_ohms
        network.switch("sel_in", "rfin", "i", scale * r_selector, switches.series.g3(r_selector))
        network.switch("sel_out", "o", "rfout", scale * r_selector,
                       switches.series.g3(r_selector))

    network.resistor("r1a", inner_in, "m1d", r_resistor / 2)
    network.switch("m1", "m1d", "m1s", scale * r_series, switches.series.g3(r_series))
    network.resistor("r1b", "m1s", inner_out, r_resistor / 2)

    for side, node in (("in", inner_in), ("out", inner_out)):
        for leg, siemens in pi_legs(branch, code):
            r_switch = branch.fy / siemens
            r_leg = (1.0 - branch.fy) / siemens
            network.resistor(f"r_{side}_{leg}", node, f"{side}_{leg}", r_leg)
            network.switch(f"m_{side}_{leg}", f"{side}_{leg}", "0", scale * r_switch,
                           switches.shunt.g3(r_switch))
    return network


def through_network(switches, through_ohms, scale=1.0):
    network = Network()
    network.switch("sel_in", "rfin", "p0", scale * through_ohms, switches.series.g3(through_ohms))
    network.switch("sel_out", "p0", "rfout", scale * through_ohms,
                   switches.series.g3(through_ohms))
    return network


def gain_db(network):
    return 20.0 * math.log10(abs(network.solve("rfin", "rfout").gain()))


def step_db(branch, switches, through_ohms, scale=1.0, code=MID_CODE, selectors=True):
    through = gain_db(through_network(switches, through_ohms, scale)) if selectors else 0.0
    return through - gain_db(branch_network(branch, switches, scale, code, selectors))


def drift_db(branch, switches, through_ohms, selectors=True, delta=1e-3):
    """Slope of the step against a common scale on every on-resistance, dB per unit."""
    up = step_db(branch, switches, through_ohms, 1.0 + delta, selectors=selectors)
    down = step_db(branch, switches, through_ohms, 1.0 - delta, selectors=selectors)
    return (up - down) / (2.0 * delta)


def pi_switch_names(branch):
    names = {"m1"}
    for side in ("in", "out"):
        for leg, _ in pi_legs(branch, MID_CODE):
            names.add(f"m_{side}_{leg}")
    return names


def cancellation(branch, switches, selectors=True, include_selectors=False):
    solution = branch_network(branch, switches, selectors=selectors).solve("rfin", "rfout")
    names = pi_switch_names(branch)
    if include_selectors:
        names |= {"sel_in", "sel_out"}
    series = solution.im3({"m1"})
    return solution.im3(names) / abs(series)


def input_match(branch, switches, selectors=True):
    solution = branch_network(branch, switches, selectors=selectors).solve("rfin", "rfout")
    return solution.input_ohms() / PORT_OHMS - 1.0


# ---------------------------------------------------------------------------
# Solvers
# ---------------------------------------------------------------------------

def newton(residual, start, names, tolerance=1e-10, iterations=60):
    x = np.array(start, dtype=float)
    for _ in range(iterations):
        r = residual(x)
        if np.max(np.abs(r)) < tolerance:
            return x
        jacobian = np.zeros((len(r), len(x)))
        for k in range(len(x)):
            h = 1e-6 * max(abs(x[k]), 1e-3)
            shifted = x.copy()
            shifted[k] += h
            jacobian[:, k] = (residual(shifted) - r) / h
        update = np.linalg.solve(jacobian, -r)
        damping = 1.0
        while np.any(x + damping * update <= 0) and damping > 1e-3:
            damping /= 2
        x = x + damping * update
    raise SolverError(f"no convergence for {', '.join(names)} (residual {np.max(np.abs(r)):.2e})")


def ideal_pi(step_db_value, port_ohms=PORT_OHMS):
    """Series and shunt leg totals of a matched Pi (the paper's Appendix A)."""
    a = 10.0 ** (-step_db_value / 20.0)
    return port_ohms * (1 - a) * (1 + a) / (2 * a), port_ohms * (1 + a) / (1 - a)


def solve_ideal_ratio(step_db_value, switches, f1=0.2):
    """f1/fy that cancels IM3 in a lone Pi between ideal 50-ohm ports."""
    series_ohms, shunt_ohms = ideal_pi(step_db_value)
    template = Branch(step_db_value, f1, f1, series_ohms, shunt_ohms, 0.0)

    def residual(x):
        branch = replace(template, fy=x[0])
        return np.array([cancellation(branch, switches, selectors=False)])

    fy = newton(residual, [f1], ["fy"])[0]
    return f1 / fy


def solve_series_width(step_db_value, switches, shunt_in_um, shunt_out_um):
    """M1 width that cancels IM3 for given shunt widths (the paper's equation 6)."""
    series_ohms, shunt_ohms = ideal_pi(step_db_value)

    def network(series_um):
        net = Network()
        r1 = switches.series.ohms(series_um)
        net.resistor("r1", "rfin", "m1d", series_ohms - r1)
        net.switch("m1", "m1d", "rfout", r1, switches.series.g3_um * series_um)
        for name, node, width in (("in", "rfin", shunt_in_um), ("out", "rfout", shunt_out_um)):
            r = switches.shunt.ohms(width)
            net.resistor(f"r_{name}", node, f"n_{name}", shunt_ohms - r)
            net.switch(f"m_{name}", f"n_{name}", "0", r, switches.shunt.g3_um * width)
        return net

    def residual(x):
        solution = network(x[0]).solve("rfin", "rfout")
        return np.array([solution.im3() / abs(solution.im3({"m1"}))])

    return newton(residual, [shunt_in_um], ["series width"])[0]


def solve_branch(step_value, f1, switches, through_ohms):
    series_ohms, shunt_ohms = ideal_pi(step_value)
    start = [series_ohms, shunt_ohms, f1, through_ohms]
    names = ["series leg", "shunt leg", "fy", "selector"]

    def make(x):
        return Branch(step_value, f1, x[2], x[0], x[1], x[3])

    def residual(x):
        branch = make(x)
        return np.array([
            input_match(branch, switches),
            step_db(branch, switches, through_ohms) - step_value,
            cancellation(branch, switches),
            drift_db(branch, switches, through_ohms),
        ])

    return make(newton(residual, start, names))


def trim_steps(branch, switches, through_ohms):
    return np.array([step_db(branch, switches, through_ohms, code=code)
                     for code in range(2 ** TRIM_BITS)])


def solve_trim_unit(branch, switches, through_ohms, lsb_db=LSB_TARGET_DB):
    """Unit sub-leg conductance whose largest trim step is lsb_db."""
    def largest_lsb(unit):
        steps = trim_steps(replace(branch, unit_siemens=unit), switches, through_ohms)
        return np.max(np.abs(np.diff(steps)))

    low, high = 0.0, 0.9 / (MID_CODE * branch.shunt_ohms)
    if largest_lsb(high) < lsb_db:
        raise SolverError(f"-{branch.step_db:g} dB: trim cannot reach an LSB of {lsb_db} dB")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if largest_lsb(middle) < lsb_db:
            low = middle
        else:
            high = middle
    return replace(branch, unit_siemens=low)


# ---------------------------------------------------------------------------
# Devices: strips, fingers and gate resistors
# ---------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def rppd_ohms(width, length):
    """One strip as the kit's model computes it at low bias."""
    return RPPD_SHEET * length / (width + RPPD_WIDTH_OFFSET) + RPPD_ENDS / width


def rppd_width(ohms, length):
    # R w (w + d) = 260 L w + 70 (w + d), solved for w
    d = RPPD_WIDTH_OFFSET
    b = ohms * d - RPPD_SHEET * length - RPPD_ENDS
    return (-b + math.sqrt(b * b + 4 * ohms * RPPD_ENDS * d)) / (2 * ohms)


@dataclass(frozen=True)
class Strips:
    ohms: float
    count: int        # strips in parallel (negative: in series)
    width: float
    length: float

    @property
    def realized(self):
        strip = rppd_ohms(self.width, self.length)
        return strip / self.count if self.count > 0 else strip * -self.count


def strips_for(ohms, length):
    total_width = rppd_width(ohms, length)
    if total_width < MIN_STRIP_WIDTH:
        count = math.ceil(MIN_STRIP_WIDTH / total_width)
        return Strips(ohms, -count, snap(rppd_width(ohms / count, length)), length)
    count = math.ceil(total_width / MAX_STRIP_WIDTH - 1e-9)
    return Strips(ohms, count, snap(rppd_width(ohms * count, length)), length)


def fingers_for(width_um):
    count = max(1, math.ceil(width_um / MAX_FINGER - 1e-9))
    return count, snap(width_um / count) * count


def gate_resistor(width_um, gate_cap_um):
    ohms = GATE_TIME_CONSTANT / (gate_cap_um * width_um)
    width = GATE_RES_WIDTH
    length = round((ohms - RHIGH_ENDS / width) * (width + RHIGH_WIDTH_OFFSET) / RHIGH_SHEET, 2)
    return ohms, length


@dataclass
class Design:
    branch: Branch
    strip_length: float
    series_half: Strips
    main_leg: Strips
    unit_leg: Strips
    m1_um: float
    main_um: float
    unit_um: float
    selector_um: float
    steps: np.ndarray
    drift: float
    iip3_selectors: float
    iip3_series: float


def build_design(branch, switches, through_ohms):
    unit_ohms = (1.0 - branch.fy) / branch.unit_siemens
    width = UNIT_STRIP_WIDTH
    length = snap((unit_ohms - RPPD_ENDS / width) * (width + RPPD_WIDTH_OFFSET) / RPPD_SHEET)
    main_siemens = 1.0 / branch.shunt_ohms - MID_CODE * branch.unit_siemens
    solution = branch_network(branch, switches).solve("rfin", "rfout")
    gain = solution.gain()
    return Design(
        branch=branch,
        strip_length=length,
        series_half=strips_for((1.0 - branch.f1) * branch.series_ohms / 2, length),
        main_leg=strips_for((1.0 - branch.fy) / main_siemens, length),
        unit_leg=Strips(unit_ohms, 1, UNIT_STRIP_WIDTH, length),
        m1_um=switches.series.width(branch.f1 * branch.series_ohms),
        main_um=switches.shunt.width(branch.fy / main_siemens),
        unit_um=switches.shunt.width(branch.fy / branch.unit_siemens),
        selector_um=switches.series.width(branch.selector_ohms),
        steps=trim_steps(branch, switches, through_ohms),
        drift=drift_db(branch, switches, through_ohms),
        iip3_selectors=iip3_dbm(gain, solution.im3({"sel_in", "sel_out"})),
        iip3_series=iip3_dbm(gain, solution.im3({"m1"})),
    )


def size_all(switches, through_ohms=THROUGH_SELECTOR_OHMS, fractions=SERIES_FRACTIONS):
    designs = []
    for step_value in STEPS_DB:
        branch = solve_branch(step_value, fractions[step_value], switches, through_ohms)
        branch = solve_trim_unit(branch, switches, through_ohms)
        designs.append(build_design(branch, switches, through_ohms))
    return designs


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def format_table(corner, switches, designs, through_ohms, command):
    lines = [f"generated by: {command}", ""]
    add = lines.append

    add(f"1. Switch data at {corner.name} ({corner.mos}, {corner.temp:g} C, {corner.vdd:g} V, "
        f"L = 0.13 um, {SWEEP_WIDTH_UM / SWEEP_FINGERS:g} um fingers)")
    add("")
    add(f"  {'switch':<10}{'ron (ohm.um)':>14}{'g3 (mA/V3/um)':>16}")
    for name, fit in (("series", switches.series), ("shunt", switches.shunt)):
        add(f"  {name:<10}{fit.ron_um:>14.1f}{fit.g3_um * 1e3:>16.4f}")
    add(f"  gate capacitance {switches.gate_cap_um * 1e15:.3f} fF/um (channel on)")
    add("")

    add("2. Branch networks at mid code 8 (leg totals include the switch)")
    add("")
    add(f"  {'branch':<8}{'f1':>7}{'fy':>8}{'f1/fy':>7}{'Rx ohm':>9}{'Ry ohm':>9}"
        f"{'Rsel ohm':>10}{'Gu uS':>8}")
    for d in designs:
        b = d.branch
        add(f"  -{b.step_db:<7g}{b.f1:>7.3f}{b.fy:>8.4f}{b.f1 / b.fy:>7.3f}{b.series_ohms:>9.2f}"
            f"{b.shunt_ohms:>9.2f}{b.selector_ohms:>10.3f}{b.unit_siemens * 1e6:>8.2f}")
    add(f"  through selectors {through_ohms:g} ohm each side. The selectors stay outside the")
    add("  cancellation in every branch, including -12 dB, and null the drift alone.")
    add("")

    add("3. Switches (sg13_lv_nmos, L = 0.13 um; trim switch i is 2^i unit widths)")
    add("")
    add(f"  {'branch':<8}{'device':<12}{'W um':>9}{'ng':>5}{'W drawn':>9}{'rhigh L um':>12}"
        f"{'Rg kohm':>9}")
    gate_cap = switches.gate_cap_um

    def switch_row(label, device, width, gated):
        fingers, drawn = fingers_for(width)
        if gated:
            ohms, length = gate_resistor(drawn, gate_cap)
            tail = f"{length:>12.2f}{ohms / 1e3:>9.1f}"
        else:
            tail = f"{'-':>12}{'-':>9}"
        add(f"  {label:<8}{device:<12}{width:>9.3f}{fingers:>5d}{drawn:>9.3f}{tail}")

    switch_row("0", "selector", switches.series.width(through_ohms), True)
    for d in designs:
        label = f"-{d.branch.step_db:g}"
        switch_row(label, "selector", d.selector_um, True)
        switch_row(label, "M1", d.m1_um, True)
        switch_row(label, "shunt main", d.main_um, False)
        for bit in range(TRIM_BITS):
            switch_row(label, f"trim {bit}", 2 ** bit * d.unit_um, False)
    add(f"  rhigh strips are {GATE_RES_WIDTH:g} um wide, sized for Rg Cg = "
        f"{GATE_TIME_CONSTANT * 1e9:g} ns on the drawn width")
    add("")

    add("4. Resistor strips (rppd, one strip length a branch; count > 0 in parallel, < 0 in series)")
    add("")
    add(f"  {'branch':<8}{'resistor':<14}{'target':>9}{'L um':>8}{'w um':>8}{'count':>7}"
        f"{'drawn':>9}")
    for d in designs:
        label = f"-{d.branch.step_db:g}"
        rows = [("R1 half", d.series_half), ("shunt main", d.main_leg)]
        for bit in range(TRIM_BITS):
            unit = d.unit_leg
            rows.append((f"trim {bit}", Strips(unit.ohms / 2 ** bit, 2 ** bit, unit.width,
                                                unit.length)))
        for name, strips in rows:
            add(f"  {label:<8}{name:<14}{strips.ohms:>9.2f}{strips.length:>8.3f}"
                f"{strips.width:>8.3f}{strips.count:>7d}{strips.realized:>9.2f}")
    add("")

    add("5. Predicted figures (DC network, ideal wiring)")
    add("")
    add(f"  {'branch':<8}{'step dB':>9}{'drift':>8}{'x0.65':>8}{'x1.45':>8}{'LSB max':>9}"
        f"{'code 0':>8}{'code 15':>9}{'IIP3 sel':>10}{'IIP3 M1':>9}")
    for d in designs:
        b = d.branch
        step8 = d.steps[MID_CODE]
        low = step_db(b, switches, through_ohms, 0.65) - step8
        high = step_db(b, switches, through_ohms, 1.45) - step8
        add(f"  -{b.step_db:<7g}{step8:>9.3f}{d.drift:>8.4f}{low:>8.3f}{high:>8.3f}"
            f"{np.max(np.abs(np.diff(d.steps))):>9.3f}{d.steps[0] - step8:>8.3f}"
            f"{d.steps[-1] - step8:>9.3f}{d.iip3_selectors:>10.1f}{d.iip3_series:>9.1f}")
    add("  drift is dB per unit scale of every on-resistance; x0.65 and x1.45 are the step")
    add("  changes at those scales. IIP3 columns (dBm) are the selectors alone and M1 alone,")
    add("  before cancellation. The Pi switches cancel to zero by construction.")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eldstep.sizing")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--workdir", default="build/sizing")
    parser.add_argument("--reuse", action="store_true",
                        help="fit the sweeps already in the folder")
    parser.add_argument("--output", help="also write the table to this file")
    args = parser.parse_args(argv)

    corner = CORNERS[args.corner]
    workdir = Path(args.workdir) / corner.name
    if not args.reuse:
        run_sweeps(corner, workdir)
    switches = load_switches(workdir)
    designs = size_all(switches)
    command = f"python -m eldstep.sizing --corner {args.corner} --workdir {args.workdir}"
    if args.output:
        command += f" --output {args.output}"
    table = format_table(corner, switches, designs, THROUGH_SELECTOR_OHMS, command)
    sys.stdout.write(table)
    if args.output:
        Path(args.output).write_text(table)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, SolverError) as error:
        sys.stderr.write(f"sizing: {error}\n")
        sys.exit(1)
