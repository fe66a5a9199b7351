# The CSPA core of spice/kamfe_core.spice, drawn by hand with IHP's PCells into
# build/layout/kamfe_core.gds:
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kamfe_core.py
#
# Rows of banks stand on supply rails with a channel of Metal3 tracks above each; every bank
# is strapped on Metal2 at its left and its straps run up to the tracks named for its channel.
# Nets that leave their channel climb on Metal4 at the cell's left edge, the servo's nanoampere
# nodes beside their own devices. The capacitors lie over the rows on Metal5 and TopMetal1.

import os

import pya

OUTPUT = "build/layout/kamfe_core.gds"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("kamfe_core")

NUMBERS = {"activ": 1, "poly": 5, "cont": 6, "metal1": 8, "psd": 14, "via1": 19, "metal2": 10,
           "via2": 29, "metal3": 30, "via3": 49, "metal4": 50, "via4": 66, "metal5": 67,
           "topvia1": 125, "topmetal1": 126, "nwell": 31, "text": 63}
layer = {name: layout.layer(number, 0) for name, number in NUMBERS.items()}
NOFILL_LAYERS = ("activ", "poly", "metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1")
NOFILL = [layout.layer(NUMBERS[name], 23) for name in NOFILL_LAYERS]

TRACK = 0.28
TRACK_PITCH = 0.56
GATE_STRAP, DRAIN_STRAP, SOURCE_STRAP = -1.2, -1.9, -2.6
RAIL = (-2.4, -0.9)


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(pya.DBox(grid(min(x0, x1)), grid(min(y0, y1)),
                                             grid(max(x0, x1)), grid(max(y0, y1))))


def square(cell, name, x, y, half):
    box(cell, name, x - half, y - half, x + half, y + half)


def via(cell, x, y, low, high, columns=1, rows=1):
    """Vias from Metal`low` to Metal`high` at (x, y), with pads on the metals between."""
    for number in range(low, high):
        for i in range(columns):
            for j in range(rows):
                square(cell, f"via{number}", x + 0.41 * (i - (columns - 1) / 2),
                       y + 0.41 * (j - (rows - 1) / 2), 0.095)
        if number > low:
            box(cell, f"metal{number}", x - 0.205 * columns - 0.05, y - 0.205 * rows - 0.05,
                x + 0.205 * columns + 0.05, y + 0.205 * rows + 0.05)


def pcell(name, parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


def shapes_of(cell, name):
    return sorted({(b.left, b.bottom, b.right, b.top) for b in
                   (s.dbox for s in cell.shapes(layer[name]).each())})


def transistor(cell, kind, x, y, w, l, ng, gate_via=True):
    """One PCell at (x, y) with its gate contacted above the channel; returns its stripes."""
    device = pcell(kind, {"w": f"{w * ng:.3f}u", "l": f"{l}u", "ng": ng})
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))
    stripes = [(a + x, b + y, c + x, d + y) for a, b, c, d in shapes_of(device, "metal1")]
    fingers = [(a + x, b + y, c + x, d + y) for a, b, c, d in shapes_of(device, "poly")]
    at = y + w
    for f in fingers:
        box(cell, "poly", f[0], f[3] - 0.01, f[2], at + 0.55)
    if l >= 0.5:
        contacts = [(f[0] + f[2]) / 2 for f in fingers]
        bar = (fingers[0][0], fingers[-1][2])
    else:
        contacts = [stripes[-1][2] + 0.57]
        bar = (fingers[0][0], contacts[0] + 0.15)
    box(cell, "poly", bar[0], at + 0.25, bar[1], at + 0.55)
    for cx in contacts:
        square(cell, "cont", cx, at + 0.40, 0.08)
        box(cell, "metal1", cx - 0.15, at + 0.24, cx + 0.15, at + 0.56)
        if gate_via:
            square(cell, "via1", cx, at + 0.40, 0.095)
    right = max(max(s[2] for s in stripes), contacts[-1] + 0.15)
    return stripes[0::2], stripes[1::2], contacts, at, right


def instance(c, kind, y, w, l, ng, gate_x, drain_x, source_x):
    """One PCell at height y with its gate, drain and source bars run left to their straps.
    A gate_x of None ties the gate to the source strap, as a dummy's is."""
    sources, drains, contacts, at, right = transistor(c, kind, 0.0, y, w, l, ng, gate_x is not None)
    if gate_x is None:
        box(c, "metal1", source_x - 0.15, at + 0.24, contacts[0] + 0.15, at + 0.56)
        square(c, "via1", source_x, at + 0.40, 0.095)
    else:
        box(c, "metal2", gate_x - 0.14, at + 0.255, contacts[-1] + 0.145, at + 0.545)
    for st in drains:
        box(c, "metal1", st[0], st[1], st[2], at + 1.2)
    box(c, "metal1", drain_x - 0.15, at + 0.85, drains[-1][2], at + 1.2)
    square(c, "via1", drain_x, at + 1.025, 0.095)
    for st in sources:
        box(c, "metal1", st[0], y - 0.6, st[2], st[3])
    box(c, "metal1", source_x - 0.15, y - 0.6, sources[-1][2], y - 0.34)
    square(c, "via1", source_x, y - 0.47, 0.095)
    return right


