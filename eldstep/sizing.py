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
MIN_STRIP_LENGTH = 0.5
MAX_STRIP_LENGTH = 12.0
UNIT_STRIP_WIDTH = 0.5

# Current rating of a strip. +10 dBm at a 50 ohm port is 1 V peak, and each
# leg is taken with that whole voltage across it and its switch ideal (20 mA
# at most, the port's own current). The peak is held against the DC limits of
# the SG13G2 process specification (11 years at 105 C): rppd 1.2 mA/um of
# width (section 2.8), and Metal1 1 mA/um (section 2.15) on the head's Metal1,
# which is 0.04 um narrower than the strip. Metal1 binds on every strip wider
# than 0.24 um. A leg over the rating takes strips in series at the branch's
# one length, which keeps its end fraction: each strip then sees a share of the
# voltage, at about the area of one strip as long as the chain.
V_PEAK = 1.0
I_PORT = 20e-3
J_RPPD = 1.2e-3
J_HEAD = 1.0e-3
HEAD_INSET = 0.04
GRID = 0.005

# rppd outline as the SG13_dev rppd PCell draws it (b=0), measured in KLayout.
# Strips side by side share pSD, SalBlock and EXTBlock, so their poly gap sets
# the pitch; 0.18 um passes the kit's DRC deck, 0.10 um fails Gat.b and M1.b.
# Strips up to 5 um wide keep the contact bar under 5 um, where CntB.b is 0.28 um.
RPPD_HEAD = 0.61   # pSD and EXTBlock beyond the body, each end
RPPD_SIDE = 0.20   # SalBlock and EXTBlock beyond the poly, each side
RPPD_GAP = 0.18    # poly to poly, strips side by side

# rppd temperature coefficients and local variation (resistors_mod.lib)
RPPD_TC_BODY = 170e-6
RPPD_TC_ENDS = -950e-6
RPPD_MISMATCH_RSH = 1.5    # %.um
RPPD_MISMATCH_W = 0.01     # um^1.5
RPPD_MISMATCH_L = 0.01     # um^1.5

# The 27 C trim can't take out the strips' own coefficient, which turns
# negative on short strips as the ends weigh more (zero near 1.5 um). Holding
# the resistors' share of the trimmed step to 0.002 dB at -40 and 85 C costs
# about 4 % of drawn area against no limit, so the search keeps to it.
# Mismatch sets no length. The 27 C trim takes a static leg error out of the
# step, and a trim unit keeps about the body area of one long strip. Short R1
# halves widen the untrimmed spread, which leaves about half an LSB after trim.
TRIM_TEMP = 27.0
TEMP_RANGE = (-40.0, 85.0)
RESISTOR_DRIFT_DB = 0.002

GATE_TIME_CONSTANT = 6e-9
TONE_HZ = 1e9
GATE_RES_WIDTH = 0.5
MAX_FINGER = 2.5

THROUGH_SELECTOR_OHMS = 8.0
SERIES_FRACTIONS = {6.0: 0.22, 12.0: 0.15, 18.0: 0.12, 24.0: 0.12}

# The -12 and -24 dB branches take the selectors into their cancellation at
# the shunt fractions that the selector searches found best over the corners.
# The leg totals and the trim unit stay those of the solver.
SEARCH_SHUNT_FRACTIONS = {12.0: 0.15, 24.0: 0.1416}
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
    "slow_hot": Corner("slow_hot", "mos_ss", "res_wcs", 85.0, 1.08),
    "fast_hot_low": Corner("fast_hot_low", "mos_ff", "res_bcs", 85.0, 1.08),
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
    gate_cap_um: float        # F/um
    off_cap_um: float = 0.0   # F/um at TONE_HZ, off series switch, gate floating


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

* off series switch seen from its drain, gate floating behind its rhigh
vdo do 0 dc 0 ac 1
xm_off do go 0 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}
rgo go 0 1g

