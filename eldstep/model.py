# ---------------------------------------------------------------------------
# model.py  Attenuation, IIP3 and noise figure of every setting
# ---------------------------------------------------------------------------

import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from eldstep.sizing import (CORNERS, SWEEP_FINGERS, SWEEP_WIDTH_UM, SweepError, fit_polynomial,
                            kit_models, read_columns, read_sweep, run_deck)

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

PORT_OHMS = 50.0
PAD_FARADS = 100e-15
F1 = 1.00e9
F2 = 1.03e9
PIN_DBM = -15.0
TONE_EMF = math.sqrt(8 * PORT_OHMS * 1e-3 * 10 ** (PIN_DBM / 10))

STEPS = (6, 12, 18, 24)
SETTINGS = (0,) + STEPS
MID_CODE = 8
TRIM_BITS = 4
CODES = 2 ** TRIM_BITS

DRAIN_RANGE = 0.2
DRAIN_STEP = 0.005
SHUNT_STEP = 0.001
COMMON_RANGE = 0.3
COMMON_STEP = 0.05
GATE_RANGE = 0.1
GATE_STEP = 0.025
GATE_COMMON = 0.1
CV_RANGE = 0.3
CV_STEP = 0.02
CV_FREQUENCY = 1e8
CV_DEGREE = 4
CHARGE_DRAIN = (0.1, 0.025)
CHARGE_COMMON = (0.3, 0.1)
CHARGE_GATE = (0.05, 0.05)
CHARGE_DEGREE = 4
OFF_DRAIN = (0.06, 0.005)
OFF_COMMON = (0.06, 0.01)
OFF_GATE = (0.06, 0.01)
OFF_DEGREE = 5
STRIP_VOLTS = 0.01

KIT_DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh"}
BUFFER_CELL = "gate_drv"
GROUND_PORTS = ("vss", "vssi", "vsso")
GROUNDS = ("0", "vdd") + GROUND_PORTS

# Frequencies are kept as (n1, n2), meaning n1 F1 + n2 F2. A real signal is a
# two-sided spectrum, so a tone of peak amplitude A is A/2 at +f and at -f.
SECOND = ((2, 0), (1, -1), (0, 2), (-1, 1))
THIRD = ((2, -1), (-1, 2))


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if match is None:
        raise ModelError(f"{text!r} is not a SPICE number")
    value, suffix = match.groups()
    return float(value) * SCALE.get(suffix, 1.0)


@dataclass(frozen=True)
class Line:
    name: str
    nodes: tuple
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: tuple
    lines: list = field(default_factory=list)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def parse_element(line):
    tokens = line.split()
    name = tokens[0]
    if name[0] in "rc":
        if len(tokens) < 4:
            raise ModelError(f"element line {line!r} is short")
        return Line(name, tuple(tokens[1:3]), name[0], {"value": spice_number(tokens[3])})
    if name[0] != "x":
        raise ModelError(f"element {name} is of a kind the model does not know")
    params = {}
    rest = []
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key] = spice_number(value)
        else:
            rest.append(token)
    if len(rest) < 2:
        raise ModelError(f"instance line {line!r} has no model")
    return Line(name, tuple(rest[:-1]), rest[-1], params)


def read_subckts(*paths):
    cells = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"netlist {path} is missing")
        current = None
        for line in logical_lines(path.read_text()):
            if line.startswith(".subckt"):
                tokens = line.split()
                current = Subckt(tokens[1], tuple(t for t in tokens[2:] if "=" not in t))
            elif line.startswith(".ends"):
                cells[current.name] = current
                current = None
            elif current is not None and not line.startswith("."):
                current.lines.append(parse_element(line))
    return cells


@dataclass(frozen=True)
class Element:
    kind: str
    name: str
    nodes: tuple
    params: dict


def flatten(cells, cell, nodes, prefix, elements, buffers):
    """Kit devices of cell with its ports on nodes; buffers as (output, input)."""
    subckt = cells.get(cell)
    if subckt is None:
        raise ModelError(f"no subcircuit {cell} in the netlists")
    if len(nodes) != len(subckt.ports):
        raise ModelError(f"{prefix or cell}: {len(nodes)} nodes for {len(subckt.ports)} ports")
    ports = dict(zip(subckt.ports, nodes))

    def net(local):
        return ports.get(local, local if local == "0" else f"{prefix}{local}")

    for line in subckt.lines:
        mapped = tuple(net(node) for node in line.nodes)
        if line.model in ("r", "c"):
            kind = "resistor" if line.model == "r" else "capacitor"
            elements.append(Element(kind, prefix + line.name, mapped, line.params))
        elif line.model in KIT_DEVICES:
            elements.append(Element(KIT_DEVICES[line.model], prefix + line.name, mapped,
                                    line.params))
        elif line.model == BUFFER_CELL:
            pins = dict(zip(cells[BUFFER_CELL].ports, mapped))
            buffers.append((pins["out"], pins["in"]))
        else:
            flatten(cells, line.model, mapped, f"{prefix}{line.name}.", elements, buffers)
    return elements, buffers


def strip_geometries(elements):
    return sorted({strip_key(e) for e in elements if e.kind in ("rppd", "rhigh")})


def strip_key(element):
    return (element.kind, round(element.params["w"] * 1e6, 4), round(element.params["l"] * 1e6, 4))


# ---------------------------------------------------------------------------
# Block sweeps
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class SeriesFit:
    """i = (g1 + gc1 vc + gc2 vc^2 + gx1 vx + gx2 vx^2 + gcx vc vx) vd + g2 vd^2 + g3 vd^3.

    Per um of width. vd is across the channel, vc its midpoint against the
    body and vx the gate's departure from vc + vdd, where a perfect bootstrap
    would hold it."""
    ron_um: float
    gc1_um: float
    gc2_um: float
    gx1_um: float
    gx2_um: float
    gcx_um: float
    g2_um: float
    g3_um: float
    gate_um: float       # gate to channel, F/um


@dataclass(frozen=True)
class ShuntFit:
    """i = g1 v + g2 v^2 + g3 v^3, per um of width."""
    ron_um: float
    g2_um: float
    g3_um: float


@dataclass(frozen=True)
class ChargeFit:
    """q = c v + q2 v^2 + q3 v^3, per um of width."""
    c_um: float
    q2_um: float
    q3_um: float

    def less(self, other, share=1.0):
        return ChargeFit(self.c_um - share * other.c_um, self.q2_um - share * other.q2_um,
                         self.q3_um - share * other.q3_um)