def strap(c, x, y0, y1):
    box(c, "metal2", x - 0.14, y0, x + 0.14, y1)


class Bank:
    """Identical PCells stacked in parallel, strapped on Metal2 at the left: gate innermost,
    then drain, then source. A diode joins drain and gate at both ends of its straps."""

    def __init__(self, name, kind, d, g, s, w, l, ng=1, count=1, rail=None, ties=False):
        self.name, self.kind, self.nets = name, kind, {"d": d, "g": g, "s": s}
        self.cell = c = layout.create_cell(name)
        pitch = w + 2.3
        right = max(instance(c, kind, i * pitch, w, l, ng, GATE_STRAP, DRAIN_STRAP, SOURCE_STRAP)
                    for i in range(count))
        self.top = self.strap_top = (count - 1) * pitch + w + 1.3
        self.strap_bottom = -0.7
        for x in (GATE_STRAP, DRAIN_STRAP, SOURCE_STRAP):
            strap(c, x, self.strap_bottom, self.top)
        if s == rail:
            strap(c, SOURCE_STRAP, RAIL[1] - 0.55, self.top)
            square(c, "via1", SOURCE_STRAP, RAIL[1] - 0.4, 0.095)
        self.pins = []
        if d == g:
            for y in (self.strap_bottom, self.top - 0.28):
                box(c, "metal2", DRAIN_STRAP - 0.14, y, GATE_STRAP + 0.14, y + 0.28)
            self.pins.append((d, DRAIN_STRAP))
        elif d == s:
            box(c, "metal2", SOURCE_STRAP - 0.14, self.top - 0.28, DRAIN_STRAP + 0.14, self.top)
            self.pins.append((g, GATE_STRAP))
        else:
            self.pins += [(g, GATE_STRAP), (d, DRAIN_STRAP)]
        if s != rail and d != s:
            self.pins.append((s, SOURCE_STRAP))
        self.left, self.right = -2.9, right + 0.3
        if kind == "pmos":
            box(c, "nwell", self.left, RAIL[0] - 0.3, self.right, self.top - 0.6)
        if ties:
            # Latch-up: N+ within 20 um of a substrate tie, so a tall bank gets a tie around it.
            guard(c, self.left, self.right + 1.0, self.top + 0.3, left=False)
            self.right += 1.3
            self.top += 1.0


def guard(cell, x0, x1, y_top, left=True):
    """Substrate ties up the sides and across the top, closing a ring with the row's rail."""
    for x in ((x0, x1 - 0.7) if left else (x1 - 0.7,)):
        tie(cell, x, RAIL[1] - 0.2, x + 0.7, y_top + 0.2)
    tie(cell, x0, y_top, x1, y_top + 0.7)


