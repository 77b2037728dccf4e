#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ttd_core.py  Drawn all-pass core with its tap throw
# ----------------------------------------------------------------------
# Run under $PYTHON_EXE (klayout module) with PDK_ROOT set. Writes the GDS
# named on the command line, build/gds/ttd_core.gds by default.

import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes preprocessed sources under fixed names
# in the temporary folder and removes them, so two drawings at once
# delete each other's files. Each drawing gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="ttd_core-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# ----------------------------------------------------------------------
# Device sizes, as in the circuit files of ttd_core
# ----------------------------------------------------------------------
# MOS: total width, length, fingers. rppd: width, length. cmim: side.

MOS = {
    "XM1":  (20.0,  0.13, 4),
    "XM2":  (20.0,  0.13, 4),
    "XMT":  (48.0,  0.50, 8),
    "XMF1": (18.0,  0.13, 4),
    "XMF2": (18.0,  0.13, 4),
    "XMS1": (24.0,  0.50, 4),
    "XMS2": (24.0,  0.50, 4),
    "XE1":  (21.0,  0.13, 4),
    "XE2":  (21.0,  0.13, 4),
    "XT1":  (12.0,  0.50, 2),
    "XT2":  (12.0,  0.50, 2),
    "XS2P": (15.92, 0.13, 4),
    "XS2N": (15.92, 0.13, 4),
    "XS1P": (7.81,  0.13, 2),
    "XS1N": (7.81,  0.13, 2),
    "XS0P": (3.825, 0.13, 1),
    "XS0N": (3.825, 0.13, 1),
    "XP1":  (16.0,  0.13, 4),
    "XP2":  (16.0,  0.13, 4),
    "XN1":  (2.0,   0.13, 2),
    "XN2":  (2.0,   0.13, 2),
}

RPPD = {
    "XRM1": (5.0, 3.52),
    "XRM2": (5.0, 3.52),
    "XB2P": (1.0, 2.84),
    "XB2N": (1.0, 2.84),
    "XB1P": (1.0, 6.06),
    "XB1N": (1.0, 6.06),
    "XB0P": (1.0, 12.63),
    "XB0N": (1.0, 12.63),
}

CMIM = {
    "XC1":  3.0,
    "XC2":  3.0,
    "XCX":  3.35,
}

# ----------------------------------------------------------------------
# Nets of each device
# ----------------------------------------------------------------------
# MOS: drain, gate, source. The drain takes the inner stripes.

TERMINALS = {
    "XM1":  ("outn", "inp",  "cs"),
    "XM2":  ("outp", "inn",  "cs"),
    "XMT":  ("cs",   "vbn",  "vss"),
    "XMF1": ("vdd",  "inp",  "fp"),
    "XMF2": ("vdd",  "inn",  "fn"),
    "XMS1": ("fp",   "vbn",  "vss"),
    "XMS2": ("fn",   "vbn",  "vss"),
    "XE1":  ("outp", "outn", "sp"),
    "XE2":  ("outn", "outp", "sn"),
    "XT1":  ("sp",   "vbn",  "vss"),
    "XT2":  ("sn",   "vbn",  "vss"),
    "XS2P": ("b2p",  "tg2",  "vdd"),
    "XS2N": ("b2n",  "tg2",  "vdd"),
    "XS1P": ("b1p",  "tg1",  "vdd"),
    "XS1N": ("b1n",  "tg1",  "vdd"),
    "XS0P": ("b0p",  "tg0",  "vdd"),
    "XS0N": ("b0n",  "tg0",  "vdd"),
    "XP1":  ("outp", "enb",  "selp"),
    "XP2":  ("outn", "enb",  "seln"),
    "XN1":  ("outp", "en",   "selp"),
    "XN2":  ("outn", "en",   "seln"),
}

# rppd: lower end, upper end
RESISTOR_ENDS = {
    "XRM1": ("outp", "vdd"), "XRM2": ("outn", "vdd"),
    "XB2P": ("outp", "b2p"), "XB2N": ("outn", "b2n"),
    "XB1P": ("outp", "b1p"), "XB1N": ("outn", "b1n"),
    "XB0P": ("outp", "b0p"), "XB0N": ("outn", "b0n"),
}