@dataclass(frozen=True)
class GateCharge:
    """Gate charge of an on series switch beyond its linear gate capacitance,
    q = sum of coefficient vd^i vc^j vx^k over orders two and three, per um."""
    terms: tuple         # (coefficient C/um, (i, j, k))


@dataclass(frozen=True)
class OffSwitch:
    """Off switch at zero bias: gate capacitances per um, and its channel's
    subthreshold current i = g1 vd + sum of coefficient vd^i vc^j vx^k over
    orders two and three, per um, with vx the gate against the channel midpoint."""
    gate_drain_um: float
    gate_source_um: float
    gate_body_um: float
    g1_um: float
    terms: tuple         # (coefficient A/um, (i, j, k))

    def follow(self, width_um, load_farads):
        """Share of the channel midpoint that a floating gate follows through
        its own capacitances, against the body and the load on its node."""
        channel = (self.gate_drain_um + self.gate_source_um) * width_um
        return channel / (channel + self.gate_body_um * width_um + load_farads)


@dataclass(frozen=True)
class Parameters:
    series: SeriesFit
    shunt: ShuntFit
    junction: ChargeFit     # on series switch, channel and both junctions to the body
    off_held: ChargeFit     # off switch, gate held at VSS, drain to source
    off_across: ChargeFit   # off switch, gate floating, drain to source
    off_common: ChargeFit   # off switch, gate floating, drain and source to the body
    off: OffSwitch
    strips: dict            # (kind, w um, l um) -> (ohms, farads to the body)
    gate_charge: GateCharge = GateCharge(())


SWEEP_DECK = """\
* eldstep model block sweeps
{header}

* series switch, gate bootstrapped at vc + vdd, body at VSS
vd vd 0 0
vc vc 0 0
ed d_series vc vd 0 0.5
es s_series vc vd 0 -0.5
vx_series g_series go dc {{vdd}}
vgo go vc dc 0
vm_series d_series dm_series 0
xm_series dm_series g_series s_series 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}

* shunt switch, gate at vdd, source and body at VSS
vg_shunt g_shunt 0 dc {{vdd}}
vm_shunt vd dm_shunt 0
xm_shunt dm_shunt g_shunt 0 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}

* gate capacitance, channel on
vq_gate q_gate 0 dc {{vdd}} ac 1
xm_gate 0 q_gate 0 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}

* on series switch, channel and junctions to the body
vx x 0 dc 0 ac 1
vg_junction g_junction x dc {{vdd}}
vm_junction x d_junction 0
xm_junction d_junction g_junction d_junction 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}

* off switch, gate held at VSS
vm_held x d_held 0
xm_held d_held 0 0 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}

* off switch, gate floating behind its rhigh, across the channel
vm_across x d_across 0
xm_across d_across g_across 0 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}
rg_across g_across 0 1g

* off switch, gate floating, drain and source to the body
vm_common x d_common 0
xm_common d_common g_common d_common 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}
rg_common g_common 0 1g

* off switch gate capacitances at zero bias
vcap_g cap_g 0 dc 0 ac 1
vcap_d cap_d 0 0
vcap_s cap_s 0 0
xm_cap cap_d cap_g cap_s 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}

* off switch conduction, drain and source about oc, gate at oc + ox
vod od 0 0
voc oc 0 0
vox ox 0 dc 0
eod d_off oc od 0 0.5
eos s_off oc od 0 -0.5
eog g_off oc ox 0 1
vm_off d_off dm_off 0
xm_off dm_off g_off s_off 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}

* gate charge of the series switch, channel on, gate bootstrapped, one copy
* for each AC drive (vd, vc and the gate)
vqd qd 0 dc 0
vqc qc 0 dc 0
vqx qx 0 dc 0
vad qd_d qd dc 0 ac 1
ed_d d_d qc qd_d 0 0.5
es_d s_d qc qd_d 0 -0.5
ex_d x_d qc qx 0 1
vg_d g_d x_d dc {{vdd}}
xm_d d_d g_d s_d 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}
vac qc_c qc dc 0 ac 1
ed_c d_c qc_c qd 0 0.5
es_c s_c qc_c qd 0 -0.5
ex_c x_c qc_c qx 0 1
vg_c g_c x_c dc {{vdd}}
xm_c d_c g_c s_c 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}
ed_g d_g qc qd 0 0.5
es_g s_g qc qd 0 -0.5
ex_g x_g qc qx 0 1
vg_g g_g x_g dc {{vdd}} ac 1
xm_g d_g g_g s_g 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}

* resistor strips, each geometry of the netlist
{strips}

.control
* The loop runs first, so that its counters live in the const plot and
* survive the destroy of each analysis.
let count = 0
while count < {cv_points}
  let bias = -{cv_range} + count * {cv_step}
  alter vx dc = bias
  ac lin 1 {cv_frequency} {cv_frequency}
  let c_junction = imag(i(vm_junction)) / (2 * pi * {cv_frequency})
  let c_held = imag(i(vm_held)) / (2 * pi * {cv_frequency})
  let c_across = imag(i(vm_across)) / (2 * pi * {cv_frequency})
  let c_common = imag(i(vm_common)) / (2 * pi * {cv_frequency})
  let c_gate = abs(imag(i(vq_gate))) / (2 * pi * {cv_frequency})
  echo "$&bias $&c_junction $&c_held $&c_across $&c_common $&c_gate" >> cv.dat
  destroy all
  let count = count + 1
end

* gate charge derivatives over vd, vc and vx
let gate_index = 0
while gate_index < {charge_gate_points}
  let common_index = 0
  while common_index < {charge_common_points}
    let drain_index = 0
    while drain_index < {charge_drain_points}
      let gate_level = -{charge_gate} + gate_index * {charge_gate_step}
      let common_level = -{charge_common} + common_index * {charge_common_step}
      let drain_level = -{charge_drain} + drain_index * {charge_drain_step}
      alter vqx dc = gate_level
      alter vqc dc = common_level
      alter vqd dc = drain_level
      ac lin 1 {cv_frequency} {cv_frequency}
      let q_drain = imag(i(vg_d)) / (2 * pi * {cv_frequency})
      let q_common = imag(i(vg_c)) / (2 * pi * {cv_frequency})
      let q_gate = imag(i(vg_g)) / (2 * pi * {cv_frequency})
      echo "$&drain_level $&common_level $&gate_level $&q_drain $&q_common $&q_gate" >> gate_charge.dat
      destroy all
      let drain_index = drain_index + 1
    end
    let common_index = common_index + 1
  end
  let gate_index = gate_index + 1
end

* off switch conduction, one drain and midpoint sweep a gate level
set appendwrite
let off_index = 0
while off_index < {off_gate_points}
  let off_level = -{off_gate} + off_index * {off_gate_step}
  alter vox dc = off_level
  dc vod -{off_drain} {off_drain} {off_drain_step} voc -{off_common} {off_common} {off_common_step}
  wrdata off_conduction.dat i(vm_off) v(oc) v(g_off,oc)
  destroy all
  let off_index = off_index + 1
end
unset appendwrite

dc vd -{drain} {drain} {drain_step} vc -{common} {common} {common_step}
wrdata series.dat i(vm_series) v(vc)
dc vd -{drain} {drain} {drain_step} vgo -{gate} {gate} {gate_step}
wrdata series_gate.dat i(vm_series) v(go,vc)
alter vc dc = -{gate_common}
dc vd -{drain} {drain} {drain_step} vgo -{gate} {gate} {gate_step}
wrdata series_gate_low.dat i(vm_series) v(go,vc)
alter vc dc = {gate_common}
dc vd -{drain} {drain} {drain_step} vgo -{gate} {gate} {gate_step}
wrdata series_gate_high.dat i(vm_series) v(go,vc)
dc vd -{drain} {drain} {shunt_step}
wrdata shunt.dat i(vm_shunt)

op
{strip_ohms}
ac lin 1 {cv_frequency} {cv_frequency}
{strip_farads}
let c_gate_drain = imag(i(vcap_d)) / (2 * pi * {cv_frequency})
let c_gate_source = imag(i(vcap_s)) / (2 * pi * {cv_frequency})
let c_gate_total = imag(i(vcap_g)) / (2 * pi * {cv_frequency})
echo "$&c_gate_drain $&c_gate_source $&c_gate_total" > off_gate.dat
.endc
.end
"""

