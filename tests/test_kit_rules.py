"""Substrate-tie distance and wide-line spacing tests."""

import io
import math
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import kit_rules  # noqa: E402

LAYERS = {"activ": (1, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "metal1": (8, 0),
          "metal3": (30, 0), "metal5": (67, 0), "topmetal2": (134, 0)}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("test")

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def tie(self, x, y, contacted=True):
        """A 1 um substrate tie with its lower left corner at (x, y)."""
        self.box("activ", x, y, x + 1, y + 1)
        self.box("psd", x - 0.2, y - 0.2, x + 1.2, y + 1.2)
        if contacted:
            self.box("cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)
        self.box("metal1", x + 0.3, y + 0.3, x + 0.7, y + 0.7)

    def nplus(self, x0, y0, x1, y1):
        self.box("activ", x0, y0, x1, y1)

    def write(self, folder, name="test.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


class Rules(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def run_check(self, drawing):
        with redirect_stdout(io.StringIO()):
            return kit_rules.check(drawing.write(self.folder.name))

    def spaces(self, violations, rule):
        return sorted(round(violation.value, 4) for violation in violations if violation.rule == rule)

    # LU.b

    def test_tie_distance_caught_at_the_right_distance(self):
        print("kit_rules: N+ area 24 um from a tie")
        drawing = Drawing()
        drawing.tie(0, 0)
        drawing.nplus(10, 0, 25, 1)
        violations, largest = self.run_check(drawing)
        self.assertAlmostEqual(largest, 24.0, delta=kit_rules.TOLERANCE)
        self.assertEqual(self.spaces(violations, "LU.b"), [24.0])

    def test_diagonal_distance(self):
        print("kit_rules: N+ area across a corner of the tie")
        drawing = Drawing()
        drawing.tie(0, 0)
        drawing.nplus(5, 5, 13, 17)
        _, largest = self.run_check(drawing)
        self.assertAlmostEqual(largest, math.hypot(12, 16), delta=kit_rules.TOLERANCE)

    def test_farthest_point_inside_an_area(self):
        # two ties either side: the farthest point of the strip between them is its middle
        print("kit_rules: farthest point between two ties")
        drawing = Drawing()
        drawing.tie(0, 0)
        drawing.tie(51, 0)
        drawing.nplus(2, 0, 50, 1)
        violations, largest = self.run_check(drawing)
        self.assertAlmostEqual(largest, 25.0, delta=kit_rules.TOLERANCE)
        self.assertEqual(len(violations), 1)
        self.assertAlmostEqual(violations[0].x, 26.0, delta=0.01)

    def test_clean_ties_pass(self):
        print("kit_rules: N+ within 20 um, in a well, and an uncontacted tie")
        drawing = Drawing()
        drawing.tie(0, 0)
        drawing.nplus(3, 0, 15, 1)
        drawing.box("nwell", 30, -5, 80, 5)
        drawing.nplus(40, -1, 70, 1)
        violations, largest = self.run_check(drawing)
        self.assertEqual(violations, [])
        self.assertAlmostEqual(largest, 14.0, delta=kit_rules.TOLERANCE)

    def test_uncontacted_tie_does_not_count(self):
        drawing = Drawing()
        drawing.tie(0, 0)
        drawing.tie(16, 0, contacted=False)
        drawing.nplus(18, 0, 22, 1)
        violations, largest = self.run_check(drawing)
        self.assertAlmostEqual(largest, 21.0, delta=kit_rules.TOLERANCE)
        self.assertEqual(len(violations), 1)

    def test_unequal_tie_distances_in_both_orders(self):
        print("kit_rules: N+ areas 22 and 30 um from a tie, either one on the left")
        for left, right in ((22, 30), (30, 22)):
            drawing = Drawing()
            drawing.tie(0, 0)
            drawing.nplus(-left, 0, -left + 2, 1)
            drawing.nplus(right - 1, 0, right + 1, 1)
            violations, largest = self.run_check(drawing)
            self.assertAlmostEqual(largest, 30.0, delta=kit_rules.TOLERANCE)
            self.assertEqual(self.spaces(violations, "LU.b"), [22.0, 30.0])

    def test_no_tie_at_all(self):
        drawing = Drawing()
        drawing.nplus(0, 0, 1, 1)
        violations, largest = self.run_check(drawing)
        self.assertTrue(math.isinf(largest))
        self.assertEqual(len(violations), 1)

    # Wide-line spacing

    def test_metal1_wide_line_space(self):
        print("kit_rules: Metal1 beside a wide line")
        drawing = Drawing()
        drawing.box("metal1", 0, 0, 5, 0.5)
        drawing.box("metal1", 0, 0.7, 5, 0.9)
        violations, _ = self.run_check(drawing)
        self.assertEqual(self.spaces(violations, "M1.e"), [0.2])

    def test_metal1_limits_are_exclusive(self):
        print("kit_rules: width 0.30 um, run 1.0 um and space 0.22 um pass")
        drawing = Drawing()
        drawing.box("metal1", 0, 0, 5, 0.3)
        drawing.box("metal1", 0, 0.5, 5, 0.7)
        drawing.box("metal1", 10, 0, 15, 0.5)
        drawing.box("metal1", 11, 0.7, 12, 0.9)
        drawing.box("metal1", 20, 0, 25, 0.5)
        drawing.box("metal1", 20, 0.72, 25, 0.9)
        violations, _ = self.run_check(drawing)
        self.assertEqual(violations, [])
        drawing.box("metal1", 30, 0, 35, 0.31)
        drawing.box("metal1", 30, 0.51, 31.2, 0.7)
        violations, _ = self.run_check(drawing)
        self.assertEqual(self.spaces(violations, "M1.e"), [0.2])

    def test_very_wide_line(self):
        print("kit_rules: 0.6 um beside a line and run over 10 um")
        drawing = Drawing()
        drawing.box("metal1", 0, 0, 12, 12)
        drawing.box("metal1", 0, 12.5, 12, 13)
        drawing.box("metal1", 20, 0, 29, 12)
        drawing.box("metal1", 20, 12.5, 29, 13)
        violations, _ = self.run_check(drawing)
        self.assertEqual(self.spaces(violations, "M1.f"), [0.5])
        self.assertEqual(self.spaces(violations, "M1.e"), [])

    def test_upper_metal_needs_more(self):
        print("kit_rules: 0.23 um passes on Metal1, not on Metal3")
        drawing = Drawing()
        for layer in ("metal1", "metal3"):
            drawing.box(layer, 0, 0, 5, 0.5)
            drawing.box(layer, 0, 0.73, 5, 0.93)
        violations, _ = self.run_check(drawing)
        self.assertEqual([(violation.rule, violation.layer) for violation in violations], [("Mn.e", "Metal3")])
        self.assertAlmostEqual(violations[0].value, 0.23)

    def test_upper_metal_very_wide_line(self):
        print("kit_rules: Metal5 at 0.5 um beside a 12 um line")
        drawing = Drawing()
        drawing.box("metal5", 0, 0, 12, 12)
        drawing.box("metal5", 0, 12.5, 12, 13)
        violations, _ = self.run_check(drawing)
        self.assertEqual([(violation.rule, violation.layer, round(violation.value, 4)) for violation in violations],
                         [("Mn.f", "Metal5", 0.5)])

    def test_top_metal2(self):
        print("kit_rules: TopMetal2 beside a wide line over a long run")
        drawing = Drawing()
        drawing.box("topmetal2", 0, 0, 60, 6)
        drawing.box("topmetal2", 0, 10, 60, 12)
        drawing.box("topmetal2", 100, 0, 140, 6)
        drawing.box("topmetal2", 100, 10, 140, 12)
        violations, _ = self.run_check(drawing)
        self.assertEqual(self.spaces(violations, "TM2.bR"), [4.0])

    def test_two_wide_lines_count_once(self):
        drawing = Drawing()
        drawing.box("metal1", 0, 0, 5, 1)
        drawing.box("metal1", 0, 1.1, 5, 2.1)
        violations, _ = self.run_check(drawing)
        self.assertEqual(self.spaces(violations, "M1.e"), [0.1])

    def test_unequal_spaces_in_both_orders(self):
        print("kit_rules: two spacing violations of different size, in either order")
        for order in ((0.10, 0.18), (0.18, 0.10)):
            drawing = Drawing()
            for index, space in enumerate(order):
                x = 10 * index
                drawing.box("metal1", x, 0, x + 5, 0.5)
                drawing.box("metal1", x, 0.5 + space, x + 5, 0.7 + space)
            violations, _ = self.run_check(drawing)
            self.assertEqual(self.spaces(violations, "M1.e"), [0.1, 0.18])

    # Bad input

    def test_missing_and_garbled_layouts_fail(self):
        print("kit_rules: rejecting missing, garbled and empty layouts")
        folder = Path(self.folder.name)
        garbled = folder / "garbled.gds"
        garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage" * 10)
        empty = Drawing().write(folder, "empty.gds")
        for path in (folder / "none.gds", garbled, empty):
            with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
                self.assertEqual(kit_rules.main([str(path)]), 2, path.name)
        result = subprocess.run([sys.executable, str(ROOT / "layout" / "kit_rules.py"), str(garbled)],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertIn("unreadable", result.stderr)
        self.assertNotIn("violations =", result.stdout)

    def test_command_prints_figures(self):
        drawing = Drawing()
        drawing.tie(0, 0)
        drawing.nplus(10, 0, 25, 1)
        drawing.box("metal1", 0, 5, 5, 5.5)
        drawing.box("metal1", 0, 5.7, 5, 5.9)
        path = drawing.write(self.folder.name)
        result = subprocess.run([sys.executable, str(ROOT / "layout" / "kit_rules.py"), str(path)],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        self.assertEqual(figures["violations"], "2")
        self.assertAlmostEqual(float(figures["lub_max_um"]), 24.0, delta=0.001)


if __name__ == "__main__":
    unittest.main()
