import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "model"

sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
from channel import figures  # noqa: E402

# 0.2240 / tau is the peak of 1 / (1 + s tau)^4 for a unit impulse, at 3 tau
EQUAL_POLES_PEAK_MV = 4.5 * math.exp(-3) / 0.25e-6 * 1e6 * 4 * 13e-15 * 1e3


class ChannelModelTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.compiled = pathlib.Path(cls.folder.name) / "model.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(cls.compiled),
                        str(ROOT / "model/kamfe_channel.sv"), str(ROOT / "model/kamfe_model_bench.sv"),
                        str(ROOT / "rtl/kamfe_sequencer.sv")], check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, params, *arguments):
        return subprocess.run(["vvp", "-n", str(self.compiled), f"+params={CASES / params}"]
                              + list(arguments), capture_output=True, text=True)

    def peak(self, charge, trim=3):
        result = self.run_model("equal_poles.params", "+mode=peak", f"+charge_fc={charge}",
                                "+noise=0", f"+trim={trim}")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return figures(result.stdout)

    def test_peak_of_four_equal_poles(self):
        found = self.peak(13)
        self.assertAlmostEqual(found["peak_mv"] / EQUAL_POLES_PEAK_MV, 1, delta=0.002)
        self.assertAlmostEqual(found["peak_time_us"], 0.75, delta=0.03)

    def test_negative_charge_gives_no_pulse_above_the_baseline(self):
        self.assertLess(self.peak(-13)["peak_mv"], 0.01)

    def test_larger_trim_code_lowers_and_delays_the_peak(self):
        middle, high = self.peak(13, 3), self.peak(13, 7)
        self.assertLess(high["peak_mv"], 0.95 * middle["peak_mv"])
        self.assertGreater(high["peak_time_us"], middle["peak_time_us"])

    def test_noise_at_the_output(self):
        result = self.run_model("equal_poles.params", "+mode=rest", "+seed=3", "+trim=3")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        found = figures(result.stdout)
        self.assertAlmostEqual(found["rms_mv"] / 0.5, 1, delta=0.1)
        self.assertAlmostEqual(found["mean_mv"], 150, delta=0.05)

    def test_noise_switched_off(self):
        result = self.run_model("equal_poles.params", "+mode=rest", "+noise=0", "+trim=3")
        self.assertLess(figures(result.stdout)["rms_mv"], 1e-6)

    def test_injector_through_the_sequencer(self):
        # 3.584 mV/fC: 100 fF at 100 mV gives 36 mV and stays below a threshold 80 mV above
        # the baseline, at 400 mV it gives 143 mV and fires
        result = self.run_model("equal_poles.params", "+mode=scurve", "+noise=0", "+trim=3",
                                "+vth_mv=230", "+vinj_low_mv=100", "+vinj_step_mv=300",
                                "+levels=2", "+events=3")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        counts = model.scurve_counts(result.stdout, 2)
        self.assertEqual([hits for _, hits, _ in counts], [0, 3])
        self.assertEqual([extra for _, _, extra in counts], [0, 0])

    def test_bad_parameter_files_fail(self):
        for params in ("garbled.params", "missing_parameter.params", "unknown_parameter.params",
                       "no_such_file.params"):
            with self.subTest(params=params):
                result = self.run_model(params, "+mode=peak", "+charge_fc=13")
                self.assertNotEqual(result.returncode, 0)
                self.assertNotIn("peak_mv", result.stdout)


if __name__ == "__main__":
    unittest.main()
