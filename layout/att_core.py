# ---------------------------------------------------------------------------
# att_core.py  KLayout drawing of the Pi branches
# ---------------------------------------------------------------------------
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/att_core.py
# with -rd netlist=FILE and -rd output=FILE to override the defaults below.

import math
import os
import re

import pya

NETLIST = globals().get("netlist", "cells/att_core.spice")
OUTPUT = globals().get("output", "build/layout/att_core.gds")
TOP = "att_core"

# ---------------------------------------------------------------------------
# Current density
# ---------------------------------------------------------------------------
# +10 dBm, the absolute maximum input, is 0.707 V and 14 mA RMS at a 50 ohm
# port. Each path takes the RMS current of its strips with the switches ideal
# and every trim sub-leg on, at most the port's 14 mA. The SG13G2 Process
# Specification, section 2.15, gives one set of electromigration limits
# (11 years at 105 C) and no separate RMS figure, so those limits are held
# against the RMS current: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um (0.6 mA
# for a line of 0.2 to 0.3 um), TopMetal1 15 mA/um, 0.4 mA a via from Via1
# to Via4 and 1.4 mA a TopVia1.

V_RMS = 0.707
I_PORT = 14e-3
J_M1 = 1e-3
J_MX = 2e-3
J_TM1 = 15e-3
I_VIA = 0.4e-3
I_TOPVIA = 1.4e-3

# ---------------------------------------------------------------------------
# Kit figures
# ---------------------------------------------------------------------------

RSH_RPPD = 260.0        # ohm/sq
REND_RPPD = 35.0        # ohm.um a strip end
GRID = 0.005
HEAD = 0.43             # rppd contact head beyond the body
PAD = (0.13, 0.43)      # Metal1 of a head, from the body edge
STRIP_GAP = 0.40        # body to body, implants of neighbours merge
HEAD_GAP = 0.40         # head to head in a column
TAP_GAP = 0.80          # rppd body to ptap Activ
TAP_W = 0.80
FINGER = 0.51           # nmos finger pitch
GAP = 0.40              # metal to metal beside a strap
STRAP = 1.64            # TopMetal1 least width and space
LINE = 0.32             # least Metal2 track
CONTROL = 0.60          # pitch of the gate lines, LINE wide

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "pSD": (14, 0), "EXTBlock": (111, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
VIA_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42}
VIA_ENC = {"Via1": 0.05, "Via2": 0.05, "Via3": 0.05, "Via4": 0.05, "TopVia1": 0.42}


def snap(value):
    return round(value / GRID) * GRID


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError("cannot read value %r" % text)
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def read_netlist(path):
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and tokens[1] == TOP:
            ports, inside = tokens[2:], True
        elif head == ".ends":
            inside = False
        elif inside:
            if not head.startswith("x"):
                raise ValueError("att_core holds an element that cannot be drawn: %s" % line)
            params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
            words = [t for t in tokens[1:] if "=" not in t]
            model = words[-1]
            if model not in ("rppd", "rhigh", "sg13_lv_nmos"):
                raise ValueError("unknown device %s in %s" % (model, tokens[0]))
            if model != "sg13_lv_nmos" and (params.get("b", "0") != "0" or (model == "rhigh" and params.get("m", "1") != "1")):
                raise ValueError("%s: bent or parallel strips of this kind are not drawn" % tokens[0])
            devices.append({
                "name": tokens[0], "model": model, "nets": words[:-1],
                "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6,
                "ng": int(params.get("ng", "1")), "m": int(params.get("m", "1")),
                "b": int(params.get("b", "0")),
            })
    if ports is None:
        raise ValueError("no subcircuit %s in %s" % (TOP, path))
    return ports, devices


NAME = re.compile(r"^X([A-Za-z0-9]+?)_(\d+)(?:_(\d+))?$")


def branches(devices):
    found = {}
    for device in devices:
        match = NAME.match(device["name"])
        if not match:
            raise ValueError("instance name %s does not read DEVICE_BRANCH" % device["name"])
        base, branch, stage = match.group(1), int(match.group(2)), match.group(3)
        device["base"], device["stage"] = base, int(stage or 1)
        found.setdefault(branch, {}).setdefault(base, []).append(device)
    for legs in found.values():
        for parts in legs.values():
            parts.sort(key=lambda d: d["stage"])
    return found


def strip_ohms(device):
    return (RSH_RPPD * device["l"] + 2 * REND_RPPD) / device["w"]


def leg_ohms(parts):
    return sum(strip_ohms(d) / d["m"] for d in parts)


def next_net(device, node):
    """The far net of an rppd strip entered at net node."""
    if device["model"] != "rppd":
        raise ValueError("%s is no rppd strip" % device["name"])
    first, second, body = device["nets"]
    if body != "VSS":
        raise ValueError("%s body is not VSS" % device["name"])
    if node not in (first, second):
        raise ValueError("%s does not continue the chain at %s" % (device["name"], node))
    return second if node == first else first


