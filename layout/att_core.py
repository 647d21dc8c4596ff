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
# +10 dBm at a 50 ohm port is 1 V peak and 20 mA peak. Every width and via
# count below takes the peak current of its own path, found from the branch's
# strips with the switches ideal and every trim sub-leg on, against the DC
# limits of the SG13G2 process specification (section 2.15, 11 years at
# 105 C): Metal1 1 mA/um, Metal2 to Metal5 2 mA/um (0.6 mA at most for a
# line of 0.3 um), TopMetal1 15 mA/um, 0.4 mA a via from Via1 to Via4 and
# 1.4 mA a TopVia1. The peak against a DC limit leaves margin for RF.

V_PEAK = 1.0
I_PORT = 20e-3
J_M1 = 1e-3
J_MX = 2e-3
J_TM1 = 15e-3
I_VIA = 0.4e-3

# ---------------------------------------------------------------------------
# Kit figures
# ---------------------------------------------------------------------------

RSH_RPPD = 260.0        # ohm/sq
REND_RPPD = 35.0        # ohm.um a strip end
GRID = 0.005
HEAD = 0.43             # rppd contact head beyond the body
STRIP_GAP = 0.40        # body to body, implants of neighbours merge
TAP_GAP = 0.80          # rppd body to ptap Activ
TAP_W = 0.80
FINGER = 0.51           # nmos finger pitch
GAP = 0.60              # metal to metal near wide lines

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
RISER = 0.64            # height of a strip's stack to the port bus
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


def chain(parts, start):
    """Walk a leg of strips in series from net start; return strips with their top and bottom nets."""
    strips, node, top = [], start, True
    for device in parts:
        if device["model"] != "rppd":
            raise ValueError("%s is no rppd strip" % device["name"])
        first, second, body = device["nets"]
        if body != "VSS":
            raise ValueError("%s body is not VSS" % device["name"])
        if node not in (first, second):
            raise ValueError("%s does not continue the chain at %s" % (device["name"], node))
        other = second if node == first else first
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
            limit = 1.4e-3 if VIAS[level] == "TopVia1" else I_VIA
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


# ---------------------------------------------------------------------------
# Rows of strips
# ---------------------------------------------------------------------------

