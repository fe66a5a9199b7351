import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "doc" / "plots" / "tables.py"
CASES = "tests/cases/doc"
CONFIG = f"{CASES}/config.toml"


def run(folder, case, output):
    # A run folder holding the case as its spec/values.csv; git ignores spec/ folders.
    if case:
        (folder / "spec").mkdir(parents=True)
        shutil.copy(ROOT / CASES / case, folder / "spec" / "values.csv")
    return subprocess.run([sys.executable, str(SCRIPT), CONFIG, str(folder), str(output)],
                          cwd=ROOT, capture_output=True, text=True)


def entries(text):
    # The list-table back into {(row, conditions): (min, typ, max)}.
    lines = [line for line in text.splitlines() if line.startswith(("   * -", "     -"))]
    cells = [line.split("-", 1)[1].strip() for line in lines]
    table = [cells[start:start + 8] for start in range(0, len(cells), 8)]
    return {(about, conditions): (low, middle, high) for about, conditions, low, middle, high, *_ in table[1:]}


class Tables(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.output = self.folder / "tables.rst"

    def test_known_table(self):
        result = run(self.folder / "known", "known.csv", self.output)
        self.assertEqual(result.returncode, 0, result.stderr)
        # known.rst names the run folder RUN.
        text = self.output.read_text().replace(str(self.folder / "known"), "RUN")
        self.assertEqual(text, (ROOT / CASES / "known.rst").read_text())

    def test_both_orders(self):
        # gain is least at slow and greatest at fast, tail the other way round;
        # the same table comes from the lines in reverse order.
        lines = (ROOT / CASES / "known.csv").read_text().splitlines()
        reverse = self.folder / "reverse.csv"
        reverse.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
        for case in ("known.csv", str(reverse)):
            result = run(self.folder / pathlib.Path(case).stem, case, self.output)
            self.assertEqual(result.returncode, 0, result.stderr)
            table = entries(self.output.read_text())
            self.assertEqual(table[("Charge gain", "cdet=5p")], ("4.47", "4.92", "5.44"))
            self.assertEqual(table[("Charge gain", "cdet=10p")], ("4.44", "4.90", "5.39"))
            self.assertEqual(table[("Tail", "")], ("0.370", "0.450", "1.51"))
            self.assertEqual(table[("Margin at 1.08 V", "fast corner, vdd=1.08")], ("84.0", "", "84.0"))

    def test_drawn_size_at_typical(self):
        # A cell's bounding box holds at every corner, so it fills the typical place.
        result = run(self.folder / "drawn", "drawn.csv", self.output)
        self.assertEqual(result.returncode, 0, result.stderr)
        table = entries(self.output.read_text())
        self.assertEqual(table[("Core area", "drawn")], ("", "186627", ""))

    def test_unknown_corner_fails(self):
        result = run(self.folder / "unknown", "unknown_corner.csv", self.output)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unknown corner 'nokit'", result.stderr + result.stdout)

    def test_missing_file_fails(self):
        result = run(self.folder / "absent", None, self.output)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("values.csv", result.stderr)
        self.assertFalse(self.output.exists())

    def test_garbled_value_fails(self):
        result = run(self.folder / "garbled", "garbled.csv", self.output)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("values.csv:9: not a number", result.stderr)
        self.assertFalse(self.output.exists())

    def test_short_line_fails(self):
        result = run(self.folder / "short", "short.csv", self.output)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("values.csv:9: unparsed line", result.stderr)
        self.assertFalse(self.output.exists())

    def test_unknown_row_fails(self):
        unknown = self.folder / "unknown.csv"
        unknown.write_text("row,where,value,unit,netlist\nslew,tt,1.0,V/us,schematic\n")
        result = run(self.folder / "unknown", str(unknown), self.output)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("rows not in", result.stderr)


if __name__ == "__main__":
    unittest.main()