# cmim groups from left to right: units, top plate, bottom plate
CAPACITORS = [
    (("XC1",),         "outp", "fn"),
    (("XCX",),         "sp",   "sn"),
    (("XC2",),         "outn", "fp"),
]

PORTS = ["inp", "inn", "outp", "outn", "selp", "seln", "vbn",
         "tg0", "tg1", "tg2", "en", "enb", "vdd", "vss"]

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
# Rows from the bottom, each with the channel of Metal3 tracks below it.
# Tracks are listed from the bottom. A channel takes the drops going up
# from the row below on its lower tracks and those coming down from the
# row above on its upper tracks, so that no two drops of different nets
# meet on Metal2. The last channel lies above the trim switches.
#
# The tap's stripes leave a device on the side opposite to the stripes
# they alternate with (the throw's line side, the equaliser's sources),
# because side-by-side drops of the two nets added several fF to the tap.

CHANNELS = [
    ["vbn", "vss"],
    ["fp", "sp", "sn", "fn", "cs", "outp", "seln", "selp", "outn", "vss"],
    ["outp", "outn", "en", "enb", "vdd", "inp", "inn", "fp", "fn", "vss"],
    ["vdd"],
    ["sp", "sn", "vss", "outp", "outn"],
    ["outp", "outn"],
    ["b0p", "b0n", "b1p", "b1n", "b2p", "b2n", "vdd"],
    ["vdd", "tg0", "tg1", "tg2"],
]

# MIM units: one unit spacing inside a group, wider between groups so
# that the top plates of different nets keep the TopMetal1 space.
CMIM_INNER = 1.2
CMIM_OUTER = 2.0
ISLAND     = 0.81       # top-plate landing beyond the Metal5 plate



def mim_groups():
    """Left edge of each unit and its side, per group, centred on x = 0."""
    widths = [sum(CMIM[u] for u in units) + (len(units) - 1) * CMIM_INNER
              for units, _, _ in CAPACITORS]
    x = -(sum(widths) + CMIM_OUTER * (len(widths) - 1)) / 2
    groups = []
    for (units, top_net, bottom_net), width in zip(CAPACITORS, widths):
        starts = []
        for unit in units:
            starts.append((x + sum(CMIM[u] for u in units[:len(starts)]) + len(starts) * CMIM_INNER,
                           CMIM[unit]))
        groups.append((starts, width, top_net, bottom_net))
        x += width + CMIM_OUTER
    return groups


# Metal4 trunks joining the channels, mirrored about x = 0 where the net
# has a partner. The MIM nets land on theirs above the inner part of each
# outer unit (top plates) and under its outer part (bottom plates).
OUTER_LEFT, OUTER_SIDE = mim_groups()[-1][0][0]
TOP_LANDING    = OUTER_LEFT + 0.3 * OUTER_SIDE
BOTTOM_LANDING = OUTER_LEFT + 0.75 * OUTER_SIDE
TRUNKS = {
    "outp": -TOP_LANDING, "outn": TOP_LANDING,
    "fn":   -BOTTOM_LANDING, "fp": BOTTOM_LANDING,
    "sp":   -0.4, "sn": 0.8,
    "vss":  -13.8,
    "vdd":  13.8,
}

# Channels that begin with a ptap strip across the core, which keeps
# every NMOS within the latch-up distance of a substrate tie.
TAP_CHANNELS = {1, 3, 4}
TAP_STRIP    = 0.8

# Tracks of the tap and the capacitor nets keep a wider pitch, which
# trades channel height for less coupling on the nodes that set the delay.
QUIET     = {"outp", "outn", "sp", "sn", "fp", "fn"}
QUIET_GAP = 1.2

# The throw's own source and drain stripes couple each tap to its own
# line wire by 1.9 fF. In channel 1 each tap runs beside the other line
# wire at the plain pitch for the same coupling, so that an off throw
# feeds no line signal into its tap. The spans were set until the two
# extracted couplings of each tap agreed within 0.01 fF.
CROSSED = {("outp", "seln"), ("selp", "outn")}
SPANS = {
    (1, "outp"): (TRUNKS["outp"], 18.4),
    (1, "seln"): (5.5, 18.4),
    (1, "selp"): (-18.4, -6.35),
    (1, "outn"): (-18.4, TRUNKS["outn"]),
}