def tie(cell, x0, y0, x1, y1, kind="nmos"):
    """A substrate tie (nmos) or a well tie (pmos): Activ under contacted Metal1."""
    box(cell, "metal1", x0, y0, x1, y1)
    box(cell, "activ", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    if kind == "nmos":
        box(cell, "psd", x0, y0, x1, y1)
    nx, ny = max(1, int((x1 - x0 - 0.3) / 0.5)), max(1, int((y1 - y0 - 0.3) / 0.5))
    for i in range(nx):
        for j in range(ny):
            square(cell, "cont", x0 + (x1 - x0) * (i + 0.5) / nx, y0 + (y1 - y0) * (j + 0.5) / ny, 0.08)


class Row:
    """Blocks side by side on one rail, their pins facing the channel above (up) or below."""

    def __init__(self, kind, blocks, up=True, gap=0.8):
        self.kind, self.blocks, self.up = kind, blocks, up
        self.rail = "vssi" if kind == "nmos" else "vdda"
        x = 0.0
        for b in blocks:
            b.x = x - b.left
            x = b.x + b.right + gap
        self.length = x - gap
        self.height = max(b.top for b in blocks) + 0.4

    def place(self, y):
        self.y = y
        for b in self.blocks:
            top.insert(pya.DCellInstArray(b.cell.cell_index(), pya.DTrans(pya.DVector(b.x, y))))

    def pins(self):
        for b in self.blocks:
            for net, x in b.pins:
                if self.up:
                    yield net, b.x + x, self.y + b.strap_top
                else:
                    yield net, b.x + x, self.y + b.strap_bottom


def draw_rail(row, end, rows=2):
    """The row's tie under its blocks, on Metal4 trunks at both ends through via arrays."""
    y0, y1 = row.y + RAIL[0], row.y + RAIL[1]
    x0, x1 = trunk_x[row.rail], end
    tie(top, x0 - 0.6, y0, x1 + 0.6, y1, row.kind)
    if row.kind == "pmos":
        box(top, "nwell", x0 - 1.0, y0 - 0.3, x1 + 1.0, row.y + row.height - 0.6)
    # M1's 140 uA leaves its fingers, 7 to 49 um from the vssi trunk, along this 1.5 um Metal1
    # rail (135 mOhm/sq at the high corner: 0.35 mV) and climbs twelve vias a level (9 Ohm
    # each, three levels: 0.32 mV) to the trunk, where vssi is labelled: 0.67 mV in all.
    for x in (x0, x1):
        box(top, "metal1", x - 0.5, (y0 + y1) / 2 - 0.21 * rows - 0.05, x + 0.5, (y0 + y1) / 2 + 0.21 * rows + 0.05)
        via(top, x, (y0 + y1) / 2, 1, 4, columns=2, rows=rows)
        trunk_y[row.rail if x == x0 else "right_" + row.rail].append((y0 + y1) / 2)


class Block:
    """A hand-drawn cell with the same frame as a bank: pins on straps that end at strap_top
    (or strap_bottom in a row that faces down)."""

    def __init__(self, name):
        self.name, self.cell, self.pins = name, layout.create_cell(name), []
        self.strap_bottom = -0.7


# input device and its cascode, one array in one substrate ring
def input_array():
    b = Block("input_array")
    c = b.cell
    x = 1.5
    columns = []
    for name, ng in (("dummy_left", 1), ("xm1", 28), ("xmrinput", 1), ("dummy_right", 1)):
        dummy = name.startswith("dummy")
        lower = transistor(c, "nmos", x, 0.0, 5, 1, ng, not dummy)
        upper = transistor(c, "nmos", x, 6.45, 5, 0.5, ng, not dummy)
        columns.append((name, lower, upper))
        x = max(lower[4], upper[4]) + 0.8
    ring_right = x
    for name, (sources, drains, contacts, at, right), (csources, cdrains, ccontacts, cat, cright) in columns:
        for st in sources:
            box(c, "metal1", st[0], RAIL[1], st[2], st[3])
        for st in drains:
            box(c, "metal1", st[0], st[1], st[2], at + 1.2)
        for st in csources:
            box(c, "metal1", st[0], 5.85, st[2], st[3])
        for st in cdrains:
            box(c, "metal1", st[0], st[1], st[2], cat + 1.2)
        # the drain of each lower device is the source of the one above
        box(c, "metal1", min(drains[0][0], csources[0][0]), 5.85, max(drains[-1][2], csources[-1][2]), 6.2)
        box(c, "metal1", cdrains[0][0], cat + 0.85, cdrains[-1][2], cat + 1.2)
        if name == "dummy_left":
            for y in (at + 0.24, 5.85, cat + 0.24, cat + 0.85):
                box(c, "metal1", 0.0, y, contacts[0] + 0.15, y + 0.32 if y in (at + 0.24, cat + 0.24) else y + 0.35)
        if name == "dummy_right":
            for y in (at + 0.24, 5.85, cat + 0.24, cat + 0.85):
                box(c, "metal1", contacts[0] - 0.15, y, ring_right + 0.7, y + 0.32 if y in (at + 0.24, cat + 0.24) else y + 0.35)
        if name == "xm1":
            box(c, "metal2", -1.14, at + 0.255, contacts[-1] + 0.145, at + 0.545)
            box(c, "metal2", ccontacts[0] - 0.145, cat + 0.255, ring_right + 1.64, cat + 0.545)
            fold_x = (cdrains[0][0] + cdrains[-1][2]) / 2
            square(c, "via1", fold_x, cat + 1.025, 0.095)
            strap(c, fold_x, cat + 0.85, 15.0)
            b.pins.append(("fold", fold_x))
        if name == "xmrinput":
            box(c, "metal2", contacts[0] - 0.145, at + 0.255, ring_right + 2.34, at + 0.545)
            replica_x = (cdrains[0][0] + cdrains[0][2]) / 2
            box(c, "metal1", replica_x - 0.15, cat + 0.85, replica_x + 0.15, cat + 1.2)
            square(c, "via1", replica_x, cat + 1.025, 0.095)
            strap(c, replica_x, cat + 0.85, 15.0)
            b.pins.append(("replica_fold", replica_x))
        if name in ("xm1", "xmrinput"):
            b.labels = getattr(b, "labels", []) + [("drain" if name == "xm1" else "replica_drain",
                                                     (drains[0][0] + drains[0][2]) / 2, 6.0)]
    # ring, closed on the row's rail
    guard(c, 0.0, ring_right + 0.7, 13.5)
    strap(c, ring_right + 1.5, cat + 0.255, 15.0)
    strap(c, ring_right + 2.2, 5.255, 15.0)
    b.pins += [("cascode_n", ring_right + 1.5), ("replica", ring_right + 2.2)]
    # gate pin at the cell's edge, below the rail
    strap(c, -1.0, -2.9, 5.545)
    b.gate = (-1.0, -2.75)
    b.left, b.right, b.top, b.strap_top = -1.3, ring_right + 2.5, 14.6, 15.0
    return b


# Mf, the Mpz units and the VGF replica: one stack with dummies, strapped at the left
STACK_STRAPS = {"vgf": -1.2, "out": -1.9, "vssi": -2.6, "in": -3.3, "vg2": -4.0, "replica": -4.7,
                "f0_drain": -5.4}
STACK = [("xmfreplica", "f0_drain", "vgf", "replica"), ("dummy_stack_low", "vssi", None, "vssi"),
         ("xmpz1", "vg2", "vgf", "out"), ("xmpz2", "vg2", "vgf", "out"), ("xmf", "out", "vgf", "in"),
         ("xmpz3", "vg2", "vgf", "out"), ("xmpz4", "vg2", "vgf", "out"),
         ("dummy_stack_high", "vssi", None, "vssi")]


def feedback_stack():
    b = Block("feedback_stack")
    c = b.cell
    b.units = {}
    for i, (name, d, g, s) in enumerate(STACK):
        y = i * 4.3
        right = instance(c, "nmos", y, 2, 60, 1, g and STACK_STRAPS[g], STACK_STRAPS[d], STACK_STRAPS[s])
        b.units[name] = (right / 2, y + 1.0)
    b.strap_top = len(STACK) * 4.3 + 0.3
    for net, x in STACK_STRAPS.items():
        strap(c, x, LINES.get(net, 0.0) - 0.15 if net in LINES else -0.7, b.strap_top)
        if net in LINES:
            via(c, x, LINES[net], 2, 3)
        if net == "vssi":
            square(c, "via1", x, RAIL[1] - 0.4, 0.095)
            strap(c, x, SHIELDS[1] - 0.15, 0.0)
            for y in SHIELDS:
                via(c, x, y, 2, 3)
        elif net != "in":
            b.pins.append((net, x))
    b.left, b.right = -5.7, right + 0.3
    guard(c, b.left, b.right + 1.0, b.strap_top - 0.4, left=False)
    b.right += 1.3
    b.top = b.strap_top + 0.4
    return b


# Cf and the Cpz units: D Cpz Cpz Cf Cpz Cpz D, over nothing, tabs out below to the lines
# in, out and vg2 that the stack's straps reach under the rail. Grounded lines run between
# them, which keeps Cf and the Cpz array free of 25 and 40 fF of line coupling.
CF_ARRAY = [("dummy_cf_left", "vssi", "vssi"), ("xcpz1", "out", "vg2"), ("xcpz2", "out", "vg2"),
            ("xcf", "in", "out"), ("xcpz3", "out", "vg2"), ("xcpz4", "out", "vg2"),
            ("dummy_cf_right", "vssi", "vssi")]
LINES = {"in": -3.15, "out": -4.35, "vg2": -5.55}
SHIELDS = (-3.75, -4.95)


def capacitor(cell, x, y, side):
    """A cap_cmim with its top plate brought out on TopMetal1 to a Metal5 island below it,
    so that both plates end on Metal4 pads: returns the top and bottom pad points."""
    device = pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))
    box(cell, "topmetal1", x + 1.0, y - 3.6, x + 2.8, y + 2.0)
    box(cell, "metal5", x + 1.3, y - 3.5, x + 2.5, y - 1.9)
    square(cell, "topvia1", x + 1.9, y - 2.5, 0.21)
    square(cell, "via4", x + 1.9, y - 3.2, 0.095)
    box(cell, "metal5", x + side - 3.2, y - 2.2, x + side - 2.0, y)
    square(cell, "via4", x + side - 2.6, y - 1.9, 0.095)
    return (x + 1.9, y - 3.2), (x + side - 2.6, y - 1.9)


