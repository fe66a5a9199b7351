#!/usr/bin/env python3
"""Largest noise contributions of each case of bench/noise.sp, in electrons."""

import math
import pathlib
import re
import sys

LINE = re.compile(r"^(?P<name>\S.*?)\s*=\s*(?P<value>[-+0-9.eE]+)\s*$")
RPPD_THERMAL = "body thermal noise"
SHOWN = 6


class ContributionError(Exception):
    pass


def read_case(path):
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ContributionError(f"{path.name}:{number}: unparsed line: {line!r}")
        try:
            lines.append((match["name"], float(match["value"])))
        except ValueError:
            raise ContributionError(f"{path.name}:{number}: not a number: {line!r}")
    totals = dict(lines)
    for name in ("onoise_total", "enc_total"):
        if name not in totals:
            raise ContributionError(f"{path.name}: {name} missing")
    if totals["onoise_total"] <= 0 or totals["enc_total"] <= 0:
        raise ContributionError(f"{path.name}: total noise is not positive")
    return lines, totals


def instance(name):
    # Kit devices are wrapped as n.<instance path>.<model>; keep the path.
    if name.startswith("n."):
        return name[2:].rsplit(".", 1)[0]
    return name


def contributions(lines, totals):
    # A device's power is the sum of its sources, because ngspice reports a wrong
    # total for the kit's OSDI devices. Sources repeat names (two flicker lines).
    prefix = "onoise_total_"
    names = {name for name, _ in lines if name.startswith(prefix)}
    devices = {name for name in names if any(other.startswith(name + "_") for other in names)}
    power = {}
    for name, value in lines:
        if name in names and name not in devices:
            owners = [device for device in devices if name.startswith(device + "_")]
            for device in owners:
                key = instance(device[len(prefix):])
                power[key] = power.get(key, 0.0) + value
    scale = totals["enc_total"] / math.sqrt(totals["onoise_total"])
    electrons = {device: scale * math.sqrt(max(share, 0.0)) for device, share in power.items()}
    rppd = sum(value for name, value in lines
               if name.startswith(prefix) and name.endswith(RPPD_THERMAL))
    return electrons, scale * math.sqrt(max(rppd, 0.0))


def main(folder):
    cases = sorted(pathlib.Path(folder).glob("contributions_*.txt"))
    if not cases:
        raise ContributionError(f"no contributions_*.txt in {folder}")
    lowest_rppd = None
    for path in cases:
        case = path.stem[len("contributions_"):]
        lines, totals = read_case(path)
        electrons, rppd = contributions(lines, totals)
        ranked = sorted(electrons.items(), key=lambda item: item[1], reverse=True)
        for rank, (device, value) in enumerate(ranked[:SHOWN], 1):
            share = (value / totals["enc_total"]) ** 2 * 100
            print(f"contribution {case} #{rank}: {device} {value:.0f} e, {share:.1f} % of the noise power")
        print(f"rppd_thermal_{case}_e = {rppd:.4g}")
        lowest_rppd = rppd if lowest_rppd is None else min(lowest_rppd, rppd)
    print(f"rppd_thermal_e = {lowest_rppd:.4g}")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else None
    if folder is None:
        import os
        folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_contributions: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        sys.exit(2)
    try:
        main(folder)
    except (ContributionError, OSError) as error:
        print(f"noise_contributions: {error}", file=sys.stderr)
        sys.exit(1)
