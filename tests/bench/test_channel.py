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


def run(trim="trim.log", high="hits_four.log", low="hits_none.log", status=0):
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
                           CASE_TRIM=str(CASES / trim),
                           CASE_CASE_19P5FC=str(CASES / high),
                           CASE_CASE_6P5FC=str(CASES / low),
                           CASE_STATUS=str(status))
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