SWEEP_OUTPUTS = ("series.dat", "series_gate.dat", "series_gate_low.dat", "series_gate_high.dat",
                 "shunt.dat", "cv.dat", "gate_charge.dat", "off_conduction.dat", "off_gate.dat",
                 "strip_ohms.dat", "strip_farads.dat")


def corner_header(corner):
    models = kit_models()
    return "\n".join([f".lib {models}/cornerMOSlv.lib {corner.mos}",
                      f".lib {models}/cornerRES.lib {corner.res}",
                      f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}"])


def grid_fields(prefix, drain, common, gate):
    """Half range, step and point count of each control of a swept grid."""
    fields = {}
    for name, (half, step) in (("drain", drain), ("common", common), ("gate", gate)):
        fields[f"{prefix}_{name}"] = half
        fields[f"{prefix}_{name}_step"] = step
        fields[f"{prefix}_{name}_points"] = round(2 * half / step) + 1
    return fields


def sweep_deck(header, geometries):
    devices, ohms, farads = [], [], []
    for index, (kind, width, length) in enumerate(geometries):
        size = f"w={width:g}u l={length:g}u b=0"
        devices += [f"vr{index} r{index} 0 dc {STRIP_VOLTS}",
                    f"xr{index} r{index} 0 0 {kind} {size}",
                    f"vq{index} q{index} 0 dc 0 ac 1",
                    f"xq{index} q{index} q{index} 0 {kind} {size}"]
        label = f"{kind} {width:g} {length:g}"
        ohms += [f"let ohms = {STRIP_VOLTS} / abs(i(vr{index}))",
                 f'echo "{label} $&ohms" >> strip_ohms.dat']
        farads += [f"let farads = abs(imag(i(vq{index}))) / (2 * pi * {CV_FREQUENCY})",
                   f'echo "{label} $&farads" >> strip_farads.dat']
    return SWEEP_DECK.format(
        header=header, width=SWEEP_WIDTH_UM, fingers=SWEEP_FINGERS,
        strips="\n".join(devices), drain=DRAIN_RANGE, drain_step=DRAIN_STEP,
        common=COMMON_RANGE, common_step=COMMON_STEP, shunt_step=SHUNT_STEP,
        gate=GATE_RANGE, gate_step=GATE_STEP, gate_common=GATE_COMMON,
        cv_points=round(2 * CV_RANGE / CV_STEP) + 1, cv_range=CV_RANGE, cv_step=CV_STEP,
        cv_frequency=CV_FREQUENCY,
        **grid_fields("charge", CHARGE_DRAIN, CHARGE_COMMON, CHARGE_GATE),
        **grid_fields("off", OFF_DRAIN, OFF_COMMON, OFF_GATE),
        strip_ohms="\n".join(ohms), strip_farads="\n".join(farads))


def run_model_sweeps(header, geometries, workdir):
    return run_deck(sweep_deck(header, geometries), workdir, SWEEP_OUTPUTS, "model_sweeps")


def conductance_against(path, level_column, half_range, width_um):
    """g1, g2, g3 of each block of a nested sweep, against the outer level."""
    data = read_columns(path, 4)
    drain, current, outer = data[:, 0], data[:, 1], data[:, level_column]
    levels = np.unique(np.round(outer, 9))
    if len(levels) < 5 or levels[0] > -0.9 * half_range or levels[-1] < 0.9 * half_range:
        raise SweepError(f"sweep file {path} does not span +-{half_range:g} V in its "
                         "outer sweep")
    rows = []
    for level in levels:
        block = np.abs(outer - level) < 1e-9
        check_sweep(path, drain[block], DRAIN_RANGE)
        rows.append(fit_polynomial(drain[block], current[block])[1:4])
    return levels, np.array(rows) / width_um


def fit_series(path, gate_paths, gate_um, width_um=SWEEP_WIDTH_UM):
    """gate_paths are the gate sweeps at vc = 0, -GATE_COMMON and +GATE_COMMON."""
    common, rows = conductance_against(path, 3, COMMON_RANGE, width_um)
    g1 = fit_polynomial(common, rows[:, 0], 4)
    g2 = fit_polynomial(common, rows[:, 1], 4)[0]
    g3 = fit_polynomial(common, rows[:, 2], 4)[0]
    if not g1[0] > 0:
        raise SweepError(f"sweep file {path} gives no positive on-conductance")
    slopes = []
    for gate_path in gate_paths:
        offset, rows = conductance_against(gate_path, 3, GATE_RANGE, width_um)
        slopes.append(fit_polynomial(offset, rows[:, 0], 4)[1:3])
    (gx1, gx2), low, high = slopes
    gcx = (high[0] - low[0]) / (2 * GATE_COMMON)
    return SeriesFit(1.0 / g1[0], g1[1], g1[2], gx1, gx2, gcx, g2, g3, gate_um)


def check_sweep(path, voltage, half_range):
    if len(voltage) < 21:
        raise SweepError(f"sweep file {path} holds only {len(voltage)} points in a block")
    if np.any(np.diff(voltage) <= 0):
        raise SweepError(f"sweep file {path} is not a rising voltage sweep")
    if voltage[0] > -0.9 * half_range or voltage[-1] < 0.9 * half_range:
        raise SweepError(f"sweep file {path} spans {voltage[0]:g} to {voltage[-1]:g} V, "
                         f"not +-{half_range:g} V")


def fit_shunt(path, width_um=SWEEP_WIDTH_UM):
    voltage, current = read_sweep(path, DRAIN_RANGE)
    coefficients = fit_polynomial(voltage, current)
    if not coefficients[1] > 0:
        raise SweepError(f"sweep file {path} gives no positive on-conductance")
    return ShuntFit(width_um / coefficients[1], coefficients[2] / width_um,
                    coefficients[3] / width_um)


def fit_charge(voltage, farads, width_um=SWEEP_WIDTH_UM):
    c = fit_polynomial(voltage, farads, CV_DEGREE)
    return ChargeFit(c[0] / width_um, c[1] / 2 / width_um, c[2] / 3 / width_um)


def fit_cv(path, width_um=SWEEP_WIDTH_UM):
    """Charge fits of the junction and off switch sweeps, and the gate capacitance."""
    data = read_columns(path, 6)
    check_sweep(path, data[:, 0], CV_RANGE)
    fits = [fit_charge(data[:, 0], data[:, k], width_um) for k in range(1, 5)]
    gate = float(np.mean(data[:, 5])) / width_um
    for value, name in [(fit.c_um, kind) for fit, kind in
                        zip(fits, ("junction", "held", "across", "common"))] + [(gate, "gate")]:
        if not 0.05e-15 < value < 5e-15:
            raise SweepError(f"{name} capacitance {value:g} F/um in {path} is implausible")
    return fits, gate


def monomials(degree):
    return [powers for order in range(1, degree + 1)
            for powers in itertools.product(range(order + 1), repeat=3) if sum(powers) == order]


def fit_gate_charge(path, width_um=SWEEP_WIDTH_UM):
    """Gate charge q(vd, vc, vx) from its three derivatives, least squares."""
    data = read_columns(path, 6)
    levels, derivatives = data[:, :3], data[:, 3:6]
    for column, (half, _) in enumerate((CHARGE_DRAIN, CHARGE_COMMON, CHARGE_GATE)):
        span(path, levels[:, column], half, f"column {column + 1}")

    # ngspice gives the current out of the gate source, so the gate's own
    # capacitance sets the sign
    sign = 1.0 if np.mean(derivatives[:, 2]) > 0 else -1.0
    derivatives = sign * derivatives / width_um
    gate_um = float(np.mean(derivatives[:, 2]))
    if not 0.5e-15 < gate_um < 5e-15:
        raise SweepError(f"gate capacitance {gate_um:g} F/um in {path} is implausible")

    terms = monomials(CHARGE_DEGREE)
    rows, targets = [], []
    for variable in range(3):
        block = np.zeros((len(data), len(terms)))
        for index, powers in enumerate(terms):
            if powers[variable]:
                lowered = list(powers)
                lowered[variable] -= 1
                block[:, index] = powers[variable] * np.prod(levels ** lowered, axis=1)
        rows.append(block)
        targets.append(derivatives[:, variable])
    coefficients, *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(targets), rcond=None)
    return GateCharge(tuple((float(value), powers) for value, powers in zip(coefficients, terms)
                            if sum(powers) in (2, 3)))


