import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "layout", "pins.py")
PORTS = ("in", "gate", "servo", "out", "vg2", "settle", "ibias", "vdda", "vssa", "vddd", "vssd",
         "vssi")
SUPPLIES = ("vdda", "vssa", "vddd", "vssd", "vssi")
METAL3, METAL4 = 30, 50


def write_core(path, inputs, skip=(), bare=(), supplies_below=False, labels_below=(), tops=1):
    """A core with a Metal3 pad under each input label and a Metal4 pad under each other label.

    inputs gives the label point of in, gate and servo; ports in skip get no label, ports in
    bare get their label without the pad; supplies_below draws the supply pads in a subcell,
    and ports in labels_below have their label there.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kamfe_core")
    pads = layout.create_cell("pads")
    top.insert(db.DCellInstArray(pads.cell_index(), db.DTrans()))
    places = dict(inputs)
    for i, port in enumerate(port for port in PORTS if port not in inputs):
        places[port] = (100.0 + 5 * i, 50.0)
    for port, (x, y) in places.items():
        number = METAL3 if port in inputs else METAL4
        if port not in bare:
            cell = pads if supplies_below and port in SUPPLIES else top
            cell.shapes(layout.layer(number, 0)).insert(db.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5))
        if port not in skip:
            cell = pads if port in labels_below else top
            cell.shapes(layout.layer(number, 25)).insert(db.DText(port, x, y))
    for i in range(tops - 1):
        layout.create_cell(f"spare{i}")
    layout.write(path)


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


class PinsTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "core.gds")

    def tearDown(self):
        self.folder.cleanup()

    def assertFails(self, result, cause):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("pins: FAIL:", result.stdout)
        self.assertIn(cause, result.stdout)

    def test_inputs_4_um_apart_pass(self):
        write_core(self.path, {"in": (0.0, 0.0), "gate": (4.0, 0.0), "servo": (2.0, 1.0)})
        result = run(self.path)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("input_pin_spread_um = 4.0000", result.stdout)
        self.assertIn("pins: pass", result.stdout)

    def test_inputs_12_um_apart_fail(self):
        write_core(self.path, {"in": (0.0, 0.0), "gate": (0.0, 12.0), "servo": (0.0, 6.0)})
        result = run(self.path)
        self.assertIn("input_pin_spread_um = 12.0000", result.stdout)
        self.assertFails(result, "12.0000 um apart")

    def test_far_pair_first(self):
        write_core(self.path, {"in": (0.0, 0.0), "gate": (12.0, 0.0), "servo": (5.0, 3.0)})
        result = run(self.path)
        self.assertIn("input_pin_spread_um = 12.0000", result.stdout)
        self.assertFails(result, "more than 10 um")

    def test_far_pair_last(self):
        write_core(self.path, {"in": (5.0, 3.0), "gate": (0.0, 0.0), "servo": (12.0, 0.0)})
        result = run(self.path)
        self.assertIn("input_pin_spread_um = 12.0000", result.stdout)
        self.assertFails(result, "more than 10 um")

    def test_supply_pads_in_a_subcell_pass(self):
        write_core(self.path, {"in": (0.0, 0.0), "gate": (4.0, 0.0), "servo": (2.0, 1.0)},
                   supplies_below=True)
        result = run(self.path)
        self.assertEqual(result.returncode, 0, result.stdout)

    def test_missing_label_fails(self):
        write_core(self.path, {"in": (0.0, 0.0), "gate": (4.0, 0.0), "servo": (2.0, 1.0)},
                   skip=("vg2",))
        result = run(self.path)
        self.assertFails(result, "no label on a metal label layer for vg2")

    def test_missing_input_label_fails(self):
        write_core(self.path, {"in": (0.0, 0.0), "gate": (4.0, 0.0), "servo": (2.0, 1.0)},
                   skip=("servo",))
        result = run(self.path)
        self.assertNotIn("input_pin_spread_um", result.stdout)
        self.assertFails(result, "for servo")

    def test_label_off_its_metal_fails(self):
        write_core(self.path, {"in": (0.0, 0.0), "gate": (4.0, 0.0), "servo": (2.0, 1.0)},
                   bare=("ibias",))
        result = run(self.path)
        self.assertFails(result, "label ibias at (115.000, 50.000) is not on Metal4")

    def test_label_in_a_subcell_only_fails(self):
        write_core(self.path, {"in": (0.0, 0.0), "gate": (4.0, 0.0), "servo": (2.0, 1.0)},
                   labels_below=("out",))
        result = run(self.path)
        self.assertFails(result, "no label on a metal label layer for out")

    def test_label_on_another_metal_fails(self):
        write_core(self.path, {"in": (0.0, 0.0), "gate": (4.0, 0.0), "servo": (2.0, 1.0)},
                   bare=("in",))
        layout = db.Layout()
        layout.read(self.path)
        top = layout.top_cells()[0]
        top.shapes(layout.layer(METAL4, 0)).insert(db.DBox(-0.5, -0.5, 0.5, 0.5))
        layout.write(self.path)
        result = run(self.path)
        self.assertFails(result, "label in at (0.000, 0.000) is not on Metal3")

    def test_two_top_cells_fail(self):
        write_core(self.path, {"in": (0.0, 0.0), "gate": (4.0, 0.0), "servo": (2.0, 1.0)}, tops=2)
        result = run(self.path)
        self.assertFails(result, "2 top cells, not one")

    def test_missing_layout_fails(self):
        result = run(self.path)
        self.assertFails(result, "cannot read")

    def test_unreadable_layout_fails(self):
        with open(self.path, "wb") as handle:
            handle.write(b"not a layout\n")
        result = run(self.path)
        self.assertFails(result, "cannot read")


if __name__ == "__main__":
    unittest.main()
