import os
import pathlib
import re
import subprocess
import sys
import tempfile
import textwrap
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "bench" / "channel.py"
CASES = ROOT / "tests" / "cases" / "channel"

sys.path.insert(0, str(ROOT / "bench"))
import channel  # noqa: E402

# Stand-in for ngspice: prints the case log named for the deck it is given.
FAKE_NGSPICE = textwrap.dedent("""\
    #!/usr/bin/env python3
    import os, pathlib, sys
    deck = pathlib.Path(sys.argv[-1]).stem
    sys.stdout.write(pathlib.Path(os.environ["CASE_" + deck.upper()]).read_text())
    sys.exit(int(os.environ.get("CASE_STATUS", "0")))
    """)


def run(trim="trim.log", high="hits_four.log", low="hits_none.log", status=0,
        trim_sourced=None, leakage=None):
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        fake = folder / "bin" / "ngspice"
        fake.parent.mkdir()
        fake.write_text(FAKE_NGSPICE)
        fake.chmod(0o755)
        (folder / "header.spice").write_text("* header\n")
        (folder / "cells.spice").write_text("* cells\n")
        environment = dict(os.environ,
                           PATH=f"{fake.parent}:{os.environ['PATH']}",
                           SIGNOFF_HEADER=str(folder / "header.spice"),
                           SIGNOFF_NETLIST=str(folder / "cells.spice"),
                           SIGNOFF_DIR=str(folder),
                           CASE_TRIM_DRAWN=str(CASES / trim),
                           CASE_TRIM_SOURCED=str(CASES / (trim_sourced or trim)),
                           CASE_CASE_19P5FC=str(CASES / high),
                           CASE_CASE_6P5FC=str(CASES / low),
                           CASE_STATUS=str(status))
        environment.update({f"SIGNOFF_{name.upper()}": value
                            for name, value in (leakage or {}).items()})
        result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        decks = {path.name: path.read_text() for path in folder.glob("*.sp")}
    return result, decks


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    return float(match[1]) if match else None


