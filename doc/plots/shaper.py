#!/usr/bin/env python3
# Generates doc/kamfe_shaper_output.png from the waves run, made by make datasheet with
#     signoff sim build/dev/waves.toml waves --corner tt,slow,fast --out build/datasheet/waves
#     python3 doc/plots/shaper.py build/datasheet/waves doc/kamfe_shaper_output.png
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot

from records import COLOURS, CORNERS, INJECTION, RecordError, printed, record

CHARGES = ("13f", "33f", "66f")


def main(run, output):
    figure, axes = plot.subplots(figsize=(8, 5), dpi=100)
    for corner in CORNERS:
        code = int(printed(run, "waves", corner, "trim_code"))
        for index, charge in enumerate(CHARGES):
            time, shout = record(run, corner, charge)
            shown = (time > INJECTION - 2e-6) & (time < INJECTION + 10e-6)
            axes.plot((time[shown] - INJECTION) * 1e6, shout[shown] * 1e3, color=COLOURS[corner],
                      linewidth=1.2, label=f"{corner}, trim code {code}" if index == 0 else None)
            if corner == "tt":
                peak = shout[shown].argmax()
                axes.annotate(f"{charge[:-1]} fC", ((time[shown][peak] - INJECTION) * 1e6, shout[shown][peak] * 1e3),
                              xytext=(3.0, shout[shown][peak] * 1e3), va="center",
                              arrowprops={"arrowstyle": "-", "color": "grey", "linewidth": 0.6})
    axes.set_xlabel("time from the injection (us)")
    axes.set_ylabel("shout (mV)")
    axes.set_title("Shaper output at 13, 33 and 66 fC, 5 pF, 5 nA drawn (extracted core)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: shaper.py RUN_FOLDER OUTPUT", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (RecordError, OSError, ValueError) as error:
        print(f"shaper: {error}", file=sys.stderr)
        sys.exit(1)
