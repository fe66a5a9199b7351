#!/usr/bin/env python3
# Generates doc/kamfe_scurve.png from the model bench's run at tt, made by make datasheet with
#     signoff sim signoff/kamfe.toml model --corner tt --out build/datasheet/model
#     python3 doc/plots/scurve.py build/datasheet/model doc/kamfe_scurve.png
import math
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy

from records import RecordError, folder, printed

LEVEL = re.compile(r"^level (\d+) vinj_mv = (\S+) hits = (\d+) extra = (\d+)$")
PROBIT_10_90 = 2 * 1.2815516


def counts(path):
    found = {}
    for line in path.read_text().splitlines():
        if match := LEVEL.match(line.strip()):
            found[int(match[1])] = (float(match[2]), int(match[3]))
    if not found or sorted(found) != list(range(len(found))):
        raise RecordError(f"{path}: levels missing")
    return [found[level] for level in sorted(found)]


def main(run, output):
    levels = counts(folder(run, "model", "tt") / "scurve.log")
    log = "command.log"
    cinj_ff = printed(run, "model", "tt", "param_cinj_f", log) * 1e15
    events = printed(run, "model", "tt", "scurve_events", log) / len(levels)
    centre = printed(run, "model", "tt", "scurve_50pct_fc", log)
    width = printed(run, "model", "tt", "scurve_width_fc", log)
    code = int(printed(run, "model", "tt", "trim_code", log))
    if events != round(events) or not 0 < cinj_ff < 1e3 or width <= 0:
        raise RecordError(f"{run}: {events} events a level, {cinj_ff} fF, {width} fC wide")
    charge = numpy.array([vinj_mv * 1e-3 * cinj_ff for vinj_mv, _ in levels])
    fraction = numpy.array([hits for _, hits in levels]) / events * 100
    if numpy.any(fraction > 100):
        raise RecordError(f"{run}: more hits than events")

    sigma = width / PROBIT_10_90
    smooth = numpy.linspace(charge[0], charge[-1], 400)
    fitted = [50 * (1 + math.erf((value - centre) / (sigma * math.sqrt(2)))) for value in smooth]
    figure, axes = plot.subplots(figsize=(8, 5), dpi=100)
    axes.plot(charge, fraction, "o", color="black", markersize=4,
              label=f"model, {int(events)} events a level, {int(events) * len(levels)} in all")
    axes.plot(smooth, fitted, color="tab:blue", linewidth=1.2,
              label=f"normal fit: 50 % at {centre:.2f} fC, 10 to 90 % in {width:.3f} fC")
    for level in (10, 90):
        axes.axhline(level, color="grey", linestyle=":", linewidth=1)
    axes.set_ylim(-3, 103)
    axes.set_xlabel("injected charge (fC)")
    axes.set_ylabel("hits (% of the events)")
    axes.set_title(f"Threshold S-curve at tt, 5 pF, 13 fC threshold, trim code {code} (model, noise from .noise)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: scurve.py RUN_FOLDER OUTPUT", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (RecordError, OSError, ValueError) as error:
        print(f"scurve: {error}", file=sys.stderr)
        sys.exit(1)
