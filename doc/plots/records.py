# Reads the records and figures that bench/waves.sp and bench/waves_noise.sp leave in their run folders.
import pathlib
import re

import numpy

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
# The deck's injection time, tstep
INJECTION = 20e-6


class RecordError(Exception):
    pass


def folder(run, bench, corner):
    path = pathlib.Path(run) / "spec" / bench / corner
    if not path.is_dir():
        raise RecordError(f"no run folder {path}")
    return path


def record(run, corner, name):
    path = folder(run, "waves", corner) / f"shout_{name}.txt"
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}")
    if data.shape[1] != 2 or len(data) < 100 or not numpy.all(numpy.diff(data[:, 0]) > 0):
        raise RecordError(f"{path}: not a record of time and one voltage")
    return data[:, 0], data[:, 1]


def printed(run, bench, corner, name, log="run.log"):
    path = folder(run, bench, corner) / log
    found = re.findall(rf"^{name} = (\S+)$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"{path}: {name} printed {len(found)} times")
    return float(found[0])
