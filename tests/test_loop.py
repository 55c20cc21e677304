"""Loop bench arithmetic"""

import cmath
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402

IDEAL_DECK = ROOT / "tests" / "cases" / "loop_ideal.sp"


def injections(forward, z_driving, z_driven):
    """What the deck records on a loop whose driving side is a Thevenin source.

    The driving side is -forward * v(driven) behind z_driving, the driven side is
    z_driven to ground, and the exact loop gain is forward * z_driven / (z_driving + z_driven).
    """
    v_driven = 1 / (1 + forward + z_driving / z_driven)
    v_driving = v_driven - 1
    node = 1 / (1 / z_driven + (1 + forward) / z_driving)
    i_driven = -node / z_driven
    return v_driving, v_driven, i_driven


def ideal_loop_gain(frequency):
    """The loop of tests/cases/loop_ideal.sp, by hand."""
    s = 2j * math.pi * frequency
    forward = 1e-3 / (1e-6 + s * 15e-12) / (1 + s * 20e3 * 0.5e-12)
    z_driving = 20e3 / (1 + s * 20e3 * 0.5e-12)
    z_driven = 1 / (1e-6 + s * 0.2e-12)
    return forward * z_driven / (z_driving + z_driven)


class LoopGainTest(unittest.TestCase):
    def test_exact_on_a_thevenin_loop(self):
        """Both injections combine into the exact loop gain, whatever the loading."""
        cases = [(1000, 20e3, 1e6), (50 - 80j, 3e3 - 9e3j, 2e4 - 5e4j), (0.7 + 0.2j, 1e5, 2e3 - 1e4j)]
        for forward, z_driving, z_driven in cases:
            exact = forward * z_driven / (z_driving + z_driven)
            gain = loop.loop_gain(*injections(forward, z_driving, z_driven))
            self.assertLess(abs(gain - exact), 1e-9 * abs(exact), (forward, z_driving, z_driven))

    def test_neither_injection_alone(self):
        """Loading on either side makes a single injection wrong, so both must count."""
        forward, z_driving, z_driven = 10 - 30j, 5e4 - 2e4j, 2e4 - 3e4j
        exact = forward * z_driven / (z_driving + z_driven)
        v_driving, v_driven, i_driven = injections(forward, z_driving, z_driven)
        self.assertGreater(abs(-v_driving / v_driven - exact), 0.1 * abs(exact))
        self.assertGreater(abs((1 + i_driven) / -i_driven - exact), 0.1 * abs(exact))

    def test_no_signal(self):
        with self.assertRaises(loop.LoopError):
            loop.loop_gain(-1, 0, -0.5)


class CrossoverTest(unittest.TestCase):
    def grid(self, gain, decades=(-6, 9)):
        frequencies = [10 ** (decades[0] + k / 40) for k in range(40 * (decades[1] - decades[0]) + 1)]
        return frequencies, [gain(f) for f in frequencies]

    def test_one_pole(self):
        """1000 with a pole at 1 kHz crosses at 1 MHz with 90 degrees left."""
        frequency, phase = loop.crossover(*self.grid(lambda f: 1000 / (1 + 1j * f / 1e3)))
        self.assertAlmostEqual(frequency / 999999.5, 1, places=3)
        self.assertAlmostEqual(180 + phase, 90.06, places=1)

    def test_phase_past_half_turn(self):
        """Three poles take the phase past -180 degrees without folding it back."""
        frequencies, gains = self.grid(lambda f: 1e4 / (1 + 1j * f / 10) / (1 + 1j * f / 1e4) ** 2)
        frequency, phase = loop.crossover(frequencies, gains)
        exact = 1e4 / (1 + 1j * frequency / 10) / (1 + 1j * frequency / 1e4) ** 2
        self.assertLess(phase, -180)
        self.assertAlmostEqual(abs(exact), 1, places=2)
        self.assertAlmostEqual(phase, math.degrees(cmath.phase(exact)) - 360, places=1)

    def test_worst_of_several_crossings(self):
        """A resonance at 5 MHz lifts the gain past one again, and its crossings set the margin."""
        def gain(f):
            return 1e4 / (1 + 1j * f / 10) / (1 + 1j * f / (100 * 5e6) - (f / 5e6) ** 2)
        frequencies, gains = self.grid(gain)
        frequency, phase = loop.crossover(frequencies, gains)
        self.assertGreater(frequency, 4e6)
        self.assertLess(frequency, 6e6)
        self.assertLess(180 + phase, 45)
        first = [f for f, g in zip(frequencies, gains) if abs(g) < 1][0]
        self.assertLess(first, 2e5)

    def test_positive_feedback(self):
        with self.assertRaises(loop.LoopError):
            loop.crossover(*self.grid(lambda f: -1000 / (1 + 1j * f / 1e3)))

    def test_no_crossing(self):
        with self.assertRaises(loop.LoopError):
            loop.crossover(*self.grid(lambda f: 1000 / (1 + 1j * f / 1e15)))


