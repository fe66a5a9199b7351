"""MIM area of the drawn core, of one channel and of a 64-channel chip.

The kit recommends at most 174800 um2 of MIM per chip (MIM.gR). Only the core is drawn, so the
channel's figure adds the cap_cmim devices of every other block from the schematics, following
kamfe_channel's instances down through spice/kamfe_*.spice. The core's own schematic capacitors
are left out because its drawn MIM replaces them.
"""

import argparse
import glob
import os
import re
import sys

from gds import read_top, region

DEFAULT_GDS = "build/layout/kamfe_core.gds"
DEFAULT_SPICE = "spice"
TOP, CORE = "kamfe_channel", "kamfe_core"
CHANNELS = 64
RECOMMENDED_UM2 = 174800
MIM = (36, 0)
# cap_rfcmim is left out, so that an instance of it, whose MIM this does not count, fails.
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
       "rppd", "rhigh", "rsil", "cap_cmim", "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa",
       "dantenna", "dpantenna", "ntap1", "ptap1", "schottky_nbl1"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*")


class MimError(Exception):
    pass


def core_um2(path):
    layout, top = read_top(path, MimError)
    return region(layout, top, MIM).area() * layout.dbu ** 2


def value(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise MimError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def _lines(path):
    """Lines of a netlist in lower case, with continuations joined and comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().lower().splitlines()
    except OSError as error:
        raise MimError(f"cannot read {path}: {error}") from error
    lines = []
    for number, line in enumerate(raw, 1):
        line = line.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((f"{os.path.basename(path)}:{number}", line))
    return lines


def read_netlists(folder):
    """Subcircuit -> list of (where, instance tokens) for each x line in its body."""
    paths = sorted(glob.glob(os.path.join(folder, "kamfe_*.spice")))
    if not paths:
        raise MimError(f"no kamfe_*.spice in {folder}")
    bodies, current = {}, None
    for path in paths:
        for where, line in _lines(path):
            tokens = line.split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise MimError(f"{where}: .subckt inside .subckt {current}")
                if len(tokens) < 2 or tokens[1] in bodies:
                    raise MimError(f"{where}: subcircuit without a name or defined twice")
                current = tokens[1]
                bodies[current] = []
            elif tokens[0] == ".ends":
                if current is None:
                    raise MimError(f"{where}: .ends outside a subcircuit")
                current = None
            elif tokens[0].startswith("x") and current is not None:
                bodies[current].append((where, tokens))
        if current is not None:
            raise MimError(f"{path}: subcircuit {current} has no .ends")
    return bodies


def _instance(where, tokens):
    """Split an x line into the subcircuit it names and its parameters."""
    positional = [token for token in tokens[1:] if "=" not in token]
    if not positional:
        raise MimError(f"{where}: {tokens[0]} names no subcircuit")
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            parameters[key] = text
    return positional[-1], parameters


def _copies(parameters, where):
    copies = value(parameters.get("m", "1"), where)
    if copies != int(copies) or copies < 1:
        raise MimError(f"{where}: m={parameters['m']} is not a whole number of copies")
    return int(copies)


def schematic_um2(bodies, name, stack=()):
    """MIM area in um2 of one placement of a subcircuit, and the number of cores under it."""
    if name in stack:
        raise MimError(f"subcircuit {name} places itself")
    area, cores = 0.0, 0
    for where, tokens in bodies[name]:
        kind, parameters = _instance(where, tokens)
        if kind not in bodies and kind not in KIT:
            raise MimError(f"{where}: {tokens[0]} names unknown subcircuit {kind}")
        if kind == "cap_cmim":
            if "w" not in parameters or "l" not in parameters:
                raise MimError(f"{where}: cap_cmim {tokens[0]} without w or l")
            area += (_copies(parameters, where) * value(parameters["w"], where)
                     * value(parameters["l"], where) * 1e12)
        elif kind == CORE:
            cores += _copies(parameters, where)
        elif kind in bodies:
            below, below_cores = schematic_um2(bodies, kind, stack + (name,))
            area += _copies(parameters, where) * below
            cores += _copies(parameters, where) * below_cores
    return area, cores


def main(argv):
    parser = argparse.ArgumentParser(description="MIM area of the drawn core and the channel")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    parser.add_argument("--spice", default=DEFAULT_SPICE, help="folder of kamfe_*.spice")
    arguments = parser.parse_args(argv[1:])
    try:
        core = core_um2(arguments.gds)
        bodies = read_netlists(arguments.spice)
        if TOP not in bodies:
            raise MimError(f"no subcircuit {TOP} in {arguments.spice}")
        others, cores = schematic_um2(bodies, TOP)
        if cores == 0:
            raise MimError(f"{TOP} places no {CORE}")
    except MimError as error:
        print(f"mim_area: FAIL: {error}")
        return 1
    channel = cores * core + others
    print(f"core_mim_um2 = {core:.1f}")
    print(f"channel_mim_um2 = {channel:.1f}")
    print(f"chip_{CHANNELS}_mim_um2 = {CHANNELS * channel:.1f}")
    print(f"mim_recommended_um2 = {RECOMMENDED_UM2}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
