# The CSPA core of spice/kamfe_core.spice, drawn with IHP's PCells into build/layout/kamfe_core.gds.
# Transistors stand in rows on shared supply rails under a row of capacitors and the two filter
# resistors; each terminal drops a straight stub onto its net's Metal3 track in the channel
# beside its row, and nets that use several channels meet on Metal4 trunks at the left edge.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kamfe_core.py

import os

import pya

OUTPUT = "build/layout/kamfe_core.gds"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("kamfe_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "nwell": (31, 0), "text": (63, 0),
    "metal3_pin": (30, 2), "metal3_label": (30, 25), "metal4_pin": (50, 2), "metal4_label": (50, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

STUB = 0.28          # stub and track width
TRACK_PITCH = 0.56
ROW_GAP = 0.6        # between the metal of neighbouring devices
RAIL = (-2.0, -0.9)  # supply rail in a row's own frame, below the devices


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(pya.DBox(grid(min(x0, x1)), grid(min(y0, y1)),
                                             grid(max(x0, x1)), grid(max(y0, y1))))


def square(cell, name, x, y, half):
    box(cell, name, x - half, y - half, x + half, y + half)


def pcell(name, parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


# devices

class Device:
    """One transistor: the PCell with its gate, source and drain joined, and a pin for each."""

    def __init__(self, name, kind, drain, gate, source, w, l, ng=1, rail=None):
        self.name = name
        self.nets = {"drain": drain, "gate": gate, "source": source}
        self.cell = layout.create_cell(name)
        device = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        boxes = lambda n: sorted({(b.left, b.bottom, b.right, b.top) for b in
                                  (s.dbox for s in device.shapes(layer[n]).each())})
        activ = boxes("activ")
        self.top = max(b[3] for b in activ)
        self.right = max(b[2] for b in activ)
        stripes = boxes("metal1")
        fingers = boxes("poly")
        at = self.top
        c = self.cell

        # gate: fingers joined by a poly bar above the active
        poly_top = max(f[3] for f in fingers)
        for f in fingers:
            box(c, "poly", f[0], poly_top - 0.01, f[2], at + 0.55)
        centres = [(f[0] + f[2]) / 2 for f in fingers]
        if l >= 1.5 and ng == 1:
            # pins at the device's left end, so that tracks to the trunks stay short
            contacts = [fingers[0][0] + 0.3]
            bar_right = fingers[-1][2]
        elif l >= 0.5:
            contacts = centres
            bar_right = fingers[-1][2]
        else:
            contacts = [stripes[-1][2] + 0.57]
            bar_right = contacts[0] + 0.15
        box(c, "poly", fingers[0][0], at + 0.25, bar_right, at + 0.55)
        for x in contacts:
            square(c, "cont", x, at + 0.40, 0.08)
            box(c, "metal1", x - 0.15, at + 0.24, x + 0.15, at + 0.56)
            square(c, "via1", x, at + 0.40, 0.095)
        box(c, "metal2", contacts[0] - 0.145, at + 0.255, contacts[-1] + 0.145, at + 0.545)
        self.gate_x = contacts[0]

        # drain stripes up to a bar, source stripes down to a bar or to the rail
        drains = stripes[1::2]
        sources = stripes[0::2]
        for s in drains:
            box(c, "metal1", s[0], s[1], s[2], at + 1.2)
        if l >= 1.5 and ng == 1:
            self.drain_x = contacts[0] + 0.75
        else:
            self.drain_x = drains[0][2] - 0.08 + (0.3 if l >= 0.5 else 0.0)
        box(c, "metal1", min(drains[0][0], self.drain_x - 0.145), at + 0.85,
            max(drains[-1][2], self.drain_x + 0.145), at + 1.2)
        square(c, "via1", self.drain_x, at + 1.025, 0.095)
        self.on_rail = source == rail
        for s in sources:
            box(c, "metal1", s[0], RAIL[1] if self.on_rail else -0.6, s[2], s[3])
        if not self.on_rail:
            box(c, "metal1", -0.6, -0.6, sources[-1][2], -0.34)
            square(c, "via1", -0.45, -0.47, 0.095)
        self.pins = [("drain", self.drain_x, at + 1.025), ("gate", self.gate_x, at + 0.40)]
        if not self.on_rail:
            self.pins.append(("source", -0.45, -0.47))
        self.left_edge = -0.67
        self.right_edge = max(self.drain_x + 0.2, contacts[-1] + 0.2, self.right + 0.1)
        self.width = self.right_edge - self.left_edge

    def gate_centre(self):
        return (self.right / 2, self.top / 2)


def stack_pads(cell, x, y):
    """Via1 to Via3 with their pads, for a pin whose stub runs on Metal4."""
    square(cell, "metal2", x, y, 0.2)
    square(cell, "via2", x, y, 0.095)
    square(cell, "metal3", x, y, 0.2)
    square(cell, "via3", x, y, 0.095)


class Row:
    """Devices side by side on one rail; up = pins face the channel above. The first
    `array` devices keep one pitch, so that a common-centroid array stays symmetric."""

    def __init__(self, kind, up, devices, array=0):
        self.kind, self.up = kind, up
        self.rail_net = "vss" if kind == "nmos" else "vdd"
        pitch = max([d.width for d in devices[:array]], default=0) + ROW_GAP
        x = 0.0
        self.placed = []
        for i, d in enumerate(devices):
            self.placed.append((d, x - d.left_edge))
            x += pitch if i < array else d.width + ROW_GAP
        self.length = x
        self.height = max(d.top for d in devices) + 1.2

    def place(self, y0):
        self.y0 = y0
        mirror = not self.up
        for d, x in self.placed:
            if mirror:
                for _, px, py in d.pins:
                    stack_pads(d.cell, px, py)
            trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y0))
            top.insert(pya.DCellInstArray(d.cell.cell_index(), trans))
            d.trans = trans

    def y(self, local):
        return self.y0 + (local if self.up else -local)

    def pins(self):
        for d, _ in self.placed:
            for role, px, py in d.pins:
                point = d.trans * pya.DPoint(px, py)
                yield d.nets[role], point.x, point.y

    def draw_rail(self, x_start):
        y0, y1 = sorted((self.y(RAIL[0]), self.y(RAIL[1])))
        left, right = -0.5, self.length
        box(top, "metal1", x_start, y0, right, y1)
        box(top, "activ", left, y0 + 0.2, right, y1 - 0.2)
        x = left + 0.25
        while x < right - 0.2:
            square(top, "cont", x, (y0 + y1) / 2, 0.08)
            x += 0.5
        if self.kind == "nmos":
            box(top, "psd", left - 0.15, y0 + 0.05, right + 0.15, y1 - 0.05)
        else:
            well = sorted((self.y(RAIL[0] - 0.3), self.y(self.height)))
            box(top, "nwell", left - 1.0, well[0], right + 1.0, well[1])
        return (y0 + y1) / 2


# capacitors and resistors in the top row, pins below them

class Capacitor:
    def __init__(self, name, top_net, bottom_net, w):
        self.name, self.w = name, w
        self.nets = {"top": top_net, "bottom": bottom_net}
        self.cell = layout.create_cell(name)
        device = pcell("cmim", {"w": f"{w}u", "l": f"{w}u"})
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        c = self.cell
        # top plate: TopMetal1 tab from inside the plate down to a Metal5 island
        plate = next(device.shapes(layer["topmetal1"]).each()).dbox
        x = plate.left + 1.0
        box(c, "topmetal1", x - 0.9, -4.2, x + 0.9, plate.bottom + 1.0)
        box(c, "metal5", x - 0.6, -4.6, x + 0.6, -3.0)
        square(c, "topvia1", x, -3.5, 0.21)
        square(c, "via4", x, -4.3, 0.095)
        # bottom plate: Metal5 tab
        box(c, "metal5", w - 1.7, -2.0, w - 0.5, 0.0)
        square(c, "via4", w - 1.1, -1.7, 0.095)
        self.pins = [("top", x, -4.3), ("bottom", w - 1.1, -1.7)]
        self.left_edge, self.width = -0.6, w + 1.2

    def centre(self):
        return (self.w / 2, self.w / 2)


class Resistor:
    """rppd as straight segments of one PCell in series; an even count ends both at the bottom."""

    def __init__(self, name, a, b, length, segments):
        self.name = name
        self.nets = {"a": a, "b": b}
        self.cell = layout.create_cell(name)
        pitch = 1.4
        device = pcell("rppd", {"w": "0.5u", "l": f"{length / segments:.3f}u", "b": 0,
                                "NumberOfSegments": segments, "SegmentConnection": "Serial",
                                "SegmentSpacing": f"{pitch}u"})
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        last = (segments - 1) * pitch + 0.25
        for x in (0.25, last):
            square(self.cell, "via1", x, -0.28, 0.095)
            stack_pads(self.cell, x, -0.28)
        self.pins = [("a", 0.25, -0.28), ("b", last, -0.28)]
        self.left_edge, self.width = -0.2, last + 0.65


# the circuit

def n(name, d, g, s, w, l, ng=1):
    return Device(name, "nmos", d, g, s, w, l, ng, rail="vss")


def p(name, d, g, s, w, l, ng=1):
    return Device(name, "pmos", d, g, s, w, l, ng, rail="vdd")


# feedback and pole-zero array: D Mpz Mpz Mf Mpz Mpz D
feedback_array = [n("dummy_mf_left", "vss", "vss", "vss", 2, 60)]
feedback_array += [n(f"xmpz{i}", "vg2", "vgf", "out", 2, 60) for i in (1, 2)]
feedback_array += [n("xmf", "out", "vgf", "in", 2, 60)]
feedback_array += [n(f"xmpz{i}", "vg2", "vgf", "out", 2, 60) for i in (3, 4)]
feedback_array += [n("dummy_mf_right", "vss", "vss", "vss", 2, 60)]

rows = []
rows.append(Row("nmos", True, feedback_array + [
    n("xmfreplica", "f0_drain", "vgf", "replica", 2, 60),
    n("xmvgf", "vdd", "f0_drain", "vgf", 2, 1),
    n("xmrinput", "replica_drain", "replica", "vss", 5, 1),
    n("xmrincascode", "replica_fold", "cascode_n", "replica_drain", 5, 0.5),
    n("xmrsink", "replica", "ibias", "vss", 0.57, 4),
    n("xmfollow", "vdd", "high", "out", 24, 0.5),
    n("xmfsink", "out", "ibias", "vss", 32, 4, 8),
    n("xmncascode", "high", "cascode_n", "sink", 4, 1),
    n("xmsink", "sink", "ibias", "vss", 16, 4, 4),
], array=len(feedback_array)))
rows.append(Row("nmos", False, [
    n("xm1", "drain", "gate", "vss", 140, 1, 28),
    n("xm1cascode", "fold", "cascode_n", "drain", 140, 0.5, 28),
    n("xmbias", "ibias", "ibias", "vss", 32, 4, 8),
    n("xmpfeed", "bias_p", "ibias", "vss", 16, 4, 4),
    n("xmpcfeed", "cascode_p", "ibias", "vss", 4, 4),
    n("xmmfeed", "micro_p", "ibias", "vss", 4, 4),
    n("xmncdiode", "cascode_n_raw", "cascode_n_raw", "vss", 1, 8),
    n("xmndiode", "nano_n", "nano_n", "vss", 10, 40, 10),
    n("xmpfeedn", "nano_p", "nano_n", "vss", 1, 40),
]))
rows.append(Row("pmos", True, [
    p("xmsource", "fold", "bias_quiet", "vdd", 200, 2, 25),
    p("xmpcascode", "high", "cascode_p", "fold", 10, 1),
    p("xmpdiode", "bias_p", "bias_p", "vdd", 8, 2),
    p("xmncfeed", "cascode_n_raw", "bias_p", "vdd", 2, 2),
    p("xmpcdiode", "cascode_p", "cascode_p", "vdd", 1, 6),
    p("xmrsource", "replica_fold", "bias_quiet", "vdd", 7.14, 2),
    p("xmrcascode", "replica", "cascode_p", "replica_fold", 0.5, 1),
    p("xmmdiode", "micro_p", "micro_p", "vdd", 20, 4, 10),
    p("xmnfeed", "nano_n", "micro_p", "vdd", 2, 4),
    p("xmsbfeed", "sink_bias", "micro_p", "vdd", 2, 4),
    p("xmpdioden", "nano_p", "nano_p", "vdd", 18, 10, 18),
    p("xmf0", "f0_drain", "nano_p", "vdd", 2, 10, 2),
] + [p(f"xmf0pz{i}", "vg2", "nano_p", "vdd", 2, 10, 2) for i in (1, 2, 3, 4)]))

# The leakage servo's nanoampere nodes each carried 250 to 500 fF of track, which took 7 to 9
# degrees from its margin. Its two rows face one channel with those nodes at the left end,
# and the two halves of the fast mirror stand at the left of the last channel.
rows.append(Row("pmos", False, [
    p("xmlsource", "servo", "source_gate", "vdd", 1, 10),
    p("xmdturn", "source_gate", "source_gate", "vdd", 1, 10),
] + [p(f"xmlsource{i}", "vg2", "source_gate", "vdd", 1, 10) for i in (1, 2, 3, 4)] + [
    p("xmsteerhold", "steer_sink", "servo_hold", "steer_tail", 1, 10),
    p("xmsteerref", "steer_source", "steer_ref", "steer_tail", 1, 10),
    p("xmiout", "servo_mirror", "out", "servo_tail", 1, 10),
    p("xmiref", "servo_hold", "replica", "servo_tail", 1, 10),
    p("xmfout", "fast_mirror", "out", "fast_tail", 4, 10, 4),
    p("xmfref", "servo_hold", "replica", "fast_tail", 4, 10, 4),
    p("xmfkeep", "fast_sink", "settle", "vdd", 0.5, 1),
    p("xmfswitch", "fast_source", "settle_n", "fast_tail", 0.15, 0.15),
    p("xmsettlep", "settle_n", "settle", "vdd", 0.5, 0.13),
    p("xmftail", "fast_source", "nano_p", "vdd", 2, 10, 2),
    p("xmitail", "servo_tail", "nano_p", "vdd", 1, 40),
    p("xmsteer", "steer_tail", "nano_p", "vdd", 24, 10, 24),
    p("xmsrfeed", "steer_ref", "nano_p", "vdd", 2, 10, 2),
    p("xmkfeed", "steer_offset", "nano_p", "vdd", 11, 10, 11),
]))
rows.append(Row("nmos", True, [
    n("xmlsinkc", "servo", "sink_bias", "sink_in", 1, 10),
    n("xmlsink", "sink_in", "steer_sink", "vss", 1, 10),
    n("xmksink", "steer_sink", "steer_offset", "vss", 1, 10),
    n("xmdsink", "steer_sink", "steer_sink", "vss", 1, 10),
    n("xmksource", "steer_source", "steer_offset", "vss", 1, 10),
    n("xmdsource", "steer_source", "steer_source", "vss", 1, 10),
    n("xmturn", "source_gate", "steer_source", "vss", 1, 10),
    n("xmimirror", "servo_hold", "servo_mirror", "vss", 0.5, 80),
    n("xmidiode", "servo_mirror", "servo_mirror", "vss", 0.5, 80),
    n("xmfdisconnect", "servo_hold", "settle", "fast_sink", 0.15, 0.15),
    n("xmsettlen", "settle_n", "settle", "vss", 0.5, 0.13),
] + [n(f"xmlsink{i}", f"sink{i}", "steer_sink", "vss", 1, 10) for i in (1, 2, 3, 4)]
  + [n(f"xmlsinkc{i}", "vg2", "sink_bias", f"sink{i}", 1, 10) for i in (1, 2, 3, 4)] + [
    n("xmkdiode", "steer_offset", "steer_offset", "vss", 1, 10),
    n("xmsbdiode", "sink_bias", "sink_bias", "vss", 1, 10),
    n("xmsrdiode", "steer_ref", "steer_ref", "vss", 0.5, 40),
]))
rows.append(Row("nmos", False, [
    n("xmfmirror", "fast_sink", "fast_mirror", "vss", 2, 80, 4),
    n("xmvgfsink_b", "vgf", "nano_n", "vss", 8, 40, 8),
]))
rows.append(Row("nmos", True, [
    n("xmfdiode", "fast_mirror", "fast_mirror", "vss", 2, 80, 4),
    n("xmvgfsink_a", "vgf", "nano_n", "vss", 8, 40, 8),
]))

# Cf and the Cpz units: D Cpz Cpz Cf Cpz Cpz D, then the filter and hold capacitors
cf_array = [Capacitor("dummy_cf_left", "vss", "vss", 18.26)]
cf_array += [Capacitor(f"xcpz{i}", "out", "vg2", 18.26) for i in (1, 2)]
cf_array += [Capacitor("xcf", "in", "out", 18.26)]
cf_array += [Capacitor(f"xcpz{i}", "out", "vg2", 18.26) for i in (3, 4)]
cf_array += [Capacitor("dummy_cf_right", "vss", "vss", 18.26)]
upper = cf_array + [Capacitor(f"xcquiet{i}", "bias_quiet", "vdd", 57.735) for i in (1, 2, 3, 4)] + [
    Capacitor("xccascode", "cascode_n", "vss", 57.7),
    Capacitor("xccomp", "high", "vss", 57.7),
    Capacitor("xchold", "servo_hold", "vss", 51.6),
    Capacitor("xcholdup", "servo_hold", "vdd", 25.8),
    Capacitor("xcreplica", "replica", "vss", 25.8),
    Capacitor("xcf0", "f0_drain", "vss", 8.2),
    Resistor("xrquiet", "bias_p", "bias_quiet", 7692, 80),
    Resistor("xrcascode", "cascode_n_raw", "cascode_n", 1923, 20),
]

# floorplan, from the top row down
def upper_pins(y):
    x = 0.0
    for item in upper:
        trans = pya.DTrans(pya.DVector(x - item.left_edge, y))
        top.insert(pya.DCellInstArray(item.cell.cell_index(), trans))
        item.trans = trans
        x += item.width + ROW_GAP
        for role, px, py in item.pins:
            point = trans * pya.DPoint(px, py)
            yield item.nets[role], point.x, point.y


# Each channel lies between a row facing down (or the top row) and a row facing up; a row
# facing down shares its rail with the row facing up above it.
SHARED_RAIL = 2 * -RAIL[1] + (RAIL[1] - RAIL[0])
channels = []
above = list(upper_pins(0.0))
y = -5.0
for down, up in ((None, 0), (1, 2), (3, 4), (5, 6)):
    if down is not None:
        rows[down].place(rows[down - 1].y0 - SHARED_RAIL)
        above = list(rows[down].pins())
        y = rows[down].y(rows[down].height)
    lower = rows[up]
    nets = []
    for net in [net for net, _, _ in above] + [d.nets[r] for d, _ in lower.placed for r, _, _ in d.pins]:
        if net not in nets:
            nets.append(net)
    tracks = {net: y - 0.5 - 2 * i * TRACK_PITCH for i, net in enumerate(nets)}
    lower.place(y - 1.0 - 2 * (len(nets) - 1) * TRACK_PITCH - lower.height)
    channels.append((tracks, above, list(lower.pins())))

# stubs
extent = {}
for index, (tracks, above, below) in enumerate(channels):
    for net, x, y_pin in above:
        y_track = tracks[net]
        box(top, "metal4", x - STUB / 2, y_track - 0.145, x + STUB / 2, y_pin + 0.145)
        square(top, "via3", x, y_track, 0.095)
        extent.setdefault((index, net), []).append(x)
    for net, x, y_pin in below:
        y_track = tracks[net]
        box(top, "metal2", x - STUB / 2, y_pin - 0.145, x + STUB / 2, y_track + 0.145)
        square(top, "via2", x, y_track, 0.095)
        extent.setdefault((index, net), []).append(x)

# trunks at the left edge for nets in more than one channel, and the supplies
spread = {}
for (index, net) in extent:
    spread.setdefault(net, set()).add(index)
trunk_nets = ["vss", "vdd"] + sorted(net for net, where in spread.items()
                                     if len(where) > 1 and net not in ("vss", "vdd"))
trunk_x = {net: -2.0 - 1.5 * i for i, net in enumerate(trunk_nets)}
trunk_y = {net: [] for net in trunk_nets}

for (index, net), xs in extent.items():
    y_track = channels[index][0][net]
    left = min(xs) - 0.2
    if net in trunk_x:
        left = trunk_x[net] - 0.2
        square(top, "via3", trunk_x[net], y_track, 0.095)
        trunk_y[net].append(y_track)
    right = max(max(xs) + 0.2, left + 0.6)
    box(top, "metal3", left, y_track - STUB / 2, right, y_track + STUB / 2)

# Grounded Metal3 between neighbouring tracks: without it the tracks of the servo's
# nanoampere nodes picked up 90 fF from high and vg2 over their common length.
for tracks, _, _ in channels:
    right = max(max(xs) for (i, _), xs in extent.items() if channels[i][0] is tracks) + 0.2
    for y_track in sorted(tracks.values())[1:]:
        y_shield = y_track - TRACK_PITCH
        box(top, "metal3", trunk_x["vss"] - 0.2, y_shield - STUB / 2, right, y_shield + STUB / 2)
        square(top, "via3", trunk_x["vss"], y_shield, 0.095)
        trunk_y["vss"].append(y_shield)

for row in rows:
    x = trunk_x[row.rail_net]
    y_rail = row.draw_rail(x - 0.3)
    square(top, "via1", x, y_rail, 0.095)
    stack_pads(top, x, y_rail)
    trunk_y[row.rail_net].append(y_rail)

for net, x in trunk_x.items():
    half = 0.3 if net in ("vss", "vdd") else 0.2
    box(top, "metal4", x - half, min(trunk_y[net]) - 0.3, x + half, max(trunk_y[net]) + 0.3)

# ports, labelled on metal in the top cell
for net in ("in", "gate", "servo", "out", "vg2", "settle", "ibias", "vdd", "vss"):
    if net in trunk_x:
        x, y_label = trunk_x[net], max(trunk_y[net])
        square(top, "metal4_pin", x, y_label, 0.1)
        top.shapes(layer["metal4_label"]).insert(pya.DText(net, x, y_label))
    else:
        index = min(i for i, channel in enumerate(channels) if net in channel[0])
        x, y_label = min(extent[(index, net)]), channels[index][0][net]
        square(top, "metal3_pin", x, y_label, 0.1)
        top.shapes(layer["metal3_label"]).insert(pya.DText(net, x, y_label))

# Inner nets are named too, because a bench on the extracted core can probe only labelled nets.
ports = {"in", "gate", "servo", "out", "vg2", "settle", "ibias", "vdd", "vss"}
for (index, net), xs in sorted(extent.items()):
    if net not in ports and (index, net) == min(key for key in extent if key[1] == net):
        top.shapes(layer["metal3_label"]).insert(pya.DText(net, min(xs), channels[index][0][net]))

# unit labels for layout/centroid.py, at the centre of each gate and each MIM
for d in feedback_array[1:-1]:
    point = d.trans * pya.DPoint(*d.gate_centre())
    top.shapes(layer["text"]).insert(pya.DText(d.name.replace("x", "", 1).capitalize(), point.x, point.y))
for c in cf_array[1:-1]:
    point = c.trans * pya.DPoint(*c.centre())
    top.shapes(layer["text"]).insert(pya.DText(c.name.replace("x", "", 1).capitalize(), point.x, point.y))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
