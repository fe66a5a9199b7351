#!/usr/bin/env python3
"""Model bench: block simulations at the run's corner set the channel model's parameters,
which then runs beside the transistors at 13, 33 and 66 fC and through a 1000-event S-curve."""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from channel import (BenchError, compose, figures, finish_ngspice, require,  # noqa: E402
                     start_ngspice, stop_ngspice)

PZ_UNITS = 4
BOLTZMANN_OVER_CHARGE = 8.617333e-5
BASELINE_V = 0.15
THRESHOLD_V = 0.215
CHARGES_FC = (13, 33, 66)
SCURVE_LEVELS = 25
SCURVE_EVENTS = 40
SCURVE_SPAN_SIGMA = 4.0
SCURVE_SEED = 1
PROBIT_10_90 = 2 * 1.2815516
MAXIMUM_KNEE = 400.0
# start of each charge step in bench/model_core.sp (us) and its charge (fC)
CSPA_STEPS = ((5, 13), (9, 66), (13, 100), (17, 200), (21, 300), (25, 450))


def thermal(temperature):
    """kT/q at a temperature in C."""
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


# ngspice's wrdata output

def read_table(path, columns, minimum_rows=10):
    """Rows of a wrdata file as lists of floats, with lines opening with * as comments; a
    missing, short or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise BenchError(f"{path.name} line {number}: {len(fields)} columns, not {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path.name} line {number}: unparsed: {line.strip()}") from None
    if len(rows) < minimum_rows:
        raise BenchError(f"{path.name}: {len(rows)} rows, fewer than {minimum_rows}")
    return rows


def complex_columns(rows, count):
    """Frequency and `count` complex responses from a wrdata file of complex vectors."""
    short = [row for row in rows if len(row) < 3 * count]
    if short:
        raise BenchError(f"{len(short[0])} columns where {count} complex responses need {3 * count}")
    frequencies = [row[0] for row in rows]
    responses = [[complex(row[3 * index + 1], row[3 * index + 2]) for row in rows]
                 for index in range(count)]
    return frequencies, responses


def in_band(frequencies, responses, low, high):
    band = [(f, h) for f, h in zip(frequencies, responses) if low <= f <= high]
    if len(band) < 3:
        raise BenchError(f"fewer than 3 points between {low:g} and {high:g} Hz")
    return band


# AC fits

def fit_capacitance(frequencies, response, low=100e3, high=1e6):
    """C from out over charge, 1 / (C + g / jw): the real part of charge over out."""
    band = in_band(frequencies, response, low, high)
    capacitance = sum((1 / h).real for _, h in band) / len(band)
    if capacitance <= 0:
        raise BenchError(f"capacitance {capacitance:g} F is not positive")
    return capacitance


def fit_two_poles(frequencies, response, low, high, weights=None):
    """Gain G and a, b of -G / (1 + a s + b s^2), by least squares on -1 / H. Each point
    counts by its relative error times its weight. The poles may be complex."""
    if weights is None:
        weights = [1.0] * len(frequencies)
    band = in_band(frequencies, list(zip(response, weights)), low, high)
    points = [(2 * math.pi * f, -1 / h, abs(h) ** 2 * weight) for f, (h, weight) in band]
    # real part c0 - w^2 c2
    sum_w = sum(weight for _, _, weight in points)
    sum_x = sum(-weight * omega ** 2 for omega, _, weight in points)
    sum_xx = sum(weight * omega ** 4 for omega, _, weight in points)
    sum_y = sum(weight * value.real for _, value, weight in points)
    sum_xy = sum(-weight * omega ** 2 * value.real for omega, value, weight in points)
    determinant = sum_w * sum_xx - sum_x ** 2
    c0 = (sum_y * sum_xx - sum_x * sum_xy) / determinant
    c2 = (sum_w * sum_xy - sum_x * sum_y) / determinant
    # imaginary part w c1
    c1 = (sum(weight * omega * value.imag for omega, value, weight in points)
          / sum(weight * omega ** 2 for omega, _, weight in points))
    if c0 <= 0:
        raise BenchError("the stage does not invert in its band")
    gain, a, b = 1 / c0, c1 / c0, c2 / c0
    if a <= 0 or b <= 0:
        raise BenchError(f"a = {a:g} s, b = {b:g} s2: not two stable poles")
    return gain, a, b


def pulse_weights(frequencies, pz_response, shaper_response):
    """Weights of the pulse's own spectrum per point of a logarithmic sweep, |H w|^2, so
    that the fits hold where the peak is made."""
    return [abs(pz * shaper * 2 * math.pi * f) ** 2
            for f, pz, shaper in zip(frequencies, pz_response, shaper_response)]


def fit_highpass(frequencies, response, gain, a, b, low, high):
    """Time constant of the high-pass s tau / (1 + s tau) left after the shaper's poles."""
    band = in_band(frequencies, response, low, high)
    numerator = 0.0
    denominator = 0.0
    for frequency, value in band:
        omega = 2 * math.pi * frequency
        left = -1 / value * gain / complex(1 - omega ** 2 * b, omega * a)
        numerator += left.imag / omega
        denominator += 1 / omega ** 2
    inverse_tau = -numerator / denominator
    if inverse_tau <= 0:
        raise BenchError("no high-pass below the shaper's band")
    return 1 / inverse_tau