def cf_array():
    b = Block("cf_array")
    c = b.cell
    b.units = {}
    for i, (name, top_net, bottom_net) in enumerate(CF_ARRAY):
        x = i * 20.1
        pads = capacitor(c, x, 4.0, 18.26)
        for net, (px, py) in zip((top_net, bottom_net), pads):
            y_line = LINES.get(net, SHIELDS[0])
            box(c, "metal4", px - 0.14, y_line - 0.16, px + 0.14, py + 0.16)
            square(c, "via3", px, y_line, 0.095)
            b.lines = getattr(b, "lines", []) + [(net, px)]
        b.units[name] = (x + 9.13, 4.0 + 9.13)
    b.left, b.right, b.top, b.strap_top = -0.6, 6 * 20.1 + 18.86, 23.0, 23.0
    return b


class Resistor(Block):
    """rppd in straight segments of one PCell in series; an even count ends both at the bottom."""

    def __init__(self, name, a, b, length, segments):
        super().__init__(name)
        device = pcell("rppd", {"w": "0.5u", "l": f"{length / segments:.3f}u", "b": 0,
                                "NumberOfSegments": segments, "SegmentConnection": "Serial",
                                "SegmentSpacing": "1.4u"})
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(0, 0.9))))
        last = (segments - 1) * 1.4 + 0.25
        for x in (0.25, last):
            square(self.cell, "via1", x, 0.62, 0.095)
            strap(self.cell, x, self.strap_bottom, 0.9)
        self.pins = [(a, 0.25), (b, last)]
        self.left, self.right = -0.3, last + 0.55
        self.top = self.strap_top = length / segments + 1.6