.control
dc vx -{half} {half} {step}
wrdata series.dat i(vm_series)
wrdata shunt.dat i(vm_shunt)
ac lin 1 1e6 1e6
let cg = abs(imag(i(vgc))) / (2 * pi * frequency)
wrdata gate.dat cg
ac lin 1 {tone} {tone}
let coff = abs(imag(i(vdo))) / (2 * pi * frequency)
wrdata off.dat coff
.endc
.end
"""


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"


def write_spiceinit(workdir):
    osdi = kit_models().parent / "osdi"
    lines = ["set num_threads=1"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi '{osdi / (name + '.osdi')}'")
    (workdir / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(deck, workdir, outputs, name="sweeps"):
    """Run one ngspice deck in workdir after removing its old output files."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")
    for output in outputs:
        (workdir / output).unlink(missing_ok=True)

    (workdir / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"],
                            cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed in {workdir} (see {name}.log)")
    return workdir


def run_sweeps(corner, workdir):
    deck = SWEEP_DECK.format(corner=corner.name, models=kit_models(), mos=corner.mos,
                             temp=corner.temp, vdd=corner.vdd, width=SWEEP_WIDTH_UM,
                             fingers=SWEEP_FINGERS, half=SWEEP_HALF_RANGE,
                             step=SWEEP_STEP, tone=TONE_HZ)
    return run_deck(deck, workdir, ("series.dat", "shunt.dat", "gate.dat", "off.dat"))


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


def read_sweep(path, half_range=SWEEP_HALF_RANGE, columns=2):
    data = read_columns(path, columns)
    voltage, current = data[:, 0], data[:, 1]
    if len(voltage) < 21:
        raise SweepError(f"sweep file {path} holds only {len(voltage)} points")
    if np.any(np.diff(voltage) <= 0):
        raise SweepError(f"sweep file {path} is not a rising voltage sweep")
    if voltage[0] > -0.9 * half_range or voltage[-1] < 0.9 * half_range:
        raise SweepError(f"sweep file {path} spans {voltage[0]:g} to {voltage[-1]:g} V, "
                         f"not +-{half_range:g} V")
    return voltage, current


def fit_polynomial(x, y, degree=FIT_DEGREE):
    """Coefficients c0, c1, ... of y against x, least squares."""
    return np.polynomial.polynomial.polyfit(x, y, degree)


def fit_switch(voltage, current, width_um):
    inside = np.abs(voltage) <= SWEEP_HALF_RANGE + 1e-9
    coefficients = fit_polynomial(voltage[inside], current[inside])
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
    off = read_columns(workdir / "off.dat", 2)
    off_cap = off[0, 1] / SWEEP_WIDTH_UM
    if not 0.1e-15 < off_cap < 2e-15:
        raise SweepError(f"off switch capacitance {off_cap:g} F/um in {workdir} is implausible")
    return SwitchData(series, shunt, gate_cap, off_cap)


# ---------------------------------------------------------------------------
# Linear network with third-order switch currents
# ---------------------------------------------------------------------------

class Network:
    def __init__(self):
        self.nodes = {"0": -1}
        self.elements = []
        self.capacitors = []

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

    def capacitor(self, name, a, b, farads):
        if not farads >= 0:
            raise SolverError(f"{name} has a capacitance of {farads:g} F")
        self.capacitors.append((name, self.node(a), self.node(b), farads))

    def solve(self, source, load, port_ohms=PORT_OHMS, frequency=0.0):
        """Node voltages at DC, or at frequency with the capacitors in place."""
        size = len(self.nodes) - 1
        admittances = [(a, b, g) for _, a, b, g, _ in self.elements]
        if frequency > 0 and self.capacitors:
            omega = 2.0 * math.pi * frequency
            admittances += [(a, b, 1j * omega * c) for _, a, b, c in self.capacitors]
            conductance = np.zeros((size, size), dtype=complex)
        else:
            conductance = np.zeros((size, size))
        for a, b, g in admittances:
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
            # the 2 f1 - f2 current of g3 v^3 goes as |v|^2 v for two equal tones
            across = self.voltage(a) - self.voltage(b)
            cube = across ** 3 if np.isrealobj(across) else abs(across) ** 2 * across
            terms[name] = g3 * cube * (self.transfer(b) - self.transfer(a))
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


def branch_network(branch, switches, scale=1.0, code=MID_CODE, selectors=True,
                   resistor_scale=1.0):
    network = Network()
    r_series = branch.f1 * branch.series_ohms
    r_resistor = resistor_scale * (1.0 - branch.f1) * branch.series_ohms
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
        add_shunt_legs(network, branch, switches, node, side, scale, code, resistor_scale)
    return network


def add_shunt_legs(network, branch, switches, node, side, scale, code, resistor_scale):
    for leg, siemens in pi_legs(branch, code):
        r_switch = branch.fy / siemens
        r_leg = resistor_scale * (1.0 - branch.fy) / siemens
        network.resistor(f"r_{side}_{leg}", node, f"{side}_{leg}", r_leg)
        network.switch(f"m_{side}_{leg}", f"{side}_{leg}", "0", scale * r_switch,
                       switches.shunt.g3(r_switch))


def through_network(switches, through_ohms, scale=1.0):
    network = Network()
    network.switch("sel_in", "rfin", "p0", scale * through_ohms, switches.series.g3(through_ohms))
    network.switch("sel_out", "p0", "rfout", scale * through_ohms,
                   switches.series.g3(through_ohms))
    return network


def gain_db(network):
    return 20.0 * math.log10(abs(network.solve("rfin", "rfout").gain()))


def step_db(branch, switches, through_ohms, scale=1.0, code=MID_CODE, selectors=True,
            resistor_scale=1.0):
    through = gain_db(through_network(switches, through_ohms, scale)) if selectors else 0.0
    return through - gain_db(branch_network(branch, switches, scale, code, selectors,
                                            resistor_scale))


def drift_db(branch, switches, through_ohms, selectors=True, delta=1e-3):
    """Slope of the step against a common scale on every on-resistance, dB per unit."""
    up = step_db(branch, switches, through_ohms, 1.0 + delta, selectors=selectors)
    down = step_db(branch, switches, through_ohms, 1.0 - delta, selectors=selectors)
    return (up - down) / (2.0 * delta)


def resistor_drift_db(branch, switches, through_ohms, delta=1e-3):
    """Slope of the step against a common scale on every resistor, dB per unit."""
    up = step_db(branch, switches, through_ohms, resistor_scale=1.0 + delta)
    down = step_db(branch, switches, through_ohms, resistor_scale=1.0 - delta)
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
# T branch of the variant
# ---------------------------------------------------------------------------

T_STEPS_DB = (3.0, 6.0, 9.0, 12.0, 15.0, 18.0, 21.0)
T_THROUGH_UM = 145.0
T_THROUGH_SHUNT_UM = 20.0
T_PAD_FARADS = 100e-15
T_BLEED_LENGTH = 3.6
T_PASSES = 3

# M1 over its series leg. Up to 9 dB M1 takes most of its leg, which keeps
# RFIN's switch width low. A larger share would leave R1a near 1 ohm, dozens of
# rppd strips in parallel. From 12 dB M1 is widened, so that M2 can follow the
# through path's drift, as far as the through state's return loss allows.
T_SERIES_FRACTIONS = {3.0: 0.7, 6.0: 0.8, 9.0: 0.8, 12.0: 0.37, 15.0: 0.35,
                      18.0: 0.22, 21.0: 0.11}


@dataclass(frozen=True)
class TBranch:
    step_db: float
    f1: float                 # M1 over its series leg total
    fy: float                 # M3 over the shunt leg total, every sub-leg
    series_ohms: float        # each series leg total, resistor plus switch
    shunt_ohms: float         # shunt leg total at the mid code
    unit_siemens: float = 0.0 # trim sub-leg 0 total conductance
    f2: float = None          # M2 over its series leg total, f1 if None

    @property
    def fraction_out(self):
        return self.f1 if self.f2 is None else self.f2


@dataclass(frozen=True)
class TPorts:
    """The rest of the macro on the ports while one T branch is on."""
    frequency: float
    pad_farads: float = T_PAD_FARADS
    bleed_ohms: float = 0.0   # none if 0
    through_um: float = T_THROUGH_UM
    through_shunt_um: float = T_THROUGH_SHUNT_UM
    others: tuple = ()        # the off T branches, shunt legs on at code 8


def ideal_t(step_db_value, port_ohms=PORT_OHMS):
    """Series leg and shunt leg totals of a matched T (the paper's Appendix A)."""
    a = 10.0 ** (-step_db_value / 20.0)
    return port_ohms * (1 - a) / (1 + a), 2 * a * port_ohms / ((1 - a) * (1 + a))


def t_shunt_width_closed(step_db_value, m1_um, m2_um):
    """M3 width that cancels IM3 between ideal ports (the paper's equation 9)."""
    a = 10.0 ** (-step_db_value / 20.0)
    return (1 - a) ** (4 / 3) * (a / m1_um ** 3 + a ** 3 / m2_um ** 3) ** (-1 / 3)


def t_switch_widths(branch, switches):
    """M1, M2 and the whole M3 (main and trim at code 8), um."""
    return (switches.series.width(branch.f1 * branch.series_ohms),
            switches.series.width(branch.fraction_out * branch.series_ohms),
            switches.shunt.width(branch.fy * branch.shunt_ohms))


def t_branch_network(branch, switches, scale=1.0, code=MID_CODE, resistor_scale=1.0,
                     ports=None):
    # M1 and M2 sit at the ports, so an off branch shows them only its drains
    network = Network()
    r_in = branch.f1 * branch.series_ohms
    r_out = branch.fraction_out * branch.series_ohms
    network.switch("m1", "rfin", "m1s", scale * r_in, switches.series.g3(r_in))
    network.resistor("r1a", "m1s", "mid", resistor_scale * (branch.series_ohms - r_in))
    network.resistor("r1b", "mid", "m2s", resistor_scale * (branch.series_ohms - r_out))
    network.switch("m2", "m2s", "rfout", scale * r_out, switches.series.g3(r_out))
    add_shunt_legs(network, branch, switches, "mid", "m3", scale, code, resistor_scale)
    if ports is not None:
        add_t_ports(network, switches, ports)
    return network


def add_t_ports(network, switches, ports):
    """Pads, bleeds, the off through path and the off T branches."""
    off_um = switches.off_cap_um
    for port in ("rfin", "rfout"):
        network.capacitor(f"pad_{port}", port, "0", ports.pad_farads)
        if ports.bleed_ohms > 0:
            network.resistor(f"bleed_{port}", port, "0", ports.bleed_ohms)

    network.capacitor("m0a", "rfin", "p0", off_um * ports.through_um)
    network.capacitor("m0b", "p0", "rfout", off_um * ports.through_um)
    network.resistor("m0s", "p0", "0", switches.shunt.ohms(ports.through_shunt_um))

    for other in ports.others:
        name = f"t{other.step_db:g}"
        m1_um, m2_um, _ = t_switch_widths(other, switches)
        r_in = other.f1 * other.series_ohms
        r_out = other.fraction_out * other.series_ohms
        network.capacitor(f"{name}_m1", "rfin", f"{name}_m1s", off_um * m1_um)
        network.resistor(f"{name}_r1a", f"{name}_m1s", f"{name}_mid", other.series_ohms - r_in)
        network.resistor(f"{name}_r1b", f"{name}_mid", f"{name}_m2s", other.series_ohms - r_out)
        network.capacitor(f"{name}_m2", f"{name}_m2s", "rfout", off_um * m2_um)
        network.resistor(f"{name}_r3", f"{name}_mid", "0", other.shunt_ohms)


def t_through_network(switches, through_ohms, scale=1.0):
    network = Network()
    network.switch("m0a", "rfin", "p0", scale * through_ohms, switches.series.g3(through_ohms))
    network.switch("m0b", "p0", "rfout", scale * through_ohms, switches.series.g3(through_ohms))
    return network


def t_step_db(branch, switches, through_ohms, scale=1.0, code=MID_CODE, resistor_scale=1.0):
    through = gain_db(t_through_network(switches, through_ohms, scale))
    return through - gain_db(t_branch_network(branch, switches, scale, code, resistor_scale))


def t_drift_db(branch, switches, through_ohms, delta=1e-3):
    """Slope of the step against a common scale on every on-resistance, dB per unit."""
    up = t_step_db(branch, switches, through_ohms, 1.0 + delta)
    down = t_step_db(branch, switches, through_ohms, 1.0 - delta)
    return (up - down) / (2.0 * delta)


def t_resistor_drift_db(branch, switches, through_ohms, delta=1e-3):
    """Slope of the step against a common scale on every resistor, dB per unit."""
    up = t_step_db(branch, switches, through_ohms, resistor_scale=1.0 + delta)
    down = t_step_db(branch, switches, through_ohms, resistor_scale=1.0 - delta)
    return (up - down) / (2.0 * delta)


def t_solution(branch, switches, ports=None):
    network = t_branch_network(branch, switches, ports=ports)
    frequency = 0.0 if ports is None else ports.frequency
    return network.solve("rfin", "rfout", frequency=frequency)


def t_cancellation(branch, switches, ports=None):
    """Branch IM3 at the load over that of M1 and M2 alone, the part in phase."""
    solution = t_solution(branch, switches, ports)
    return (solution.im3() / solution.im3({"m1", "m2"})).real


def t_iip3(branch, switches, ports=None, names=None):
    """IIP3 of the branch's switches, or of those named, dBm."""
    solution = t_solution(branch, switches, ports)
    return iip3_dbm(solution.gain(), solution.im3(names))


def t_input_match(branch, switches):
    solution = t_branch_network(branch, switches).solve("rfin", "rfout")
    return solution.input_ohms() / PORT_OHMS - 1.0


def solve_t_shunt_width(step_db_value, switches, m1_um, m2_um):
    """M3 width that cancels IM3 for given M1 and M2 between ideal matched ports."""
    series_ohms, shunt_ohms = ideal_t(step_db_value)

    def network(shunt_um):
        net = Network()
        r1, r2 = switches.series.ohms(m1_um), switches.series.ohms(m2_um)
        r3 = switches.shunt.ohms(shunt_um)
        net.switch("m1", "rfin", "m1s", r1, switches.series.g3_um * m1_um)
        net.resistor("r1a", "m1s", "mid", series_ohms - r1)
        net.resistor("r1b", "mid", "m2s", series_ohms - r2)
        net.switch("m2", "m2s", "rfout", r2, switches.series.g3_um * m2_um)
        net.resistor("r3", "mid", "n3", shunt_ohms - r3)
        net.switch("m3", "n3", "0", r3, switches.shunt.g3_um * shunt_um)
        return net

    def residual(x):
        solution = network(x[0]).solve("rfin", "rfout")
        return np.array([solution.im3() / abs(solution.im3({"m1", "m2"}))])

    start = t_shunt_width_closed(step_db_value, m1_um, m2_um)
    return newton(residual, [start], ["shunt width"])[0]


def solve_t_branch(step_value, f1, switches, through_ohms, f2=None, ports=None):
    """Leg totals and M3 fraction of a matched, cancelled T branch at its step.

    The match and the step are taken at DC. With ports, the cancellation is
    taken at their frequency with the pads, bleeds and off paths in place.
    """
    series_ohms, shunt_ohms = ideal_t(step_value)
    m1_um = switches.series.width(f1 * series_ohms)
    m3_um = t_shunt_width_closed(step_value, m1_um, m1_um)
    start = [series_ohms, shunt_ohms, switches.shunt.ohms(m3_um) / shunt_ohms]

    def make(x):
        return TBranch(step_value, f1, x[2], x[0], x[1], f2=f2)

    def residual(x):
        branch = make(x)
        return np.array([
            t_input_match(branch, switches),
            t_step_db(branch, switches, through_ohms) - step_value,
            t_cancellation(branch, switches, ports),
        ])

    return make(newton(residual, start, ["series leg", "shunt leg", "fy"]))


def solve_t_branch_least_drift(step_value, f1, switches, through_ohms, f2_low=0.02,
                               f2_high=0.9, ports=None):
    """As solve_t_branch, with M2's fraction chosen for the least step drift.

    The drift rises with M2's fraction. Where it cannot reach zero below
    f2_high, M2 stays at f2_high and the branch keeps its residual drift.
    """
    def drift(f2):
        branch = solve_t_branch(step_value, f1, switches, through_ohms, f2, ports)
        return branch, t_drift_db(branch, switches, through_ohms)

    low, low_drift = drift(f2_low)
    high, high_drift = drift(f2_high)
    if low_drift >= 0:
        return low
    if high_drift <= 0:
        return high
    lower, upper = f2_low, f2_high
    for _ in range(50):
        middle = 0.5 * (lower + upper)
        branch, value = drift(middle)
        if value < 0:
            lower = middle
        else:
            upper = middle
    return branch


def t_trim_steps(branch, switches, through_ohms):
    return np.array([t_step_db(branch, switches, through_ohms, code=code)
                     for code in range(2 ** TRIM_BITS)])


def solve_t_trim_unit(branch, switches, through_ohms, lsb_db=LSB_TARGET_DB):
    """Unit sub-leg conductance whose largest trim step is lsb_db."""
    def largest_lsb(unit):
        steps = t_trim_steps(replace(branch, unit_siemens=unit), switches, through_ohms)
        return np.max(np.abs(np.diff(steps)))

    low, high = 0.0, 0.9 / (MID_CODE * branch.shunt_ohms)
    if largest_lsb(high) < lsb_db:
        raise SolverError(f"{branch.step_db:g} dB T branch: trim cannot reach an LSB "
                          f"of {lsb_db} dB")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if largest_lsb(middle) < lsb_db:
            low = middle
        else:
            high = middle
    return replace(branch, unit_siemens=low)


def t_ports(switches, branches, step_value, frequency=TONE_HZ):
    """Ports of the branch of step_value, every other branch off."""
    others = tuple(branch for branch in branches if branch.step_db != step_value)
    bleed = rhigh_ohms(GATE_RES_WIDTH, T_BLEED_LENGTH)
    return TPorts(frequency, bleed_ohms=bleed, others=others)


def solve_t_branches(switches, through_ohms, fractions=T_SERIES_FRACTIONS, passes=T_PASSES):
    """Every T branch cancelled with the others off on its ports, and trimmed.

    The first pass cancels each branch at DC alone. Each later pass cancels
    it at the tone with the previous pass's branches off on the ports.
    """
    branches = [solve_t_branch_least_drift(step, fractions[step], switches, through_ohms)
                for step in T_STEPS_DB]
    for _ in range(passes - 1):
        branches = [solve_t_branch_least_drift(step, fractions[step], switches, through_ohms,
                                               ports=t_ports(switches, branches, step))
                    for step in T_STEPS_DB]
    return [solve_t_trim_unit(branch, switches, through_ohms) for branch in branches]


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


def rppd_area(strips, width, length):
    """PCell outline of strips side by side, um2."""
    row = strips * width + (strips - 1) * RPPD_GAP + 2 * RPPD_SIDE
    return row * (length + 2 * RPPD_HEAD)


def rppd_tc(length):
    """First-order temperature coefficient of one strip, 1/K."""
    body = RPPD_SHEET * length
    return (RPPD_TC_BODY * body + RPPD_TC_ENDS * RPPD_ENDS) / (body + RPPD_ENDS)


def rppd_mismatch(width, length):
    """Relative local variation of one strip's body, one sigma."""
    sheet = RPPD_MISMATCH_RSH / 100.0 / math.sqrt(width * length)
    across = RPPD_MISMATCH_W / (width * math.sqrt(length))
    along = RPPD_MISMATCH_L / (length * math.sqrt(width))
    return math.sqrt(sheet ** 2 + across ** 2 + along ** 2)


@dataclass(frozen=True)
class Strips:
    ohms: float
    parallel: int     # strips between the same nodes, the kit resistor's m
    series: int       # strips chained through inner nodes
    width: float
    length: float

    @property
    def count(self):
        return self.parallel * self.series

    @property
    def realized(self):
        return rppd_ohms(self.width, self.length) * self.series / self.parallel

    @property
    def area(self):
        return rppd_area(self.count, self.width, self.length)

    @property
    def mismatch(self):
        strip = rppd_ohms(self.width, self.length)
        body = strip - RPPD_ENDS / self.width
        return rppd_mismatch(self.width, self.length) * body / strip / math.sqrt(self.count)

    def copies(self, parallel):
        return replace(self, ohms=self.ohms / parallel, parallel=self.parallel * parallel)


def strip_rating(width):
    """Peak current one strip may carry at +10 dBm, A."""
    return min(J_RPPD * width, J_HEAD * (width - HEAD_INSET))


def leg_current(ohms):
    return min(I_PORT, V_PEAK / ohms)


def strips_for(ohms, length, current=None, odd=False):
    """Strips of one length for a leg of ohms that carries current at +10 dBm.

    odd asks for an odd count in series, so that a chain ends on the far head
    (the R1 halves run from a port on top to M1 below)."""
    current = leg_current(ohms) if current is None else current
    narrowest = rppd_ohms(MIN_STRIP_WIDTH, length)
    least = math.ceil(ohms / narrowest - 1e-9) if ohms > narrowest * (1.0 + 1e-9) else 1
    for series in range(least, least + 64):
        if odd and series % 2 == 0:
            continue
        ohms_strip = ohms / series
        parallel = max(1, math.ceil(rppd_width(ohms_strip, length) / MAX_STRIP_WIDTH - 1e-9))
        width = max(MIN_STRIP_WIDTH, snap(rppd_width(ohms_strip * parallel, length)))
        if current / parallel <= strip_rating(width) * (1.0 + 1e-9):
            return Strips(ohms, parallel, series, width, length)
    raise SolverError(f"no chain of {length} um strips carries {current * 1e3:.1f} mA in {ohms:.1f} ohm")


def fingers_for(width_um):
    count = max(1, math.ceil(width_um / MAX_FINGER - 1e-9))
    return count, snap(width_um / count) * count


def rhigh_ohms(width, length):
    return RHIGH_SHEET * length / (width + RHIGH_WIDTH_OFFSET) + RHIGH_ENDS / width


def gate_resistor(width_um, gate_cap_um):
    ohms = GATE_TIME_CONSTANT / (gate_cap_um * width_um)
    width = GATE_RES_WIDTH
    length = round((ohms - RHIGH_ENDS / width) * (width + RHIGH_WIDTH_OFFSET) / RHIGH_SHEET, 2)
    return ohms, length


# ---------------------------------------------------------------------------
# Strip length of a branch
# ---------------------------------------------------------------------------

LENGTH_CHOICES = ("area", "unit")


def unit_ohms(branch):
    return (1.0 - branch.fy) / branch.unit_siemens


def main_ohms(branch):
    return (1.0 - branch.fy) / (1.0 / branch.shunt_ohms - MID_CODE * branch.unit_siemens)


def branch_strips(branch, length, unit=None):
    """One side of a branch: an R1 half, the shunt main leg and the trim sub-legs."""
    if unit is None:
        unit = strips_for(unit_ohms(branch), length)
    series_leg = (1.0 - branch.f1) * branch.series_ohms
    legs = [("R1 half", strips_for(series_leg / 2, length, leg_current(series_leg), odd=True)),
            ("shunt main", strips_for(main_ohms(branch), length))]
    legs += [(f"trim {bit}", unit.copies(2 ** bit)) for bit in range(TRIM_BITS)]
    return legs


def branch_area(legs):
    return 2.0 * sum(strips.area for _, strips in legs)


def strip_lengths():
    steps = round((MAX_STRIP_LENGTH - MIN_STRIP_LENGTH) / GRID)
    return [round(MIN_STRIP_LENGTH + GRID * k, 3) for k in range(steps + 1)]


def temperature_drift_db(sensitivity, length):
    """Trimmed step change from the strips' coefficient at each end of the range, dB."""
    return tuple(sensitivity * rppd_tc(length) * (temp - TRIM_TEMP) for temp in TEMP_RANGE)


def least_area_length(make_legs, allowed=None):
    best = None
    for length in strip_lengths():
        if allowed is not None and not allowed(length):
            continue
        area = branch_area(make_legs(length))
        if best is None or area < best[1] - 1e-9:
            best = (length, area)
    if best is None:
        raise SolverError("no strip length keeps the resistor drift within "
                          f"{RESISTOR_DRIFT_DB} dB")
    return best[0]


def unit_length(branch):
    """Length at which the trim unit is one strip of the unit width."""
    ohms = unit_ohms(branch) - RPPD_ENDS / UNIT_STRIP_WIDTH
    return snap(ohms * (UNIT_STRIP_WIDTH + RPPD_WIDTH_OFFSET) / RPPD_SHEET)


def choose_strips(branch, sensitivity, length_by="area"):
    if length_by == "unit":
        length = unit_length(branch)
        unit = Strips(unit_ohms(branch), 1, 1, UNIT_STRIP_WIDTH, length)
        return length, branch_strips(branch, length, unit)
    if length_by != "area":
        raise SolverError(f"unknown strip length choice {length_by}")

    def allowed(length):
        drift = temperature_drift_db(sensitivity, length)
        return max(abs(value) for value in drift) <= RESISTOR_DRIFT_DB

    length = least_area_length(lambda value: branch_strips(branch, value), allowed)
    return length, branch_strips(branch, length)


# ---------------------------------------------------------------------------
# Designs
# ---------------------------------------------------------------------------

@dataclass
class Design:
    branch: Branch
    strip_length: float
    legs: list               # one side of the branch, (name, Strips)
    resistor_drift: float    # step per unit scale of every resistor, dB
    m1_um: float
    main_um: float
    unit_um: float
    selector_um: float
    steps: np.ndarray
    drift: float
    iip3_selectors: float
    iip3_series: float

    @property
    def area(self):
        return branch_area(self.legs)

    def leg(self, name):
        return dict(self.legs)[name]


def build_design(branch, switches, through_ohms, length_by="area"):
    sensitivity = resistor_drift_db(branch, switches, through_ohms)
    length, legs = choose_strips(branch, sensitivity, length_by)
    main_siemens = 1.0 / branch.shunt_ohms - MID_CODE * branch.unit_siemens
    solution = branch_network(branch, switches).solve("rfin", "rfout")
    gain = solution.gain()
    return Design(
        branch=branch,
        strip_length=length,
        legs=legs,
        resistor_drift=sensitivity,
        m1_um=switches.series.width(branch.f1 * branch.series_ohms),
        main_um=switches.shunt.width(branch.fy / main_siemens),
        unit_um=switches.shunt.width(branch.fy / branch.unit_siemens),
        selector_um=switches.series.width(branch.selector_ohms),
        steps=trim_steps(branch, switches, through_ohms),
        drift=drift_db(branch, switches, through_ohms),
        iip3_selectors=iip3_dbm(gain, solution.im3({"sel_in", "sel_out"})),
        iip3_series=iip3_dbm(gain, solution.im3({"m1"})),
    )


def size_all(switches, through_ohms=THROUGH_SELECTOR_OHMS, fractions=SERIES_FRACTIONS,
             length_by="area", shunt_fractions=SEARCH_SHUNT_FRACTIONS):
    designs = []
    for step_value in STEPS_DB:
        branch = solve_branch(step_value, fractions[step_value], switches, through_ohms)
        branch = solve_trim_unit(branch, switches, through_ohms)
        if step_value in shunt_fractions:
            branch = replace(branch, fy=shunt_fractions[step_value])
        designs.append(build_design(branch, switches, through_ohms, length_by))
    return designs


# ---------------------------------------------------------------------------
# T designs
# ---------------------------------------------------------------------------

def t_branch_strips(branch, length, unit=None):
    """Every leg of a T branch: R1a, R1b, the shunt main leg and the trim sub-legs."""
    if unit is None:
        unit = strips_for(unit_ohms(branch), length)
    legs = [("R1a", strips_for((1.0 - branch.f1) * branch.series_ohms, length)),
            ("R1b", strips_for((1.0 - branch.fraction_out) * branch.series_ohms, length)),
            ("R3 main", strips_for(main_ohms(branch), length))]
    legs += [(f"trim {bit}", unit.copies(2 ** bit)) for bit in range(TRIM_BITS)]
    return legs


def t_branch_area(legs):
    return sum(strips.area for _, strips in legs)


@dataclass
class TDesign:
    branch: TBranch
    strip_length: float
    legs: list               # (name, Strips)
    resistor_drift: float    # step per unit scale of every resistor, dB
    m1_um: float
    m2_um: float
    main_um: float
    unit_um: float
    shunt_dc_um: float       # whole M3 cancelled at DC with no other path on the ports
    steps: np.ndarray
    drift: float
    iip3: float              # switches of the branch at the tone, off paths on the ports
    iip3_m1: float
    iip3_m2: float

    @property
    def area(self):
        return t_branch_area(self.legs)

    @property
    def shunt_um(self):
        return self.main_um + MID_CODE * self.unit_um

    def leg(self, name):
        return dict(self.legs)[name]


def build_t_design(branch, switches, through_ohms, ports):
    sensitivity = t_resistor_drift_db(branch, switches, through_ohms)

    def allowed(length):
        drift = temperature_drift_db(sensitivity, length)
        return max(abs(value) for value in drift) <= RESISTOR_DRIFT_DB

    length = least_area_length(lambda value: t_branch_strips(branch, value), allowed)
    main_siemens = 1.0 / branch.shunt_ohms - MID_CODE * branch.unit_siemens
    alone = solve_t_branch(branch.step_db, branch.f1, switches, through_ohms, branch.f2)
    m1_um, m2_um, _ = t_switch_widths(branch, switches)
    return TDesign(
        branch=branch,
        strip_length=length,
        legs=t_branch_strips(branch, length),
        resistor_drift=sensitivity,
        m1_um=m1_um,
        m2_um=m2_um,
        main_um=switches.shunt.width(branch.fy / main_siemens),
        unit_um=switches.shunt.width(branch.fy / branch.unit_siemens),
        shunt_dc_um=t_switch_widths(alone, switches)[2],
        steps=t_trim_steps(branch, switches, through_ohms),
        drift=t_drift_db(branch, switches, through_ohms),
        iip3=t_iip3(branch, switches, ports),
        iip3_m1=t_iip3(branch, switches, ports, {"m1"}),
        iip3_m2=t_iip3(branch, switches, ports, {"m2"}),
    )


def size_t_all(switches, fractions=T_SERIES_FRACTIONS):
    through_ohms = switches.series.ohms(T_THROUGH_UM)
    branches = solve_t_branches(switches, through_ohms, fractions)
    return [build_t_design(branch, switches, through_ohms,
                           t_ports(switches, branches, branch.step_db))
            for branch in branches]


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def format_table(corner, switches, designs, through_ohms, command, length_by="area"):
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
    add("  cancellation of the -6, -18 and -24 dB branches and null the drift alone. The")
    add("  -12 dB branch takes them into its cancellation with the fy of the selector")
    add("  search, its leg totals and trim unit kept.")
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

    if length_by == "area":
        add("4. Strip length (rppd, one length a branch, chosen for the least drawn area)")
    else:
        add("4. Strip length (rppd, one length a branch, set by a trim unit of one strip)")
    add("")
    add(f"  {'branch':<8}{'L um':>8}{'ends %':>8}{'tc ppm/K':>10}{'-40 C dB':>10}"
        f"{'85 C dB':>9}{'area um2':>10}")
    for d in designs:
        length = d.strip_length
        ends = RPPD_ENDS / (RPPD_SHEET * length + RPPD_ENDS)
        cold, hot = temperature_drift_db(d.resistor_drift, length)
        add(f"  -{d.branch.step_db:<7g}{length:>8.3f}{100 * ends:>8.1f}{rppd_tc(length) * 1e6:>10.0f}"
            f"{cold:>10.4f}{hot:>9.4f}{d.area:>10.1f}")
    add(f"  {'total':<8}{'':>45}{sum(d.area for d in designs):>10.1f}")
    add("  ends % is 70 / (260 L + 70), common to every strip of a branch. The dB columns are")
    add("  the trimmed step's change from the strips' common coefficient at -40 and 85 C,")
    add(f"  held within {RESISTOR_DRIFT_DB:g} dB. Area is the PCell outline of every strip of the")
    add("  branch (both R1 halves, both shunt legs with their trim sub-legs), strips side by")
    add(f"  side at a {RPPD_GAP:g} um poly gap, without dummies or wiring.")
    add("")

    add("5. Resistor strips (each leg is m chains in parallel, each of its series strips)")
    add("")
    add(f"  {'branch':<8}{'resistor':<14}{'target':>9}{'w um':>8}{'m':>5}{'series':>8}"
        f"{'drawn':>9}{'area um2':>10}{'sigma %':>9}")
    for d in designs:
        label = f"-{d.branch.step_db:g}"
        for name, strips in d.legs:
            add(f"  {label:<8}{name:<14}{strips.ohms:>9.2f}{strips.width:>8.3f}"
                f"{strips.parallel:>5d}{strips.series:>8d}{strips.realized:>9.2f}"
                f"{strips.area:>10.1f}{100 * strips.mismatch:>9.2f}")
    add("  Rows are one side of a branch. sigma is the leg's local variation from the kit's")
    add("  mismatch model, which the 27 C trim takes out of the step.")
    add("")

    add("6. Predicted figures (DC network, ideal wiring)")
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
    if length_by == "area":
        add("")
        lines.extend(TABLE_NOTES)
    return "\n".join(lines) + "\n"


def format_t_table(corner, switches, designs, command):
    through_ohms = switches.series.ohms(T_THROUGH_UM)
    lines = [f"generated by: {command}", ""]
    add = lines.append

    add(f"1. Switch data at {corner.name} ({corner.mos}, {corner.temp:g} C, {corner.vdd:g} V, "
        f"L = 0.13 um, {SWEEP_WIDTH_UM / SWEEP_FINGERS:g} um fingers)")
    add("")
    add(f"  {'switch':<10}{'ron (ohm.um)':>14}{'g3 (mA/V3/um)':>16}")
    for name, fit in (("series", switches.series), ("shunt", switches.shunt)):
        add(f"  {name:<10}{fit.ron_um:>14.1f}{fit.g3_um * 1e3:>16.4f}")
    add(f"  gate capacitance {switches.gate_cap_um * 1e15:.3f} fF/um (channel on)")
    add(f"  off series switch {switches.off_cap_um * 1e15:.3f} fF/um at its drain, "
        f"{TONE_HZ / 1e9:g} GHz, gate floating")
    add("")

    add("2. Branch networks at mid code 8 (leg totals include the switch)")
    add("")
    add(f"  {'branch':<8}{'f1':>7}{'f2':>7}{'fy':>8}{'Rx ohm':>9}{'Ry ohm':>9}{'Gu uS':>9}")
    for d in designs:
        b = d.branch
        add(f"  {b.step_db:<8g}{b.f1:>7.3f}{b.fraction_out:>7.3f}{b.fy:>8.4f}"
            f"{b.series_ohms:>9.2f}{b.shunt_ohms:>9.2f}{b.unit_siemens * 1e6:>9.2f}")
    add(f"  Steps are taken against the through path, M0a and M0b of {T_THROUGH_UM:g} um")
    add(f"  ({through_ohms:.3f} ohm each). Rx is each series leg, f1 and f2 the shares of M1")
    add("  and M2, and M2's share gives the least drift. Each branch is matched and")
    add(f"  stepped at DC and cancelled at {TONE_HZ / 1e9:g} GHz, with 100 fF pads, the 10 kohm")
    add("  bleeds, the off through path and the six off branches on the ports.")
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

    switch_row("0", "M0a, M0b", T_THROUGH_UM, True)
    switch_row("0", "M0s", T_THROUGH_SHUNT_UM, False)
    for d in designs:
        label = f"{d.branch.step_db:g}"
        switch_row(label, "M1", d.m1_um, True)
        switch_row(label, "M2", d.m2_um, True)
        switch_row(label, "M3 main", d.main_um, False)
        for bit in range(TRIM_BITS):
            switch_row(label, f"trim {bit}", 2 ** bit * d.unit_um, False)
    add(f"  rhigh strips are {GATE_RES_WIDTH:g} um wide, sized for Rg Cg = "
        f"{GATE_TIME_CONSTANT * 1e9:g} ns on the drawn width")
    rfin = T_THROUGH_UM + sum(fingers_for(d.m1_um)[1] for d in designs)
    rfout = T_THROUGH_UM + sum(fingers_for(d.m2_um)[1] for d in designs)
    add(f"  series switch drain on RFIN {rfin:.1f} um, on RFOUT {rfout:.1f} um, M0a and M0b included")
    add("")

    add("4. Whole M3 at code 8 (main and trim sub-legs), um")
    add("")
    add(f"  {'branch':<8}{'solver':>9}{'DC alone':>10}{'eq. 9':>9}")
    for d in designs:
        closed = t_shunt_width_closed(d.branch.step_db, d.m1_um, d.m2_um)
        add(f"  {d.branch.step_db:<8g}{d.shunt_um:>9.2f}{d.shunt_dc_um:>10.2f}{closed:>9.2f}")
    add("  DC alone cancels the branch at DC with nothing else on the ports. Equation 9 of")
    add("  the cancellation paper (section II-B) takes ideal ports, the attenuation without")
    add("  the through path's loss and equal third-order conductance in M1, M2 and M3.")
    add("")

    add("5. Strip length (rppd, one length a branch, chosen for the least drawn area)")
    add("")
    add(f"  {'branch':<8}{'L um':>8}{'ends %':>8}{'tc ppm/K':>10}{'-40 C dB':>10}"
        f"{'85 C dB':>9}{'area um2':>10}")
    for d in designs:
        length = d.strip_length
        ends = RPPD_ENDS / (RPPD_SHEET * length + RPPD_ENDS)
        cold, hot = temperature_drift_db(d.resistor_drift, length)
        add(f"  {d.branch.step_db:<8g}{length:>8.3f}{100 * ends:>8.1f}"
            f"{rppd_tc(length) * 1e6:>10.0f}{cold:>10.4f}{hot:>9.4f}{d.area:>10.1f}")
    add(f"  {'total':<8}{'':>45}{sum(d.area for d in designs):>10.1f}")
    add("  The dB columns are the trimmed step's change from the strips' common")
    add(f"  coefficient at -40 and 85 C, held within {RESISTOR_DRIFT_DB:g} dB. Area is the PCell")
    add(f"  outline of every strip of the branch, strips side by side at a {RPPD_GAP:g} um poly")
    add("  gap, without dummies or wiring.")
    add("")

    add("6. Resistor strips (each leg is m chains in parallel, each of its series strips)")
    add("")
    add(f"  {'branch':<8}{'resistor':<14}{'target':>9}{'w um':>8}{'m':>5}{'series':>8}"
        f"{'drawn':>9}{'area um2':>10}{'sigma %':>9}")
    for d in designs:
        label = f"{d.branch.step_db:g}"
        for name, strips in d.legs:
            add(f"  {label:<8}{name:<14}{strips.ohms:>9.2f}{strips.width:>8.3f}"
                f"{strips.parallel:>5d}{strips.series:>8d}{strips.realized:>9.2f}"
                f"{strips.area:>10.1f}{100 * strips.mismatch:>9.2f}")
    add("  Every strip carries its peak current at +10 dBm, with the whole volt across")
    add("  its leg, within the rppd rating and that of the Metal1 on its head.")
    add("")

    add("7. Predicted figures (DC network, ideal wiring; IIP3 at the tone)")
    add("")
    add(f"  {'branch':<8}{'step dB':>9}{'drift':>8}{'x0.65':>8}{'x1.45':>8}{'LSB max':>9}"
        f"{'code 0':>8}{'code 15':>9}{'IIP3 M1':>9}{'IIP3 M2':>9}{'IIP3 sw':>9}")
    for d in designs:
        b = d.branch
        step8 = d.steps[MID_CODE]
        low = t_step_db(b, switches, through_ohms, 0.65) - step8
        high = t_step_db(b, switches, through_ohms, 1.45) - step8
        add(f"  {b.step_db:<8g}{step8:>9.3f}{d.drift:>8.4f}{low:>8.3f}{high:>8.3f}"
            f"{np.max(np.abs(np.diff(d.steps))):>9.3f}{d.steps[0] - step8:>8.3f}"
            f"{d.steps[-1] - step8:>9.3f}{d.iip3_m1:>9.1f}{d.iip3_m2:>9.1f}{d.iip3:>9.1f}")
    through_db = -gain_db(t_through_network(switches, through_ohms))
    add(f"  Through path loss {through_db:.3f} dB at DC. drift is dB per unit scale of every")
    add("  on-resistance, and x0.65 and x1.45 are the step changes at those scales. The")
    add("  IIP3 columns (dBm) are M1 alone, M2 alone and every switch of the branch, at")
    add(f"  {TONE_HZ / 1e9:g} GHz with the off paths on the ports, where the cancellation leaves")
    add("  only the part out of phase. Off switch and junction distortion are not modelled.")
    return "\n".join(lines) + "\n"


TABLE_NOTES = [
    "7. Schematic check",
    "",
    "  These sizes were compared on the schematic with the sizes whose strip length is set",
    "  by the trim unit (--length unit, 7.4 to 7.6 um), both with no wire loads in att_core,",
    "  on the working tree of commit 8bd256e. The trim unit sizes ran from a copy of the",
    "  tree holding that cell. The commands were",
    "",
    "    signoff sim signoff/eldstep.toml trim sparam function iip3 p1db",
    "        --corner tt,slow_cold,fast_hot -j 3 --samples 0",
    "    signoff sim signoff/eldstep.toml trim iip3 --corner tt -j 3",
    "    signoff sim signoff/eldstep.toml trim --corner tt -j 3 --samples 40",
    "",
    "  and the table below gives the worst figure of each row over those runs.",
    "",
    "  row                          limit       trim unit  least area",
    "  function                     <= 1.0 dB       0.138       0.103",
    "  step_error                   <= 0.4 dB       0.055       0.023",
    "  step_error_untrimmed         reported        0.161       0.107",
    "  step_error_mismatch, 10      <= 0.4 dB       0.052       0.059",
    "  step_error_mismatch, 40      <= 0.4 dB       0.054       0.059",
    "  iip3_m12                     >= 20 dBm       29.98       30.02",
    "  iip3_m12_mismatch            >= 17 dBm       33.52       33.61",
    "  ip1db_m12                    >= 0 dBm        11.30       11.47",
    "  return_loss                  >= 10 dB        11.73       11.78",
    "  return_loss_fast_hot_low     >= 10 dB        11.73       11.78",
    "  return_loss_slow_cold_high   >= 10 dB        12.21       12.28",
    "  through_il                   <= 3.0 dB        1.82        1.82",
    "  through_il_fast_hot_low      <= 3.0 dB        1.96        1.96",
    "  through_il_slow_cold_high    <= 3.0 dB        1.67        1.66",
    "",
    "  The drawn rppd area falls from 8177 to 1477 um2. The trimmed step moves less with",
    "  temperature, because the strips' coefficient drops from +131 to about -25 ppm/K.",
    "  Return loss in the branch states rises by up to 2 dB (the -6 dB state at code 0,",
    "  slow_cold, from 12.3 to 14.2 dB), and the worst return loss stays in the through",
    "  state. Over mismatch the untrimmed step spreads wider (0.072 to 0.101 dB over 40",
    "  samples), so the trimmed error sits nearer half an LSB. Its mean over the 40",
    "  samples rises from 0.034 to 0.039 dB and its worst from 0.054 to 0.059 dB.",
    "",
    "8. Current rating",
    "",
    "  The sizes of section 7 put up to 10 mA peak at +10 dBm through one strip of a",
    "  main shunt leg, over the 1.2 mA/um of rppd and the 1 mA/um of the Metal1 on its",
    "  head. The solver now gives every strip its peak current within both, with the",
    "  whole volt across its leg, and chains a main leg's strips in series where one",
    "  strip would carry too much. The least-area length of the -12 to -24 dB branches",
    "  moves from 1.28 to 1.68 um, the rppd area rises from 1477 to 2175 um2, and the",
    "  end fraction stays common to each branch. The rows with these sizes come from",
    "  the CI run that the README names.",
    "",
    "9. Selector search",
    "",
    "  Each selector now has its own cell, and neither follows the selector rows of",
    "  section 3, which remain the drift-null widths that the search started from.",
    "  The widths and the -12 dB branch's fy come from the model search over five",
    "  corners (make selector-search, doc/selector_search.txt), which raised the",
    "  lowest IIP3 at -12 dB with return loss, through loss and step drift held.",
    "  The second search (make selector-search-states, doc/selector_search_states.txt)",
    "  raised the lowest IIP3 over every attenuating state. It set the widths again and",
    "  the -24 dB branch's fy to 0.1416.",
]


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
    parser.add_argument("--length", default="area", choices=LENGTH_CHOICES,
                        help="strip length for the least drawn area, or set by the trim unit")
    parser.add_argument("--variant", default="pi", choices=("pi", "t"),
                        help="Pi branches of eldstep, or T branches of eldstep_t")
    args = parser.parse_args(argv)
    if args.variant == "t" and args.length != "area":
        parser.error("the T branches take their strip length for the least area")

    corner = CORNERS[args.corner]
    workdir = Path(args.workdir) / corner.name
    if not args.reuse:
        run_sweeps(corner, workdir)
    switches = load_switches(workdir)
    command = "python -m eldstep.sizing"
    if args.variant != "pi":
        command += f" --variant {args.variant}"
    command += f" --corner {args.corner} --workdir {args.workdir}"
    if args.output:
        command += f" --output {args.output}"
    if args.length != "area":
        command += f" --length {args.length}"
    if args.variant == "t":
        table = format_t_table(corner, switches, size_t_all(switches), command)
    else:
        designs = size_all(switches, length_by=args.length)
        table = format_table(corner, switches, designs, THROUGH_SELECTOR_OHMS, command,
                             args.length)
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