def span(path, values, half, name):
    if values.min() > -0.9 * half or values.max() < 0.9 * half:
        raise SweepError(f"sweep file {path} does not span +-{half:g} V in {name}")


def fit_off_switch(conduction_path, gate_path, width_um=SWEEP_WIDTH_UM):
    """Gate capacitances and subthreshold conduction of an off switch."""
    data = read_columns(conduction_path, 6)
    drain, current, common, gate = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    for values, (half, _), name in ((drain, OFF_DRAIN, "vd"), (common, OFF_COMMON, "vc"),
                                    (gate, OFF_GATE, "vx")):
        span(conduction_path, values, half, name)

    # the channel current is odd in vd, so only odd powers of vd enter
    terms = [powers for powers in monomials(OFF_DEGREE) if powers[0] % 2]
    levels = np.column_stack([drain, common, gate])
    basis = np.column_stack([np.prod(levels ** np.array(powers), axis=1) for powers in terms])
    coefficients, *_ = np.linalg.lstsq(basis, current / width_um, rcond=None)
    fitted = dict(zip(terms, coefficients))
    if not fitted[(1, 0, 0)] > 0:
        raise SweepError(f"sweep file {conduction_path} gives no positive off conductance")

    caps = read_columns(gate_path, 3)[0] / width_um
    # The drain and source sources carry the gate's displacement current to
    # ground, while the gate source delivers it, so its sign is the other way.
    gate_drain, gate_source, total = caps[0], caps[1], -caps[2]
    body = total - gate_drain - gate_source
    for value, name in ((gate_drain, "gate to drain"), (gate_source, "gate to source"),
                        (body, "gate to body")):
        if not 0.01e-15 < value < 2e-15:
            raise SweepError(f"off switch {name} capacitance {value:g} F/um in {gate_path} "
                             "is implausible")
    return OffSwitch(gate_drain, gate_source, body, float(fitted[(1, 0, 0)]),
                     tuple((float(value), powers) for powers, value in fitted.items()
                           if sum(powers) in (2, 3)))


def read_strips(path, positive_limit):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"sweep file {path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            kind, width, length, value = fields[0], float(fields[1]), float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise SweepError(f"{path}:{number}: garbled strip line {line!r}") from None
        if len(fields) != 4 or not 0 < value < positive_limit:
            raise SweepError(f"{path}:{number}: implausible strip line {line!r}")
        values[(kind, round(width, 4), round(length, 4))] = value
    if not values:
        raise SweepError(f"sweep file {path} is empty")
    return values


