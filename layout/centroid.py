"""Common-centroid check of the drawn core's feedback pair.

Neither signoff nor the kit's mismatch model sees where a device sits, so this reads the GDS,
finds Mf, the Mpz units, Cf and the Cpz units by the labels that layout/kamfe_core.py writes on
the text layer at each unit, and compares the centroid of Mf with the mean centroid of the Mpz
units, and that of Cf with the Cpz units'. Each unit's centroid is that of its own gate
(GatPoly over Activ) or MIM shape under the label, not the label's position.
"""

import math
import re
import sys

import klayout.db as db

from gds import read_top, region

DEFAULT_GDS = "build/layout/kamfe_core.gds"
LIMIT_UM = 0.1
TEXT = (63, 0)
ACTIV, GATPOLY, MIM = (1, 0), (5, 0), (36, 0)


class CentroidError(Exception):
    pass


def _centroid(polygon):
    """Area-weighted centroid of a polygon without holes, in database units."""
    points = list(polygon.each_point_hull())
    area = cx = cy = 0.0
    for (x0, y0), (x1, y1) in zip([(p.x, p.y) for p in points],
                                  [(p.x, p.y) for p in points[1:] + points[:1]]):
        cross = x0 * y1 - x1 * y0
        area += cross
        cx += (x0 + x1) * cross
        cy += (y0 + y1) * cross
    if area == 0:
        raise CentroidError("a unit's shape has no area")
    return cx / (3 * area), cy / (3 * area)


def _units(layout, cell, shapes):
    """Label text -> centroid of the shape under it, in um."""
    index = layout.find_layer(*TEXT)
    if index is None:
        raise CentroidError("no text layer 63/0 with unit labels")
    found = {}
    for item in cell.begin_shapes_rec(index).each():
        shape = item.shape()
        if not shape.is_text():
            continue
        name = shape.text_string
        if not re.fullmatch(r"(Mf|Mpz\d+|Cf|Cpz\d+)", name):
            continue
        point = item.trans() * shape.text_pos
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        region = shapes["mos" if name.startswith("M") else "mim"]
        under = list(region.interacting(probe).each())
        if len(under) != 1:
            raise CentroidError(f"label {name} lies on {len(under)} device shapes, not one")
        if name in found:
            raise CentroidError(f"label {name} appears twice")
        x, y = _centroid(under[0])
        found[name] = (x * layout.dbu, y * layout.dbu)
    return found


def _distance(units, single, prefix):
    if single not in units:
        raise CentroidError(f"no unit labelled {single}")
    copies = [units[name] for name in units if re.fullmatch(prefix + r"\d+", name)]
    if not copies:
        raise CentroidError(f"no units labelled {prefix}1 and so on")
    mean = (sum(x for x, _ in copies) / len(copies), sum(y for _, y in copies) / len(copies))
    x, y = units[single]
    return math.hypot(x - mean[0], y - mean[1]), len(copies)


def check(path):
    """Return the Mf and Cf distances in um, and the number of copies of each."""
    layout, cell = read_top(path, CentroidError)
    shapes = {"mos": region(layout, cell, GATPOLY) & region(layout, cell, ACTIV),
              "mim": region(layout, cell, MIM)}
    units = _units(layout, cell, shapes)
    return _distance(units, "Mf", "Mpz"), _distance(units, "Cf", "Cpz")


def main(argv):
    path = argv[1] if len(argv) > 1 else DEFAULT_GDS
    try:
        (mos, mos_copies), (cap, cap_copies) = check(path)
    except CentroidError as error:
        print(f"centroid: FAIL: {error}")
        return 1
    print(f"mf_centroid_distance_um = {mos:.4f}")
    print(f"cf_centroid_distance_um = {cap:.4f}")
    failed = [name for name, value in (("Mf", mos), ("Cf", cap)) if value > LIMIT_UM]
    if failed:
        print(f"centroid: FAIL: {' and '.join(failed)} more than {LIMIT_UM} um from the mean of "
              f"their {mos_copies} and {cap_copies} copies")
        return 1
    print(f"centroid: pass, within {LIMIT_UM} um of the mean of {mos_copies} Mpz and {cap_copies} Cpz units")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
