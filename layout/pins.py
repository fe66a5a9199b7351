"""Port label check of the drawn core.

The channel's layout and the extracted benches find the core's ports by their labels, so each
port must carry a label in the top cell on a metal label layer (datatype 25), and each such
label must sit on a shape of the same metal's drawing layer. The channel ties in, gate and servo
together, so their labels must also lie close to one another.
"""

import itertools
import math
import sys

import klayout.db as db

from gds import read_top, region

DEFAULT_GDS = "build/layout/kamfe_core.gds"
PORTS = ("in", "gate", "servo", "out", "vg2", "settle", "ibias", "vdda", "vssa", "vddd", "vssd",
         "vssi")
INPUTS = ("in", "gate", "servo")
SPREAD_LIMIT_UM = 10.0
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}
LABEL, DRAWING = 25, 0


class PinsError(Exception):
    pass


def _on(region, point):
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return any(polygon.inside(point) for polygon in region.interacting(probe).each())


def labels(layout, cell):
    """Port -> list of (metal name, x um, y um, on its metal) for each label in the top cell."""
    found = {port: [] for port in PORTS}
    for number, name in METALS.items():
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        metal = None
        for shape in cell.shapes(index).each():
            if not shape.is_text() or shape.text_string not in found:
                continue
            if metal is None:
                metal = region(layout, cell, (number, DRAWING))
            point = shape.text_pos
            found[shape.text_string].append(
                (name, point.x * layout.dbu, point.y * layout.dbu, _on(metal, point)))
    return found


def spread(found):
    """Largest distance in um between any two label points of the input ports."""
    points = [(x, y) for port in INPUTS for _, x, y, _ in found[port]]
    return max((math.hypot(x0 - x1, y0 - y1)
                for (x0, y0), (x1, y1) in itertools.combinations(points, 2)), default=0.0)


def check(path):
    """Return the input spread in um (None without all three inputs) and the list of faults."""
    layout, cell = read_top(path, PinsError)
    found = labels(layout, cell)
    faults = []
    missing = [port for port in PORTS if not found[port]]
    if missing:
        faults.append(f"no label on a metal label layer for {', '.join(missing)}")
    for port in PORTS:
        for name, x, y, on in found[port]:
            if not on:
                faults.append(f"label {port} at ({x:.3f}, {y:.3f}) is not on {name}")
    value = None
    if all(found[port] for port in INPUTS):
        value = spread(found)
        if value > SPREAD_LIMIT_UM:
            faults.append(f"labels of {', '.join(INPUTS)} are {value:.4f} um apart, "
                          f"more than {SPREAD_LIMIT_UM:g} um")
    return value, faults


def main(argv):
    path = argv[1] if len(argv) > 1 else DEFAULT_GDS
    try:
        value, faults = check(path)
    except PinsError as error:
        print(f"pins: FAIL: {error}")
        return 1
    if value is not None:
        print(f"input_pin_spread_um = {value:.4f}")
    for fault in faults:
        print(f"pins: FAIL: {fault}")
    if faults:
        return 1
    print(f"pins: pass, {len(PORTS)} ports labelled on their metal, {', '.join(INPUTS)} within "
          f"{SPREAD_LIMIT_UM:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