def mos_capacitor(name, fingers):
    """PMOS gate over its own well, 10 by 10 um fingers with source, drain and well on vssa."""
    b = Block(name)
    c = b.cell
    right = instance(c, "pmos", 0.8, 10, 10, fingers, GATE_STRAP, SOURCE_STRAP, SOURCE_STRAP)
    tie(c, 0.0, 11.9, right, 12.6, "pmos")
    box(c, "nwell", -0.4, 0.3, right + 0.4, 13.0)
    for x in (GATE_STRAP, SOURCE_STRAP):
        strap(c, x, -0.7, 13.4)
    b.pins = [("cascode_n", GATE_STRAP), ("vssa", SOURCE_STRAP)]
    b.left, b.right, b.top, b.strap_top = -2.9, right + 0.7, 13.0, 13.4
    return b


def settle_inverter():
    """settle to settle_n on vddd and vssd; the PMOS in a well of its own, tied to vddd."""
    b = Block("settle_inverter")
    c = b.cell
    instance(c, "nmos", 0.0, 0.5, 0.13, 1, GATE_STRAP, DRAIN_STRAP, SOURCE_STRAP)
    right = instance(c, "pmos", 4.0, 0.5, 0.13, 1, GATE_STRAP, DRAIN_STRAP, -3.3)
    tie(c, right + 0.4, 3.4, right + 1.1, 5.0, "pmos")
    box(c, "metal1", 0.0, 3.4, right + 0.4, 3.66)
    box(c, "nwell", -3.9, 2.6, right + 1.5, 5.6)
    for x in (GATE_STRAP, DRAIN_STRAP, SOURCE_STRAP):
        strap(c, x, -0.7, 6.2)
    strap(c, -3.3, 3.3, 6.2)
    b.pins = [("settle", GATE_STRAP), ("settle_n", DRAIN_STRAP), ("vssd", SOURCE_STRAP), ("vddd", -3.3)]
    b.left, b.right, b.top, b.strap_top = -4.2, right + 1.8, 6.0, 6.2
    return b


# the circuit, row by row from the input up

def n(name, d, g, s, w, l, ng=1, count=1, ties=False):
    return Bank(name, "nmos", d, g, s, w, l, ng, count, rail="vssi", ties=ties)


def p(name, d, g, s, w, l, ng=1, count=1):
    return Bank(name, "pmos", d, g, s, w, l, ng, count, rail="vdda")