class ChannelBench(unittest.TestCase):

    def test_known_run(self):
        result, decks = run()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figure(result.stdout, "trim_code"), 2)
        self.assertEqual(figure(result.stdout, "hits_19p5fc"), 4)
        self.assertEqual(figure(result.stdout, "hits_6p5fc"), 0)
        self.assertEqual(figure(result.stdout, "extra_hits_19p5fc"), 1)
        self.assertAlmostEqual(figure(result.stdout, "latency_us"), 0.61)
        self.assertAlmostEqual(figure(result.stdout, "peak_1_mv"), 96.1)
        self.assertAlmostEqual(figure(result.stdout, "peak_5_mv"), 32.0)

    def test_code_and_charge_reach_each_case(self):
        _, decks = run()
        self.assertRegex(decks["case_19p5fc.sp"], r"(?m)^\.param .*\bcode=2\b.*\blevel=0\.195\b")
        self.assertRegex(decks["case_6p5fc.sp"], r"(?m)^\.param .*\bcode=2\b.*\blevel=0\.065\b")
        self.assertNotIn("$ROOT", decks["case_6p5fc.sp"])

    def test_threshold_at_the_13fc_level(self):
        # 150.2 mV of baseline and 64.1 mV of pulse: 214.3 mV, 13.38 fC at 4.79 mV/fC
        result, decks = run()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result.stdout, "threshold_mv"), 214.3)
        self.assertAlmostEqual(figure(result.stdout, "threshold_fc_typical"), 13.382, places=3)
        for name in ("case_19p5fc.sp", "case_6p5fc.sp"):
            self.assertRegex(decks[name], r"(?m)^\.param .*\bthreshold=0\.214300\b")

    def test_searches_run_both_ways(self):
        _, decks = run()
        self.assertRegex(decks["trim_drawn.sp"], r"(?m)^\.param .*\bdrawn=5n\b.*\bsourced=1e-21\b")
        self.assertRegex(decks["trim_sourced.sp"], r"(?m)^\.param .*\bdrawn=1e-21\b.*\bsourced=5n\b")

    def test_codes_that_differ_either_way(self):
        # drawn finds 2 at 64.1 mV, sourced 3 at 60.0 mV: each case runs on its own search
        result, decks = run(trim_sourced="trim_sourced.log")
        self.assertEqual(figure(result.stdout, "trim_codes_equal"), 0)
        self.assertEqual(figure(result.stdout, "trim_code"), 2)
        self.assertAlmostEqual(figure(result.stdout, "threshold_mv"), 214.3)
        result, decks = run(trim_sourced="trim_sourced.log",
                            leakage={"drawn": "1e-21", "sourced": "5n"})
        self.assertEqual(figure(result.stdout, "trim_codes_equal"), 0)
        self.assertEqual(figure(result.stdout, "trim_code"), 3)
        self.assertAlmostEqual(figure(result.stdout, "threshold_mv"), 209.0)
        self.assertRegex(decks["case_19p5fc.sp"], r"(?m)^\.param .*\bcode=3\b")
        result, _ = run(trim="trim_sourced.log", trim_sourced="trim.log")
        self.assertEqual(figure(result.stdout, "trim_codes_equal"), 0)
        self.assertEqual(figure(result.stdout, "trim_code"), 3)

    def test_equal_codes(self):
        result, _ = run()
        self.assertEqual(figure(result.stdout, "trim_codes_equal"), 1)
        self.assertEqual(figure(result.stdout, "trim_code_drawn"), 2)
        self.assertEqual(figure(result.stdout, "trim_code_sourced"), 2)

    def test_refused_search_fails(self):
        for way in ("trim", "trim_sourced"):
            result, _ = run(**{way: "trim_refused.log"})
            self.assertNotEqual(result.returncode, 0)
            self.assertIsNone(figure(result.stdout, "hits_19p5fc"))

    def test_missing_height_fails(self):
        result, _ = run(trim_sourced="trim_no_height.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("trim_height_mv", result.stderr)

    def test_direction(self):
        self.assertEqual(channel.direction({}), "drawn")
        self.assertEqual(channel.direction({"drawn": "5n", "sourced": "1e-21"}), "drawn")
        self.assertEqual(channel.direction({"drawn": "1e-21", "sourced": "5n"}), "sourced")
        for leakage in ({"drawn": "5n", "sourced": "5n"}, {"drawn": "five", "sourced": "1e-21"}):
            with self.assertRaises(channel.BenchError):
                channel.direction(leakage)

    def test_spice_numbers(self):
        self.assertEqual(channel.spice_number("5n"), 5e-9)
        self.assertEqual(channel.spice_number("10meg"), 1e7)
        self.assertEqual(channel.spice_number("1e-21"), 1e-21)
        with self.assertRaises(channel.BenchError):
            channel.spice_number("5 nA")

    def test_lowest_shaper_output_either_case(self):
        # 40 and 90 mV, then 95 and 30 mV: the lower is reported each time
        result, _ = run()
        self.assertEqual(figure(result.stdout, "shout_min_mv"), 40)
        result, _ = run(high="hits_four_high_minimum.log", low="hits_none_low_minimum.log")
        self.assertEqual(figure(result.stdout, "shout_min_mv"), 30)

    def test_three_strobes_fail(self):
        result, _ = run(high="three_strobes.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figure(result.stdout, "hits_19p5fc"), -1)

    def test_not_done_fails(self):
        result, _ = run(high="not_done.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figure(result.stdout, "hits_19p5fc"), -1)

    def test_missing_code_fails(self):
        result, _ = run(trim="trim_no_code.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("trim_code", result.stderr)
        self.assertIsNone(figure(result.stdout, "hits_19p5fc"))

    def test_garbled_figure_fails(self):
        result, _ = run(high="garbled.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unparsed", result.stderr)

    def test_error_line_fails(self):
        result, _ = run(low="error_line.log")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_latency_fails(self):
        result, _ = run(high="no_latency.log")
        self.assertNotEqual(result.returncode, 0)

    def test_ngspice_exit_fails(self):
        result, _ = run(status=1)
        self.assertNotEqual(result.returncode, 0)

    def test_environment_missing_fails(self):
        environment = {key: value for key, value in os.environ.items()
                       if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_set_params(self):
        text = ".param cdet=5p drawn=5n code=3\n.param charge=13f\n"
        changed = channel.set_params(text, {"code": 6, "charge": "66f"})
        self.assertIn(".param cdet=5p drawn=5n code=6", changed)
        self.assertIn(".param charge=66f", changed)
        with self.assertRaises(channel.BenchError):
            channel.set_params(text, {"level": 0.195})

    def test_code_out_of_range(self):
        for code in (8, -1, 2.5):
            with self.assertRaises(channel.BenchError):
                channel.trim_code({"trim_code": code})


if __name__ == "__main__":
    unittest.main()