def load_parameters(workdir):
    workdir = Path(workdir)
    (junction, held, across, common), gate = fit_cv(workdir / "cv.dat")
    ohms = read_strips(workdir / "strip_ohms.dat", 1e9)
    farads = read_strips(workdir / "strip_farads.dat", 1e-12)
    if set(ohms) != set(farads):
        raise SweepError(f"strip files in {workdir} name different geometries")
    strips = {key: (ohms[key], farads[key]) for key in ohms}
    gates = [workdir / f"series_gate{part}.dat" for part in ("", "_low", "_high")]
    series = fit_series(workdir / "series.dat", gates, gate)
    off = fit_off_switch(workdir / "off_conduction.dat", workdir / "off_gate.dat")
    return Parameters(series, fit_shunt(workdir / "shunt.dat"), junction, held, across, common, off,
                      strips, fit_gate_charge(workdir / "gate_charge.dat"))


# ---------------------------------------------------------------------------
# Linear network with weakly nonlinear elements
# ---------------------------------------------------------------------------

@dataclass
class Nonlinear:
    """Current from a to b, or its charge, as a sum of coefficient * product of
    controls, each control raised to its power in the term.

    A control is a weighted sum of node voltages, ((node, weight), ...). The
    default pair is vd = v(a) - v(b) and vc = (v(a) + v(b)) / 2."""
    name: str
    group: str
    a: int
    b: int
    terms: tuple            # (coefficient, powers) of order two and three
    controls: tuple
    charge: bool = False


class Circuit:
    def __init__(self, grounds):
        self.grounds = set(grounds)
        self.nodes = {}
        self.conductances = []
        self.capacitances = []
        self.nonlinear = []
        self.source = self.load = None

    def node(self, name):
        if name in self.grounds:
            return -1
        return self.nodes.setdefault(name, len(self.nodes))

    def conductance(self, a, b, siemens):
        self.conductances.append((self.node(a), self.node(b), siemens))

    def capacitance(self, a, b, farads):
        self.capacitances.append((self.node(a), self.node(b), farads))

    def element(self, name, group, a, b, terms, charge=False, gate=None, channel=None):
        """channel = (drain, source, gate) takes the controls from a switch other
        than a to b, for a charge that one of its terminals carries."""
        a, b = self.node(a), self.node(b)
        drain, source = (a, b) if channel is None else map(self.node, channel[:2])
        gate = gate if channel is None else channel[2]
        controls = [((drain, 1.0), (source, -1.0)), ((drain, 0.5), (source, 0.5))]
        if gate is not None:
            controls.append(((self.node(gate), 1.0), (drain, -0.5), (source, -0.5)))
        self.nonlinear.append(Nonlinear(name, group, a, b, terms, tuple(controls), charge))

    def ports(self, source, load, pad=PAD_FARADS):
        for name in (source, load):
            self.conductance(name, "0", 1.0 / PORT_OHMS)
            if pad:
                self.capacitance(name, "0", pad)
        self.source, self.load = self.node(source), self.node(load)

    def matrices(self):
        size = len(self.nodes)
        stamped = []
        for items in (self.conductances, self.capacitances):
            matrix = np.zeros((size, size))
            for a, b, value in items:
                for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                    if i >= 0 and j >= 0:
                        matrix[i, j] += sign * value
            stamped.append(matrix)
        return stamped

    def prepared(self):
        return Solver(self)


class Solver:
    def __init__(self, circuit):
        self.circuit = circuit
        self.conductance, self.capacitance = circuit.matrices()
        self.cache = {}

    def admittance(self, frequency):
        return self.conductance + 2j * math.pi * frequency * self.capacitance

    def solve(self, frequency, currents):
        return np.linalg.solve(self.admittance(frequency), currents)

    def ports(self, frequency):
        """S21, S11 and S22 with 1 V of EMF behind each 50-ohm port."""
        size = len(self.circuit.nodes)
        drive = np.zeros((size, 2), dtype=complex)
        drive[self.circuit.source, 0] = 1.0 / PORT_OHMS
        drive[self.circuit.load, 1] = 1.0 / PORT_OHMS
        volts = self.solve(frequency, drive)
        source, load = self.circuit.source, self.circuit.load
        return 2 * volts[load, 0], 2 * volts[source, 0] - 1, 2 * volts[load, 1] - 1


def frequency_of(key, f1=F1, f2=F2):
    return key[0] * f1 + key[1] * f2


def add_keys(*keys):
    return tuple(map(sum, zip(*keys)))


def controls(element, volts):
    """Spectra of an element's controls from node spectra."""
    spectra = []
    for control in element.controls:
        spectra.append({key: sum(weight * value[node] for node, weight in control if node >= 0)
                        for key, value in volts.items()})
    return spectra


def product(factors, target):
    """Component at target of a product of spectra, each given as (spectrum, keys)."""
    total = 0.0
    for keys in itertools.product(*(spectrum.keys() for spectrum in factors)):
        if add_keys(*keys) == target:
            term = 1.0
            for spectrum, key in zip(factors, keys):
                term = term * spectrum[key]
            total += term
    return total


def factors(spectra, powers):
    return [spectrum for spectrum, power in zip(spectra, powers) for _ in range(power)]


def second_order(element, first, key):
    current = 0.0
    for coefficient, powers in element.terms:
        if sum(powers) == 2:
            current += coefficient * product(factors(first, powers), key)
    return current


def third_order(element, first, second, key):
    current = 0.0
    for coefficient, powers in element.terms:
        if sum(powers) == 3:
            current += coefficient * product(factors(first, powers), key)
        elif sum(powers) == 2:
            ones = factors(first, powers)
            twos = factors(second, powers)
            current += coefficient * (product([ones[0], twos[1]], key)
                                      + product([twos[0], ones[1]], key))
    return current


def inject(vector, element, current):
    if element.a >= 0:
        vector[element.a] -= current
    if element.b >= 0:
        vector[element.b] += current