DEVICE_GAP = 1.6
RESISTOR_GAP = 2.4

# ----------------------------------------------------------------------
# Rules and layers
# ----------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "NWell": (31, 0), "Via2": (29, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

GRID      = 0.005
CONT      = 0.16
VIA       = 0.19
TOP_VIA   = 0.42
TRACK     = 0.30
TRACK_GAP = 0.60
TRUNK     = 0.30
DROP      = 0.20
PAD       = 0.31
BAR_LOW   = 0.37        # poly bar above the gate ends, one poly space away
BAR_HIGH  = 0.67
ROW_MARGIN = 0.9        # device edge to the channel's first or last track


class Drawing:
    """Shapes of the top cell, with the PCells placed as instances."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ttd_core")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        x, y = snap(x), snap(y)
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def text(self, layer, label, x, y):
        self.top.shapes(self.layers[layer]).insert(db.DText(label, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"PCell {name} {params} was not drawn")
            self.pcells[key] = cell
        cell = self.pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        return cell

    def shapes_of(self, cell, layer):
        index = self.layers[layer]
        return sorted((item.shape().dbox.transformed(item.dtrans())
                       for item in cell.begin_shapes_rec(index)), key=lambda b: (b.left, b.bottom))


def snap(value):
    """Every edge on the 5 nm grid of the kit."""
    return round(value / GRID) * GRID


def size(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text + "u"


# ----------------------------------------------------------------------
# Placed devices and their pins
# ----------------------------------------------------------------------
# A pin is (net, x, y, direction): a point on Metal1 where a Via1 lands
# and from which a Metal2 drop runs up or down to the net's track.

class MosGroup:
    """One PCell of equal fingers, each finger's gate and each stripe's net given."""

    def __init__(self, kind, finger, length, gates, stripes, name):
        self.kind = kind
        self.finger = finger
        self.length = length
        self.gates = gates
        self.stripes = stripes
        self.name = name
        self.pitch = length + 0.38
        self.width = len(gates) * self.pitch + 0.30
        self.height = finger

    def draw(self, drawing, x_centre, y, routes):
        x0 = snap(x_centre - self.width / 2)
        y = snap(y)
        params = {"w": size(self.finger * len(self.gates)), "l": size(self.length),
                  "ng": str(len(self.gates))}
        cell = drawing.pcell(self.kind, params, x0, y)
        active = max(drawing.shapes_of(cell, "Activ"), key=lambda b: b.area())
        height = active.height()
        stripe_x = [x0 + 0.15 + i * self.pitch for i in range(len(self.stripes))]
        finger_x = [x0 + 0.30 + 0.04 + i * self.pitch + self.length / 2 for i in range(len(self.gates))]
        pins = []

        # source and drain stripes
        for net, x in zip(self.stripes, stripe_x):
            direction = routes.get(net, "down")
            via_y = y + 0.30 if direction == "down" else y + height - 0.30
            drawing.box("Metal1", x - 0.105, via_y - 0.155, x + 0.105, via_y + 0.155)
            pins.append((net, x, via_y, direction))

        # gate bars, the first gate net above the device and the second below
        gate_nets = list(dict.fromkeys(self.gates))
        for side, net in zip(("top", "bottom"), gate_nets):
            fingers = [fx for fx, g in zip(finger_x, self.gates) if g == net]
            if side == "top":
                base, low, high = y + height, y + height + BAR_LOW, y + height + BAR_HIGH
                via_x = stripe_x[0] - 0.6
            else:
                base, low, high = y, y - BAR_LOW, y - BAR_HIGH
                via_x = stripe_x[-1] + 0.6
            bar_y = (low + high) / 2
            for fx in fingers:
                drawing.box("GatPoly", fx - self.length / 2, base, fx + self.length / 2, bar_y)
                drawing.square("Cont", fx, bar_y, CONT)
            drawing.box("GatPoly", fingers[0] - 0.15, low, fingers[-1] + 0.15, high)
            drawing.box("Metal1", min(fingers[0] - 0.13, via_x), bar_y - 0.08,
                        max(fingers[-1] + 0.13, via_x), bar_y + 0.08)
            drawing.square("Metal1", via_x, bar_y, PAD)
            pins.append((net, via_x, bar_y, routes.get(("gate", net), routes.get(net, "down"))))
        return pins, (x0, y - BAR_HIGH - 0.1, x0 + self.width, y + height + BAR_HIGH + 0.1)


class NTap:
    """n-well tie, 1 um wide for the buried-layer rule of the kit."""

    width = 1.0
    height = 1.0

    def draw(self, drawing, x_centre, y, routes):
        x0, y = snap(x_centre - 0.5), snap(y)
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, x0, y)
        drawing.box("Metal1", x0 + 0.08, y + 0.03, x0 + 0.92, y + 0.97)
        pins = [("vdd", x0 + 0.5, y + 0.5, routes.get("vdd", "down"))]
        return pins, (x0, y, x0 + 1.0, y + 1.0)


def simple(name, used=None):
    """Plain fingers of one device, or the first `used` of them."""
    width, length, fingers = MOS[name]
    drain, gate, source = TERMINALS[name]
    count = used or fingers
    stripes = [source if i % 2 == 0 else drain for i in range(count + 1)]
    kind = "pmos" if name.startswith(("XS", "XP")) else "nmos"
    return MosGroup(kind, width / fingers, length, [gate] * count, stripes, name)


def interdigitated(name_a, name_b):
    """ABBA fingers of two matched devices that share one terminal."""
    width, length, fingers = MOS[name_a]
    assert MOS[name_b] == MOS[name_a] and fingers % 2 == 0
    drain_a, gate_a, source_a = TERMINALS[name_a]
    drain_b, gate_b, source_b = TERMINALS[name_b]
    if source_a == source_b:
        own, shared = (drain_a, drain_b), source_a
    else:
        assert drain_a == drain_b
        own, shared = (source_a, source_b), drain_a
    letters = "ABBA" * (fingers // 2)
    stripes = []
    for i in range(2 * fingers + 1):
        if i % 2:
            stripes.append(shared)
        else:
            letter = letters[min(i, 2 * fingers - 1)]
            stripes.append(own[0] if letter == "A" else own[1])
    gates = [gate_a if letter == "A" else gate_b for letter in letters]
    return MosGroup("nmos", width / fingers, length, gates, stripes, name_a + name_b)


def dummy(like, kind="nmos"):
    """Two end fingers at the size of the neighbour, every terminal on vss."""
    return MosGroup(kind, like.finger, like.length, ["vss"] * 2, ["vss"] * 3, "dummy")


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def row_centres(groups, gap):
    total = sum(g.width for g in groups) + gap * (len(groups) - 1)
    x = -total / 2
    centres = []
    for group in groups:
        centres.append(x + group.width / 2)
        x += group.width + gap
    return centres


class Floorplan:
    def __init__(self, drawing):
        self.drawing = drawing
        self.pins = []          # (channel, net, x, y)
        self.tracks = {}        # (channel, net) -> y
        self.taps = []          # lower edges of the inner substrate strips
        self.extent = [0.0, 0.0, 0.0, 0.0]
        self.y = 0.0
        self.channel = 0

    def open_channel(self):
        nets = CHANNELS[self.channel]
        if self.channel in TAP_CHANNELS:
            self.taps.append(self.y + 0.4)
            self.y += 1.2
        y = self.y + ROW_MARGIN
        for i, net in enumerate(nets):
            crossed = (nets[i - 1], net) in CROSSED
            if i and (net in QUIET or nets[i - 1] in QUIET) and not crossed:
                y += QUIET_GAP - TRACK_GAP
            self.tracks[(self.channel, net)] = y
            y += TRACK_GAP
        self.y = y - TRACK_GAP + ROW_MARGIN

    def add_pins(self, pins):
        for net, x, y, direction in pins:
            channel = self.channel - 1 if direction == "down" else self.channel
            self.pins.append((channel, net, x, y))

    def grow(self, x1, y1, x2, y2):
        e = self.extent
        self.extent = [min(e[0], x1), min(e[1], y1), max(e[2], x2), max(e[3], y2)]

    def mos_row(self, groups, routes, gap=DEVICE_GAP, centres=None, top=False):
        """One row of devices, bottoms aligned or, where most pins go up,
        tops aligned; returns the box of each group."""
        self.open_channel()
        self.channel += 1
        low = self.y + BAR_HIGH + 0.1
        centres = centres or row_centres(groups, gap)
        tallest = max(group.height for group in groups)
        boxes = []
        for group, x in zip(groups, centres):
            y = low + (tallest - group.height if top else 0.0)
            pins, box = group.draw(self.drawing, x, y, routes)
            self.add_pins(pins)
            self.grow(*box)
            boxes.append(box)
        self.y = max(box[3] for box in boxes)
        return boxes

    def nwell(self, *boxes):
        x1 = min(b[0] for b in boxes) - 0.5
        x2 = max(b[2] for b in boxes) + 0.5
        y1 = min(b[1] for b in boxes) - 0.2
        y2 = max(b[3] for b in boxes) + 0.2
        self.drawing.box("NWell", x1, y1, x2, y2)
        self.grow(x1, y1, x2, y2)


def draw_core():
    drawing = Drawing()
    plan = Floorplan(drawing)

    # tails: sources to the channel below, drains up to the pair's channel
    tails = [simple(name) for name in ("XMS2", "XT1", "XMT", "XT2", "XMS1")]
    plan.mos_row(tails, {"vss": "down", "vbn": "down",
                         "fp": "up", "sp": "up", "cs": "up", "sn": "up", "fn": "up"})

    # pair with end dummies, the throw beside it with its PMOS in n-well islands
    pair = interdigitated("XM1", "XM2")
    row = [NTap(), simple("XP1"), simple("XN1"), dummy(pair), pair,
           dummy(pair), simple("XN2"), simple("XP2"), NTap()]
    routes = {net: "up" for net in ("inp", "inn", "outp", "outn", "en", "enb", "vdd")}
    boxes = plan.mos_row(row, routes, top=True)
    plan.nwell(*boxes[:2])
    plan.nwell(*boxes[-2:])

    # followers with end dummies
    followers = interdigitated("XMF1", "XMF2")
    plan.mos_row([dummy(followers), followers, dummy(followers)],
                 {"vdd": "up", "inp": "down", "inn": "down", "fp": "down", "fn": "down",
                  "vss": "down"})

    # C and Cx between the followers and the equaliser, close to both
    plan.open_channel()
    plan.channel += 1
    plan.y = mim_row(drawing, plan, plan.y + 2.0)

    # Equaliser as A BB A blocks, because its halves share no terminal
    # and cannot share diffusion.
    half = MOS["XE1"][2] // 2
    outer = simple("XE1", half)
    plan.mos_row([dummy(outer), outer, simple("XE2"), simple("XE1", half), dummy(outer)],
                 {"outp": "up", "outn": "up"}, top=True)

    # resistor columns, lower ends on the tap, each switch right above its branch
    resistors = ["XB0P", "XB1P", "XB2P", "XRM1", "XRM2", "XB2N", "XB1N", "XB0N"]
    widths = [RPPD[name][0] for name in resistors]
    total = sum(widths) + RESISTOR_GAP * (len(widths) - 1)
    column = {}
    x = -total / 2
    for name, width in zip(resistors, widths):
        column[name] = x + width / 2
        x += width + RESISTOR_GAP

    plan.open_channel()
    plan.channel += 1
    low = plan.y + 0.8
    length = max(l for _, l in RPPD.values())
    for name in resistors:
        width, res_length = RPPD[name]
        x0 = column[name] - width / 2
        drawing.pcell("rppd", {"w": size(width), "l": size(res_length), "b": "0"}, x0, low)
        lower, upper = RESISTOR_ENDS[name]
        count = max(1, int(round(width / 1.5)))
        heads = [column[name] + 1.5 * (i - (count - 1) / 2) for i in range(count)]
        for hx in heads:
            plan.pins.append((plan.channel - 1, lower, hx, low - 0.28))
            plan.pins.append((plan.channel, upper, hx, low + res_length + 0.28))
    plan.grow(column[resistors[0]] - 1, low - 0.6, column[resistors[-1]] + 1, low + length + 0.6)
    plan.y = low + length + 0.45

    # trim switches in one n-well, ties at its ends
    switches = ["XS0P", "XS1P", "XS2P", "XS2N", "XS1N", "XS0N"]
    over = {"XS0P": "XB0P", "XS1P": "XB1P", "XS2P": "XB2P",
            "XS2N": "XB2N", "XS1N": "XB1N", "XS0N": "XB0N"}
    row = [NTap()] + [simple(name) for name in switches] + [NTap()]
    centres = [column["XB0P"] - 2.5] + [column[over[n]] for n in switches] + [column["XB0N"] + 2.5]
    routes = {net: "up" for net in ("vdd", "tg0", "tg1", "tg2")}
    boxes = plan.mos_row(row, routes, centres=centres)
    plan.nwell(*boxes)
    plan.open_channel()

    wire(drawing, plan)
    ring(drawing, plan)
    return drawing


def mim_row(drawing, plan, y):
    """C and Cx units side by side, each group's plates joined."""
    for starts, width, top_net, bottom_net in mim_groups():
        x = starts[0][0]
        for start, side in starts:
            cell = drawing.pcell("cmim", {"w": size(side), "l": size(side)}, start, y)
            inset = drawing.shapes_of(cell, "TopMetal1")[0].left
        side = max(side for _, side in starts)
        drawing.box("Metal5", x - 0.6, y - 0.6, x + width + 0.6, y + side + 0.6)
        for (left, left_side), (right, _) in zip(starts, starts[1:]):
            drawing.box("TopMetal1", left + left_side - inset, y + inset,
                        right + inset, y + side - inset)

        # Bottom plate: a Metal5 tab down onto its trunk where the trunk
        # runs under the plate, else from the group's middle and along
        # Metal3 below the row, which holds no track.
        bx = TRUNKS[bottom_net]
        tab = bx if x - 0.3 < bx < x + width + 0.3 else x + width / 2
        drawing.box("Metal5", tab - 0.3, y - 1.6, tab + 0.3, y)
        drawing.square("Via4", tab, y - 1.3, VIA)
        if tab != bx:
            drawing.square("Metal4", tab, y - 1.3, 0.45)
            for end in (tab, bx):
                drawing.square("Via3", end, y - 1.3, VIA)
            drawing.box("Metal3", min(tab, bx) - 0.25, y - 1.45, max(tab, bx) + 0.25, y - 1.15)
        plan.pins.append(("mim", bottom_net, bx, y - 1.3))

        # top plate: TopMetal1 up to a Metal5 landing above the plate
        tx = TRUNKS[top_net]
        ty = y + side + 0.6 + ISLAND
        drawing.box("TopMetal1", tx - 0.82, y + side / 2, tx + 0.82, ty + 0.8)
        drawing.square("Metal5", tx, ty, 0.62)
        drawing.square("TopVia1", tx, ty, TOP_VIA)
        drawing.square("Via4", tx, ty, VIA)
        plan.pins.append(("mim", top_net, tx, ty))
        plan.grow(min(x, tx) - 1.0, y - 1.6, max(x + width, tx) + 1.0, max(y + side + 0.6, ty + 0.8))
    return y + max(CMIM.values()) + 0.6 + ISLAND + 0.8