# DC sweeps

def interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        low, high = xs[index - 1], xs[index]
        if min(low, high) <= x <= max(low, high) and high != low:
            return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - low) / (high - low)
    raise BenchError(f"{x:g} lies outside the sweep")


def crossing(xs, ys, level, rising=True):
    """First x where y passes level in the given direction."""
    for index in range(1, len(xs)):
        before, after = ys[index - 1], ys[index]
        if (before < level <= after) if rising else (before > level >= after):
            return xs[index - 1] + (xs[index] - xs[index - 1]) * (level - before) / (after - before)
    raise BenchError(f"the sweep never passes {level:g}")


def slope_at(xs, ys, x, half_width):
    points = [(u, v) for u, v in zip(xs, ys) if abs(u - x) <= half_width]
    if len(points) < 3:
        raise BenchError(f"fewer than 3 points within {half_width:g} of {x:g}")
    mean_u = sum(u for u, _ in points) / len(points)
    mean_v = sum(v for _, v in points) / len(points)
    return (sum((u - mean_u) * (v - mean_v) for u, v in points)
            / sum((u - mean_u) ** 2 for u, _ in points))


def fit_limiter(linear, actual, first=0.98, second=0.90):
    """Swing L and knee p of y = x / (1 + (x / L)^p)^(1 / p) through the points where the
    output has fallen to `first` and `second` of its linear value."""
    points = sorted((x, y / x) for x, y in zip(linear, actual) if x > 0)
    ratios = [ratio for _, ratio in points]
    levels = [x for x, _ in points]
    x1 = crossing(levels, ratios, first, rising=False)
    x2 = crossing(levels, ratios, second, rising=False)

    def mismatch(knee):
        return (knee * math.log(x2 / x1)
                - math.log((second ** -knee - 1) / (first ** -knee - 1)))

    # A clip sharper than the curve can follow takes the sharpest knee.
    low, high = 0.5, MAXIMUM_KNEE
    if mismatch(low) > 0:
        raise BenchError("the sweep saturates more softly than any saturation curve")
    if mismatch(high) < 0:
        return x1 / (first ** -high - 1) ** (1 / high), high
    for _ in range(100):
        middle = 0.5 * (low + high)
        if mismatch(low) * mismatch(middle) <= 0:
            high = middle
        else:
            low = middle
    knee = 0.5 * (low + high)
    swing = x1 / (first ** -knee - 1) ** (1 / knee)
    return swing, knee


def amplifier_swing(drive, output, rest_drive, rest_output, half_width, signal_sign):
    """Swing both ways of an inverting stage, from its DC transfer about its rest point.
    signal_sign is the direction in which a signal moves the output."""
    gain = -slope_at(drive, output, rest_drive, half_width)
    if gain <= 0:
        raise BenchError("the stage does not invert at rest")
    linear = [-signal_sign * gain * (d - rest_drive) for d in drive]
    actual = [signal_sign * (o - rest_output) for o in output]
    signal = fit_limiter(linear, actual)
    back = fit_limiter([-x for x in linear], [-y for y in actual])
    return gain, signal, back


def pz_swing(rows):
    """The real-pole amplifier's swing, pzout against the current into vg2."""
    current = [row[0] for row in rows]
    pzout = [row[1] for row in rows]
    rest = interpolate(current, pzout, 0.0)
    return amplifier_swing(current, pzout, 0.0, rest, 50e-9, -1)


