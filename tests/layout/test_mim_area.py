import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "layout", "mim_area.py")

# Two overlapping 10 x 10 um squares merge to 150 um2; a 4 x 5 um unit placed twice adds 40.
CORE_UM2 = 190.0

# kamfe_a: 10 x 20 um and one kamfe_b; kamfe_b: 5 x 4 um, placed three times in all, once
# with m=2. kamfe_core's 100 x 100 um stays out.
NETLISTS = {
    "kamfe_channel.spice": """* channel
.include kamfe_a.spice
.subckt kamfe_channel in out vdd vss
xcore in in in out vdd vss kamfe_core
xa out mid vdd vss kamfe_a
xb mid vss kamfe_b m=2
cw_in in vss 10f
.ends kamfe_channel
""",
    "kamfe_core.spice": """* core
.subckt kamfe_core in gate servo out vdd vss
xcbig in out cap_cmim w=100u l=100u
xm1 out in vss vss sg13_lv_nmos w=1u l=1u m=4
.ends kamfe_core
""",
    "kamfe_a.spice": """* a
.subckt kamfe_a in out vdd vss
xca in out
+ cap_cmim w=10u l=20e-6
xb out vss kamfe_b
xr in out vss rppd w=0.5u l=10u b=0
.ends kamfe_a

.subckt kamfe_b a vss
xcb a vss cap_cmim w=0.005m l=4u
.ends kamfe_b
""",
}
CHANNEL_UM2 = CORE_UM2 + 200.0 + 3 * 20.0


def write_core(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kamfe_core")
    unit = layout.create_cell("unit")
    mim = layout.layer(36, 0)
    top.shapes(mim).insert(db.DBox(0, 0, 10, 10))
    top.shapes(mim).insert(db.DBox(5, 0, 15, 10))
    unit.shapes(mim).insert(db.DBox(0, 0, 4, 5))
    for x in (20.0, 30.0):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0)))
    layout.write(path)


def run(*arguments, cwd=None):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          cwd=cwd)


class MimAreaTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "core.gds")
        self.spice = os.path.join(self.folder.name, "spice")
        os.mkdir(self.spice)
        self.write_netlists(NETLISTS)

    def tearDown(self):
        self.folder.cleanup()

    def write_netlists(self, netlists):
        for name, text in netlists.items():
            with open(os.path.join(self.spice, name), "w") as handle:
                handle.write(text)

    def assertFails(self, result, cause):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("mim_area: FAIL:", result.stdout)
        self.assertIn(cause, result.stdout)

    def test_known_areas(self):
        write_core(self.path)
        result = run(self.path, "--spice", self.spice)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(f"core_mim_um2 = {CORE_UM2:.1f}", result.stdout)
        self.assertIn(f"channel_mim_um2 = {CHANNEL_UM2:.1f}", result.stdout)
        self.assertIn(f"chip_64_mim_um2 = {64 * CHANNEL_UM2:.1f}", result.stdout)
        self.assertIn("mim_recommended_um2 = 174800", result.stdout)

    def test_spice_folder_defaults_to_spice(self):
        write_core(self.path)
        result = run(self.path, cwd=self.folder.name)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(f"channel_mim_um2 = {CHANNEL_UM2:.1f}", result.stdout)

    def test_core_without_mim(self):
        layout = db.Layout()
        layout.create_cell("kamfe_core")
        layout.write(self.path)
        result = run(self.path, "--spice", self.spice)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("core_mim_um2 = 0.0", result.stdout)
        self.assertIn(f"channel_mim_um2 = {CHANNEL_UM2 - CORE_UM2:.1f}", result.stdout)

    def test_unknown_subcircuit_fails(self):
        write_core(self.path)
        self.write_netlists({"kamfe_a.spice": NETLISTS["kamfe_a.spice"].replace(
            "xb out vss kamfe_b", "xb out vss kamfe_c")})
        result = run(self.path, "--spice", self.spice)
        self.assertFails(result, "unknown subcircuit kamfe_c")

    def test_capacitor_without_length_fails(self):
        write_core(self.path)
        self.write_netlists({"kamfe_a.spice": NETLISTS["kamfe_a.spice"].replace(
            " l=4u", "")})
        result = run(self.path, "--spice", self.spice)
        self.assertFails(result, "without w or l")

    def test_garbled_width_fails(self):
        write_core(self.path)
        self.write_netlists({"kamfe_a.spice": NETLISTS["kamfe_a.spice"].replace(
            "w=10u", "w=ten")})
        result = run(self.path, "--spice", self.spice)
        self.assertFails(result, "cannot read the value 'ten'")

    def test_missing_ends_fails(self):
        write_core(self.path)
        self.write_netlists({"kamfe_a.spice": NETLISTS["kamfe_a.spice"].replace(
            ".ends kamfe_b\n", "")})
        result = run(self.path, "--spice", self.spice)
        self.assertFails(result, "has no .ends")

    def test_channel_without_core_fails(self):
        write_core(self.path)
        self.write_netlists({"kamfe_channel.spice": NETLISTS["kamfe_channel.spice"].replace(
            "xcore in in in out vdd vss kamfe_core\n", "")})
        result = run(self.path, "--spice", self.spice)
        self.assertFails(result, "places no kamfe_core")

    def test_empty_spice_folder_fails(self):
        write_core(self.path)
        result = run(self.path, "--spice", os.path.join(self.folder.name, "none"))
        self.assertFails(result, "no kamfe_*.spice")

    def test_missing_layout_fails(self):
        result = run(self.path, "--spice", self.spice)
        self.assertFails(result, "cannot read")

    def test_unreadable_layout_fails(self):
        with open(self.path, "wb") as handle:
            handle.write(b"not a layout\n")
        result = run(self.path, "--spice", self.spice)
        self.assertFails(result, "cannot read")

    def test_two_top_cells_fail(self):
        write_core(self.path)
        layout = db.Layout()
        layout.read(self.path)
        layout.create_cell("spare")
        layout.write(self.path)
        result = run(self.path, "--spice", self.spice)
        self.assertFails(result, "2 top cells, not one")


if __name__ == "__main__":
    unittest.main()