# ----------------------------------------------------------------------
# Wiring: Metal2 drops, Metal3 tracks, Metal4 trunks
# ----------------------------------------------------------------------

def wire(drawing, plan):
    drops = {}
    heights = {}
    for channel, net, x, y in plan.pins:
        if channel == "mim":
            heights.setdefault(net, []).append(y)
            continue
        track = plan.tracks[(channel, net)]
        drawing.square("Via1", x, y, VIA)
        drawing.box("Metal2", x - DROP / 2, min(y, track) - 0.145, x + DROP / 2, max(y, track) + 0.145)
        drops.setdefault((channel, net), []).append(x)

    # Drops of one net closer than a Metal2 space are joined at the track
    # and share one Via2, to avoid a notch and merged cuts.
    for (channel, net), xs in drops.items():
        track = plan.tracks[(channel, net)]
        last = None
        for x in sorted(set(xs)):
            if last is not None and x - last < DROP + 0.21:
                drawing.box("Metal2", last, track - 0.145, x, track + 0.145)
                continue
            drawing.square("Via2", x, track, VIA)
            last = x

    track_ends = {}
    for (channel, net), y in plan.tracks.items():
        xs = drops.get((channel, net), []) + list(SPANS.get((channel, net), ()))
        if net in TRUNKS:
            xs = xs + [TRUNKS[net]]
            drawing.square("Via3", TRUNKS[net], y, VIA)
            heights.setdefault(net, []).append(y)
        if not xs:
            raise SystemExit(f"track {net} in channel {channel} has no pin")
        x1, x2 = min(xs) - 0.25, max(xs) + 0.25
        drawing.box("Metal3", x1, y - TRACK / 2, x2, y + TRACK / 2)
        track_ends[(channel, net)] = (x1, x2, y)

    for net, x in TRUNKS.items():
        ys = heights[net]
        drawing.box("Metal4", x - TRUNK / 2, min(ys) - 0.2, x + TRUNK / 2, max(ys) + 0.2)

    # port labels on the first track of each port
    for net in PORTS:
        channel = min(c for c, n in plan.tracks if n == net)
        x1, x2, y = track_ends[(channel, net)]
        drawing.box("Metal3.pin", x1, y - TRACK / 2, x2, y + TRACK / 2)
        drawing.text("Metal3.text", net, (x1 + x2) / 2, y)
    plan.track_ends = track_ends


