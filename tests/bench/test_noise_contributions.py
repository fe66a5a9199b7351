import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "bench" / "noise_contributions.py"
CASES = ROOT / "tests" / "cases" / "noise"


def run(*cases):
    with tempfile.TemporaryDirectory() as folder:
        for index, case in enumerate(cases):
            shutil.copy(CASES / case, pathlib.Path(folder) / f"contributions_{index}.txt")
        result = subprocess.run([sys.executable, str(SCRIPT), folder],
                                capture_output=True, text=True)
    return result


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    return float(match[1]) if match else None


class NoiseContributions(unittest.TestCase):

    def assert_split(self, case):
        # 3 and 1 parts of 4 in power of 200 e: 173.2 e and 100 e
        result = run(case)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = [line for line in result.stdout.splitlines() if line.startswith("contribution")]
        self.assertIn("xchannel.xcore.xm1 173 e", lines[0])
        self.assertIn("xchannel.xpzamp.xrf2 100 e", lines[1])
        self.assertAlmostEqual(figure(result.stdout, "rppd_thermal_e"), 100.0, places=1)

    def test_known_split(self):
        self.assert_split("two_devices.txt")

    def test_order_of_lines(self):
        self.assert_split("two_devices_reversed.txt")

    def test_lowest_rppd_either_order(self):
        # 100 e in one case and 20 e in the other: the lower is reported
        for cases in (("two_devices.txt", "quiet_rppd.txt"), ("quiet_rppd.txt", "two_devices.txt")):
            result = run(*cases)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figure(result.stdout, "rppd_thermal_e"), 20.0, places=1)

    def test_garbled_line_fails(self):
        result = run("garbled.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unparsed line", result.stderr)
        self.assertIsNone(figure(result.stdout, "rppd_thermal_e"))

    def test_missing_total_fails(self):
        result = run("no_total.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("onoise_total missing", result.stderr)

    def test_no_files_fails(self):
        result = run()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no contributions", result.stderr)


if __name__ == "__main__":
    unittest.main()
