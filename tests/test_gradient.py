"""Gradient tool and gradient bench tests."""

import importlib.util
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import gradient  # noqa: E402
import transfer  # noqa: E402

spec = importlib.util.spec_from_file_location("gradient_bench", ROOT / "bench" / "gradient.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CONSTANTS = {"alpha": 7, "tr_a": 840.0, "tr_b": -272.0, "tr_c": -144.0}
SENSITIVITIES = gradient.read_sensitivities(CASES / "sensitivities.txt")

# Kit layers that the drawn test cores use
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "trans": (26, 0),
          "nwell": (31, 0), "emwind": (33, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
          "via2": (29, 0), "metal3": (30, 0), "nsd_block": (7, 21)}


def linear(gx, gy):
    return np.array([gx, gy]), np.zeros((2, 2))


def quadratic(hxx, hxy, hyy):
    return np.zeros(2), np.array([[hxx, hxy], [hxy, hyy]])


class Placement(unittest.TestCase):
    def test_side_by_side_leaves_four_pitches(self):
        print("gradient: AAAABBBB under a linear gradient")
        units = gradient.read_placement(CASES / "aaaabbbb.txt")
        g, pitch = 2.7e-3, 10.0
        self.assertAlmostEqual(gradient.mismatch(units, "A", "B", *linear(g, 0)), -4 * g * pitch, places=12)
        self.assertAlmostEqual(gradient.mismatch(units, "B", "A", *linear(g, 0)), 4 * g * pitch, places=12)
        self.assertAlmostEqual(gradient.mismatch(units, "A", "B", *linear(0, g)), 0, places=12)

    def test_abba_over_baab_cancels_every_term(self):
        print("gradient: ABBA over BAAB under linear and quadratic fields")
        units = gradient.read_placement(CASES / "abba_baab.txt")
        for field in (linear(1e-3, 0), linear(0, 1e-3), quadratic(1e-5, 0, 0), quadratic(0, 1e-5, 0),
                      quadratic(0, 0, 1e-5), gradient.field_terms(angle=37)):
            self.assertAlmostEqual(gradient.mismatch(units, "A", "B", *field), 0, places=15)

    def test_centre_and_ring_leave_the_quadratic_residue(self):
        print("gradient: 3x3 with a centre unit under a quadratic field")
        units = gradient.read_placement(CASES / "centre_ring.txt")
        pitch = 10.0
        for hxx, hxy, hyy in ((1e-5, 0, 0), (0, 0, 3e-5), (2e-5, 7e-6, -0.5e-5)):
            residue = gradient.mismatch(units, "ring", "centre", *quadratic(hxx, hxy, hyy))
            self.assertAlmostEqual(residue, 0.375 * pitch**2 * (hxx + hyy), places=15)
        self.assertAlmostEqual(gradient.mismatch(units, "ring", "centre", *linear(1e-3, -2e-3)), 0, places=15)

    def test_source_side_sets_the_sign(self):
        print("gradient: the units nearer the source are the warmer ones")
        units = gradient.read_placement(CASES / "aaaabbbb.txt")
        beyond_b = gradient.mismatch(units, "A", "B", *gradient.field_terms(angle=0))
        beyond_a = gradient.mismatch(units, "A", "B", *gradient.field_terms(angle=180))
        self.assertLess(beyond_b, 0)
        self.assertAlmostEqual(beyond_a, -beyond_b, places=15)
        flipped = [-term for term in gradient.field_terms(angle=0)]
        self.assertAlmostEqual(gradient.mismatch(units, "A", "B", *flipped), -beyond_b, places=15)

    def test_garbled_placements_fail(self):
        print("gradient: rejecting garbled placement files")
        cases = {"garbled_fields.txt": ":2:", "garbled_number.txt": ":2:", "garbled_duplicate.txt": "twice",
                 "garbled_empty.txt": "no units", "missing.txt": "no such"}
        for name, message in cases.items():
            with self.assertRaises(gradient.GradientError) as caught:
                gradient.read_placement(CASES / name)
            self.assertIn(message, str(caught.exception))
        units = gradient.read_placement(CASES / "aaaabbbb.txt")
        with self.assertRaises(gradient.GradientError):
            gradient.mismatch(units, "A", "C", *linear(1, 0))


class Field(unittest.TestCase):
    def test_terms_match_the_point_source(self):
        print("gradient: gradient and Hessian against the 1/r field")
        power, distance, k, angle = 0.1, 200.0, 148e-6, 30.0
        scale = power / (2 * math.pi * k)
        source = distance * np.array([math.cos(math.radians(angle)), math.sin(math.radians(angle))])

        def temperature(x, y):
            return scale / math.hypot(x - source[0], y - source[1])

        step = 0.5
        g, h = gradient.field_terms(power, distance, angle, k)
        numeric_g = [(temperature(step, 0) - temperature(-step, 0)) / (2 * step),
                     (temperature(0, step) - temperature(0, -step)) / (2 * step)]
        hxx = (temperature(step, 0) - 2 * temperature(0, 0) + temperature(-step, 0)) / step**2
        hyy = (temperature(0, step) - 2 * temperature(0, 0) + temperature(0, -step)) / step**2
        hxy = (temperature(step, step) - temperature(step, -step) - temperature(-step, step)
               + temperature(-step, -step)) / (4 * step**2)
        np.testing.assert_allclose(g, numeric_g, rtol=1e-4)
        np.testing.assert_allclose(h, [[hxx, hxy], [hxy, hyy]], rtol=1e-3)

    def test_laplacian_at_200_um(self):
        # P/(2 pi k r^3) is 1.34e-5 K/um^2 for 100 mW at 200 um in silicon
        _, h = gradient.field_terms()
        self.assertAlmostEqual(np.trace(h), 0.1 / (2 * math.pi * 148e-6 * 200.0**3), places=15)
        self.assertAlmostEqual(np.trace(h), 1.344e-5, delta=0.01e-5)


class Reading(unittest.TestCase):
    def direct(self, vbe, dvbe):
        return transfer.reading(transfer.mu_of(vbe, dvbe, CONSTANTS["alpha"]), CONSTANTS)

    def test_each_group_against_the_transfer(self):
        print("gradient: reading error of each group against the transfer itself")
        s = SENSITIVITIES
        delta = 1e-3
        slope = s["dvbe_v"] / math.log(s["ratio"])
        base = self.direct(s["vbe_v"], s["dvbe_v"])
        shifts = {
            "Q8": (s["vbe_tc_v_per_k"] * delta, 0),
            "Q1": (0, s["dvbe_tc_v_per_k"] * delta),
            "I8": (slope * s["i8_tc_per_k"] * delta, slope * s["i8_tc_per_k"] * delta),
            "I1": (0, -slope * s["i1_tc_per_k"] * delta),
        }
        for group, (d_vbe, d_dvbe) in shifts.items():
            offsets = {name: delta if name == group else 0.0 for name in gradient.ACTIVE_GROUPS}
            expected = self.direct(s["vbe_v"] + d_vbe, s["dvbe_v"] + d_dvbe) - base
            self.assertAlmostEqual(gradient.reading_error(offsets, s, CONSTANTS), expected, delta=abs(expected) * 1e-3)
        # a warmer ring lowers VBE and raises the reading
        ring = {name: (delta if name == "Q8" else 0.0) for name in gradient.ACTIVE_GROUPS}
        self.assertGreater(gradient.reading_error(ring, s, CONSTANTS), 0)

    def test_worst_picks_the_larger_lobe_in_both_orders(self):
        print("gradient: worst angle with unequal lobes, either sign")
        residue, angle, signed = gradient.worst_of(lambda angle: math.cos(math.radians(angle)) + 0.3)
        self.assertAlmostEqual(residue, 1.3)
        self.assertAlmostEqual(angle, 0.0)
        residue, angle, signed = gradient.worst_of(lambda angle: math.cos(math.radians(angle)) - 0.3)
        self.assertAlmostEqual(residue, 1.3)
        self.assertAlmostEqual(angle, 180.0)
        self.assertAlmostEqual(signed, -1.3)

    def test_core_residue_is_the_ring_curvature_plus_the_bank(self):
        print("gradient: core placement, common centroid and a bank beside the array")
        units = gradient.read_placement(CASES / "core.txt")
        residue, angle, _ = gradient.worst(units, SENSITIVITIES, CONSTANTS)
        # the npn ring alone, 0.375 p^2 (hxx + hyy) at a 10 um pitch, through dVBE/dT
        ring = 0.375 * 10.0**2 * 1.344e-5
        only_ring = {"Q8": ring, "Q1": 0.0, "I8": 0.0, "I1": 0.0}
        self.assertGreater(residue, abs(gradient.reading_error(only_ring, SENSITIVITIES, CONSTANTS)))
        self.assertLess(residue, 0.05)
        # the bank sits at -x, so the worst source lies on the bank's axis
        self.assertTrue(min(abs(angle - 0), abs(angle - 180), abs(angle - 360)) < 5, angle)

    def test_sensitivity_files_fail_when_garbled(self):
        print("gradient: rejecting garbled sensitivity files")
        text = (CASES / "sensitivities.txt").read_text()
        for bad in (text.replace("ratio = 8", "ratio = eight"), text.replace("vbe_tc_v_per_k", "vbe_tc"),
                    text.replace("dvbe_v = ", "dvbe_v = -"), text.replace("ratio = 8", "ratio = nan")):
            with self.assertRaises(gradient.GradientError):
                gradient.parse_sensitivities(bad)


def box(shapes, x0, y0, x1, y1):
    shapes.insert(db.DBox(x0, y0, x1, y1))


class TestCore:
    """A small drawn core on the kit's layers: a PMOS bank and an npn array, wired by stripes."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("fe_core")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.buses = {}

    def shapes(self, name):
        return self.top.shapes(self.layers[name])

    def pmos(self, x, y, gate, left, right):
        """A w=10 l=8 unit centred on its gate, with its terminals' pads."""
        box(self.shapes("nwell"), x - 10, y - 10, x + 10, y + 10)
        box(self.shapes("activ"), x - 6, y - 5, x + 6, y + 5)
        box(self.shapes("psd"), x - 6.5, y - 5.5, x + 6.5, y + 5.5)
        box(self.shapes("poly"), x - 4, y - 7.5, x + 4, y + 5.5)
        for net, where in ((gate, (x, y - 6.8)), (left, (x - 5, y)), (right, (x + 5, y))):
            box(self.shapes("cont"), where[0] - 0.08, where[1] - 0.08, where[0] + 0.08, where[1] + 0.08)
            self.jog(net, *where, y)

    def npn(self, x, y, collector, emitter="VSS"):
        """A unit with four emitter windows, its base and collector on one net."""
        box(self.shapes("trans"), x - 3, y - 3, x + 3, y + 3)
        for offset in (-1.5, -0.5, 0.5, 1.5):
            box(self.shapes("emwind"), x + offset - 0.035, y - 0.45, x + offset + 0.035, y + 0.45)
        box(self.shapes("metal1"), x - 2, y - 0.6, x + 2, y + 0.6)
        self.jog(emitter, x, y, y)
        box(self.shapes("activ"), x - 2, y + 1.2, x + 2, y + 1.5)
        box(self.shapes("nsd_block"), x - 2, y - 2.5, x + 2.8, y - 1.2)
        for where in ((x - 1.5, y + 1.35), (x + 2.5, y - 1.9)):
            box(self.shapes("cont"), where[0] - 0.08, where[1] - 0.08, where[0] + 0.08, where[1] + 0.08)
            self.jog(collector, *where, y)

    def jog(self, net, x, y, row):
        """Metal1 from a pad up to the row's Metal2 stripe of the net."""
        level = row + self.stripe(net)
        box(self.shapes("metal1"), x - 0.2, min(y, level) - 0.2, x + 0.2, max(y, level) + 0.2)
        box(self.shapes("via1"), x - 0.1, level - 0.1, x + 0.1, level + 0.1)
        self.buses.setdefault(net, set()).add(row)

    def stripe(self, net):
        return 7.5 + self.order(net)

    def order(self, net):
        names = ["VDD", "VBANK", "I1", "I8", "VSS", "Q1", "Q8", "OTHER"]
        return names.index(net)

    def finish(self, left, right, path, labels=True):
        """Stripes along every row, Metal3 buses at the left, one label for each net."""
        bottom = min(min(rows) for rows in self.buses.values())
        top = max(max(rows) for rows in self.buses.values())
        for net, rows in self.buses.items():
            bus_x = left - 3 - 1.5 * self.order(net)
            for row in rows:
                level = row + self.stripe(net)
                box(self.shapes("metal2"), bus_x - 0.3, level - 0.2, right, level + 0.2)
                box(self.shapes("via2"), bus_x - 0.1, level - 0.1, bus_x + 0.1, level + 0.1)
            box(self.shapes("metal3"), bus_x - 0.3, bottom + 7, bus_x + 0.3, top + 16)
            if labels:
                self.top.shapes(self.layout.layer(30, 25)).insert(db.DText(net, db.DTrans(bus_x, bottom + 7.2)))
        self.layout.write(str(path))


def draw_core(path, swap=None, npn_origin=(100, 0), collector_of=None, labels=True):
    """5x5 bank (20 um pitch) and 5x5 npn array (20 um pitch); swap exchanges two bank units' drains."""
    core = TestCore()
    expected = {}
    for row in range(5):
        for col in range(5):
            x, y = 20.0 * col, 20.0 * row
            ring = 1 <= row <= 3 and 1 <= col <= 3
            group = "I1" if (row, col) == (2, 2) else "I8" if ring else "dummy"
            if swap and (row, col) in swap:
                group = {"I1": "I8", "I8": "I1"}[group]
            if group == "dummy":
                core.pmos(x, y, "VDD", "VDD", "VDD")
            else:
                core.pmos(x, y, "VBANK", "VDD", group)
            expected[(x, y)] = group
    nx, ny = npn_origin
    for row in range(5):
        for col in range(5):
            x, y = nx + 20.0 * col, ny + 20.0 * row
            ring = 1 <= row <= 3 and 1 <= col <= 3
            group = "Q1" if (row, col) == (2, 2) else "Q8" if ring else "dummy"
            net = collector_of.get((row, col)) if collector_of else None
            core.npn(x, y, net or {"dummy": "VSS"}.get(group, group))
            expected[(x, y)] = group
    core.finish(-6, nx + 90, path, labels)
    return expected


class Layout(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "core.gds"

    def tearDown(self):
        self.folder.cleanup()

    def recognised(self, units):
        return {(round(unit.x, 3), round(unit.y, 3)): unit.group for unit in units}

    def test_groups_follow_the_wiring(self):
        print("gradient: units and groups of a drawn core")
        expected = draw_core(self.path)
        units = gradient.read_gds(self.path)
        self.assertEqual(self.recognised(units), expected)
        counts = {group: sum(unit.group == group for unit in units) for group in (*gradient.ACTIVE_GROUPS, "dummy")}
        self.assertEqual(counts, {"I1": 1, "I8": 8, "Q1": 1, "Q8": 8, "dummy": 32})

    def test_swapped_drains_move_the_groups(self):
        print("gradient: a bank unit wired to the other group")
        expected = draw_core(self.path, swap={(2, 2), (1, 1)})
        units = gradient.read_gds(self.path)
        self.assertEqual(self.recognised(units), expected)
        self.assertEqual(expected[(20.0, 20.0)], "I1")
        drawn = gradient.worst(units, SENSITIVITIES, CONSTANTS)[0]
        draw_core(self.path)
        clean = gradient.worst(gradient.read_gds(self.path), SENSITIVITIES, CONSTANTS)[0]
        self.assertGreater(drawn, 3 * clean)

    def test_unknown_collector_net_fails(self):
        draw_core(self.path, collector_of={(0, 0): "OTHER"})
        with self.assertRaises(gradient.GradientError) as caught:
            gradient.read_gds(self.path)
        self.assertIn("OTHER", str(caught.exception))

    def test_centre_wired_to_the_ring_leaves_no_q1(self):
        draw_core(self.path, collector_of={(2, 2): "Q8"})
        units = gradient.read_gds(self.path)
        self.assertEqual(sum(unit.group == "Q8" for unit in units), 9)
        with self.assertRaises(gradient.GradientError) as caught:
            gradient.check_groups(units)
        self.assertIn("Q1", str(caught.exception))

    def test_unlabelled_core_fails(self):
        draw_core(self.path, labels=False)
        with self.assertRaises(gradient.GradientError):
            gradient.read_gds(self.path)

    def test_missing_and_garbled_layouts_fail(self):
        print("gradient: rejecting missing and garbled layouts")
        with self.assertRaises(gradient.GradientError):
            gradient.read_gds(self.path)
        self.path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage" * 10)
        with self.assertRaises(gradient.GradientError):
            gradient.read_gds(self.path)

    def test_command_line(self):
        print("gradient: command line on a drawn core and on bad input")
        draw_core(self.path)
        sensitivities = str(CASES / "sensitivities.txt")
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(gradient.main([str(self.path), "--sensitivities", sensitivities]), 0)
        lines = [line for line in output.getvalue().splitlines() if line.startswith("residue_c = ")]
        self.assertEqual(len(lines), 1)
        self.assertGreater(float(lines[0].split("=")[1]), 0)
        with redirect_stderr(io.StringIO()):
            self.assertEqual(gradient.main([str(CASES / "garbled_number.txt"), "--sensitivities", sensitivities]), 2)
            self.assertEqual(gradient.main([str(self.path), "--sensitivities", str(CASES / "aaaabbbb.txt")]), 2)
            self.assertEqual(gradient.main([str(CASES / "aaaabbbb.txt"), "--sensitivities", sensitivities]), 2)


LOG = """vbe_v = 0.628217
dvbe_v = 0.0550756
ratio = 8.00001
q1_high_mid = 0.683293
q8_mid = 0.628217
q1_high_span_uv = -2689.21
q8_span_uv = -3074.15
i1_span_ppm = 9273.82
i8_span_ppm = 9273.82
q1_low_mid = 0.628217
q1_low_span_uv = -3074.15
"""


class Bench(unittest.TestCase):
    def test_sensitivities_from_the_log(self):
        print("gradient bench: central differences from the deck's log")
        values = bench.sensitivities_of(LOG)
        self.assertAlmostEqual(values["vbe_tc_v_per_k"], -1.537075e-3, places=12)
        self.assertAlmostEqual(values["dvbe_tc_v_per_k"], (3074.15 - 2689.21) * 1e-6 / 2, places=12)
        self.assertAlmostEqual(values["i1_tc_per_k"], 9273.82e-6 / 2, places=12)

    def test_garbled_logs_fail(self):
        print("gradient bench: rejecting incomplete logs and a copy off its operating point")
        for bad in (LOG.replace("q8_span_uv = -3074.15\n", ""), LOG.replace("q8_mid = 0.628217", "q8_mid = 0.6"),
                    LOG.replace("q1_low_mid = 0.628217", "q1_low_mid = 0.6262"),
                    LOG.replace("i1_span_ppm = 9273.82", "i1_span_ppm = ")):
            with self.assertRaises((gradient.GradientError, bench.BenchError)):
                bench.sensitivities_of(bad)

    def test_failure_lines_are_caught(self):
        for line in ("Error: no such vector q8", "  ERROR: singular matrix", "doAnalyses: TRAN:  Timestep too small",
                     "Simulation interrupted due to error!"):
            self.assertTrue(bench.FAILURE.search(line), line)
        for line in ("Note: Starting dynamic gmin stepping", "errors = 0", "vbe_v = 0.6"):
            self.assertFalse(bench.FAILURE.search(line), line)

    def run_bench(self, environment, *arguments):
        return subprocess.run([sys.executable, str(ROOT / "bench" / "gradient.py"), *arguments],
                              capture_output=True, text=True, env=environment, cwd=ROOT)

    def test_missing_layout_or_environment_fails(self):
        print("gradient bench: missing layout or signoff environment")
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_HEADER=f"{folder}/header.spice", SIGNOFF_NETLIST=f"{folder}/cells.spice",
                               SIGNOFF_DIR=folder, SIGNOFF_TEMP="27")
            result = self.run_bench(environment, "--gds", f"{folder}/none.gds")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("no such layout", result.stderr)
            bare = {name: value for name, value in environment.items() if name != "SIGNOFF_HEADER"}
            result = self.run_bench(bare, "--gds", f"{folder}/none.gds")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("SIGNOFF_HEADER", result.stderr)

    def test_failed_simulation_fails(self):
        print("gradient bench: a deck that cannot run")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "core.gds"
            draw_core(path)
            (Path(folder) / "header.spice").write_text("* no models\n.param vdd=1.2\n")
            (Path(folder) / "cells.spice").write_text("* no cells\n")
            environment = dict(os.environ, SIGNOFF_HEADER=f"{folder}/header.spice", SIGNOFF_NETLIST=f"{folder}/cells.spice",
                               SIGNOFF_DIR=folder, SIGNOFF_TEMP="27")
            result = self.run_bench(environment, "--gds", str(path))
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("residue_c", result.stdout)


if __name__ == "__main__":
    unittest.main()
