"""Tests for layout/ringcheck.py on small drawn layouts."""

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

RINGCHECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout", "ringcheck.py")

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)


class Sketch:
    """A one-cell layout drawn in um."""

    def __init__(self, name="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.cell).shapes(index).insert(db.DBox(left, bottom, right, top))

    def mos(self, x, y, pmos=False, cell=None):
        self.box(ACTIV, x - 0.5, y - 0.3, x + 0.5, y + 0.3, cell)
        self.box(GATPOLY, x - 0.065, y - 0.5, x + 0.065, y + 0.5, cell)
        if pmos:
            self.box(PSD, x - 0.7, y - 0.5, x + 0.7, y + 0.5, cell)

    def ring(self, x, y, half_width=1.5, half_height=1.5, p_plus=True, gap=False, cell=None):
        # Four abutting sides, so the check has to merge them
        width = 0.3
        inner_x, inner_y = half_width, half_height
        outer_x, outer_y = half_width + width, half_height + width
        sides = [
            (x - outer_x, y - outer_y, x + outer_x, y - inner_y),
            (x - outer_x, y + inner_y, x + outer_x, y + outer_y),
            (x - outer_x, y - inner_y, x - inner_x, y + inner_y),
        ]
        if gap:
            sides += [
                (x + inner_x, y - inner_y, x + outer_x, y - 0.2),
                (x + inner_x, y + 0.2, x + outer_x, y + inner_y),
            ]
        else:
            sides.append((x + inner_x, y - inner_y, x + outer_x, y + inner_y))

        for left, bottom, right, top in sides:
            self.box(ACTIV, left, bottom, right, top, cell)
            if p_plus:
                self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1, cell)

    def nwell(self, x, y, half_size=2.3, cell=None):
        self.box(NWELL, x - half_size, y - half_size, x + half_size, y + half_size, cell)

    def write(self, path):
        self.layout.write(path)
        return path


class RingCheckTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.gds = os.path.join(self.folder.name, "test.gds")

    def run_check(self, path, *options):
        result = subprocess.run(
            [sys.executable, RINGCHECK, path, *options],
            capture_output=True, text=True, timeout=60,
        )
        return result.returncode, result.stdout + result.stderr

    def assert_pass(self, sketch, *options):
        code, output = self.run_check(sketch.write(self.gds), *options)
        self.assertEqual(code, 0, output)
        self.assertIn("ringcheck: PASS", output)

    def assert_fail(self, sketch, reason):
        code, output = self.run_check(sketch.write(self.gds))
        self.assertNotEqual(code, 0, output)
        self.assertIn("ringcheck: FAIL", output)
        self.assertIn(reason, output)
        return output

    # clean devices

    def test_nmos_in_p_ring_passes(self):
        sketch = Sketch()
        sketch.mos(0, 0)
        sketch.ring(0, 0)
        self.assert_pass(sketch)

    def test_pmos_in_n_ring_passes(self):
        sketch = Sketch()
        sketch.mos(0, 0, pmos=True)
        sketch.ring(0, 0, p_plus=False)
        sketch.nwell(0, 0)
        self.assert_pass(sketch)

    def test_hierarchical_layout_passes(self):
        sketch = Sketch()
        child = sketch.layout.create_cell("NFET")
        sketch.mos(0, 0, cell=child)
        sketch.ring(0, 0)
        sketch.ring(10, 0)
        sketch.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 0)))
        sketch.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(10, 0)))
        self.assert_pass(sketch)

    # missing and broken rings

    def test_missing_ring_fails(self):
        sketch = Sketch()
        sketch.mos(0, 0)
        self.assert_fail(sketch, "no ring")

    def test_ring_with_gap_fails(self):
        sketch = Sketch()
        sketch.mos(0, 0)
        sketch.ring(0, 0, gap=True)
        self.assert_fail(sketch, "ring not closed")

    def test_n_ring_round_nmos_fails(self):
        sketch = Sketch()
        sketch.mos(0, 0)
        sketch.ring(0, 0, p_plus=False)
        self.assert_fail(sketch, "wrong ring type")

    def test_p_ring_round_pmos_fails(self):
        sketch = Sketch()
        sketch.mos(0, 0, pmos=True)
        sketch.ring(0, 0, p_plus=True)
        sketch.nwell(0, 0)
        self.assert_fail(sketch, "wrong ring type")

    def test_n_ring_in_other_nwell_fails(self):
        sketch = Sketch()
        sketch.mos(0, 0, pmos=True)
        sketch.nwell(0, 0, half_size=1.0)
        sketch.ring(0, 0, p_plus=False)
        well_sides = [
            (-2.3, -2.3, 2.3, -1.3),
            (-2.3, 1.3, 2.3, 2.3),
            (-2.3, -1.3, -1.3, 1.3),
            (1.3, -1.3, 2.3, 1.3),
        ]
        for side in well_sides:
            sketch.box(NWELL, *side)
        self.assert_fail(sketch, "n+ ring not in the device NWell")

    def test_ring_too_small_fails(self):
        # Device active ends at x = 0.5 um, so 0.5 touches the hole edge and 0.4 overlaps the ring
        for half_width in (0.5, 0.4):
            with self.subTest(half_width=half_width):
                sketch = Sketch()
                sketch.mos(0, 0)
                sketch.ring(0, 0, half_width=half_width)
                self.assert_fail(sketch, "active touches ring")

    # several devices

    def test_one_device_without_ring_fails(self):
        for ringed_first in (True, False):
            with self.subTest(ringed_first=ringed_first):
                sketch = Sketch()
                ringed_x, bare_x = (0, 10) if ringed_first else (10, 0)
                if ringed_first:
                    sketch.mos(ringed_x, 0)
                    sketch.ring(ringed_x, 0)
                    sketch.mos(bare_x, 0)
                else:
                    sketch.mos(bare_x, 0)
                    sketch.mos(ringed_x, 0)
                    sketch.ring(ringed_x, 0)
                output = self.assert_fail(sketch, "1 of 2 devices")
                self.assertIn(f"NMOS active at ({bare_x:.3f}, 0.000) um: no ring", output)
                self.assertNotIn(f"({ringed_x:.3f}, 0.000)", output)

    # inputs the check cannot use

    def test_missing_file_fails(self):
        code, output = self.run_check(os.path.join(self.folder.name, "absent.gds"))
        self.assertNotEqual(code, 0)
        self.assertIn("no such file", output)

    def test_garbled_file_fails(self):
        with open(self.gds, "wb") as stream:
            stream.write(bytes((37 * i + 11) % 256 for i in range(4096)))
        code, output = self.run_check(self.gds)
        self.assertNotEqual(code, 0)
        self.assertIn("cannot read", output)

    def test_truncated_gds_fails(self):
        sketch = Sketch()
        sketch.mos(0, 0)
        sketch.ring(0, 0)
        with open(sketch.write(self.gds), "rb") as stream:
            data = stream.read()
        with open(self.gds, "wb") as stream:
            stream.write(data[: len(data) // 2])
        code, output = self.run_check(self.gds)
        self.assertNotEqual(code, 0)
        self.assertIn("cannot read", output)

    def test_empty_layout_fails(self):
        code, output = self.run_check(Sketch().write(self.gds))
        self.assertNotEqual(code, 0)
        self.assertIn("no MOS device", output)

    def test_ring_only_fails(self):
        sketch = Sketch()
        sketch.ring(0, 0)
        code, output = self.run_check(sketch.write(self.gds))
        self.assertNotEqual(code, 0)
        self.assertIn("no MOS device", output)

    def test_two_top_cells_need_top_option(self):
        sketch = Sketch()
        sketch.mos(0, 0)
        sketch.ring(0, 0)
        spare = sketch.layout.create_cell("SPARE")
        sketch.mos(0, 0, cell=spare)
        code, output = self.run_check(sketch.write(self.gds))
        self.assertNotEqual(code, 0)
        self.assertIn("2 top cells", output)

        code, output = self.run_check(self.gds, "--top", "TOP")
        self.assertEqual(code, 0, output)
        code, output = self.run_check(self.gds, "--top", "SPARE")
        self.assertNotEqual(code, 0, output)
        code, output = self.run_check(self.gds, "--top", "NOSUCH")
        self.assertNotEqual(code, 0, output)
        self.assertIn("no cell named NOSUCH", output)

    def test_layout_without_cells_fails(self):
        db.Layout().write(self.gds)
        code, output = self.run_check(self.gds)
        self.assertNotEqual(code, 0)
        self.assertIn("no top cell", output)


if __name__ == "__main__":
    unittest.main()