class IdealLoopTest(unittest.TestCase):
    """The deck's injections and wrdata on an ideal loop, through ngspice."""

    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise AssertionError("ngspice is not on PATH")
        cls.folder = tempfile.TemporaryDirectory()
        subprocess.run(["ngspice", "-b", str(IDEAL_DECK)], cwd=cls.folder.name, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=120)
        cls.frequencies, cls.vectors = loop.read_table(Path(cls.folder.name) / loop.TABLE)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_against_the_loop_by_hand(self):
        """8.42 MHz with 54.1 degrees, as the loop gain worked out by hand."""
        gains = loop.copy_gains(self.vectors, 1)
        for frequency, gain in zip(self.frequencies, gains):
            self.assertLess(abs(gain - ideal_loop_gain(frequency)), 1e-5 * abs(gain), frequency)
        frequency, phase = loop.crossover(self.frequencies, gains)
        self.assertAlmostEqual(frequency / 8.4179e6, 1, places=3)
        self.assertAlmostEqual(180 + phase, 54.09, places=1)

    def test_printed_figures(self):
        """Every copy the ideal loop: 54.1 degrees each, and 1000 * 1M / 1.02M at DC."""
        vectors = {f"{name}{copy}": self.vectors[f"{name}1"] for name in ("vx", "vn", "ic") for copy in range(1, 8)}
        vectors["ic3"] = [value * 1.5 for value in vectors["ic3"]]
        printed = dict(loop.figures(self.frequencies, vectors))
        self.assertEqual(list(printed)[-3:], ["phase_margin_deg", "gain_lo_db", "gain_hi_db"])
        self.assertAlmostEqual(printed["pm_p1_deg"], 54.09, places=1)
        self.assertLess(printed["pm_p1v_deg"], printed["pm_p1_deg"] - 1)
        self.assertEqual(printed["phase_margin_deg"], printed["pm_p1v_deg"])
        self.assertAlmostEqual(printed["gain_lo_db"], 20 * math.log10(1000 / 1.02), places=2)
        self.assertAlmostEqual(printed["gain_hi_db"], printed["gain_lo_db"], places=9)


class TableTest(unittest.TestCase):
    def run_main(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                (Path(folder) / loop.TABLE).write_text(text)
            out, err = StringIO(), StringIO()
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), redirect_stdout(out), redirect_stderr(err):
                code = loop.main()
            return code, out.getvalue(), err.getvalue()

    def test_missing(self):
        code, out, err = self.run_main(None)
        self.assertEqual((code, out), (1, ""))
        self.assertIn("loop_ac.txt", err)

    def test_garbled(self):
        header = " frequency vx1 vx1\n"
        for body in ("1 2\n2 3 4\n", "1 2 3\n2 x 4\n", "2 2 3\n1 3 4\n"):
            code, out, err = self.run_main(header + body)
            self.assertEqual((code, out), (1, ""), body)

    def test_missing_vector(self):
        code, out, err = self.run_main(" frequency vx1 vx1\n1 2 3\n2 3 4\n")
        self.assertEqual((code, out), (1, ""))
        self.assertIn("vn1", err)


if __name__ == "__main__":
    unittest.main()
