#!/usr/bin/env python3
# Generates doc/kamfe_tail_66fc.png from the waves run, made by make datasheet with
#     signoff sim build/dev/waves.toml waves --corner tt,slow,fast --out build/datasheet/waves
#     python3 doc/plots/tail.py build/datasheet/waves doc/kamfe_tail_66fc.png
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy

from records import COLOURS, CORNERS, INJECTION, RecordError, printed, record

LIMIT = 2.0


def excursion(run, corner):
    # As the tail bench reads it: against the record with no charge, from the
    # pre-pulse baseline, in % of the peak, 6 us to 300 us after the peak.
    time, shout = record(run, corner, "66f")
    reference_time, reference = record(run, corner, "none")
    if reference_time[-1] < time[-1]:
        raise RecordError(f"{corner}: the record with no charge ends before the 66 fC one")
    response = shout - numpy.interp(time, reference_time, reference)
    before = (time >= INJECTION - 2e-6) & (time <= INJECTION)
    pulse = (time >= INJECTION) & (time <= INJECTION + 5e-6)
    base = response[before].mean()
    peak = pulse.nonzero()[0][response[pulse].argmax()]
    after = (time >= time[peak] + 6e-6) & (time <= time[peak] + 300e-6)
    if time[after][-1] < time[peak] + 299e-6:
        raise RecordError(f"{corner}: the record ends before 300 us after the peak")
    percent = (response[after] - base) / (response[peak] - base) * 100
    return (time[after] - time[peak]) * 1e6, percent


def main(run, output):
    figure, axes = plot.subplots(figsize=(8, 5), dpi=100)
    for corner in CORNERS:
        code = int(printed(run, "waves", corner, "trim_code"))
        after, percent = excursion(run, corner)
        worst = numpy.abs(percent).max()
        axes.plot(after, percent, color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner}, trim code {code}, largest {worst:.2f} %")
    for level in (-LIMIT, LIMIT):
        axes.axhline(level, color="grey", linestyle="--", linewidth=1, label="limit" if level > 0 else None)
    axes.set_xlim(0, 300)
    axes.set_ylim(-LIMIT * 1.1, LIMIT * 1.1)
    axes.set_xlabel("time after the peak (us)")
    axes.set_ylabel("excursion from the baseline (% of the peak)")
    axes.set_title("Tail after 66 fC, 5 pF, 5 nA drawn, from 6 us after the peak (extracted core)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", bbox_to_anchor=(1, 0.93))
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: tail.py RUN_FOLDER OUTPUT", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (RecordError, OSError, ValueError) as error:
        print(f"tail: {error}", file=sys.stderr)
        sys.exit(1)
