import importlib.util
import json
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    return float(match[1]) if match else None


def build_tree(folder, slack="corner_slack.rpt", final="final.json", route="route.json"):
    """A finished flow's tree with the three files that the figures come from."""
    logs = folder / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports = folder / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / final, logs / "6_report.json")
    shutil.copy(CASES / route, logs / "5_2_route.json")
    return folder


class FlowFigures(unittest.TestCase):

    def figures(self, **files):
        with tempfile.TemporaryDirectory() as folder:
            return flow.figures(build_tree(pathlib.Path(folder), **files))

    def test_known_answer(self):
        result = self.figures()
        self.assertEqual(result["route_violations"], 3)
        self.assertEqual(result["setup_slack_slow_ns"], 8.8257)
        self.assertEqual(result["hold_slack_slow_ns"], 0.2451)
        self.assertEqual(result["setup_slack_fast_ns"], 9.5298)
        self.assertEqual(result["hold_slack_fast_ns"], 0.0856)

    def test_corners_by_name_and_sign(self):
        # Fast first, negative slacks at unequal corners
        result = self.figures(slack="corner_slack_reversed.rpt", final="final_reversed.json")
        self.assertEqual(result["setup_slack_slow_ns"], -1.25)
        self.assertEqual(result["setup_slack_fast_ns"], 9.5298)
        self.assertEqual(result["hold_slack_slow_ns"], 0.2451)
        self.assertEqual(result["hold_slack_fast_ns"], -0.042)

    def test_disagrees_with_final_metrics(self):
        with self.assertRaises(flow.FlowError):
            self.figures(final="final_reversed.json")

    def test_garbled_slack(self):
        with self.assertRaises(flow.FlowError):
            self.figures(slack="corner_slack_garbled.rpt")

    def test_missing_corner(self):
        with self.assertRaises(flow.FlowError):
            self.figures(slack="corner_slack_no_fast.rpt")

    def test_unconstrained_corner(self):
        with self.assertRaises(flow.FlowError):
            self.figures(slack="corner_slack_unconstrained.rpt")

    def test_route_count_missing(self):
        with self.assertRaises(flow.FlowError):
            self.figures(route="route_no_antenna.json")

    def test_route_truncated(self):
        with self.assertRaises(flow.FlowError):
            self.figures(route="route_truncated.json")

    def test_missing_report(self):
        with tempfile.TemporaryDirectory() as folder:
            tree = build_tree(pathlib.Path(folder))
            (tree / "reports" / flow.PLATFORM / flow.DESIGN / "base" / "6_corner_slack.rpt").unlink()
            with self.assertRaises(flow.FlowError):
                flow.figures(tree)


def run_bench(bench, patch=None, remove=None):
    """The bench's script in a copy of the sources, with a patch applied or a file removed."""
    with tempfile.TemporaryDirectory() as folder:
        copy = pathlib.Path(folder)
        for part in ("rtl", "model", "bench/reset", "bench/logic"):
            shutil.copytree(ROOT / part, copy / part)
        if patch:
            subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
        if remove:
            (copy / remove).unlink()
        return subprocess.run(["bash", str(copy / "bench" / bench / "run.sh")], cwd=copy,
                              capture_output=True, text=True)


class ResetTest(unittest.TestCase):

    def test_clean(self):
        result = run_bench("reset")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figure(result.stdout, "unknown_bits"), 0)

    def test_trim_loaded_on_clock(self):
        # Three trim bits in each of the two copies
        result = run_bench("reset", patch=CASES / "trim_on_clock.patch")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figure(result.stdout, "unknown_bits"), 6)
        self.assertIn("unknown trim[2], clock low, 1 ns after reset rises", result.stdout)

    def test_missing_sequencer(self):
        result = run_bench("reset", remove="rtl/kamfe_sequencer.sv")
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(figure(result.stdout, "unknown_bits"))


class LogicBench(unittest.TestCase):

    def test_clean(self):
        result = run_bench("logic")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figure(result.stdout, "failures"), 0)
        self.assertGreaterEqual(figure(result.stdout, "checks"), 10)

    def test_window_fault(self):
        # One check fails, named, and the run still ends with both figures
        result = run_bench("logic", patch=ROOT / "tests" / "faults" / "logic_window_close.patch")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figure(result.stdout, "failures"), 1)
        self.assertIn("FAIL window limits: hit one cycle after the window not counted", result.stdout)

    def test_missing_model(self):
        result = run_bench("logic", remove="model/kamfe_channel.sv")
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(figure(result.stdout, "failures"))


if __name__ == "__main__":
    unittest.main()