# Fingers keep the schematic's widths: the follower in 4 um fingers sat 47 mV higher than in
# its one 24 um finger at slow, and the fold's PMOS cascode lost 7 dB of the CSPA's gain to it.
inputs, stack, cfs = input_array(), feedback_stack(), cf_array()
rows = [
    Row("nmos", [inputs, stack, cfs, n("xmfollow", "vdda", "high", "out", 24, 0.5, ties=True)]),
    Row("pmos", [
        p("xmsource", "fold", "bias_quiet", "vdda", 8, 2, 25),
        p("xmrsource", "replica_fold", "bias_quiet", "vdda", 7.14, 2),
        p("xmpcascode", "high", "cascode_p", "fold", 10, 1),
        p("xmrcascode", "replica", "cascode_p", "replica_fold", 0.5, 1),
        p("xmf0", "f0_drain", "nano_p", "vdda", 1, 10, 2),
        p("xmf0pz", "vg2", "nano_p", "vdda", 1, 10, 4, 2),
        p("xmlsource_vg2", "vg2", "source_gate", "vdda", 1, 10, 4),
        p("xmlsource", "servo", "source_gate", "vdda", 1, 10),
        p("xmdturn", "source_gate", "source_gate", "vdda", 1, 10),
        p("xmiout", "servo_mirror", "out", "servo_tail", 1, 10),
        p("xmiref", "servo_hold", "replica", "servo_tail", 1, 10),
        p("xmfout", "fast_mirror", "out", "fast_tail", 1, 10, 4),
    ], up=False),
    Row("nmos", [
        n("xmbias", "ibias", "ibias", "vssa", 4, 4, 8),
        n("xmpfeed", "bias_p", "ibias", "vssa", 4, 4, 4),
        n("xmpcfeed", "cascode_p", "ibias", "vssa", 4, 4),
        n("xmmfeed", "micro_p", "ibias", "vssa", 4, 4),
        n("xmrsink", "replica", "ibias", "vssa", 0.57, 4),
        n("xmsink", "sink", "ibias", "vssa", 4, 4, 4),
        n("xmncascode", "high", "cascode_n", "sink", 4, 1),
        n("xmfsink", "out", "ibias", "vssa", 4, 4, 8),
        n("xmvgf", "vdda", "f0_drain", "vgf", 2, 1),
        n("xmncdiode", "cascode_n_raw", "cascode_n_raw", "vssa", 1, 8),
        n("xmlsinkc", "servo", "sink_bias", "sink_in", 1, 10),
        n("xmlsink", "sink_in", "steer_sink", "vssa", 1, 10),
        n("xmlsinkc_vg2", "vg2", "sink_bias", "sink_vg2", 1, 10, 4),
        n("xmlsink_vg2", "sink_vg2", "steer_sink", "vssa", 1, 10, 4),
    ]),
    Row("pmos", [
        p("xmpdiode", "bias_p", "bias_p", "vdda", 8, 2),
        p("xmncfeed", "cascode_n_raw", "bias_p", "vdda", 2, 2),
        p("xmpcdiode", "cascode_p", "cascode_p", "vdda", 1, 6),
        p("xmmdiode", "micro_p", "micro_p", "vdda", 2, 4, 5, 2),
        p("xmnfeed", "nano_n", "micro_p", "vdda", 2, 4),
        p("xmsbfeed", "sink_bias", "micro_p", "vdda", 2, 4),
        p("xmpdioden", "nano_p", "nano_p", "vdda", 1, 10, 6, 3),
        p("xmsrfeed", "steer_ref", "nano_p", "vdda", 1, 10, 2),
        p("xmftail", "fast_source", "nano_p", "vdda", 1, 10, 2),
        p("xmitail", "servo_tail", "nano_p", "vdda", 1, 40),
        p("xmfref", "servo_hold", "replica", "fast_tail", 1, 10, 4),
        p("xmfkeep", "fast_sink", "settle", "vdda", 0.5, 1),
        p("xmfswitch", "fast_source", "settle_n", "fast_tail", 0.15, 0.15),
        p("xmsteerhold", "steer_sink", "servo_hold", "steer_tail", 1, 10),
        p("xmsteerref", "steer_source", "steer_ref", "steer_tail", 1, 10),
    ], up=False),
    Row("nmos", [
        n("xmndiode", "nano_n", "nano_n", "vssa", 1, 40, 2, 5),
        n("xmvgfsink", "vgf", "nano_n", "vssa", 1, 40, 2, 8, ties=True),
        n("xmpfeedn", "nano_p", "nano_n", "vssa", 1, 40),
        n("xmksink", "steer_sink", "steer_offset", "vssa", 1, 10),
        n("xmdsink", "steer_sink", "steer_sink", "vssa", 1, 10),
        n("xmksource", "steer_source", "steer_offset", "vssa", 1, 10),
        n("xmdsource", "steer_source", "steer_source", "vssa", 1, 10),
        n("xmturn", "source_gate", "steer_source", "vssa", 1, 10),
        n("xmkdiode", "steer_offset", "steer_offset", "vssa", 1, 10),
        n("xmsbdiode", "sink_bias", "sink_bias", "vssa", 1, 10),
    ]),
    Row("pmos", [
        p("xmsteer", "steer_tail", "nano_p", "vdda", 1, 10, 6, 4),
        p("xmkfeed", "steer_offset", "nano_p", "vdda", 1, 10, 11),
    ], up=False),
    Row("nmos", [
        n("xmimirror", "servo_hold", "servo_mirror", "vssa", 0.5, 80),
        n("xmidiode", "servo_mirror", "servo_mirror", "vssa", 0.5, 80),
        n("xmsrdiode", "steer_ref", "steer_ref", "vssa", 0.5, 40),
        n("xmfdisconnect", "servo_hold", "settle", "fast_sink", 0.15, 0.15),
        settle_inverter(),
        mos_capacitor("xccascode_low", 6),
    ]),
    Row("nmos", [
        Resistor("xrquiet", "bias_p", "bias_quiet", 7692, 160),
        Resistor("xrcascode", "cascode_n_raw", "cascode_n", 1923, 40),
    ], up=False),
    Row("nmos", [
        n("xmfmirror", "fast_sink", "fast_mirror", "vssa", 0.5, 80, 1, 4),
        n("xmfdiode", "fast_mirror", "fast_mirror", "vssa", 0.5, 80, 1, 4),
        mos_capacitor("xccascode_high", 12),
    ]),
]

# Tracks of each channel from the bottom up, between an up row and the down row above it.
CHANNELS = [
    ["fold", "replica_fold", "cascode_n", "replica", "vgf", "vssa", "out", "high", "vdda", "vg2",
     "f0_drain", "bias_quiet", "cascode_p", "nano_p", "source_gate", "servo", "servo_mirror", "servo_tail",
     "servo_hold", "fast_mirror", "fast_tail"],
    ["ibias", "bias_p", "cascode_p", "micro_p", "replica", "sink", "cascode_n", "vssa", "high", "out",
     "vdda", "f0_drain", "vgf", "cascode_n_raw", "sink_bias", "servo", "sink_in", "steer_sink", "vg2",
     "sink_vg2", "nano_n", "nano_p", "steer_ref", "fast_source", "servo_tail", "servo_hold",
     "fast_tail", "settle", "fast_sink", "settle_n", "steer_tail", "steer_source"],
    ["nano_n", "vssa", "vgf", "nano_p", "steer_offset", "steer_sink", "steer_source", "source_gate",
     "sink_bias", "steer_tail"],
    ["servo_mirror", "servo_hold", "vssa", "steer_ref", "settle", "fast_sink", "settle_n", "vssd",
     "vddd", "bias_p", "bias_quiet", "cascode_n_raw", "cascode_n", "vdda"],
    ["fast_mirror", "fast_sink", "vssa", "cascode_n"],
]
# Metal4 trunks at the left edge, and at the right edge for the rails' far ends and the
# settle inverter's nets, which leave the cell beside the fast-mode switches
LEFT_TRUNKS = ["vssi", "vdda", "vssa", "servo", "ibias", "out", "vg2", "vgf", "replica", "cascode_n",
               "f0_drain", "bias_quiet", "cascode_p", "high", "nano_p", "servo_mirror", "servo_hold",
               "fast_mirror", "nano_n", "bias_p", "cascode_n_raw", "sink_bias", "steer_ref", "fast_sink",
               "steer_tail"]