def shaper_swing(rows, baseline=BASELINE_V):
    """The shaper's swing, shout against pzout, about the pzout that gives the baseline."""
    pzout = [row[0] for row in rows]
    shout = [row[1] for row in rows]
    rest = crossing(pzout, shout, baseline, rising=False)
    return amplifier_swing(pzout, shout, rest, baseline, 5e-3, 1)


def fit_limiter_points(linear, actual):
    """Swing L and knee p of y = x / (1 + (x / L)^p)^(1 / p) through a few scattered points:
    each compressed point gives an L for every p, and the p whose Ls agree best is taken."""
    points = [(x, y / x) for x, y in zip(linear, actual) if x > 0 and 0.3 < y / x < 0.998]
    if len(points) < 2:
        raise BenchError(f"{len(points)} compressed points, fewer than 2")
    best = None
    for index in range(1001):
        knee = 1.0 * (MAXIMUM_KNEE / 1.0) ** (index / 1000)
        logs = [math.log(x) - math.log(ratio ** -knee - 1) / knee for x, ratio in points]
        mean = sum(logs) / len(logs)
        spread = sum((value - mean) ** 2 for value in logs)
        if best is None or spread < best[0]:
            best = (spread, math.exp(mean), knee)
    return best[1], best[2]


def cspa_swing(charges, feedback_capacitance):
    """Swing and knee of out's rise above rest, from the charge into vg2 within 1 us of each
    step against the smallest step's, taken as linear. Both are in volts of out, the
    charge over Cf. charges holds (step in fC, charge into vg2 in fC)."""
    charges = sorted(charges)
    first_step, first_charge = charges[0]
    if first_charge <= 0:
        raise BenchError(f"{first_charge:g} fC into vg2 at {first_step:g} fC")
    linear = [step * 1e-15 / feedback_capacitance for step, _ in charges]
    actual = [x * (charge / step) / (first_charge / first_step)
              for x, (step, charge) in zip(linear, charges)]
    return fit_limiter_points(linear, actual)


def mf_saturation(rows, out_level, vr2_level, thermal_voltage, units=PZ_UNITS):
    """f0 of one unit, and the residual of Mpz at VR2 over Mf's saturated current.
    f0 is the unit's current at 5 Ut of drain-source voltage over 1 - exp(-5)."""
    rows = sorted(rows)
    level = [row[0] for row in rows]
    current = [row[1] for row in rows]
    zero = interpolate(level, current, out_level)
    saturating = abs(interpolate(level, current, out_level + 5 * thermal_voltage) - zero) / units
    at_vr2 = abs(interpolate(level, current, vr2_level) - zero) / units
    f0 = saturating / (1 - math.exp(-5))
    if not 1e-12 < f0 < 1e-6:
        raise BenchError(f"f0 of {f0:g} A lies outside 1 pA to 1 uA")
    return f0, at_vr2 / f0 - 1


def trip_point(rows, supply):
    """The discriminator's offset: input at which hit rises through half the supply, less vth."""
    level = [row[0] for row in rows]
    hit = [row[1] for row in rows]
    threshold = [row[3] for row in rows]
    trip = crossing(level, hit, supply / 2)
    return trip - interpolate(level, threshold, trip)


# S-curve

def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def normal_pdf(x):
    return math.exp(-0.5 * x * x) / math.sqrt(2 * math.pi)