def centroid_order(groups):
    """One row, mirror symmetric: each group's units are split over both halves."""
    half, middle = [], []
    for key, count in groups:
        for unit in range(count // 2):
            half.append(((unit + 0.5) / (count // 2), key))
        if count % 2:
            middle.append(key)
    half.sort(key=lambda item: item[0])
    left = [key for _, key in half]
    ordered_middle = []
    for i, key in enumerate(sorted(middle)):
        if i % 2:
            ordered_middle.append(key)
        else:
            ordered_middle.insert(0, key)
    return left + ordered_middle + left[::-1]


def place_row(strips, x0):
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
    taps = [x0, x]
    return dummies, taps, x + TAP_W


def draw_row(sheet, strips, dummies, taps, y_body, length):
    y0, y1 = y_body - HEAD, y_body + length + HEAD
    for item in strips + dummies:
        strip(sheet, item["device"], item["x"], y_body)
    # one implant over the row, so that no sliver is left between strips
    x1 = min(item["x"] for item in dummies)
    x2 = max(item["x"] + item["device"]["w"] for item in dummies)
    sheet.box("pSD", x1 - 0.18, y_body - 0.61, x2 + 0.18, y_body + length + 0.61)
    sheet.box("EXTBlock", x1 - 0.2, y_body - 0.61, x2 + 0.2, y_body + length + 0.61)
    for x in taps:
        ptap(sheet, x, y0, x + TAP_W, y1)
        sheet.box("Metal1", x + 0.17, y0, x + TAP_W - 0.17, y1)
    # dummies are shorted to the ptap beside them
    for item, x in zip(dummies, taps):
        w = item["device"]["w"]
        tap_edge = (x + TAP_W - 0.17) if x < item["x"] else (x + 0.17)
        for ya, yb in ((y0, y_body), (y_body + length, y1)):
            sheet.box("Metal1", min(item["x"] + 0.02, tap_edge), ya, max(item["x"] + w - 0.02, tap_edge), yb)


OVER = set()


def stub(sheet, item, y_head, y_track0, y_track1, current):
    """Metal1 from a strip head to its Metal2 track, with vias in the overlap."""
    x1, x2 = item["x"] + 0.02, item["x"] + item["device"]["w"] - 0.02
    # The stub is as wide as the kit's head, so a strip over its head's rating is a sizing matter
    if (x2 - x1) * J_M1 < current and item["device"]["name"] not in OVER:
        OVER.add(item["device"]["name"])
        print("att_core: %s carries %.2f mA peak, over the %.2f mA of its %.2f um head (Metal1 %g mA/um)"
              % (item["device"]["name"], current * 1e3, (x2 - x1) * J_M1 * 1e3, x2 - x1, J_M1 * 1e3))
    sheet.box("Metal1", x1, min(y_head, y_track0), x2, max(y_head, y_track1))
    count = sheet.vias("Via1", x1, y_track0, x2, y_track1)
    if count * I_VIA < current:
        raise ValueError("%s: %d vias for %.2f mA" % (item["device"]["name"], count, current * 1e3))


def fit(length, size, space, enc):
    return max(0, int((length - 2 * (enc + GRID) + space) / (size + space) + 1e-6))


def riser_height(width, current):
    """Height of a strip's via stack that carries its current to the port bus."""
    width -= 0.04
    rows = math.ceil(current / (I_VIA * max(1, fit(width, 0.19, 0.29, 0.05))))
    top_rows = math.ceil(current / (1.4e-3 * max(1, fit(max(width, 0.64), 0.42, 0.42, 0.1))))
    return snap(max(RISER, rows * 0.48 - 0.29 + 0.12, top_rows * 0.84 - 0.42 + 0.2) + 0.03)


def riser(sheet, item, y_head, bus, current):
    """Metal1 from a strip head up to the TopMetal1 port bus, stacked through every level."""
    x1, x2 = item["x"] + 0.02, item["x"] + item["device"]["w"] - 0.02
    y1 = bus["y0"] + 0.5
    y2 = y1 + riser_height(item["device"]["w"], current)
    sheet.box("Metal1", x1, y_head, x2, y2)
    for level in range(1, 4):
        sheet.box(METALS[level], x1, y1, x2, y2)
    centre = (x1 + x2) / 2
    m5 = (min(x1, centre - 0.32), max(x2, centre + 0.32))
    sheet.box("Metal5", m5[0], y1, m5[1], y2)
    counts = [sheet.vias(via, x1, y1, x2, y2) for via in VIAS[:4]]
    counts.append(sheet.vias("TopVia1", m5[0], y1, m5[1], y2, enc=0.1))
    if min(counts[:4]) * I_VIA < current or counts[4] * 1.4e-3 < current:
        raise ValueError("%s: too few vias to the port bus" % item["device"]["name"])


class Channel:
    """Horizontal Metal2 tracks, one per net, stacked away from the row."""

    def __init__(self, direction):
        self.direction = direction
        self.tracks = {}
        self.order = []

    def want(self, net, x1, x2, width):
        if net in self.tracks:
            track = self.tracks[net]
            track["x1"], track["x2"] = min(track["x1"], x1), max(track["x2"], x2)
            track["w"] = max(track["w"], width)
        else:
            self.tracks[net] = {"x1": x1, "x2": x2, "w": width}
            self.order.append(net)

    def height(self):
        return sum(self.tracks[n]["w"] + GAP for n in self.order)

    def assign(self, edge):
        """Stack the tracks from edge outwards; edge is the row side."""
        y = edge
        for net in self.order:
            track = self.tracks[net]
            if self.direction < 0:
                track["y1"], track["y0"] = y - GAP, y - GAP - track["w"]
                y = track["y0"]
            else:
                track["y0"], track["y1"] = y + GAP, y + GAP + track["w"]
                y = track["y1"]
        return y

    def draw(self, sheet):
        for net in self.order:
            t = self.tracks[net]
            sheet.box("Metal2", t["x1"], t["y0"], t["x2"], t["y1"])


# ---------------------------------------------------------------------------
# Shunt leg: interleaved row over its switches
# ---------------------------------------------------------------------------
# Drawn from the cell edge inwards; the output leg is the same drawing
# mirrored about the branch's centre line.

class Shunt:
    def __init__(self, side, legs, port):
        self.side, self.port = side, port
        self.subs = [("S", legs["RS" + side], legs["MS" + side][0])]
        index = 0
        while "RT%s%d" % (side, index) in legs:
            self.subs.append((str(index), legs["RT%s%d" % (side, index)], legs["MT%s%d" % (side, index)][0]))
            index += 1
        self.strips, self.ends, self.currents = {}, {}, {}
        for key, parts, switch in self.subs:
            strips, end, end_top = chain(parts, port)
            drain, gate, source, body = switch["nets"]
            if "VSS" not in (drain, source) or body != "VSS":
                raise ValueError("%s does not return to VSS" % switch["name"])
            if (source if drain == "VSS" else drain) != end:
                raise ValueError("%s does not end on %s" % (switch["name"], end))
            self.strips[key] = strips
            self.ends[key] = (end, end_top)
            self.currents[key] = min(I_PORT, V_PEAK / leg_ohms(parts))
        self.total = min(I_PORT, sum(self.currents.values()))
        self.length = self.subs[0][1][0]["l"]
        for _, parts, _ in self.subs:
            for device in parts:
                if abs(device["l"] - self.length) > 1e-6:
                    raise ValueError("%s: the strips of one row share one length" % device["name"])

    def plan(self):
        order = centroid_order([(key, len(self.strips[key])) for key, _, _ in self.subs])
        queues = {key: list(self.strips[key]) for key, _, _ in self.subs}
        self.row = [dict(queues[key].pop(0), key=key) for key in order]
        self.dummies, self.taps, row_end = place_row(self.row, 0.5)

        # switches side by side below the row, between the row's ptaps
        x = self.taps[0] + TAP_W + 1.5
        self.switch_x = {}
        for key, _, switch in self.subs:
            self.switch_x[key] = x
            x += switch_frame(switch)[2] + 2.2
        if x > self.taps[1] - 0.5:
            self.taps[1] = snap(x + 0.5)
        self.finger_max = max(switch_frame(s)[1] for _, _, s in self.subs)

        # tracks, one per net, and a jumper where a chain ends on top
        self.top, self.bottom = Channel(+1), Channel(-1)
        self.jumpers = []
        for item in self.row:
            w = width_for(self.currents[item["key"]])
            x1, x2 = item["x"], item["x"] + item["device"]["w"]
            if item["top"] != self.port:
                self.top.want(item["top"], x1, x2, w)
            if item["bottom"] == self.port:
                raise ValueError("%s: a chain returns to its port" % item["device"]["name"])
            self.bottom.want(item["bottom"], x1, x2, w)
        # every sub-leg track runs over the whole bank of switches
        bank = (min(self.switch_x.values()),
                max(self.switch_x[k] + switch_frame(s)[2] for k, _, s in self.subs))
        for key, _, switch in self.subs:
            end, end_top = self.ends[key]
            self.bottom.want(end, bank[0], bank[1], width_for(self.currents[key]))
            if end_top:
                self.jumpers.append(end)
        self.jump_x = self.taps[1] + TAP_W + 0.8
        self.width = self.jump_x + 1.2 * len(self.jumpers) + 0.6

    def draw(self, sheet, y_body, y_switch, a_top, y_vss, vss_height, lines, bus):
        L = self.length
        draw_row(sheet, self.row, self.dummies, self.taps, y_body, L)

        # jumpers between the channels sit beyond the inner ptap
        x = self.jump_x
        for net in self.jumpers:
            top, bottom = self.top.tracks[net], self.bottom.tracks[net]
            for track in (top, bottom):
                track["x2"] = max(track["x2"], x + 0.6)
                sheet.stack("Metal2", "Metal4", x, track["y0"], x + 0.6, track["y1"])
            sheet.box("Metal4", x, bottom["y0"], x + 0.6, top["y1"])
            x += 1.2
        self.top.draw(sheet)
        self.bottom.draw(sheet)

        # strip heads to their tracks
        for item in self.row:
            current = self.currents[item["key"]] / item["device"]["m"]
            if item["top"] == self.port:
                riser(sheet, item, y_body + L + HEAD - 0.1, bus, current)
            else:
                top = self.top.tracks[item["top"]]
                stub(sheet, item, y_body + L + HEAD - 0.1, top["y0"], top["y1"], current)
            bottom = self.bottom.tracks[item["bottom"]]
            stub(sheet, item, y_body - HEAD + 0.1, bottom["y0"], bottom["y1"], current)

        # switches: drains up to their track on Metal3, sources down to VSS
        gate_columns = []
        for key, _, switch in self.subs:
            track = self.bottom.tracks[self.ends[key][0]]
            x_sw = self.switch_x[key]
            sheet.push(pya.DCplxTrans(pya.DVector(x_sw, y_switch)))
            gate_x, a_centres, _ = draw_switch(sheet, switch, a_top - y_switch, y_vss + vss_height - 0.4 - y_switch, +1)
            sheet.pop()
            for c in a_centres:
                sheet.box("Metal3", x_sw + c - 0.38, a_top - 0.8, x_sw + c + 0.38, track["y1"])
                sheet.vias("Via2", x_sw + c - 0.38, a_top - 0.8, x_sw + c + 0.38, a_top)
                sheet.vias("Via2", x_sw + c - 0.38, track["y0"], x_sw + c + 0.38, track["y1"])
            line = lines[switch["nets"][1]]
            gx = x_sw + gate_x
            gate_columns.append(gx)
            sheet.box("Metal3", gx - 0.2, line["y0"], gx + 0.2, y_switch - 0.14)
            sheet.vias("Via2", gx - 0.2, line["y0"], gx + 0.2, line["y1"])

        # VSS: collector, ptap under the switches, row ptaps, stacks to the strap
        x_end = self.taps[1] + TAP_W
        sheet.box("Metal2", 0.5, y_vss, x_end, y_vss + vss_height)
        tap_x1, tap_x2 = self.taps[0] + TAP_W + 0.6, x_end - TAP_W - 0.6
        ptap(sheet, tap_x1, y_vss + 0.3, tap_x2, y_vss + 0.3 + TAP_W)
        sheet.box("Metal1", tap_x1 + 0.17, y_vss + 0.47, tap_x2 - 0.17, y_vss + 0.3 + TAP_W - 0.17)
        sheet.vias("Via1", tap_x1 + 0.17, y_vss + 0.47, tap_x2 - 0.17, y_vss + 0.3 + TAP_W - 0.17)
        for x in self.taps:
            tap_drop(sheet, x, y_vss, vss_height, y_body)
        x, capacity = tap_x1, 0.0
        while x + 3.0 <= x_end - 0.5:
            if all(abs(x + 1.5 - g) > 2.2 for g in gate_columns):
                capacity += sheet.stack("Metal2", "TopMetal1", x, y_vss + 0.1, x + 3.0, y_vss + vss_height - 0.1)
                x += 3.6
            else:
                x += 0.2
        if capacity < self.total:
            raise ValueError("VSS stacks carry %.1f mA of %.1f mA" % (capacity * 1e3, self.total * 1e3))
        sheet.box("TopMetal1", 0, y_vss, x_end, y_vss + vss_height)
        sheet.label("TopMetal1", "VSS", 0, y_vss, 1.64, y_vss + vss_height)
        return x_end


def tap_drop(sheet, x, y_vss, vss_height, y_body):
    """Metal1 from a row's ptap down to the VSS collector."""
    sheet.box("Metal1", x + 0.17, y_vss + 0.1, x + TAP_W - 0.17, y_body - HEAD)
    sheet.vias("Via1", x + 0.17, y_vss + 0.1, x + TAP_W - 0.17, y_vss + vss_height - 0.1)


# ---------------------------------------------------------------------------
# Series leg: R1A, M1 turned on its side, R1B
# ---------------------------------------------------------------------------

class Series:
    def __init__(self, legs, port_in, port_out):
        self.switch = legs["M1"][0]
        self.gate_res = legs["RG1"][0]
        self.left, left_end, left_top = chain(legs["R1A"], port_in)
        self.right, right_end, right_top = chain(legs["R1B"], port_out)
        if left_top or right_top:
            raise ValueError("an R1 half with an even count of strips in series is not drawn")
        drain, gate, source, body = self.switch["nets"]
        if body != "VSS" or {drain, source} != {left_end, right_end}:
            raise ValueError("%s does not join R1A and R1B" % self.switch["name"])
        rg = self.gate_res["nets"]
        if rg[2] != "VSS" or gate not in rg[:2]:
            raise ValueError("%s does not feed %s" % (self.gate_res["name"], self.switch["name"]))
        self.gate_port = rg[0] if rg[1] == gate else rg[1]
        self.current = min(I_PORT, V_PEAK / (leg_ohms(legs["R1A"]) + leg_ohms(legs["R1B"])))
        self.length = legs["R1A"][0]["l"]
        self.collector = width_for(self.current)

    def plan(self, x0):
        self.x0 = x0
        self.left_dummies, self.left_taps, x = place_row(self.left, x0)
        ng, finger, active = switch_frame(self.switch)
        self.a_x0 = x + 1.0
        self.m1_x = self.a_x0 + self.collector + 0.6 + finger
        self.b_x1 = self.m1_x + 0.9 + self.collector
        self.right_dummies, self.right_taps, x = place_row(self.right, self.b_x1 + 1.0)
        self.x1 = x
        self.active = active

    def draw(self, sheet, y_body, y_m1, y_track, y_vss, vss_height, line, y_rg, buses):
        L = self.length
        for strips, dummies, taps in ((self.left, self.left_dummies, self.left_taps),
                                      (self.right, self.right_dummies, self.right_taps)):
            draw_row(sheet, strips, dummies, taps, y_body, L)
            for x in taps:
                tap_drop(sheet, x, y_vss, vss_height, y_body)
        w = self.collector

        # ma and mb share one slot of the lower channel
        ma = {"y0": y_track - w, "y1": y_track}
        sheet.box("Metal2", self.left[0]["x"] - 0.2, y_track - w, self.a_x0 + w, y_track)
        sheet.box("Metal2", self.b_x1 - w, y_track - w, self.right[-1]["x"] + self.right[-1]["device"]["w"] + 0.2, y_track)
        for strips, bus in ((self.left, buses[0]), (self.right, buses[1])):
            for item in strips:
                current = self.current / item["device"]["m"]
                stub(sheet, item, y_body - HEAD + 0.1, ma["y0"], ma["y1"], current)
                riser(sheet, item, y_body + L + HEAD - 0.1, bus, current)

        # M1 turned by 90 degrees, its stripes of ma to the left and of mb to the right
        sheet.push(pya.DCplxTrans(1.0, 90, False, pya.DVector(self.m1_x, y_m1)))
        draw_switch(sheet, self.switch, self.m1_x - self.a_x0, self.m1_x - self.b_x1, -1)
        sheet.pop()
        sheet.box("Metal2", self.a_x0, y_track - w, self.a_x0 + w, y_m1 + self.active)
        sheet.box("Metal2", self.b_x1 - w, y_track - w, self.b_x1, y_m1 + self.active)

        # gate resistor along the band's foot, its right head under M1's gate column
        rg = self.gate_res
        column = self.m1_x + 0.34
        sheet.place("rhigh", {"w": um(rg["w"]), "l": um(rg["l"]), "b": "0"}, column - 0.205, y_rg, 90)
        head_y0, head_y1 = y_rg + 0.02, y_rg + rg["w"] - 0.02
        right = (column - 0.205, column + 0.205)
        left = (column - 0.205 - rg["l"] - 0.41, column - 0.205 - rg["l"])
        sheet.stack("Metal1", "Metal3", right[0], head_y0, right[1], head_y1)
        sheet.stack("Metal1", "Metal3", left[0], head_y0, left[1], head_y1)
        sheet.box("Metal3", column - 0.2, head_y0, column + 0.2, y_m1 - 0.55)
        sheet.box("Metal3", left[0], head_y0, left[1], line["y1"])
        sheet.vias("Via2", left[0], line["y0"], left[1], line["y1"])
        line["x2"] = max(line["x2"], left[1] + 0.3)
        line["x1"] = min(line["x1"], left[0] - 0.3)


# ---------------------------------------------------------------------------
# Branch: input shunt, series leg, output shunt in one band
# ---------------------------------------------------------------------------

def draw_branch(sheet, branch, legs, y0):
    port_in, port_out = "I%d" % branch, "O%d" % branch
    shunts = [Shunt("i", legs, port_in), Shunt("o", legs, port_out)]
    series = Series(legs, port_in, port_out)
    for shunt in shunts:
        shunt.plan()
    series.plan(shunts[0].width + 1.0)
    right = series.x1 + 1.0 + shunts[1].width

    # heights from the foot upwards
    y_rg = 0.5
    gate_nets = [series.gate_port]
    for shunt in shunts:
        for _, _, switch in shunt.subs:
            if switch["nets"][1] not in gate_nets:
                gate_nets.append(switch["nets"][1])
    lines, y = {}, y_rg + series.gate_res["w"] + 1.2
    for net in gate_nets:
        lines[net] = {"y0": y, "y1": y + 0.5, "x1": 0.0, "x2": right if net != series.gate_port else 1.0}
        y += 1.1
    y_vss = y + 0.5
    vss_height = max(2.4, max(width_for(s.total) for s in shunts))
    y_switch = y_vss + vss_height + 1.6
    a_top = y_switch + max(s.finger_max for s in shunts) + 1.4
    lower = max(s.bottom.height() for s in shunts)
    L = max(series.length, max(s.length for s in shunts))
    y_body = snap(max(a_top + 0.6 + lower + HEAD,
                 y_vss + vss_height + 1.0 + series.collector + GAP + HEAD,
                 y_vss + vss_height + 1.0 + series.collector + GAP + 1.0 + series.active / 2 - series.length / 2))
    y_m1 = snap(y_body + series.length / 2 - series.active / 2)
    y_track = min(y_body - HEAD, y_m1 - 1.0) - GAP
    upper = y_body + L + HEAD
    for shunt in shunts:
        shunt.bottom.assign(y_body - HEAD)
        upper = max(upper, shunt.top.assign(y_body + shunt.length + HEAD))
    y_bus = max(upper, y_m1 + series.active + 0.3) + GAP
    risers = [riser_height(i["device"]["w"], s.currents[i["key"]] / i["device"]["m"])
              for s in shunts for i in s.row]
    risers += [riser_height(i["device"]["w"], series.current / i["device"]["m"])
               for i in series.left + series.right]
    bus_height = max(width_for(I_PORT, J_TM1, 2.0), max(risers) + 1.0)
    buses = ({"y0": y_bus, "y1": y_bus + bus_height}, {"y0": y_bus, "y1": y_bus + bus_height})

    sheet.push(pya.DCplxTrans(pya.DVector(0, y0)))
    ends = []
    for shunt, bus, trans in ((shunts[0], buses[0], pya.DCplxTrans()),
                              (shunts[1], buses[1], pya.DCplxTrans(1.0, 180, True, pya.DVector(right, 0)))):
        sheet.push(trans)
        ends.append(shunt.draw(sheet, y_body, y_switch, a_top, y_vss, vss_height, lines, bus))
        sheet.pop()
    series.draw(sheet, y_body, y_m1, y_track, y_vss, vss_height, lines[series.gate_port], y_rg, buses)

    # the row ptaps of the series leg join the VSS collector of their side
    sheet.box("Metal2", ends[0] - 0.5, y_vss, series.left_taps[1] + TAP_W, y_vss + vss_height)
    sheet.box("Metal2", series.right_taps[0], y_vss, right - ends[1] + 0.5, y_vss + vss_height)

    # ports
    x_in = series.left[-1]["x"] + series.left[-1]["device"]["w"] + 0.6
    x_out = series.right[0]["x"] - 0.6
    sheet.box("TopMetal1", 0, y_bus, x_in, y_bus + bus_height)
    sheet.box("TopMetal1", x_out, y_bus, right, y_bus + bus_height)
    sheet.label("TopMetal1", port_in, 0, y_bus, 1.64, y_bus + bus_height)
    sheet.label("TopMetal1", port_out, right - 1.64, y_bus, right, y_bus + bus_height)
    for net, line in lines.items():
        sheet.box("Metal2", line["x1"], line["y0"], line["x2"], line["y1"])
        sheet.label("Metal2", net, line["x1"], line["y0"], line["x1"] + 0.5, line["y1"])
    sheet.pop()
    return y0 + y_bus + bus_height


def main():
    ports, devices = read_netlist(NETLIST)
    found = branches(devices)
    sheet = Sheet()
    y = 0.0
    for branch in sorted(found):
        y = draw_branch(sheet, branch, found[branch], y) + 4.0
    labels = set()
    for index in sheet.layout.layer_indexes():
        for shape in sheet.cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    missing = [p for p in ports if p not in labels]
    if missing:
        raise ValueError("ports without a label: %s" % " ".join(missing))
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    sheet.layout.write(OUTPUT)
    box = sheet.cell.dbbox()
    print("att_core: %d devices, %.1f x %.1f um, written to %s" % (len(devices), box.width(), box.height(), OUTPUT))


main()