def two_tone(solver, emf=TONE_EMF, f1=F1, f2=F2):
    """Fundamental and IM3 at the load, two-sided, and IM3 by contribution group."""
    circuit = solver.circuit
    size = len(circuit.nodes)

    # ---- first order ----
    first = {}
    for key in ((1, 0), (0, 1)):
        drive = np.zeros(size, dtype=complex)
        drive[circuit.source] = emf / 2 / PORT_OHMS
        first[key] = solver.solve(frequency_of(key, f1, f2), drive)
        first[(-key[0], -key[1])] = np.conj(first[key])
    controls1 = [controls(element, first) for element in circuit.nonlinear]

    # ---- second order ----
    second = {}
    for key in SECOND:
        drive = np.zeros(size, dtype=complex)
        omega = 2j * math.pi * frequency_of(key, f1, f2)
        for element, control in zip(circuit.nonlinear, controls1):
            current = second_order(element, control, key)
            inject(drive, element, omega * current if element.charge else current)
        second[key] = solver.solve(frequency_of(key, f1, f2), drive)
    controls2 = [controls(element, second) for element in circuit.nonlinear]

    # ---- third order, one column a group ----
    groups = sorted({element.group for element in circuit.nonlinear})
    im3, parts = {}, {}
    for key in THIRD:
        drive = np.zeros((size, len(groups)), dtype=complex)
        omega = 2j * math.pi * frequency_of(key, f1, f2)
        for element, one, two in zip(circuit.nonlinear, controls1, controls2):
            current = third_order(element, one, two, key)
            inject(drive[:, groups.index(element.group)], element,
                   omega * current if element.charge else current)
        volts = solver.solve(frequency_of(key, f1, f2), drive)[circuit.load]
        im3[key] = volts.sum()
        parts[key] = dict(zip(groups, volts))
    fundamental = {key: first[key][circuit.load] for key in ((1, 0), (0, 1))}
    return fundamental, im3, parts


def iip3_dbm(fundamental, im3, pin_dbm=PIN_DBM):
    """IIP3 of the worse sideband, each against its neighbouring tone."""
    lower = (abs(fundamental[(1, 0)]), abs(im3[(2, -1)]))
    upper = (abs(fundamental[(0, 1)]), abs(im3[(-1, 2)]))
    values = []
    for tone, product_volts in (lower, upper):
        if product_volts == 0.0:
            values.append(math.inf)
        else:
            values.append(pin_dbm + 10 * math.log10(tone / product_volts))
    return min(values)


def noise_figure_db(s21, s22):
    """1 / available gain from a 50-ohm source, exact for a passive network at T0."""
    available = abs(s21) ** 2 / (1 - abs(s22) ** 2)
    return -10 * math.log10(available)


# ---------------------------------------------------------------------------
# Circuits of the macro and of a branch alone
# ---------------------------------------------------------------------------

def control_levels(setting, code):
    levels = {f"en{path}": path == setting for path in SETTINGS}
    for step in STEPS:
        levels[f"sh{step}"] = step == setting
        for bit in range(TRIM_BITS):
            levels[f"tg{step}_{bit}"] = step == setting and bool(code >> bit & 1)
    return levels


def macro_elements(cells):
    ports = cells["eldstep"].ports
    nodes = tuple("0" if port in GROUND_PORTS else port for port in ports)
    return flatten(cells, "eldstep", nodes, "", [], [])


def macro_circuit(cells, parameters, setting, code=MID_CODE, pad=PAD_FARADS, flat=None):
    elements, buffers = macro_elements(cells) if flat is None else flat
    levels = control_levels(setting, code)
    driven = {}
    for output, source in buffers:
        if source not in levels:
            raise ModelError(f"buffer input {source} is not a control of the macro")
        driven[output] = levels[source]
    return build_circuit(elements, driven, parameters, "rfin", "rfout", pad)


def cell_circuit(cells, cell, parameters, source, load, driven, pad=PAD_FARADS):
    """A cell between 50-ohm ports at two of its ports, gate nets at fixed levels."""
    ports = cells[cell].ports
    nodes = tuple("0" if port in GROUND_PORTS else port for port in ports)
    elements, _ = flatten(cells, cell, nodes, "", [], [])
    return build_circuit(elements, driven, parameters, source, load, pad)


SELECTORS = {"i": "selector_in", "o": "selector_out"}


def selector_switches(cells, paths, cell):
    """The selector's switch and gate resistor of each path, as (path, mosfet, rhigh)."""
    lines = cells[cell].lines
    found = []
    for path in paths:
        switch = [line for line in lines if KIT_DEVICES.get(line.model) == "nmos"
                  and f"p{path}" in (line.nodes[0], line.nodes[2])]
        if len(switch) != 1:
            raise ModelError(f"{cell} has {len(switch)} switches on path {path}")
        gate = [line for line in lines if line.model == "rhigh"
                and switch[0].nodes[1] in line.nodes[:2]]
        if len(gate) != 1:
            raise ModelError(f"{cell} switch of path {path} has {len(gate)} gate resistors")
        found.append((path, switch[0], gate[0]))
    return found


def branch_circuit(cells, parameters, step=12, code=MID_CODE, pad=PAD_FARADS):
    """att_core with one branch on between 50-ohm ports, the other paths' selector
    switches off at its ports, as the core's two-tone bench has them."""
    ports = cells["att_core"].ports
    nodes = tuple("0" if port in GROUND_PORTS else port for port in ports)
    elements, _ = flatten(cells, "att_core", nodes, "xcore.", [], [])

    driven = {"off": False}
    for port in ports:
        if port[0] in "gst" and port not in GROUND_PORTS:
            driven[port] = port in (f"g{step}", f"s{step}")
    for bit in range(TRIM_BITS):
        driven[f"t{step}_{bit}"] = bool(code >> bit & 1)

    others = [path for path in STEPS if path != step]
    for side in ("i", "o"):
        for path, switch, gate in selector_switches(cells, others, SELECTORS[side]):
            rename = {"com": f"{side}{step}", f"p{path}": f"{side}{path}", "vss": "0"}
            prefix = f"x{side}{path}."
            for line in (switch, gate):
                nodes = tuple(rename.get(node, "off" if node == f"g{path}" else prefix + node)
                              for node in line.nodes)
                elements.append(Element(KIT_DEVICES[line.model], prefix + line.name, nodes,
                                        line.params))
    return build_circuit(elements, driven, parameters, f"i{step}", f"o{step}", pad)


def gate_state(element, driven, resistive):
    gate = element.nodes[1]
    if gate in driven:
        return driven[gate], True
    for other in resistive.get(gate, ()):
        if other in driven:
            return driven[other], False
    raise ModelError(f"gate of {element.name} ({gate}) reaches no driven net")


