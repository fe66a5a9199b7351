#!/usr/bin/env python3
# Generates doc/datasheet_tables.rst from spec/values.csv of a signoff run, by default
# build/signoff/kamfe from `signoff run signoff/kamfe.toml`, with the limits of that configuration:
#     python3 doc/plots/tables.py signoff/kamfe.toml build/signoff/kamfe doc/datasheet_tables.rst
import csv
import math
import pathlib
import re
import sys
import tomllib

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "configured": "configured", "layout": "extracted"}


class TableError(Exception):
    pass


def read_configuration(path):
    # Included files add up: corners and rows come from every one.
    path = pathlib.Path(path)
    try:
        text = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")
    corners, rows = [], []
    included = text.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_configuration(name)
        corners += more_corners
        rows += more_rows
    return corners + text.get("corner", []), rows + text.get("spec", [])


def read_values(path):
    path = pathlib.Path(path)
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}:1: header is not {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER) or not fields[0] or not fields[1].strip():
            raise TableError(f"{path}:{number}: unparsed line: {','.join(fields)!r}")
        row, where, value, unit, netlist = fields
        try:
            value = float(value)
        except ValueError:
            raise TableError(f"{path}:{number}: not a number: {value!r}")
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: not a finite number: {value!r}")
        if netlist not in NETLISTS:
            raise TableError(f"{path}:{number}: unknown netlist {netlist!r}")
        values.append((row, where.strip(), value, unit, netlist))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def place(where, corners, typical):
    # "slow cdet=5p" or "tt, 3sigma of 10 samples": the corner, then the conditions.
    # A drawn cell's size ("the bounding box of kamfe_core") is the same at every corner.
    if where.startswith("the bounding box of "):
        return typical, "drawn"
    corner, _, conditions = where.partition(" ")
    corner = corner.rstrip(",")
    if corner not in corners:
        raise TableError(f"unknown corner {corner!r} in {where!r}")
    # Samples of one row gather on one line.
    conditions = re.sub(r"\bsample \d+\b", "", conditions.lstrip(", "))
    return corner, " ".join(conditions.split())


def number(value):
    if value == round(value) and abs(value) < 1e6:
        return str(int(value))
    digits = 2 - math.floor(math.log10(abs(value)))
    return f"{value:.{max(digits, 0)}f}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"exactly {low:g}" if low == high else f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = "reported"
    return text + " (stretch)" * bool(row.get("stretch"))


def lines_of(values, corners, typical):
    # One line a row and condition: least and greatest over the corners, and the
    # typical corner's value. A row held at one corner alone fills that corner's place.
    grouped = {}
    for row, where, value, unit, netlist in values:
        corner, conditions = place(where, corners, typical)
        entry = grouped.setdefault((row, conditions), {"unit": unit, "netlists": set(), "at": {}})
        entry["netlists"].add(netlist)
        entry["at"].setdefault(corner, []).append(value)
    lines = []
    for (row, conditions), entry in grouped.items():
        at = entry["at"]
        every = [value for found in at.values() for value in found]
        if typical in at:
            found = at[typical]
            middle = number(found[0]) if len(found) == 1 else f"{number(min(found))} to {number(max(found))}"
        else:
            middle = ""
        low = high = ""
        if len(at) > 1 or typical not in at:
            low, high = number(min(every)), number(max(every))
        if len(at) == 1 and typical not in at:
            conditions = ", ".join(part for part in (f"{next(iter(at))} corner", conditions) if part)
        netlist = ", ".join(NETLISTS[name] for name in sorted(entry["netlists"]))
        lines.append((row, conditions, low, middle, high, entry["unit"], netlist))
    return lines


def table(configuration, run):
    corners, rows = read_configuration(configuration)
    names = [corner["name"] for corner in corners]
    typical = next((corner["name"] for corner in corners if corner.get("process") == "tt"), None)
    if typical is None:
        raise TableError(f"{configuration}: no corner with process tt")
    values = read_values(pathlib.Path(run) / "spec" / "values.csv")
    known = {row["name"]: row for row in rows}
    if unknown := sorted({row for row, *_ in values} - known.keys()):
        raise TableError(f"rows not in {configuration}: {', '.join(unknown)}")
    order = {name: index for index, name in enumerate(known)}
    lines = sorted(lines_of(values, names, typical), key=lambda line: order[line[0]])
    described = ", ".join(
        f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"
        for corner in corners)
    text = [
        f".. Generated by python3 doc/plots/tables.py {configuration} {run}; do not edit.",
        "",
        f"Minimum and maximum over the corners {described}; typical at {typical}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Conditions",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Limit",
        "     - Unit",
        "     - Netlist",
    ]
    for name, conditions, low, middle, high, unit, netlist in lines:
        row = known[name]
        cells = [row.get("about", name), conditions, low, middle, high, limit(row), unit, netlist]
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    missing = [name for name in known if name not in {line[0] for line in lines}]
    if missing:
        text += ["", f"Rows with no value in this run: {', '.join(missing)}."]
    return "\n".join(text) + "\n"


def main(arguments):
    if len(arguments) != 3:
        print("usage: tables.py CONFIGURATION RUN_FOLDER OUTPUT", file=sys.stderr)
        return 2
    configuration, run, output = arguments
    try:
        text = table(configuration, run)
    except (TableError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    pathlib.Path(output).write_text(text)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