# The servo's nanoampere nodes that span two channels climb on Metal4 beside their own devices,
# where no stub of the rows between them runs, to keep their tracks short.
LOCAL_TRUNKS = {"source_gate": 217.0, "servo_tail": 232.0, "steer_sink": 262.0, "fast_tail": 266.0,
                "steer_source": 303.0}
RIGHT_TRUNKS = ["vssi", "vdda", "settle", "settle_n", "vddd", "vssd"]

width = max(row.length for row in rows)
SUPPLIES = ("vssi", "vdda", "vssa", "vddd", "vssd")
trunk_x, x = {}, -3.0
for net in LEFT_TRUNKS:
    trunk_x[net] = x - (0.5 if net in SUPPLIES else 0.14)
    x = trunk_x[net] - (0.8 if net in SUPPLIES else 0.44)
x = width + 3.0
for net in RIGHT_TRUNKS:
    trunk_x["right_" + net] = x + (0.5 if net in SUPPLIES else 0.14)
    x = trunk_x["right_" + net] + (0.8 if net in SUPPLIES else 0.44)
trunk_x.update(LOCAL_TRUNKS)
trunk_y = {net: [] for net in trunk_x}

# rows and channels, from the bottom up
tracks = []
y = 0.0
for index, row in enumerate(rows):
    if not row.up:
        y += 2.0
    row.place(y)
    y += row.height
    if row.up:
        base = y + 0.5
        names = CHANNELS[len(tracks)]
        tracks.append({net: base + 0.5 + i * TRACK_PITCH for i, net in enumerate(names)})
        y = base + 0.5 + len(names) * TRACK_PITCH + 0.7
    else:
        y += 2.5
    draw_rail(row, trunk_x["right_" + row.rail], 6 if index == 0 else 2)
height_top = y

