#!/usr/bin/env python3
# Generates doc/kamfe_noise_spectrum.png from the noise run at tt, made by make datasheet with
#     signoff sim build/dev/waves.toml waves_noise --corner tt --schematic --out build/datasheet/noise
#     python3 doc/plots/noise.py build/datasheet/noise doc/kamfe_noise_spectrum.png
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy

from records import RecordError, folder

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench"))
from noise_contributions import ContributionError, contributions, instance, read_case  # noqa: E402

SHOWN = 5


def spectra(path):
    # ngspice's ASCII raw file: a tab-separated list of variables, then each point's
    # index and values. A device may name two sources alike (two flicker lines); they add.
    text = path.read_text()
    head, found, values = text.partition("\nValues:\n")
    if not found or "\nVariables:\n" not in head:
        raise RecordError(f"{path}: not an ASCII raw file")
    names = [line.split("\t")[2] for line in head.split("\nVariables:\n", 1)[1].splitlines()]
    try:
        numbers = numpy.array([float(word) for word in values.split()])
    except ValueError as error:
        raise RecordError(f"{path}: {error}")
    width = len(names) + 1
    if numbers.size % width or numbers.size // width < 10 or names[0] != "frequency":
        raise RecordError(f"{path}: {numbers.size} values do not fill points of {len(names)} variables")
    data = numbers.reshape(-1, width)[:, 1:]
    columns = {}
    for index, name in enumerate(names):
        columns[name] = columns.get(name, 0.0) + data[:, index]
    return columns


def device_spectra(columns, lines):
    # The same grouping as the noise bench's script: a device's density is the sum of
    # its sources, named as its integrated noise is with onoise_total_ in place of onoise_.
    prefix = "onoise_total_"
    names = {name for name, _ in lines if name.startswith(prefix)}
    devices = {name for name in names if any(other.startswith(name + "_") for other in names)}
    density = {}
    for name in names - devices:
        column = "onoise_" + name[len(prefix):]
        if column not in columns:
            raise RecordError(f"no spectrum {column} for {name}")
        for device in devices:
            if name.startswith(device + "_"):
                key = device[len(prefix):]
                density[key] = density.get(key, 0.0) + columns[column]
    return density


def main(run, output):
    here = folder(run, "waves_noise", "tt")
    lines, totals = read_case(here / "totals.txt")
    electrons, _ = contributions(lines, totals)
    columns = spectra(here / "spectrum.raw")
    density = device_spectra(columns, lines)
    frequency = columns["frequency"]
    keys = {instance(key): key for key in density}
    ranked = sorted(electrons.items(), key=lambda item: item[1], reverse=True)[:SHOWN]

    figure, axes = plot.subplots(figsize=(8, 5), dpi=100)
    axes.loglog(frequency, numpy.sqrt(columns["onoise_spectrum"]) * 1e9, color="black", linewidth=1.6,
                label=f"total, ENC {totals['enc_total']:.0f} e")
    for device, value in ranked:
        share = (value / totals["enc_total"]) ** 2 * 100
        axes.loglog(frequency, numpy.sqrt(density[keys[device]]) * 1e9, linewidth=1.1,
                    label=f"{device.removeprefix('xchannel.')}, {value:.0f} e ({share:.0f} %)")
    shown = sum(density[keys[device]] for device, _ in ranked)
    others = numpy.clip(columns["onoise_spectrum"] - shown, 0, None)
    axes.loglog(frequency, numpy.sqrt(others) * 1e9, color="grey", linestyle="--", linewidth=1.1,
                label=f"all {len(density) - len(ranked)} others")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(bottom=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density at shout (nV/sqrt(Hz))")
    axes.set_title("Output noise at tt, 5 pF, 5 nA drawn, largest contributions in ENC (.noise, schematic)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: noise.py RUN_FOLDER OUTPUT", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (RecordError, ContributionError, OSError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