def fit_scurve(levels, hits, events):
    """Mean and sigma of a normal S-curve through the hit counts, by probit maximum likelihood."""
    if len(levels) != len(hits) or len(levels) < 3:
        raise BenchError("S-curve: fewer than 3 levels")
    fractions = [count / events for count in hits]
    if any(not 0 <= fraction <= 1 for fraction in fractions):
        raise BenchError("S-curve: a count outside 0 to the events")
    partial = [level for level, fraction in zip(levels, fractions) if 0 < fraction < 1]
    if not partial:
        raise BenchError("S-curve: no level between none and all hits")
    try:
        middle = crossing(sorted(levels), [f for _, f in sorted(zip(levels, fractions))], 0.5)
    except BenchError:
        raise BenchError("S-curve: the hits never pass half") from None
    spread = max(max(partial) - min(partial), abs(levels[1] - levels[0])) / 2
    intercept, slope = -middle / spread, 1 / spread

    # Fisher scoring of the probit model p = Phi(intercept + slope x)
    for _ in range(100):
        sums = [0.0] * 5
        for level, fraction in zip(levels, fractions):
            eta = intercept + slope * level
            probability = min(max(normal_cdf(eta), 1e-12), 1 - 1e-12)
            density = max(normal_pdf(eta), 1e-300)
            weight = events * density ** 2 / (probability * (1 - probability))
            working = eta + (fraction - probability) / density
            sums[0] += weight
            sums[1] += weight * level
            sums[2] += weight * level * level
            sums[3] += weight * working
            sums[4] += weight * level * working
        determinant = sums[0] * sums[2] - sums[1] ** 2
        if determinant <= 0:
            raise BenchError("S-curve: the fit is singular")
        new_intercept = (sums[3] * sums[2] - sums[1] * sums[4]) / determinant
        new_slope = (sums[0] * sums[4] - sums[1] * sums[3]) / determinant
        if new_slope <= 0:
            raise BenchError("S-curve: hits do not rise with charge")
        converged = (abs(new_slope - slope) < 1e-9 * abs(slope)
                     and abs(new_intercept - intercept) < 1e-9 * (1 + abs(intercept)))
        intercept, slope = new_intercept, new_slope
        if converged:
            return -intercept / slope, 1 / slope
    raise BenchError("S-curve: the fit does not converge")


def scurve_counts(log, levels):
    pattern = re.compile(r"^level (\d+) vinj_mv = (\S+) hits = (\d+) extra = (\d+)$")
    found = {}
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if match:
            found[int(match.group(1))] = (float(match.group(2)), int(match.group(3)), int(match.group(4)))
    if sorted(found) != list(range(levels)):
        raise BenchError(f"S-curve: {len(found)} of {levels} levels reported")
    return [found[index] for index in range(levels)]


def peak_error_pct(model_mv, transistor_mv):
    if transistor_mv <= 0:
        raise BenchError(f"transistor peak of {transistor_mv:g} mV is not positive")
    return (model_mv / transistor_mv - 1) * 100


# Parameters

def charge_ratio(charges):
    """Charge into vg2 over the detector's charge at the smallest step; charges holds
    (step in fC, charge into vg2 in fC)."""
    step, charge = min(charges)
    if step <= 0 or charge <= 0:
        raise BenchError(f"{charge:g} fC into vg2 at {step:g} fC")
    return charge / step


def block_responses(ac_blocks, charges):
    """The real-pole amplifier's response per ampere of detector current and the shaper's
    gain, from the two amplifiers run alone. The core passes the charge ratio times the
    detector's charge into vg2, in the same sense as the bench's current into vg2."""
    frequencies, (pz_block, shaper_response) = complex_columns(ac_blocks, 2)
    ratio = charge_ratio(charges)
    return frequencies, [value * ratio for value in pz_block], shaper_response