def chain(parts, start):
    """Walk a leg of strips in series from net start; return strips with their top and bottom nets."""
    strips, node, top = [], start, True
    for device in parts:
        other = next_net(device, node)
        for _ in range(device["m"]):
            strips.append({"device": device, "top": node if top else other,
                           "bottom": other if top else node})
        node, top = other, not top
    return strips, node, top


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Sheet:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.trans = [pya.DCplxTrans()]
        self.pcells = {}
        self.wires = []

    def push(self, trans):
        self.trans.append(self.trans[-1] * trans)

    def pop(self):
        self.trans.pop()

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(self.trans[-1] * shape)
        return shape

    def vias(self, via, x1, y1, x2, y2, enc=None):
        size, space = VIA_SIZE[via], VIA_SPACE[via]
        enc = (VIA_ENC[via] if enc is None else enc) + GRID
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        count_x = int((x2 - x1 - 2 * enc + space) / (size + space) + 1e-6)
        count_y = int((y2 - y1 - 2 * enc + space) / (size + space) + 1e-6)
        if via != "TopVia1" and count_x < 1 and x2 - x1 >= size + 0.02:
            count_x = 1
        if via != "TopVia1" and count_y < 1 and y2 - y1 >= size + 0.02:
            count_y = 1
        if count_x < 1 or count_y < 1:
            raise ValueError("no room for %s in %.3f x %.3f um" % (via, x2 - x1, y2 - y1))
        pitch = size + space
        start_x = snap((x1 + x2 - (count_x * pitch - space)) / 2)
        start_y = snap((y1 + y2 - (count_y * pitch - space)) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * pitch, start_y + j * pitch
                self.box(via, x, y, x + size, y + size)
        return count_x * count_y

    def stack(self, lower, upper, x1, y1, x2, y2, current=0.0):
        """Metal pads on every level from lower to upper, joined by via arrays."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        capacity = None
        for level in range(first, last):
            count = self.vias(VIAS[level], x1, y1, x2, y2)
            limit = I_TOPVIA if VIAS[level] == "TopVia1" else I_VIA
            capacity = count * limit if capacity is None else min(capacity, count * limit)
        if capacity < current:
            raise ValueError("vias from %s to %s carry less than %.1f mA" % (lower, upper, current * 1e3))
        return capacity

    def place(self, name, params, x, y, rotate=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError("the kit's library SG13_dev has no PCell %s (KLAYOUT_PATH?)" % name)
            self.pcells[key] = cell
        trans = self.trans[-1] * pya.DCplxTrans(1.0, rotate, False, pya.DVector(snap(x), snap(y)))
        self.cell.insert(pya.DCellInstArray(self.pcells[key].cell_index(), trans))

    def label(self, layer, name, x1, y1, x2, y2):
        pin = self.layout.layer(*PIN[layer])
        text = self.layout.layer(*TEXT[layer])
        shape = self.trans[-1] * pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(pin).insert(shape)
        centre = shape.center()
        self.cell.shapes(text).insert(pya.DText(name, pya.DTrans(pya.DVector(centre.x, centre.y))))


def um(x):
    return "%gu" % round(x, 4)


def strip(sheet, device, x, y):
    sheet.place("rppd", {"w": um(device["w"]), "l": um(device["l"]), "b": "0"}, x, y)


def ptap(sheet, x1, y1, x2, y2):
    sheet.place("ptap1", {"w": um(x2 - x1), "l": um(y2 - y1)}, x1, y1)


def width_for(current, density=J_MX, least=0.5):
    return snap(max(least, current / density) + 0.004)


# ---------------------------------------------------------------------------
# Switch
# ---------------------------------------------------------------------------
# Drawn in its own frame: Activ from (0, 0), fingers up. The odd stripes
# (terminal a) leave upwards on Metal2 to a collector above the device, the
# even stripes (terminal b) downwards through the gate bar to a collector
# below it. The gate bar sits below the fingers with its contact column to
# the left or right of the device.

def switch_frame(device):
    ng = device["ng"]
    finger = device["w"] / ng
    if finger < 0.3 - 1e-9 or abs(finger / GRID - round(finger / GRID)) > 1e-6:
        raise ValueError("%s: finger of %.4f um cannot be drawn" % (device["name"], finger))
    return ng, finger, ng * FINGER + 0.30


def draw_switch(sheet, device, a_top, b_bottom, gate_side):
    """Draw one switch; return the gate column centre x and the stripe centres of a."""
    ng, finger, active = switch_frame(device)
    sheet.place("nmos", {"w": um(device["w"]), "l": um(device["l"]), "ng": str(ng)}, 0, 0)
    centres = [0.15 + FINGER * i for i in range(ng + 1)]
    a_centres = centres[1::2]
    for i, c in enumerate(centres):
        sheet.box("Metal1", c - 0.13, 0, c + 0.13, finger)
        sheet.vias("Via1", c - 0.13, 0, c + 0.13, finger)
        if i % 2:
            sheet.box("Metal2", c - 0.15, 0, c + 0.15, finger + 0.30)
            sheet.box("Metal2", c - 0.38, finger + 0.30, c + 0.38, a_top)
        else:
            sheet.box("Metal2", c - 0.15, -0.60, c + 0.15, finger)
            sheet.box("Metal2", c - 0.38, b_bottom, c + 0.38, -0.60)
    sheet.box("Metal2", a_centres[0] - 0.38, a_top - 0.8, a_centres[-1] + 0.38, a_top)
    sheet.box("Metal2", centres[0] - 0.38, b_bottom, centres[-1] + 0.38, b_bottom + 0.8)

    # gate bar and its contact column
    gate_x = active + 0.75 if gate_side > 0 else -0.75
    left, right = min(0.34, gate_x - 0.2), max(0.34 + FINGER * (ng - 1) + 0.13, gate_x + 0.2)
    sheet.box("GatPoly", left, -0.50, right, -0.18)
    x = left + 0.1
    while x + 0.16 <= right - 0.1 + 1e-9:
        sheet.box("Cont", x, -0.42, x + 0.16, -0.26)
        x += 0.40
    sheet.box("Metal1", left, -0.47, right, -0.21)
    sheet.box("Metal1", gate_x - 0.2, -0.54, gate_x + 0.2, -0.14)
    sheet.stack("Metal1", "Metal2", gate_x - 0.2, -0.54, gate_x + 0.2, -0.14)
    sheet.stack("Metal2", "Metal3", gate_x - 0.2, -0.54, gate_x + 0.2, -0.14)
    return gate_x, a_centres, centres[0::2]


def units(parts, start):
    """Parallel unit chains of a sub-leg from net start: the unit count and the end net."""
    node, count = start, parts[0]["m"]
    for device in parts:
        if device["m"] != count or abs(device["w"] - parts[0]["w"]) > 1e-6:
            raise ValueError("%s: every stage of a sub-leg has one width and count" % device["name"])
        node = next_net(device, node)
    return count, node


def row_ends(strips, x0):
    """x of each strip, with a dummy and a ptap at both ends; return the row's end."""
    x = x0 + TAP_W + TAP_GAP
    dummies = [dict(strips[0], dummy=True), dict(strips[-1], dummy=True)]
    dummies[0]["x"] = x
    x += dummies[0]["device"]["w"] + STRIP_GAP
    for item in strips:
        item["x"] = x
        x += item["device"]["w"] + STRIP_GAP
    dummies[1]["x"] = x
    x += dummies[1]["device"]["w"] + TAP_GAP
    return dummies, [x0, x], x + TAP_W


def implant(sheet, x1, y1, x2, y2):
    # one implant over neighbours, so that no sliver is left between strips
    sheet.box("pSD", x1 - 0.18, y1 - 0.61, x2 + 0.18, y2 + 0.61)
    sheet.box("EXTBlock", x1 - 0.2, y1 - 0.61, x2 + 0.2, y2 + 0.61)


def tap_column(sheet, x, y1, y2):
    ptap(sheet, x, y1, x + TAP_W, y2)
    sheet.box("Metal1", x + 0.17, y1, x + TAP_W - 0.17, y2)


def short_dummy(sheet, x, w, tap_x, pads):
    """Every head of a dummy to the ptap beside it."""
    tap_edge = (tap_x + TAP_W - 0.17) if tap_x < x else (tap_x + 0.17)
    for ya, yb in pads:
        sheet.box("Metal1", min(x + 0.02, tap_edge), ya, max(x + w - 0.02, tap_edge), yb)


def pads_of(y_top, length, pitch, rows):
    pads = []
    for k in range(rows):
        top = y_top - k * pitch
        pads.append((top + PAD[0], top + PAD[1]))
        pads.append((top - length - PAD[1], top - length - PAD[0]))
    return pads


def via_check(count, limit, current, what):
    if count * limit < current:
        raise ValueError("%s: %d vias carry less than %.2f mA" % (what, count, current * 1e3))


# ---------------------------------------------------------------------------
# Shunt leg: one array of unit chains over its switches
# ---------------------------------------------------------------------------
# A column is one unit chain, stage 1 at the top, its heads joined to the
# next stage's by short Metal1 links. The trim columns take the full height,
# the main sub-leg's columns sit in the middle and its switch under them.
# Drawn from the cell edge inwards; the output leg is the same drawing
# mirrored about the branch's centre line.

class Shunt:
    def __init__(self, side, legs, port):
        self.port = port
        self.subs = [("S", legs["RS" + side], legs["MS" + side][0])]
        index = 0
        while "RT%s%d" % (side, index) in legs:
            self.subs.append((str(index), legs["RT%s%d" % (side, index)], legs["MT%s%d" % (side, index)][0]))
            index += 1
        self.count, self.currents, self.width, grounds = {}, {}, {}, set()
        for key, parts, switch in self.subs:
            count, end = units(parts, port)
            drain, gate, source, body = switch["nets"]
            if end not in (drain, source) or body != "VSS":
                raise ValueError("%s does not end on %s over a VSS body" % (switch["name"], end))
            grounds.add(source if drain == end else drain)
            self.count[key], self.width[key] = count, parts[0]["w"]
            self.currents[key] = min(I_PORT, V_RMS / leg_ohms(parts))
        self.total = min(I_PORT, sum(self.currents.values()))

        # the leg's own return, never VSS: VSS is the body net and its taps
        if len(grounds) != 1 or grounds == {"VSS"}:
            raise ValueError("%s: the switches return on %s, not on one net apart from VSS"
                             % (port, " ".join(sorted(grounds))))
        self.ground = grounds.pop()
        self.length = self.subs[0][1][0]["l"]
        for _, parts, _ in self.subs:
            for device in parts:
                if abs(device["l"] - self.length) > 1e-6:
                    raise ValueError("%s: the strips of one leg share one length" % device["name"])
        self.main_rows = len(self.subs[0][1])
        self.rows = max(len(parts) for _, parts, _ in self.subs[1:])
        if any(len(parts) != self.rows for _, parts, _ in self.subs[1:]) or self.main_rows > self.rows:
            raise ValueError("%s: trim sub-legs of unequal depth, or a main sub-leg deeper than its trims" % port)
        self.pitch = self.length + 2 * HEAD + HEAD_GAP

    def plan(self):
        # common-centroid order, main sub-leg in the middle
        half, middle = [], []
        for key, _, _ in self.subs[1:]:
            count = self.count[key]
            for unit in range(count // 2):
                half.append(((unit + 0.5) / (count // 2), key))
            if count % 2:
                middle.append(key)
        half.sort(key=lambda item: item[0])
        left = [key for _, key in half]
        order = left + middle + ["S"] * self.count["S"] + left[::-1]

        x = TAP_W + TAP_GAP
        self.dummies = [{"x": x, "w": self.width[order[0]]}]
        x += self.width[order[0]] + STRIP_GAP
        self.columns = []
        for key in order:
            self.columns.append({"key": key, "x": x, "w": self.width[key]})
            x += self.width[key] + STRIP_GAP
        self.dummies.append({"x": x, "w": self.width[order[-1]]})
        x += self.width[order[-1]] + TAP_GAP
        self.taps = [0.0, x]
        self.x_end = x + TAP_W
        main = [c for c in self.columns if c["key"] == "S"]
        self.main_span = (main[0]["x"], main[-1]["x"] + main[-1]["w"])

        # main switch under its columns, gate column to the right
        ng, finger, active = switch_frame(self.subs[0][2])
        if active + 1.0 > self.main_span[1] - self.main_span[0] - 0.8:
            raise ValueError("%s: the main switch is wider than its columns" % self.port)
        self.main_x = snap((self.main_span[0] + self.main_span[1] - active - 1.0) / 2)
        self.main_gate = self.main_x + active + 0.75

        # heights from the top of the first row's bodies (y = 0) downwards
        P, L = self.pitch, self.length
        self.y_trim_pad = -(self.rows - 1) * P - L - PAD[1]
        self.y_main_pad = -(self.main_rows - 1) * P - L - PAD[1]
        self.y_main = self.y_main_pad + 0.3 - (finger + 1.1)
        y = min(self.y_trim_pad, self.y_main - 2.49) - GAP
        self.tracks = {}
        for key, _, _ in self.subs[1:]:
            w = snap(max(LINE, self.currents[key] / J_MX) + 0.004)
            self.tracks[key] = {"y0": y - w, "y1": y}
            y -= w + 0.3
        self.y_switch_top = y - 0.2
        self.finger_max = max(switch_frame(s)[1] for _, _, s in self.subs[1:])
        self.y_switch = self.y_switch_top - (self.finger_max + 1.1)
        self.vss_height = 2.4
        self.y_vss = self.y_switch - 1.6 - self.vss_height

        # trim switches in a row, clear of the main gate's riser
        x, self.switch_x = TAP_W + 1.0, {}
        for key, _, switch in self.subs[1:]:
            span = switch_frame(switch)[2] + 1.0
            if x - 0.4 < self.main_gate + 0.6 and x + span > self.main_gate - 0.6:
                x = self.main_gate + 1.0
            self.switch_x[key] = x
            x += span + 1.2
        if x > self.x_end - TAP_W - 0.5:
            raise ValueError("%s: the trim switches do not fit under the array" % self.port)

    def draw(self, sheet, y_top, lines):
        P, L, N, M = self.pitch, self.length, self.rows, self.main_rows
        dy = y_top

        # strips, links and implants
        for column in self.columns + self.dummies:
            rows = M if column.get("key") == "S" else N
            for k in range(rows):
                strip(sheet, {"w": column["w"], "l": L}, column["x"], dy - k * P - L)
                if k + 1 < rows:
                    sheet.box("Metal1", column["x"] + 0.02, dy - k * P - L - PAD[0],
                              column["x"] + column["w"] - 0.02, dy - (k + 1) * P + PAD[0])
        x1, x2 = self.dummies[0]["x"], self.dummies[1]["x"] + self.dummies[1]["w"]
        m1, m2 = self.main_span[0] - STRIP_GAP / 2, self.main_span[1] + STRIP_GAP / 2
        implant(sheet, x1, dy - (N - 1) * P - L, m1, dy)
        implant(sheet, m2, dy - (N - 1) * P - L, x2, dy)
        sheet.box("pSD", m1, dy - (M - 1) * P - L - 0.61, m2, dy + 0.61)
        sheet.box("EXTBlock", m1, dy - (M - 1) * P - L - 0.61, m2, dy + 0.61)
        y_low = dy + self.y_trim_pad
        for tap, dummy in zip(self.taps, self.dummies):
            tap_column(sheet, tap, y_low, dy + PAD[1])
            short_dummy(sheet, dummy["x"], dummy["w"], tap, pads_of(dy, L, P, N))

        # port strap over the first heads: Metal1 to TopMetal1 at 14 mA RMS
        # (TopMetal1 15 mA/um, 0.4 mA a via, 1.4 mA a TopVia1)
        first, last = self.columns[0], self.columns[-1]
        sheet.stack("Metal1", "TopMetal1", first["x"] + 0.02, dy + PAD[0],
                    last["x"] + last["w"] - 0.02, dy + PAD[0] + STRAP, self.total)
        sheet.box("TopMetal1", 0, dy + PAD[0], last["x"] + last["w"], dy + PAD[0] + STRAP)

        # trim chain ends down to their tracks on Metal2 (2 mA/um)
        reach = {}
        for column in self.columns:
            key = column["key"]
            if key == "S":
                continue
            track = self.tracks[key]
            cx1, cx2 = column["x"] + 0.02, column["x"] + column["w"] - 0.02
            sheet.box("Metal1", cx1, dy + track["y0"], cx2, y_low + 0.3)
            count = sheet.vias("Via1", cx1, dy + track["y0"], cx2, dy + track["y1"])
            via_check(count, I_VIA, self.currents[key] / self.count[key], key)
            lo, hi = reach.get(key, (cx1, cx2))
            reach[key] = (min(lo, cx1), max(hi, cx2))

        # main switch: drains straight up to the last heads of its columns
        ng, finger, active = switch_frame(self.subs[0][2])
        y_sw = dy + self.y_main
        top = dy + self.y_main_pad + 0.3
        sheet.push(pya.DCplxTrans(pya.DVector(self.main_x, y_sw)))
        _, a_centres, b_centres = draw_switch(sheet, self.subs[0][2], top - y_sw, -1.65, +1)
        sheet.pop()
        sheet.box("Metal2", self.main_span[0], top - 0.8, self.main_span[1], top)
        unit = self.currents["S"] / self.count["S"]
        for column in self.columns:
            if column["key"] == "S":
                cx1, cx2 = column["x"] + 0.02, column["x"] + column["w"] - 0.02
                sheet.box("Metal1", cx1, top - 0.8, cx2, top)
                via_check(sheet.vias("Via1", cx1, top - 0.8, cx2, top), I_VIA, unit, "main head")
        # source collector to TopMetal1 and down to the leg's VSS strap
        # (TopMetal1 15 mA/um; the stack's vias are checked against the sub-leg's current)
        sx1, sx2 = self.main_x + b_centres[0] - 0.38, self.main_x + b_centres[-1] + 0.38
        sheet.stack("Metal2", "TopMetal1", sx1, y_sw - 2.49, sx2, y_sw - 0.85, self.currents["S"])
        sheet.box("TopMetal1", sx1, dy + self.y_vss + 0.1, sx2, y_sw - 0.85)
        gate_columns = [self.main_gate]
        line = lines[self.subs[0][2]["nets"][1]]
        sheet.box("Metal3", self.main_gate - 0.2, line["y0"], self.main_gate + 0.2, y_sw - 0.14)
        sheet.vias("Via2", self.main_gate - 0.2, line["y0"], self.main_gate + 0.2, line["y1"])

        # trim switches: drains up to their tracks on Metal3, sources down to VSS
        y_ts = dy + self.y_switch
        a_top = dy + self.y_switch_top
        y_vss = dy + self.y_vss
        for key, _, switch in self.subs[1:]:
            x_sw = self.switch_x[key]
            track = self.tracks[key]
            sheet.push(pya.DCplxTrans(pya.DVector(x_sw, y_ts)))
            gate_x, a_centres, _ = draw_switch(sheet, switch, a_top - y_ts, y_vss + self.vss_height - 0.4 - y_ts, +1)
            sheet.pop()
            for c in a_centres:
                sheet.box("Metal3", x_sw + c - 0.38, a_top - 0.8, x_sw + c + 0.38, dy + track["y1"])
                sheet.vias("Via2", x_sw + c - 0.38, a_top - 0.8, x_sw + c + 0.38, a_top)
                sheet.vias("Via2", x_sw + c - 0.38, dy + track["y0"], x_sw + c + 0.38, dy + track["y1"])
                lo, hi = reach[key]
                reach[key] = (min(lo, x_sw + c - 0.38), max(hi, x_sw + c + 0.38))
            line = lines[switch["nets"][1]]
            gx = x_sw + gate_x
            gate_columns.append(gx)
            sheet.box("Metal3", gx - 0.2, line["y0"], gx + 0.2, y_ts - 0.14)
            sheet.vias("Via2", gx - 0.2, line["y0"], gx + 0.2, line["y1"])
        for key, track in self.tracks.items():
            sheet.box("Metal2", reach[key][0], dy + track["y0"], reach[key][1], dy + track["y1"])

        # return: source collector and stacks to the leg's own strap
        # (12.5 mA at most: TopMetal1 15 mA/um, 0.4 mA a via, 1.4 mA a TopVia1)
        h = self.vss_height
        x_end = self.x_end
        sheet.box("Metal2", 0, y_vss, x_end, y_vss + h)
        x, capacity = TAP_W + 0.6, 0.0
        while x + 3.0 <= x_end - 0.5:
            clear = all(abs(x + 1.5 - g) > 2.2 for g in gate_columns)
            if clear and not (x + 3.0 > sx1 - 0.5 and x < sx2 + 0.5):
                capacity += sheet.stack("Metal2", "TopMetal1", x, y_vss + 0.1, x + 3.0, y_vss + h - 0.1)
                x += 3.6
            else:
                x += 0.2
        trims = self.total - self.currents["S"]
        if capacity < trims:
            raise ValueError("%s stacks carry %.1f mA of %.1f mA" % (self.ground, capacity * 1e3, trims * 1e3))
        sheet.box("TopMetal1", 0, y_vss, x_end, y_vss + h)
        sheet.label("TopMetal1", self.ground, 0, y_vss, STRAP, y_vss + h)
        drop = y_sw - 0.85 - (dy + self.y_vss + 0.1)
        self.wires = [("return", self.ground, self.port, [
            ("TopMetal1", "drop", drop, sx2 - sx1),
            ("TopMetal1", "strap", x_end - STRAP / 2, h)])]

        # body taps on their own VSS metal under the return, with no via to it:
        # Magic joins every net on a tap into the substrate node
        tap_x1, tap_x2 = TAP_W + 0.6, x_end - TAP_W - 0.6
        ptap(sheet, tap_x1, y_vss + 0.3, tap_x2, y_vss + 0.3 + TAP_W)
        sheet.box("Metal1", 0.17, y_vss + 0.47, x_end - 0.17, y_vss + 0.3 + TAP_W - 0.17)
        for x in self.taps:
            sheet.box("Metal1", x + 0.17, y_vss + 0.1, x + TAP_W - 0.17, y_low)
        sheet.label("Metal1", "VSS", 0.17, y_vss + 0.47, TAP_W - 0.17, y_vss + 0.3 + TAP_W - 0.17)


# ---------------------------------------------------------------------------
# Series leg: R1A and R1B folded into rows on either side of M1
# ---------------------------------------------------------------------------
# Rows alternate, so that the heads facing across a channel share a net: the
# channels below even rows are ma (mb), the others the port. A half is drawn
# from its outer edge inwards; R1B is R1A's drawing mirrored about M1.

CHANNEL = STRAP + 2 * PAD[0]


class Half:
    def __init__(self, parts, port, inner, current):
        if len(parts) != 1:
            raise ValueError("%s: an R1 half of more than one stage is not drawn" % parts[0]["name"])
        device = parts[0]
        if set(device["nets"][:2]) != {port, inner} or device["nets"][2] != "VSS":
            raise ValueError("%s does not join %s and %s" % (device["name"], port, inner))
        self.device, self.current = device, current
        count = device["m"]
        rows = max(1, math.ceil(count / 3))
        sizes = [count // rows + (1 if r < count % rows else 0) for r in range(rows)]
        self.rows = []
        for size in sizes:
            strips = [{"device": device} for _ in range(size)]
            dummies, taps, end = row_ends(strips, 0.0)
            self.rows.append((strips, dummies, taps, end))
        self.span = max(row[3] for row in self.rows)
        # Metal2 to Metal5 in parallel, 2 mA/um each
        self.collector = snap(max(STRAP, current / (4 * J_MX) + 0.004))

    def bands(self, y_top):
        """Channels of the half as (net kind, y0, y1, rows beside)."""
        L, out = self.device["l"], [("port", y_top + PAD[0], y_top + PAD[0] + STRAP, [0])]
        for r in range(len(self.rows)):
            bottom = y_top - r * (L + CHANNEL) - L
            kind = "inner" if r % 2 == 0 else "port"
            beside = [r, r + 1] if r + 1 < len(self.rows) else [r]
            out.append((kind, bottom - PAD[0] - STRAP, bottom - PAD[0], beside))
        return out

    def draw(self, sheet, y_top, y_inner):
        """Local frame: x from 0 at the outer edge to span + collector at M1's side."""
        L = self.device["l"]
        for r, (strips, dummies, taps, end) in enumerate(self.rows):
            y_body = y_top - r * (L + CHANNEL) - L
            for item in strips + dummies:
                strip(sheet, item["device"], item["x"], y_body)
            implant(sheet, dummies[0]["x"], y_body, dummies[1]["x"] + dummies[1]["device"]["w"], y_body + L)
            for tap, dummy in zip(taps, dummies):
                tap_column(sheet, tap, y_body - HEAD, y_body + L + HEAD)
                short_dummy(sheet, dummy["x"], dummy["device"]["w"], tap, pads_of(y_body + L, L, 0, 1))

        bands = self.bands(y_top)
        share = self.current / self.device["m"]
        outer = STRAP if len(self.rows) > 1 else 0.0
        port_low, inner = y_top, []
        for kind, y0, y1, beside in bands:
            # port channels stop short of M1's collector, the others of the outer riser
            x1 = outer if kind == "port" else STRAP + GAP
            x2 = self.span - GAP if kind == "port" else self.span
            top = kind == "port" and y1 > y_top
            current = self.current * sum(len(self.rows[r][0]) for r in beside) / self.device["m"]
            if top:
                sheet.stack("Metal2", "TopMetal1", x1, y0, x2, y1, current)
            else:
                capacity = sheet.stack("Metal2", "Metal5", x1, y0, x2, y1)
                if 4 * J_MX * (y1 - y0) < current or capacity < current:
                    raise ValueError("%s: a channel carries %.1f mA" % (self.device["name"], current * 1e3))
            mid = (y0 + y1) / 2
            for r in beside:
                y_body = y_top - r * (L + CHANNEL) - L
                for item in self.rows[r][0]:
                    x1, x2s = item["x"] + 0.02, item["x"] + item["device"]["w"] - 0.02
                    if top:
                        ya, yb = y_body + L + PAD[0], y1
                    elif y_body > mid:
                        ya, yb = mid + 0.15, y_body - PAD[0]
                    else:
                        ya, yb = y_body + L + PAD[0], mid - 0.15
                    sheet.box("Metal1", x1, ya, x2s, yb)
                    via_check(sheet.vias("Via1", x1, ya, x2s, yb), I_VIA, share, self.device["name"])
            if kind == "port":
                port_low = min(port_low, y0)
            else:
                inner.append((y0, y1))
        self.riser = y_top + PAD[0] + STRAP - port_low if port_low < y_top else 0.0
        if port_low < y_top:
            # rows below the first return to the port strap at the outer edge
            sheet.stack("Metal2", "Metal5", 0, port_low, STRAP, y_top + PAD[0] + STRAP)
            sheet.box("TopMetal1", 0, y_top + PAD[0], STRAP, y_top + PAD[0] + STRAP)
            sheet.vias("TopVia1", 0, y_top + PAD[0], STRAP, y_top + PAD[0] + STRAP)
        low = min([y0 for y0, _ in inner] + [y_inner[0]])
        high = max([y1 for _, y1 in inner] + [y_inner[1]])
        sheet.stack("Metal2", "Metal5", self.span, low, self.span + self.collector, high)


class Series:
    def __init__(self, legs, port_in, port_out):
        self.switch = legs["M1"][0]
        self.gate_res = legs["RG1"][0]
        drain, gate, source, body = self.switch["nets"]
        if body != "VSS":
            raise ValueError("%s body is not VSS" % self.switch["name"])
        inner_a = [n for n in legs["R1A"][0]["nets"][:2] if n != port_in]
        inner_b = [n for n in legs["R1B"][0]["nets"][:2] if n != port_out]
        if not inner_a or not inner_b or {drain, source} != {inner_a[0], inner_b[0]}:
            raise ValueError("%s does not join R1A and R1B" % self.switch["name"])
        rg = self.gate_res["nets"]
        if rg[2] != "VSS" or gate not in rg[:2]:
            raise ValueError("%s does not feed %s" % (self.gate_res["name"], self.switch["name"]))
        self.gate_port = rg[0] if rg[1] == gate else rg[1]
        self.current = min(I_PORT, V_RMS / (leg_ohms(legs["R1A"]) + leg_ohms(legs["R1B"])))
        self.halves = (Half(legs["R1A"], port_in, inner_a[0], self.current),
                       Half(legs["R1B"], port_out, inner_b[0], self.current))
        self.length = legs["R1A"][0]["l"]

    def plan(self, x0):
        left, right = self.halves
        ng, finger, active = switch_frame(self.switch)
        self.x0 = x0
        self.a_x0 = x0 + left.span + left.collector - 0.8
        self.m1_x = self.a_x0 + finger + 1.1
        self.b_x1 = self.m1_x + 1.65
        self.x1 = self.b_x1 - 0.8 + right.collector + right.span
        self.active = active

    def draw(self, sheet, y_top, y_m1, line, y_rg):
        left, right = self.halves
        y_inner = (y_m1, y_m1 + self.active)
        sheet.push(pya.DCplxTrans(pya.DVector(self.x0, 0)))
        left.draw(sheet, y_top, y_inner)
        sheet.pop()
        sheet.push(pya.DCplxTrans(1.0, 180, True, pya.DVector(self.x1, 0)))
        right.draw(sheet, y_top, y_inner)
        sheet.pop()

        # M1 turned by 90 degrees, its stripes of ma to the left and of mb to the right
        sheet.push(pya.DCplxTrans(1.0, 90, False, pya.DVector(self.m1_x, y_m1)))
        draw_switch(sheet, self.switch, self.m1_x - self.a_x0, self.m1_x - self.b_x1, -1)
        sheet.pop()

        # gate resistor along the band's foot; its right head rises to M1's gate column
        rg = self.gate_res
        column = self.m1_x + 0.34
        head = max(column, rg["l"] + 1.5)
        sheet.place("rhigh", {"w": um(rg["w"]), "l": um(rg["l"]), "b": "0"}, head - 0.205, y_rg, 90)
        head_y0, head_y1 = y_rg + 0.02, y_rg + rg["w"] - 0.02
        right_head = (head - 0.205, head + 0.205)
        left_head = (head - 0.205 - rg["l"] - 0.41, head - 0.205 - rg["l"])
        sheet.stack("Metal1", "Metal3", right_head[0], head_y0, right_head[1], head_y1)
        sheet.stack("Metal1", "Metal3", left_head[0], head_y0, left_head[1], head_y1)
        if head == column:
            sheet.box("Metal3", column - 0.2, head_y0, column + 0.2, y_m1 - 0.55)
        else:
            y_jog = y_m1 - 1.9
            sheet.box("Metal3", right_head[0], head_y0, right_head[1], y_jog + 0.4)
            sheet.box("Metal2", column - 0.2, y_jog, right_head[1], y_jog + 0.4)
            sheet.box("Metal3", column - 0.2, y_jog, column + 0.2, y_m1 - 0.55)
            sheet.vias("Via2", right_head[0], y_jog, right_head[1], y_jog + 0.4)
            sheet.vias("Via2", column - 0.2, y_jog, column + 0.2, y_jog + 0.4)
        sheet.box("Metal3", left_head[0], head_y0, left_head[1], line["y1"])
        sheet.vias("Via2", left_head[0], line["y0"], left_head[1], line["y1"])
        line["x2"] = max(line["x2"], left_head[1] + 0.3)
        line["x1"] = min(line["x1"], left_head[0] - 0.3)


# ---------------------------------------------------------------------------
# Branch: input shunt, series leg, output shunt in one band
# ---------------------------------------------------------------------------

def draw_branch(sheet, branch, legs, y0):
    port_in, port_out = "I%d" % branch, "O%d" % branch
    shunts = [Shunt("i", legs, port_in), Shunt("o", legs, port_out)]
    series = Series(legs, port_in, port_out)
    for shunt in shunts:
        shunt.plan()
    series.plan(shunts[0].x_end + 0.6)
    right = series.x1 + 0.6 + shunts[1].x_end

    # control lines along the foot, over the gate resistor
    y_rg = 0.5
    gate_nets = [series.gate_port]
    for shunt in shunts:
        for _, _, switch in shunt.subs:
            if switch["nets"][1] not in gate_nets:
                gate_nets.append(switch["nets"][1])
    lines, y = {}, y_rg + series.gate_res["w"] + GAP
    for net in gate_nets:
        lines[net] = {"y0": y, "y1": y + LINE, "x1": 0.0, "x2": right if net != series.gate_port else 1.0}
        y += CONTROL
    lines_top = y - CONTROL + LINE
    y_top = snap(lines_top + 0.6 - min(s.y_vss for s in shunts))
    ng, finger, active = switch_frame(series.switch)
    y_m1 = snap(max(y_top - series.length - active, lines_top + 2.6))
    if y_m1 + active > y_top:
        raise ValueError("M1 of branch %d is taller than its band" % branch)

    sheet.push(pya.DCplxTrans(pya.DVector(0, y0)))
    for shunt, trans in ((shunts[0], pya.DCplxTrans()),
                         (shunts[1], pya.DCplxTrans(1.0, 180, True, pya.DVector(right, 0)))):
        sheet.push(trans)
        shunt.draw(sheet, y_top, lines)
        sheet.pop()
    series.draw(sheet, y_top, y_m1, lines[series.gate_port], y_rg)

    # ports
    strap = (y_top + PAD[0], y_top + PAD[0] + STRAP)
    sheet.box("TopMetal1", 0, strap[0], series.x0 + series.halves[0].span, strap[1])
    sheet.box("TopMetal1", series.x1 - series.halves[1].span, strap[0], right, strap[1])
    sheet.label("TopMetal1", port_in, 0, strap[0], STRAP, strap[1])
    sheet.label("TopMetal1", port_out, right - STRAP, strap[0], right, strap[1])

    # RF wires from the pin: over the shunt array, then on to the middle of R1
    for shunt, half in zip(shunts, series.halves):
        first = shunt.columns[0]["x"]
        array = shunt.columns[-1]["x"] + shunt.columns[-1]["w"]
        to_half = series.x0 + half.span / 2 if half is series.halves[0] else right - series.x1 + half.span / 2
        pieces = [("TopMetal1", "pin", first - STRAP / 2, STRAP),
                  ("Metal1-TopMetal1", "over shunt", array - first, STRAP),
                  ("TopMetal1", "to R1", to_half - array, STRAP)]
        if half.riser:
            pieces.append(("Metal2-5", "R1 riser", half.riser, STRAP))
        sheet.wires.append(("rf", shunt.port, shunt.port, pieces))
        sheet.wires.extend(shunt.wires)
    for net, line in lines.items():
        sheet.box("Metal2", line["x1"], line["y0"], line["x2"], line["y1"])
        sheet.label("Metal2", net, line["x1"], line["y0"], line["x1"] + 0.5, line["y1"])
    sheet.pop()
    return y0 + strap[1]


# ---------------------------------------------------------------------------
# Wire resistance
# ---------------------------------------------------------------------------
# Sheet resistances from the kit's typical interconnect description. A wire
# is counted in squares of its own width, and a stack of metals as their
# sheets in parallel. Vias are left out.

RETURN_LIMIT = 1.0      # ohm, every shunt return
ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"


def sheet_resistances(path):
    found = {}
    for line in open(path):
        match = re.match(r"\s*CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ\s*=\s*([0-9.eE+-]+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [m for m in METALS if m not in found]
    if missing:
        raise ValueError("%s gives no sheet resistance for %s" % (path, " ".join(missing)))
    found["Metal2-5"] = 1.0 / sum(1.0 / found[m] for m in ("Metal2", "Metal3", "Metal4", "Metal5"))
    found["Metal1-TopMetal1"] = 1.0 / sum(1.0 / found[m] for m in METALS)
    return found


def report_wires(wires):
    if not os.environ.get("PDK_ROOT"):
        raise ValueError("PDK_ROOT is not set, so the kit's sheet resistances cannot be read")
    itf = os.path.join(os.environ["PDK_ROOT"], ITF)
    sheets = sheet_resistances(itf)
    print("att_core wires, sheet resistances from %s" % itf)
    over = []
    for kind, net, port, pieces in wires:
        squares = [length / width for _, _, length, width in pieces]
        ohms = sum(sq * sheets[layer] for sq, (layer, _, _, _) in zip(squares, pieces))
        parts = " + ".join("%s %s %.1f/%.2f um %.1f sq" % (what, layer, length, width, sq)
                           for sq, (layer, what, length, width) in zip(squares, pieces))
        where = net if kind == "rf" else "%s at %s" % (net, port)
        print("%-6s %-12s %6.3f ohm  %s" % (kind, where, ohms, parts))
        if kind == "return" and ohms > RETURN_LIMIT:
            over.append("%s at %s" % (net, port))
    if over:
        raise ValueError("returns above %.1f ohm: %s" % (RETURN_LIMIT, ", ".join(over)))


def main():
    ports, devices = read_netlist(NETLIST)
    found = branches(devices)
    sheet = Sheet()
    y = 0.0
    for branch in sorted(found):
        y = draw_branch(sheet, branch, found[branch], y) + 1.0
    labels = set()
    for index in sheet.layout.layer_indexes():
        for shape in sheet.cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    missing = [p for p in ports if p not in labels]
    if missing:
        raise ValueError("ports without a label: %s" % " ".join(missing))
    strays = sorted(labels - set(ports))
    if strays:
        raise ValueError("labels of no port: %s" % " ".join(strays))
    report_wires(sheet.wires)
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    sheet.layout.write(OUTPUT)
    box = sheet.cell.dbbox()
    print("att_core: %d devices, %.1f x %.1f um, written to %s" % (len(devices), box.width(), box.height(), OUTPUT))


main()