def group_of(element):
    return "selector" if element.name.startswith(("xseli.", "xselo.")) else "branch"


def build_circuit(elements, driven, parameters, source, load, pad=PAD_FARADS):
    circuit = Circuit(set(GROUNDS) | set(driven))
    resistive = {}
    for element in elements:
        if element.kind in ("rppd", "rhigh", "resistor"):
            a, b = element.nodes[:2]
            resistive.setdefault(a, []).append(b)
            resistive.setdefault(b, []).append(a)
    loads = node_loads(elements, parameters)

    for element in elements:
        if element.kind == "nmos":
            add_switch(circuit, element, parameters, *gate_state(element, driven, resistive),
                       gate_load=loads.get(element.nodes[1], 0.0))
        elif element.kind in ("rppd", "rhigh"):
            ohms, farads = strip_values(element, parameters)
            a, b, body = element.nodes
            copies = element.params.get("m", 1.0)
            circuit.conductance(a, b, copies / ohms)
            circuit.capacitance(a, body, copies * farads / 2)
            circuit.capacitance(b, body, copies * farads / 2)
        elif element.kind == "resistor":
            circuit.conductance(*element.nodes, 1.0 / element.params["value"])
        elif element.kind == "capacitor":
            circuit.capacitance(*element.nodes, element.params["value"])
        else:
            raise ModelError(f"{element.name}: a {element.kind} has no place in the network")
    circuit.ports(source, load, pad)
    return circuit


def strip_values(element, parameters):
    key = strip_key(element)
    if key not in parameters.strips:
        raise ModelError(f"no sweep of {key[0]} w={key[1]}u l={key[2]}u for {element.name}")
    return parameters.strips[key]


def charge_terms(fit, width):
    return ((fit.q2_um * width, (2,)), (fit.q3_um * width, (3,)))


def add_charge(circuit, name, group, a, b, fit, width):
    circuit.capacitance(a, b, fit.c_um * width)
    circuit.element(name, group, a, b, charge_terms(fit, width), charge=True)


def add_conduction(circuit, name, drain, source, off, width, follow):
    """Subthreshold current of an off switch whose gate moves by follow times
    the channel midpoint, so that vx = (follow - 1) vc."""
    circuit.conductance(drain, source, off.g1_um * width)
    a, b = circuit.node(drain), circuit.node(source)
    controls = (((a, 1.0), (b, -1.0)), ((a, 0.5), (b, 0.5)),
                ((a, 0.5 * (follow - 1)), (b, 0.5 * (follow - 1))))
    circuit.nonlinear.append(Nonlinear(f"{name}:channel", "off switches", a, b,
                                       tuple((value * width, powers) for value, powers in off.terms),
                                       controls))


def node_loads(elements, parameters):
    """Capacitance of the wiring and resistor strips on each node, switches left out."""
    loads = {}
    for element in elements:
        if element.kind == "capacitor":
            farads = element.params["value"]
        elif element.kind in ("rppd", "rhigh"):
            farads = element.params.get("m", 1.0) * strip_values(element, parameters)[1] / 2
        else:
            continue
        for node in element.nodes[:2]:
            loads[node] = loads.get(node, 0.0) + farads
    return loads


def add_switch(circuit, element, parameters, on, held, gate_load=0.0):
    drain, _, source, body = element.nodes
    if body not in GROUNDS:
        raise ModelError(f"body of {element.name} is not at VSS")
    width = element.params["w"] * 1e6 * element.params.get("m", 1.0)
    grounded = [node for node in (drain, source) if node in circuit.grounds]
    signal = [node for node in (drain, source) if node not in circuit.grounds]
    group = group_of(element)

    if held and len(signal) == 2:
        raise ModelError(f"{element.name} has a driven gate between two signal nodes")
    if held and not signal:
        return

    # shunt switch: signal terminal over VSS, channel on or off
    if held:
        node = signal[0]
        if on:
            fit = parameters.shunt
            circuit.conductance(node, "0", width / fit.ron_um)
            circuit.element(element.name, f"{group} switches", node, "0",
                            ((fit.g2_um * width, (2,)), (fit.g3_um * width, (3,))))
        else:
            add_charge(circuit, element.name, "off switches", node, "0", parameters.off_held,
                       width)
            add_conduction(circuit, element.name, node, "0", parameters.off, width, follow=0.0)
        return

    # series switch, gate floating behind its rhigh
    if on:
        fit = parameters.series
        gate = element.nodes[1]
        circuit.conductance(drain, source, width / fit.ron_um)
        circuit.capacitance(gate, drain, fit.gate_um * width / 2)
        circuit.capacitance(gate, source, fit.gate_um * width / 2)
        circuit.element(element.name, f"{group} switches", drain, source,
                        ((fit.g2_um * width, (2, 0, 0)), (fit.g3_um * width, (3, 0, 0)),
                         (fit.gc1_um * width, (1, 1, 0)), (fit.gc2_um * width, (1, 2, 0)),
                         (fit.gx1_um * width, (1, 0, 1)), (fit.gx2_um * width, (1, 0, 2)),
                         (fit.gcx_um * width, (1, 1, 1))),
                        gate=gate)

        # The gate floats, so its second-order charge moves it against the
        # channel. Half of the charge returns through each channel end.
        halves = tuple((value * width / 2, powers) for value, powers in parameters.gate_charge.terms)
        for end in (drain, source):
            circuit.element(f"{element.name}:gate:{end}", f"{group} switches", gate, end, halves,
                            charge=True, channel=(drain, source, gate))
        for node in signal:
            add_charge(circuit, f"{element.name}:{node}", "junctions", node, "0",
                       parameters.junction, width / 2)
    else:
        coupling = parameters.off_across.less(parameters.off_common, 0.5)
        add_charge(circuit, element.name, "off switches", drain, source, coupling, width)
        for node in signal:
            add_charge(circuit, f"{element.name}:{node}", "off switches", node, "0",
                       parameters.off_common, width / 2)
        add_conduction(circuit, element.name, drain, source, parameters.off, width,
                       follow=parameters.off.follow(width, gate_load))


# ---------------------------------------------------------------------------
# Figures of a setting
# ---------------------------------------------------------------------------