def parameters(chain, ac_normal, ac_fast, ac_blocks, blocks, temperature, code):
    """The model's parameters from the block simulations, in the model's names and SI units.
    The amplifiers' gains and poles come from their runs alone; the chain gives Cf and the
    restorer's high-pass around the shaper."""
    thermal_voltage = thermal(temperature)
    frequencies, (out_response, _, chain_shaper_response) = complex_columns(ac_normal, 3)
    fast_frequencies, (fast_response,) = complex_columns(ac_fast, 1)
    block_frequencies, pz_response, shaper_response = block_responses(ac_blocks,
                                                                      blocks["vg2_charges"])

    # A positive charge on the bench capacitor is the opposite of the detector's signal.
    cf = fit_capacitance(frequencies, [-value for value in out_response])
    weights = pulse_weights(block_frequencies, pz_response, shaper_response)
    pz_gain, pz_a, pz_b = fit_two_poles(block_frequencies, pz_response, 20e3, 2e6, weights)
    shaper_gain, shaper_a, shaper_b = fit_two_poles(block_frequencies, shaper_response, 20e3, 2e6,
                                                    weights)
    blr_tau = fit_highpass(frequencies, chain_shaper_response, shaper_gain, shaper_a, shaper_b,
                           10, 2e3)
    blr_fast_tau = fit_highpass(fast_frequencies, fast_response, shaper_gain, shaper_a, shaper_b,
                                10, 200e3)
    f0, residual = mf_saturation(blocks["vg2"], blocks["out_level_mv"] * 1e-3,
                                 blocks["core_vr2_v"], thermal_voltage)
    cspa = cspa_swing(blocks["vg2_charges"], cf)
    _, pz_signal, pz_back = pz_swing(blocks["pzamp"])
    _, shaper_signal, shaper_back = shaper_swing(blocks["shaper"])
    return {
        "trim_code": code,
        "ut_v": thermal_voltage,
        "cf_f": cf,
        "f0_a": f0,
        "pz_residual": residual,
        "pz_gain_ohm": pz_gain,
        "pz_a_s": pz_a,
        "pz_b_s2": pz_b,
        "shaper_gain": shaper_gain,
        "shaper_a_s": shaper_a,
        "shaper_b_s2": shaper_b,
        "blr_tau_s": blr_tau,
        "blr_fast_tau_s": blr_fast_tau,
        "baseline_offset_v": chain["baseline_offset_mv"] * 1e-3,
        "pz_swing_v": pz_signal[0],
        "pz_swing_back_v": pz_back[0],
        "pz_knee": pz_signal[1],
        "pz_knee_back": pz_back[1],
        "shaper_swing_v": shaper_signal[0],
        "shaper_swing_back_v": shaper_back[0],
        "shaper_knee": shaper_signal[1],
        "shaper_knee_back": shaper_back[1],
        "disc_offset_v": blocks["disc_offset_v"],
        "disc_delay_s": blocks["disc_delay_ns"] * 1e-9,
        "cinj_f": blocks["cinj_ff"] * 1e-15,
        "noise_v": chain["noise_mv"] * 1e-3,
        "cspa_swing_v": cspa[0],
        "cspa_knee": cspa[1],
    }


