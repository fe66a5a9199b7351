import math
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "model"

sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
from channel import BenchError, figures  # noqa: E402


def ngspice(deck, output=None):
    """Runs a case deck in a scratch folder; returns its log and the table it wrote."""
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(CASES / deck, folder)
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise AssertionError(f"ngspice failed on {deck}: {result.stderr}")
        rows = None
        if output:
            columns = len((pathlib.Path(folder) / output).read_text().splitlines()[0].split())
            rows = model.read_table(pathlib.Path(folder) / output, columns)
        return result.stdout, rows


class TableTest(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(BenchError):
            model.read_table(CASES / "no_such_file.txt", 3)

    def test_garbled_file_fails(self):
        with self.assertRaises(BenchError):
            model.read_table(CASES / "garbled.txt", 3, minimum_rows=1)

    def test_wrong_columns_fail(self):
        with self.assertRaises(BenchError):
            model.read_table(CASES / "two_columns.txt", 3, minimum_rows=1)

    def test_short_file_fails(self):
        with self.assertRaises(BenchError):
            model.read_table(CASES / "two_columns.txt", 2)


class AcFitTest(unittest.TestCase):
    def test_pole_and_lag(self):
        _, rows = ngspice("pole_and_lag.sp", "pole_and_lag.txt")
        frequencies, (response,) = model.complex_columns(rows, 1)
        gain, a, b = model.fit_two_poles(frequencies, response, 20e3, 2e6)
        self.assertAlmostEqual(gain / 100e3, 1, delta=0.005)
        self.assertAlmostEqual(a / 1.1e-6, 1, delta=0.005)
        self.assertAlmostEqual(b / 0.1e-12, 1, delta=0.005)

    def test_weights_keep_a_known_answer(self):
        _, rows = ngspice("pole_and_lag.sp", "pole_and_lag.txt")
        frequencies, (response,) = model.complex_columns(rows, 1)
        weights = model.pulse_weights(frequencies, response, [1.0] * len(response))
        gain, a, b = model.fit_two_poles(frequencies, response, 20e3, 2e6, weights)
        self.assertAlmostEqual(gain / 100e3, 1, delta=0.005)
        self.assertAlmostEqual(a / 1.1e-6, 1, delta=0.005)

    def test_non_inverting_stage_fails(self):
        _, rows = ngspice("pole_and_lag.sp", "pole_and_lag.txt")
        frequencies, (response,) = model.complex_columns(rows, 1)
        with self.assertRaises(BenchError):
            model.fit_two_poles(frequencies, [-value for value in response], 20e3, 2e6)

    def test_capacitance(self):
        frequencies = [1e5 * 10 ** (index / 10) for index in range(11)]
        response = [1 / complex(0.5e-12, -1e-9 / (2 * math.pi * f)) for f in frequencies]
        self.assertAlmostEqual(model.fit_capacitance(frequencies, response) / 0.5e-12, 1, delta=1e-6)

    def test_shaper_and_highpass(self):
        _, rows = ngspice("shaper.sp", "shaper.txt")
        frequencies, (response,) = model.complex_columns(rows, 1)
        gain, a, b = model.fit_two_poles(frequencies, response, 20e3, 1e6)
        self.assertAlmostEqual(gain / 4, 1, delta=0.005)
        self.assertAlmostEqual(a / 0.9e-6, 1, delta=0.005)
        self.assertAlmostEqual(b / 0.18e-12, 1, delta=0.005)
        tau = model.fit_highpass(frequencies, response, gain, a, b, 10, 2e3)
        self.assertAlmostEqual(tau / 1e-3, 1, delta=0.005)

    def test_band_without_points_fails(self):
        _, rows = ngspice("pole_and_lag.sp", "pole_and_lag.txt")
        frequencies, (response,) = model.complex_columns(rows, 1)
        with self.assertRaises(BenchError):
            model.fit_two_poles(frequencies, response, 20e6, 30e6)


class NoiseTest(unittest.TestCase):
    def test_resistor_on_capacitor(self):
        log, _ = ngspice("resistor_noise.sp")
        found = figures(log)
        expected = math.sqrt(1.380649e-23 * 300.15 / 1e-12) * 1e6
        self.assertAlmostEqual(found["noise_uv"] / expected, 1, delta=0.02)


class SweepTest(unittest.TestCase):
    @staticmethod
    def limited(x, swing, knee):
        return x / (1 + (abs(x) / swing) ** knee) ** (1 / knee)

    def test_limiter(self):
        linear = [index * 1e-3 for index in range(1, 800)]
        actual = [self.limited(x, 0.3, 4) for x in linear]
        swing, knee = model.fit_limiter(linear, actual)
        self.assertAlmostEqual(swing / 0.3, 1, delta=0.01)
        self.assertAlmostEqual(knee / 4, 1, delta=0.02)

    def test_limiter_that_never_saturates_fails(self):
        linear = [index * 1e-3 for index in range(1, 100)]
        with self.assertRaises(BenchError):
            model.fit_limiter(linear, linear)

    def test_real_pole_amplifier_swing_both_ways(self):
        # pzout = 0.45 - limited(500 kOhm * I), 0.3 V down and 0.5 V up
        rows = []
        for index in range(-500, 301):
            current = index * 5e-9
            x = 500e3 * current
            swing, knee = (0.3, 5) if x > 0 else (0.5, 3)
            rows.append([current, 0.45 - self.limited(x, swing, knee)])
        gain, signal, back = model.pz_swing(rows)
        self.assertAlmostEqual(gain / 500e3, 1, delta=0.01)
        self.assertAlmostEqual(signal[0] / 0.3, 1, delta=0.02)
        self.assertAlmostEqual(signal[1] / 5, 1, delta=0.05)
        self.assertAlmostEqual(back[0] / 0.5, 1, delta=0.02)
        self.assertAlmostEqual(back[1] / 3, 1, delta=0.05)

    def test_shaper_swing_about_the_baseline(self):
        rows = []
        for index in range(-350, 151):
            pzout = 0.46 + index * 1e-3
            x = -4.6 * (pzout - 0.46)
            swing, knee = (0.6, 6) if x > 0 else (0.12, 4)
            rows.append([pzout, 0.15 + self.limited(x, swing, knee)])
        gain, signal, back = model.shaper_swing(rows)
        self.assertAlmostEqual(gain / 4.6, 1, delta=0.01)
        self.assertAlmostEqual(signal[0] / 0.6, 1, delta=0.02)
        self.assertAlmostEqual(back[0] / 0.12, 1, delta=0.02)

    def test_cspa_swing_from_charges(self):
        # 2 V/pC on a 0.5 pF Cf, out saturating 0.4 V above rest
        charges = [13, 66, 100, 150, 200, 300]
        passed = [self.limited(charge * 2e-3, 0.4, 6) / 2e-3 for charge in charges]
        swing, knee = model.cspa_swing(list(zip(charges, passed)), 0.5e-12)
        self.assertAlmostEqual(swing / 0.4, 1, delta=0.02)
        self.assertAlmostEqual(knee / 6, 1, delta=0.05)

    def test_cspa_swing_in_any_order(self):
        charges = [300, 13, 150, 66, 200, 100]
        passed = [self.limited(charge * 2e-3, 0.4, 6) / 2e-3 for charge in charges]
        swing, _ = model.cspa_swing(list(zip(charges, passed)), 0.5e-12)
        self.assertAlmostEqual(swing / 0.4, 1, delta=0.02)

    def test_cspa_that_never_saturates_fails(self):
        with self.assertRaises(BenchError):
            model.cspa_swing([(charge, charge * 4.0) for charge in (13, 66, 100, 150, 200, 300)], 0.5e-12)

    def test_charge_ratio_from_the_smallest_step(self):
        # 52.6 fC into vg2 at 13 fC, in any order of the steps
        self.assertAlmostEqual(model.charge_ratio([(66, 250.0), (13, 52.6)]), 52.6 / 13)
        self.assertAlmostEqual(model.charge_ratio([(13, 52.6), (66, 250.0)]), 52.6 / 13)
        with self.assertRaises(BenchError):
            model.charge_ratio([(13, -52.6), (66, 250.0)])

    def test_block_responses(self):
        # 500 kOhm of inverting transimpedance and a shaper gain of 4.6, both flat
        rows = [[10.0 * 10 ** (k / 20), -5e5, 0.0, 10.0 * 10 ** (k / 20), 4.6, 0.0]
                for k in range(120)]
        frequencies, pz, shaper = model.block_responses(rows, [(13, 52.0)])
        self.assertEqual(len(frequencies), 120)
        self.assertAlmostEqual(pz[0].real / -2e6, 1)
        self.assertAlmostEqual(shaper[-1].real, 4.6)
        with self.assertRaises(BenchError):
            model.block_responses([row[:3] for row in rows], [(13, 52.0)])

    def test_mf_saturation(self):
        thermal = 0.02585
        out, vr2, f0, dibl = 0.2, 0.45, 1.7e-9, 0.2
        rows = []
        for index in range(0, 351):
            level = out + index * 1e-3
            drain = level - out
            unit = f0 * (1 - math.exp(-drain / thermal)) * (1 + dibl * (drain - 5 * thermal))
            rows.append([level, 3e-8 - 4 * unit])
        found_f0, residual = model.mf_saturation(rows, out, vr2, thermal)
        expected_residual = (1 - math.exp(-(vr2 - out) / thermal)) * (1 + dibl * (vr2 - out - 5 * thermal)) - 1
        self.assertAlmostEqual(found_f0 / f0, 1, delta=0.01)
        self.assertAlmostEqual(residual, expected_residual, delta=0.002)

    def test_mf_sweep_short_of_vr2_fails(self):
        rows = [[0.2 + index * 1e-3, -index * 1e-11] for index in range(100)]
        with self.assertRaises(BenchError):
            model.mf_saturation(rows, 0.2, 0.45, 0.02585)

    def test_trip_point(self):
        rows = []
        for index in range(601):
            level = 0.185 + index * 0.1e-3
            hit = 1.2 if level > 0.2163 else 0.0
            rows.append([level, hit, level, 0.215])
        self.assertAlmostEqual(model.trip_point(rows, 1.2) * 1e3, 1.3, delta=0.11)

    def test_discriminator_that_never_fires_fails(self):
        rows = [[0.185 + index * 0.1e-3, 0.0, 0.0, 0.215] for index in range(601)]
        with self.assertRaises(BenchError):
            model.trip_point(rows, 1.2)


class ScurveTest(unittest.TestCase):
    @staticmethod
    def counts(levels, mean, sigma, events):
        return [round(events * model.normal_cdf((level - mean) / sigma)) for level in levels]

    def test_known_curve(self):
        levels = [12.5 + index * 0.04 for index in range(25)]
        hits = self.counts(levels, 13.0, 0.12, 1000)
        mean, sigma = model.fit_scurve(levels, hits, 1000)
        self.assertAlmostEqual(mean, 13.0, delta=0.005)
        self.assertAlmostEqual(sigma / 0.12, 1, delta=0.02)

    def test_levels_in_either_order(self):
        levels = [12.5 + index * 0.04 for index in range(25)]
        hits = self.counts(levels, 13.1, 0.2, 40)
        forward = model.fit_scurve(levels, hits, 40)
        backward = model.fit_scurve(levels[::-1], hits[::-1], 40)
        self.assertAlmostEqual(forward[0], backward[0], places=6)
        self.assertAlmostEqual(forward[1], backward[1], places=6)

    def test_wider_curve_reads_wider(self):
        levels = [12.0 + index * 0.08 for index in range(25)]
        narrow = model.fit_scurve(levels, self.counts(levels, 13.0, 0.1, 1000), 1000)[1]
        wide = model.fit_scurve(levels, self.counts(levels, 13.0, 0.2, 1000), 1000)[1]
        self.assertAlmostEqual(wide / narrow, 2, delta=0.05)

    def test_falling_curve_fails(self):
        levels = [12.5 + index * 0.04 for index in range(25)]
        hits = self.counts(levels, 13.0, 0.12, 40)[::-1]
        with self.assertRaises(BenchError):
            model.fit_scurve(levels, hits, 40)

    def test_step_without_partial_level_fails(self):
        levels = [12.5 + index * 0.04 for index in range(25)]
        with self.assertRaises(BenchError):
            model.fit_scurve(levels, [0] * 12 + [40] * 13, 40)

    def test_counts_from_log(self):
        log = "\n".join(f"level {index} vinj_mv = {130 + index * 0.1:.6f} hits = {index} extra = 0"
                        for index in range(3))
        self.assertEqual(model.scurve_counts(log, 3)[2], (130.2, 2, 0))

    def test_missing_level_fails(self):
        log = "level 0 vinj_mv = 130.0 hits = 0 extra = 0\nlevel 2 vinj_mv = 130.2 hits = 4 extra = 0"
        with self.assertRaises(BenchError):
            model.scurve_counts(log, 3)

    def test_garbled_level_fails(self):
        log = ("level 0 vinj_mv = 130.0 hits = 0 extra = 0\nlevel 1 vinj_mv = 130.1 hits = x extra = 0\n"
               "level 2 vinj_mv = 130.2 hits = 4 extra = 0")
        with self.assertRaises(BenchError):
            model.scurve_counts(log, 3)


class PeakErrorTest(unittest.TestCase):
    def test_sign_in_both_orders(self):
        self.assertAlmostEqual(model.peak_error_pct(105, 100), 5)
        self.assertAlmostEqual(model.peak_error_pct(100, 105), -4.7619, places=3)

    def test_factor_of_two(self):
        self.assertAlmostEqual(model.peak_error_pct(200, 100), 100)

    def test_no_transistor_peak_fails(self):
        with self.assertRaises(BenchError):
            model.peak_error_pct(100, 0)


if __name__ == "__main__":
    unittest.main()