@dataclass
class Figures:
    s21: complex
    s11: complex
    s22: complex
    iip3_dbm: float
    parts_dbm: dict

    @property
    def gain_db(self):
        return 20 * math.log10(abs(self.s21))

    @property
    def return_loss_db(self):
        return -20 * math.log10(abs(self.s11))

    @property
    def noise_figure_db(self):
        return noise_figure_db(self.s21, self.s22)


def figures(circuit, f1=F1, f2=F2):
    """Port figures at f1, and IIP3 of tones at f1 and f2."""
    solver = circuit.prepared()
    s21, s11, s22 = solver.ports(f1)
    fundamental, im3, parts = two_tone(solver, f1=f1, f2=f2)
    parts_dbm = {group: iip3_dbm(fundamental, {key: parts[key][group] for key in THIRD})
                 for group in parts[THIRD[0]]}
    return Figures(s21, s11, s22, iip3_dbm(fundamental, im3), parts_dbm)


def step_db(through, branch):
    return through.gain_db - branch.gain_db


def worst_step_gap(model_steps, transistor_steps):
    """Largest |model - transistors| over the settings that both give."""
    if set(model_steps) != set(transistor_steps) or not model_steps:
        raise ModelError("model and transistor steps name different settings")
    return max(abs(model_steps[key] - transistor_steps[key]) for key in model_steps)


def macro_table(cells, parameters, codes=range(CODES)):
    flat = macro_elements(cells)
    through = figures(macro_circuit(cells, parameters, 0, flat=flat))
    rows = [(0, None, through, 0.0)]
    for step in STEPS:
        for code in codes:
            branch = figures(macro_circuit(cells, parameters, step, code, flat=flat))
            rows.append((step, code, branch, step_db(through, branch) - step))
    return rows


# ---------------------------------------------------------------------------
# Table over corners and codes
# ---------------------------------------------------------------------------

def default_netlists(core):
    root = Path(__file__).resolve().parent.parent
    return [root / "cells/selector_in.spice", root / "cells/selector_out.spice", Path(core),
            root / "cells/gate_drv.spice", root / "cells/eldstep.spice"]


def corner_parameters(cells, corner, workdir, reuse=False):
    elements, _ = macro_elements(cells)
    if not reuse:
        run_model_sweeps(corner_header(corner), strip_geometries(elements), workdir)
    return load_parameters(workdir)


def format_table(results, command, core):
    lines = [f"generated by: {command}", ""]
    add = lines.append
    add(f"Model of eldstep at 1 GHz (tones of {PIN_DBM:g} dBm at {F1 / 1e9:.2f} and "
        f"{F2 / 1e9:.2f} GHz), core netlist {core}.")
    add("Error is the step relative to through less its nominal value, NF is the loss")
    add("against the available power of the 50-ohm source, RL the input return loss.")
    for number, (corner, parameters, rows) in enumerate(results, start=1):
        series, shunt = parameters.series, parameters.shunt
        add("")
        add(f"{number}. {corner.name} ({corner.mos}, {corner.res}, {corner.temp:g} C, "
            f"{corner.vdd:g} V)")
        add("")
        add(f"  {'block sweep':<34}{'ron ohm.um':>11}{'g3 mA/V3/um':>13}{'g2 mA/V2/um':>13}")
        add(f"  {'series switch, gate bootstrapped':<34}{series.ron_um:>11.1f}"
            f"{series.g3_um * 1e3:>13.4f}{series.g2_um * 1e3:>13.4f}")
        add(f"  {'shunt switch':<34}{shunt.ron_um:>11.1f}{shunt.g3_um * 1e3:>13.4f}"
            f"{shunt.g2_um * 1e3:>13.4f}")
        add(f"  series switch, vd vc^2 {series.gc2_um * 1e3:.4f}, vd vx {series.gx1_um * 1e3:.4f} "
            f"and vd vc vx {series.gcx_um * 1e3:.4f} mA/um (V^-2, V^-1, V^-2)")
        add("")
        add(f"  {'charge sweep':<34}{'c fF/um':>11}{'q3 fF/V2/um':>13}")
        for label, fit in (("on series switch to the body", parameters.junction),
                           ("off switch, gate held", parameters.off_held),
                           ("off switch, gate floating", parameters.off_across),
                           ("off switch to the body", parameters.off_common)):
            add(f"  {label:<34}{fit.c_um * 1e15:>11.4f}{fit.q3_um * 1e15:>13.4f}")
        off = parameters.off
        add(f"  off switch gate to drain, source and body {off.gate_drain_um * 1e15:.4f}, "
            f"{off.gate_source_um * 1e15:.4f} and {off.gate_body_um * 1e15:.4f} fF/um, "
            f"off conductance {off.g1_um * 1e9:.4f} nS/um")
        add("")
        add(f"  {'setting':<9}{'code':>5}{'S21 dB':>9}{'error dB':>10}{'IIP3 dBm':>10}"
            f"{'NF dB':>8}{'RL dB':>8}")
        for setting, code, row, error in rows:
            label = "through" if setting == 0 else f"-{setting} dB"
            code_text = "-" if code is None else str(code)
            add(f"  {label:<9}{code_text:>5}{row.gain_db:>9.3f}{error:>10.3f}"
                f"{row.iip3_dbm:>10.2f}{row.noise_figure_db:>8.3f}{row.return_loss_db:>8.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eldstep.model")
    parser.add_argument("--table", action="store_true", help="every setting and trim code")
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=sorted(CORNERS))
    parser.add_argument("--core", default="cells/att_core.spice",
                        help="att_core netlist, schematic or extracted")
    parser.add_argument("--workdir", default="build/model")
    parser.add_argument("--reuse", action="store_true", help="fit the sweeps already there")
    parser.add_argument("--output", help="also write the table to this file")
    args = parser.parse_args(argv)

    cells = read_subckts(*default_netlists(args.core))
    codes = range(CODES) if args.table else [MID_CODE]
    results = []
    for name in args.corner:
        corner = CORNERS[name]
        parameters = corner_parameters(cells, corner, Path(args.workdir) / name, args.reuse)
        results.append((corner, parameters, macro_table(cells, parameters, codes)))

    command = "python -m eldstep.model" + (" --table" if args.table else "")
    command += f" --corner {' '.join(args.corner)} --core {args.core} --workdir {args.workdir}"
    if args.output:
        command += f" --output {args.output}"
    table = format_table(results, command, args.core)
    sys.stdout.write(table)
    if args.output:
        Path(args.output).write_text(table)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, ModelError) as error:
        sys.stderr.write(f"model: {error}\n")
        sys.exit(1)
