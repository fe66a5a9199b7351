#!/usr/bin/env python3
"""Channel bench: finds the die's trim code and the corner's 13 fC level, then runs each
charge in its own ngspice process, the cases side by side.

The sequencer runs in d_cosim, and an Icarus simulation runs once per ngspice process,
so the trim searches (bench/trim.sp, without the sequencer, once for each leakage
direction) and each case of bench/channel.sp are separate runs. The code found with the
case's own leakage is fed into the sequencer's input vector, and the threshold is set at
the level of that search's 13 fC pulse.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

CASES = (("19p5fc", 0.195), ("6p5fc", 0.065))
PULSES = 4
DIRECTIONS = {"drawn": {"drawn": "5n", "sourced": "1e-21"},
              "sourced": {"drawn": "1e-21", "sourced": "5n"}}
# 13 fC at 5 pF from the gain bench at typical, to give each corner's threshold in fC
TYPICAL_GAIN_MV_PER_FC = 4.79
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class BenchError(Exception):
    pass


def set_params(text, values):
    """The deck with each named .param given its new value; a name not found is an error."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w.])({re.escape(name)}=)\S+")
        found = False
        for index, line in enumerate(lines):
            if line.lower().startswith(".param") and pattern.search(line):
                lines[index] = pattern.sub(rf"\g<1>{value}", line)
                found = True
        if not found:
            raise BenchError(f"no .param {name} in the deck")
    return "\n".join(lines) + "\n"


def compose(deck, header, netlist, root, values):
    """A runnable deck: the run's models and cells, the deck's own lines with absolute includes."""
    text = deck.read_text()
    body = text.splitlines()[1:]
    resolved = []
    for line in body:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        resolved.append(line.replace("$ROOT", str(root)))
    lines = [text.splitlines()[0], f".include {header}", f".include {netlist}"] + resolved
    return set_params("\n".join(lines), values)


def figures(log):
    """Figures printed as 'name = number'; a run with an error line is refused."""
    found = {}
    for line in log.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed figure: {line.strip()}") from None
    return found


def require(found, names, run):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{run}: missing {', '.join(missing)}")
    return found


def trim_code(found):
    code = require(found, ["trim_code"], "trim search")["trim_code"]
    if code != int(code) or not 0 <= code <= 7:
        raise BenchError(f"trim search: code {code} is no code of three bits")
    return int(code)


def spice_number(text):
    """A SPICE number such as 5n, 1e-21 or 10meg; anything else is an error."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?",
                         str(text).strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def direction(leakage):
    """Which way the case's leakage flows: drawn from the input or sourced into it."""
    drawn = spice_number(leakage.get("drawn", DIRECTIONS["drawn"]["drawn"]))
    sourced = spice_number(leakage.get("sourced", DIRECTIONS["drawn"]["sourced"]))
    if drawn == sourced:
        raise BenchError(f"leakage drawn {drawn:g} A and sourced {sourced:g} A: no direction")
    return "sourced" if sourced > drawn else "drawn"


def search_result(found, name):
    """Code, 13 fC height and baseline of a trim search; a pulse of no height is an error."""
    code = trim_code(found)
    require(found, ["trim_height_mv", "trim_baseline_mv"], name)
    if found["trim_height_mv"] <= 0:
        raise BenchError(f"{name}: 13 fC pulse of {found['trim_height_mv']:g} mV")
    return code, found["trim_height_mv"], found["trim_baseline_mv"]


def threshold(height_mv, baseline_mv):
    """The threshold 13 fC above the baseline, in V, and in fC of the typical gain."""
    return (baseline_mv + height_mv) * 1e-3, height_mv / TYPICAL_GAIN_MV_PER_FC


def case_figures(name, found, offset):
    """The case's figures under the bench's names; hits read -1 without four strobes and done."""
    needed = ["hits", "extra", "done", "strobes", "shout_min_mv"]
    needed += [f"{kind}_{pulse}_mv" for pulse in range(1, PULSES + 1) for kind in ("baseline", "peak")]
    require(found, needed, name)
    complete = found["strobes"] == PULSES and found["done"] == 1
    result = {
        f"hits_{name}": found["hits"] if complete else -1,
        f"extra_hits_{name}": found["extra"],
        f"strobes_{name}": found["strobes"],
        f"done_{name}": found["done"],
    }
    for pulse in range(1, PULSES + 1):
        result[f"baseline_{pulse + offset}_mv"] = found[f"baseline_{pulse}_mv"]
        result[f"peak_{pulse + offset}_mv"] = found[f"peak_{pulse}_mv"]
    return result, complete


def start_ngspice(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def finish_ngspice(process, log, folder, name):
    status = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}")
    return figures(text)


def stop_ngspice(running):
    """Ends every process still running, by name, and closes its log."""
    for process, log in running.values():
        process.kill()
        process.wait()
        log.close()


def run_together(decks, folder):
    """Figures of several decks run at once, by name; every process is ended on an error."""
    running = {name: start_ngspice(text, folder, name) for name, text in decks.items()}
    found = {}
    try:
        for name in list(running):
            found[name] = finish_ngspice(*running.pop(name), folder, name)
    finally:
        stop_ngspice(running)
    return found


def main():
    root = Path.cwd()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"channel: {missing} not set", file=sys.stderr)
        return 1
    leakage = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("cdet", "drawn", "sourced")}
    leakage = {name: value for name, value in leakage.items() if value}
    try:
        own = direction(leakage)
        cdet = {"cdet": leakage["cdet"]} if "cdet" in leakage else {}
        searches = {f"trim_{way}": compose(root / "bench/trim.sp", header, netlist, root,
                                           dict(cdet, **values))
                    for way, values in DIRECTIONS.items()}
        found = run_together(searches, folder)
        codes = {}
        for way in DIRECTIONS:
            codes[way], height, baseline = search_result(found[f"trim_{way}"], f"trim_{way}")
            if way == own:
                code = codes[way]
                level_v, level_fc = threshold(height, baseline)
        print(f"trim_code = {code}")
        print(f"trim_code_drawn = {codes['drawn']}")
        print(f"trim_code_sourced = {codes['sourced']}")
        print(f"trim_codes_equal = {int(codes['drawn'] == codes['sourced'])}")
        print(f"threshold_mv = {level_v * 1e3:.3f}")
        print(f"threshold_fc_typical = {level_fc:.3f}")
        cases = {f"case_{name}": compose(root / "bench/channel.sp", header, netlist, root,
                                         dict(leakage, code=code, level=level,
                                              threshold=f"{level_v:.6f}"))
                 for name, level in CASES}
        found_cases = run_together(cases, folder)
        results = {}
        complete = True
        shout_min = []
        for index, (name, level) in enumerate(CASES):
            found = found_cases[f"case_{name}"]
            figures_of_case, case_complete = case_figures(name, found, index * PULSES)
            results.update(figures_of_case)
            complete = complete and case_complete
            shout_min.append(found["shout_min_mv"])
            if index == 0:
                results["latency_us"] = require(found, ["latency_us"], name)["latency_us"]
        results["shout_min_mv"] = min(shout_min)
    except BenchError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:g}")
    if not complete:
        print("channel: a case ran without four strobes and done", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