def write_parameters(path, values, title):
    lines = [f"# {title}"] + [f"{name} = {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# Runs

def run_model(folder, arguments):
    result = subprocess.run(["vvp", "-n", str(folder / "model.vvp")] + arguments,
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run {' '.join(arguments)} failed: {result.stderr.strip()}"
                         f" {result.stdout.strip()[-300:]}")
    return result.stdout


def model_peak(folder, params, code, charge):
    found = figures(run_model(folder, [f"+params={params}", "+mode=peak", f"+charge_fc={charge}",
                                       "+noise=0", f"+trim={code}"]))
    return require(found, ["peak_mv"], f"model at {charge} fC")["peak_mv"]


def simulate(root, header, netlist, folder, thermal_voltage):
    """Figures of the four decks, two ngspice processes at a time, the longest first. The
    blocks run at the die's code, so they start once the chain's search has found it."""
    names = ["peaks", "chain", "core", "blocks"]
    values = {"core": {"thermal": f"{thermal_voltage:.6g}"}}
    waiting = list(names)
    running = {}
    found = {}
    try:
        while waiting or running:
            ready = [name for name in waiting if name != "blocks" or "chain" in found]
            while ready and len(running) < 2:
                name = ready.pop(0)
                waiting.remove(name)
                if name == "blocks":
                    code = require(found["chain"], ["trim_code"], "chain")["trim_code"]
                    values["blocks"] = {"code": int(code)}
                deck = compose(root / f"bench/model_{name}.sp", header, netlist, root,
                               values.get(name, {}))
                running[name] = start_ngspice(deck, folder, name)
            finished = [name for name, (process, _) in running.items() if process.poll() is not None]
            if not finished:
                time.sleep(1)
            for name in finished:
                found[name] = finish_ngspice(*running.pop(name), folder, name)
    finally:
        stop_ngspice(running)
    return found


def evaluate(root, folder, corner, temperature, supply, found):
    """The model's parameters from the decks' figures and tables, and the model's figures."""
    chain = require(found["chain"], ["trim_code", "baseline_offset_mv", "noise_mv"], "chain")
    peaks = require(found["peaks"], ["trim_code"] + [f"peak_{charge}fc_mv" for charge in CHARGES_FC],
                    "peaks")
    core = require(found["core"], ["out_level_mv", "core_vr2_v"]
                   + [f"vg2_charge_{start}us_fc" for start, _ in CSPA_STEPS], "core")
    blocks = require(found["blocks"], ["vr2_v", "cinj_ff", "disc_delay_ns"], "blocks")
    code = int(chain["trim_code"])
    if peaks["trim_code"] != code or not 0 <= code <= 7:
        raise BenchError(f"trim codes {chain['trim_code']:g} and {peaks['trim_code']:g} differ")
    blocks = dict(blocks, out_level_mv=core["out_level_mv"], core_vr2_v=core["core_vr2_v"],
                  vg2_charges=[(charge, core[f"vg2_charge_{start}us_fc"])
                               for start, charge in CSPA_STEPS])
    blocks["pzamp"] = read_table(folder / "model_pzamp_sweep.txt", 2)
    blocks["shaper"] = read_table(folder / "model_shaper_sweep.txt", 2)
    blocks["vg2"] = read_table(folder / "model_vg2_sweep.txt", 2, minimum_rows=5)
    blocks["disc_offset_v"] = trip_point(read_table(folder / "model_disc_sweep.txt", 4), supply)
    values = parameters(chain, read_table(folder / "model_ac_normal.txt", 9),
                        read_table(folder / "model_ac_fast.txt", 3),
                        read_table(folder / "model_ac_blocks.txt", 6), blocks, temperature, code)

    params = folder / "model.params"
    write_parameters(params, values, f"generated by python3 bench/model.py at {corner}")
    # The committed typical set is rewritten only on request, because the logic bench reads it
    # while other benches of the same run go on.
    if corner == "tt" and os.environ.get("MODEL_WRITE_TYPICAL") == "1":
        write_parameters(root / "model/typical.params", values,
                         "generated by make model-params (python3 bench/model.py at tt); do not edit")

    # model against transistors
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"),
                               str(root / "model/kamfe_channel.sv"),
                               str(root / "model/kamfe_model_bench.sv"),
                               str(root / "rtl/kamfe_sequencer.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip()}")
    results = {"trim_code": code}
    model_peaks = {}
    for charge in CHARGES_FC:
        model_peaks[charge] = model_peak(folder, params, code, charge)
        difference = peak_error_pct(model_peaks[charge], peaks[f"peak_{charge}fc_mv"])
        results[f"peak_{charge}fc_transistor_mv"] = peaks[f"peak_{charge}fc_mv"]
        results[f"peak_{charge}fc_model_mv"] = model_peaks[charge]
        results[f"peak_difference_{charge}fc_pct"] = difference
        results[f"peak_error_{charge}fc_pct"] = abs(difference)

    # S-curve about the charge whose peak meets the threshold
    gain_mv_per_fc = model_peaks[13] / 13
    above_baseline_mv = (THRESHOLD_V + values["disc_offset_v"] - BASELINE_V
                         - values["baseline_offset_v"]) * 1e3
    centre_fc = above_baseline_mv / gain_mv_per_fc
    sigma_fc = values["noise_v"] * 1e3 / gain_mv_per_fc
    low_fc = centre_fc - SCURVE_SPAN_SIGMA * sigma_fc
    step_fc = 2 * SCURVE_SPAN_SIGMA * sigma_fc / (SCURVE_LEVELS - 1)
    cinj_ff = values["cinj_f"] * 1e15
    log = run_model(folder, [f"+params={params}", "+mode=scurve", f"+trim={code}",
                             f"+seed={SCURVE_SEED}", f"+vth_mv={THRESHOLD_V * 1e3}",
                             f"+vinj_low_mv={low_fc / cinj_ff * 1e3}",
                             f"+vinj_step_mv={step_fc / cinj_ff * 1e3}",
                             f"+levels={SCURVE_LEVELS}", f"+events={SCURVE_EVENTS}"])
    (folder / "scurve.log").write_text(log)
    counts = scurve_counts(log, SCURVE_LEVELS)
    charges = [vinj_mv * 1e-3 * cinj_ff for vinj_mv, _, _ in counts]
    mean, sigma = fit_scurve(charges, [hits for _, hits, _ in counts], SCURVE_EVENTS)
    results["scurve_events"] = SCURVE_LEVELS * SCURVE_EVENTS
    results["scurve_extra_hits"] = sum(extra for _, _, extra in counts)
    results["scurve_50pct_fc"] = mean
    results["scurve_width_fc"] = PROBIT_10_90 * sigma
    results["scurve_noise_fc"] = sigma_fc
    return values, results


def main():
    root = Path.cwd()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} not set", file=sys.stderr)
        return 1

    try:
        found = simulate(root, header, netlist, folder, thermal(temperature))
        values, results = evaluate(root, folder, corner, temperature, supply, found)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"param_{name} = {value:.6g}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
