import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "layout", "centroid.py")


def write_arrangement(path, order):
    """A row of gates and a row of MIM squares, each unit labelled as the core's script does."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("arrangement")
    activ, poly, mim = layout.layer(1, 0), layout.layer(5, 0), layout.layer(36, 0)
    text = layout.layer(63, 0)
    for i, unit in enumerate(order):
        x = i * 65.0
        top.shapes(activ).insert(db.DBox(x, 0, x + 60.68, 2))
        top.shapes(poly).insert(db.DBox(x + 0.34, -0.18, x + 60.34, 2.18))
        top.shapes(text).insert(db.DText(f"M{unit}", x + 30.34, 1))
        y = 20.0
        x = i * 20.0
        top.shapes(mim).insert(db.DBox(x, y, x + 18.26, y + 18.26))
        top.shapes(text).insert(db.DText(f"C{unit}", x + 9.13, y + 9.13))
    layout.write(path)


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


class CentroidTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "core.gds")

    def tearDown(self):
        self.folder.cleanup()

    def test_centred_arrangement_passes(self):
        write_arrangement(self.path, ["pz1", "pz2", "f", "pz3", "pz4"])
        result = run(self.path)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("mf_centroid_distance_um = 0.0000", result.stdout)
        self.assertIn("cf_centroid_distance_um = 0.0000", result.stdout)

    def test_feedback_unit_at_the_end_fails(self):
        write_arrangement(self.path, ["f", "pz1", "pz2", "pz3", "pz4"])
        result = run(self.path)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("mf_centroid_distance_um = 162.5000", result.stdout)
        self.assertIn("cf_centroid_distance_um = 50.0000", result.stdout)

    def test_missing_layout_fails(self):
        result = run(self.path)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("cannot read", result.stdout)

    def test_unreadable_layout_fails(self):
        with open(self.path, "wb") as handle:
            handle.write(b"not a layout\n")
        result = run(self.path)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("cannot read", result.stdout)


if __name__ == "__main__":
    unittest.main()