extent = {}
for index, row in enumerate(rows):
    channel = tracks[index // 2]
    for net, x, y_pin in row.pins():
        y_track = channel[net]
        if row.up:
            strap(top, x, y_pin - 0.2, y_track + 0.16)
        else:
            y_pin += 0.15
            square(top, "via2", x, y_pin, 0.095)
            square(top, "metal3", x, y_pin, 0.2)
            square(top, "via3", x, y_pin, 0.095)
            box(top, "metal4", x - 0.14, y_track - 0.16, x + 0.14, y_pin + 0.16)
            square(top, "via3", x, y_track, 0.095)
            square(top, "metal3", x, y_track, 0.2)
        if row.up:
            square(top, "via2", x, y_track, 0.095)
        extent.setdefault((index // 2, net), []).append(x)

# Capacitors over the rows, their tabs just above a channel: (name, side, x, channel, top, bottom).
# A tab drops on Metal4 to its track, clear of the Metal4 stubs of the row above the channel.
CAPACITORS = [("xccomp", 57.7, 2.0, 1, "high", "vssa"), ("xchold", 51.6, 62.0, 1, "servo_hold", "vssa"),
              ("xcholdup", 25.8, 116.0, 1, "servo_hold", "vdda"), ("xcreplica", 25.8, 144.0, 1, "replica", "vssa"),
              ("xcf0", 8.2, 172.0, 1, "f0_drain", "vssa"),
              ("xcquiet1", 57.735, 2.0, 3, "bias_quiet", "vdda"), ("xcquiet2", 57.735, 64.0, 3, "bias_quiet", "vdda"),
              ("xcquiet3", 57.735, 126.0, 3, "bias_quiet", "vdda"), ("xcquiet4", 57.735, 188.0, 3, "bias_quiet", "vdda")]
for name, side, x, index, top_net, bottom_net in CAPACITORS:
    channel = tracks[index]
    y_cap = rows[2 * index + 1].y + 1.1
    stubs = [px for net, px, py in rows[2 * index + 1].pins()]
    for net, (px, py) in zip((top_net, bottom_net), capacitor(top, x, y_cap, side)):
        assert min(abs(px - sx) for sx in stubs) > 0.6, (name, net, px)
        box(top, "metal4", px - 0.14, channel[net] - 0.16, px + 0.14, py + 0.16)
        square(top, "via3", px, channel[net], 0.095)
        extent.setdefault((index, net), []).append(px)

# A supply track runs the whole channel, so that it shields the tracks on either side of it.
for index in range(len(tracks)):
    span = [x for (i, net), xs in extent.items() if i == index for x in xs]
    for net in ("vssa", "vdda"):
        if net in tracks[index]:
            extent.setdefault((index, net), []).extend((min(span), max(span)))

for (index, net), xs in extent.items():
    y_track = tracks[index][net]
    for name in (net, "right_" + net):
        if name in trunk_x and name not in ("right_vssi", "right_vdda"):
            xs = xs + [trunk_x[name]]
            square(top, "via3", trunk_x[name], y_track, 0.095)
            trunk_y[name].append(y_track)
    box(top, "metal3", min(xs) - 0.2, y_track - TRACK / 2, max(xs) + 0.2, y_track + TRACK / 2)

# the bottom lines from the stack to the Cf array, and the input pins at the bottom edge
stack_x, cf_x = stack.x, cfs.x
span = []
for net, y_line in LINES.items():
    xs = [stack_x + STACK_STRAPS[net]] + [cf_x + px for name, px in cfs.lines if name == net]
    if net == "in":
        xs.append(inputs.x + 0.7)
    box(top, "metal3", min(xs) - 0.2, y_line - TRACK / 2, max(xs) + 0.2, y_line + TRACK / 2)
    span += xs
span += [cf_x + px for name, px in cfs.lines if name == "vssi"]
for y_line in SHIELDS:
    box(top, "metal3", min(span) - 0.2, y_line - TRACK / 2, max(span) + 0.2, y_line + TRACK / 2)
BOTTOM = -6.2
in_x, gate_x, servo_x = inputs.x + 0.7, inputs.x + inputs.gate[0], inputs.x - 0.4
via(top, in_x, LINES["in"], 2, 3)
strap(top, in_x, BOTTOM, LINES["in"] + 0.16)
strap(top, gate_x, BOTTOM, inputs.gate[1])
via(top, trunk_x["servo"], -4.6, 3, 4)
box(top, "metal3", trunk_x["servo"] - 0.2, -4.76, servo_x + 0.2, -4.44)
via(top, servo_x, -4.6, 2, 3)
strap(top, servo_x, BOTTOM, -4.44)
trunk_y["servo"].append(-4.6)

# trunks
for net, x in trunk_x.items():
    if trunk_y[net]:
        half = 0.5 if net.replace("right_", "") in SUPPLIES else 0.14
        box(top, "metal4", x - half, min(trunk_y[net]) - 1.4, x + half, max(trunk_y[net]) + 0.5)

# ports on metal in the top cell: the inputs at the bottom edge, the rest at the foot of their trunks
def label(net, metal, x, y):
    square(top, metal, x, y, 0.1)
    top.shapes(layout.layer(NUMBERS[metal], 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(NUMBERS[metal], 25)).insert(pya.DText(net, x, y))


for net, x in (("in", in_x), ("gate", gate_x), ("servo", servo_x)):
    label(net, "metal2", x, BOTTOM + 0.2)
PORTS = ("out", "vg2", "ibias", "vdda", "vssa", "vssi", "right_settle", "right_vddd", "right_vssd")
for net in PORTS:
    label(net.replace("right_", ""), "metal4", trunk_x[net], min(trunk_y[net]))

# Inner nets are named too, because a bench on the extracted core probes only labelled nets.
named = {"in", "gate", "servo"} | {net.replace("right_", "") for net in PORTS}
for (index, net), xs in sorted(extent.items()):
    if net not in named:
        named.add(net)
        label(net, "metal3", min(xs), tracks[index][net])
for net, x, y in inputs.labels:
    label(net, "metal1", inputs.x + x, y)

# unit labels for layout/centroid.py, at the centre of each gate and each MIM
for block, names in ((stack, ("xmf", "xmpz1", "xmpz2", "xmpz3", "xmpz4")),
                     (cfs, ("xcf", "xcpz1", "xcpz2", "xcpz3", "xcpz4"))):
    for name in names:
        x, y = block.units[name]
        top.shapes(layer["text"]).insert(pya.DText(name[1:].capitalize(), block.x + x, y))

# nofill over the input array, the matched arrays and the input's lines
# Magic reads nofill as an obstruction that overwrites the poly, diffusion or contact under it
# and hides a wire from its neighbours, which opened every gate and took 42 of the 43 fF off
# `in` in extraction. Each layer's nofill therefore keeps 1 um clear of that layer's shapes
# (Activ and GatPoly of both and of the contacts), closer than the fill may come anyway.
keep_out = pya.Region()
for x0, y0, x1, y1 in [(b.x + b.left, RAIL[0], b.x + b.right, b.top) for b in (inputs, stack, cfs)] + \
        [(inputs.x - 1.5, BOTTOM, cfs.x + cfs.right, 0.0)]:
    keep_out.insert(pya.DBox(x0, y0, x1, y1).to_itype(layout.dbu))
front = sum((pya.Region(top.begin_shapes_rec(layer[name])) for name in ("activ", "poly", "cont")), pya.Region())
for name, index in zip(NOFILL_LAYERS, NOFILL):
    drawn = front if name in ("activ", "poly") else pya.Region(top.begin_shapes_rec(layer[name]))
    top.shapes(index).insert((keep_out - drawn.sized(1000)).decompose_trapezoids_to_region())

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box_um = top.dbbox()
print(f"wrote {OUTPUT}: {box_um.width():.1f} x {box_um.height():.1f} um, {box_um.area():.0f} um2")