def contact_margin(length):
    """Space from the end of a 1 um wide ptap1 strip to its first contact."""
    probe = db.Layout()
    probe.dbu = 0.001
    cell = probe.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": size(length)})
    layer = probe.layer(*LAYERS["Cont"])
    bottoms = [item.shape().dbox.transformed(item.dtrans()).bottom
               for item in cell.begin_shapes_rec(layer)]
    return min(bottoms)


def ring(drawing, plan):
    """ptap ring on vss, tied to the vss trunk at the bottom."""
    x1, y1, x2, y2 = plan.extent
    for (channel, net), (a, b, y) in plan.track_ends.items():
        x1, x2 = min(x1, a), max(x2, b)
        y1, y2 = min(y1, y - 1), max(y2, y + 1)
    x1, x2 = snap(x1 - 1.5), snap(x2 + 1.5)
    y1, y2 = snap(y1 - 1.5), snap(y2 + 1.5)
    side = 1.0

    # The side strips' PCell centres its contacts, so the ring is grown
    # until the end contacts clear those of the bottom and top strips.
    while contact_margin(y2 - y1 - 2 * side) < 0.12:
        y2 = snap(y2 + 0.05)
    inner = y2 - y1 - 2 * side
    drawing.pcell("ptap1", {"w": size(x2 - x1), "l": size(side)}, x1, y1)
    drawing.pcell("ptap1", {"w": size(x2 - x1), "l": size(side)}, x1, y2 - side)
    drawing.pcell("ptap1", {"w": size(side), "l": size(inner)}, x1, y1 + side)
    drawing.pcell("ptap1", {"w": size(side), "l": size(inner)}, x2 - side, y1 + side)
    for a, b, c, d in ((x1, y1, x2, y1 + side), (x1, y2 - side, x2, y2),
                       (x1, y1, x1 + side, y2), (x2 - side, y1, x2, y2)):
        drawing.box("Metal1", a + 0.08, b + 0.08, c - 0.08, d - 0.08)

    for y in plan.taps:
        drawing.pcell("ptap1", {"w": size(x2 - x1 - 2 * side - 0.6), "l": size(TAP_STRIP)},
                      x1 + side + 0.3, y)
        drawing.box("Metal1", x1 + 0.08, y + 0.08, x2 - 0.08, y + TAP_STRIP - 0.08)
        drawing.box("pSD", x1, y - 0.03, x2, y + TAP_STRIP + 0.03)

    # stack from the ring up to the vss trunk
    x = TRUNKS["vss"]
    y = y1 + side / 2
    drawing.square("Via1", x, y, VIA)
    drawing.square("Metal2", x, y, 0.45)
    drawing.square("Via2", x, y, VIA)
    drawing.square("Metal3", x, y, 0.45)
    drawing.square("Via3", x, y, VIA)
    bottom = plan.tracks[(0, "vss")]
    drawing.box("Metal4", x - TRUNK / 2, y - 0.2, x + TRUNK / 2, bottom)


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ttd_core.gds"
    drawing = draw_core()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    drawing.layout.write(target)
    box = drawing.top.dbbox()
    print(f"{target}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
