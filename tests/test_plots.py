"""Datasheet plot tests"""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class FrontEndSweep(unittest.TestCase):
    def test_known_answer(self):
        print("plots: reading a known fe_dc.csv")
        sweep = plots.read_fe_dc(CASES / "plots_fe_dc.csv")
        np.testing.assert_allclose(sweep["temp_c"], [-40, 27, 125])
        np.testing.assert_allclose(sweep["vbe_v"], [0.7232, 0.6283, 0.4840])
        np.testing.assert_allclose(sweep["dvbe_v"], [0.0423, 0.0547, 0.0743])

    def test_missing_and_garbled_fail(self):
        print("plots: rejecting missing and garbled sweeps")
        good = (CASES / "plots_fe_dc.csv").read_text()
        with tempfile.TemporaryDirectory() as folder:
            cases = [
                Path(folder) / "missing.csv",
                write(folder, "empty.csv", ""),
                write(folder, "header.csv", good.replace("temp_c,vbe_v,dvbe_v", "temp_c,dvbe_v,vbe_v")),
                write(folder, "swapped.csv", "temp_c,vbe_v,dvbe_v\n-40,0.0423,0.7232\n27,0.0547,0.6283\n"
                                             "125,0.0743,0.4840\n"),
                write(folder, "millivolts.csv", good.replace("0.0547", "54.7")),
                write(folder, "text.csv", good.replace("0.6283", "0.6x83")),
                write(folder, "short.csv", good.replace("27,0.6283,0.0547", "27,0.6283")),
                write(folder, "order.csv", good.replace("125,", "20,")),
                write(folder, "two_rows.csv", "temp_c,vbe_v,dvbe_v\n-40,0.7232,0.0423\n27,0.6283,0.0547\n"),
            ]
            for path in cases:
                with self.subTest(path.name), self.assertRaises(plots.PlotError):
                    plots.read_fe_dc(path)


class TrimLog(unittest.TestCase):
    def test_known_answer(self):
        print("plots: reading a known trim log")
        trim = plots.read_trim_log(CASES / "plots_trim.log")
        # steps of -(0.45 - 0.015 * (code % 16)) C from each code to the next
        self.assertAlmostEqual(trim["shift_c"][0], 10.8, places=4)
        self.assertAlmostEqual(trim["shift_c"][31], 0.225, places=4)
        self.assertEqual(trim["shift_c"][32], 0)
        self.assertAlmostEqual(trim["shift_c"][33], -0.45, places=4)
        self.assertAlmostEqual(trim["shift_c"][63], -10.575, places=4)
        self.assertEqual(len(trim["code"]), 64)
        self.assertTrue(np.all(np.diff(trim["shift_c"]) < 0))

    def test_missing_and_garbled_fail(self):
        print("plots: rejecting missing and garbled trim logs")
        good = (CASES / "plots_trim.log").read_text()
        with tempfile.TemporaryDirectory() as folder:
            cases = [
                Path(folder) / "missing.log",
                write(folder, "no_table.log", good.replace("code_from code_to step_c", "")),
                write(folder, "two_tables.log", good + "code_from code_to step_c\n"),
                write(folder, "lost_step.log", good.replace("17 18 -0.435\n", "")),
                write(folder, "order.log", good.replace("17 18", "18 17")),
                write(folder, "text.log", good.replace("20 21 -0.39", "20 21 -0.3x9")),
                write(folder, "no_range.log", good.replace("up_c = 10.575", "")),
                # ranges that the steps do not add up to, and a range with its sign swapped
                write(folder, "wrong_range.log", good.replace("down_c = 10.8", "down_c = 21.6")),
                write(folder, "sign.log", good.replace("up_c = 10.575", "up_c = -10.575")),
            ]
            for path in cases:
                with self.subTest(path.name), self.assertRaises(plots.PlotError):
                    plots.read_trim_log(path)


class ConversionWaves(unittest.TestCase):
    def test_known_answer(self):
        print("plots: decisions of a known conversion")
        waves = plots.read_waves(CASES / "plots_conversion.txt")
        self.assertEqual(len(waves["time"]), 36)
        self.assertAlmostEqual(float(np.max(waves["v(clk)"])), 1.2)
        counted = plots.decisions(waves)
        self.assertEqual([bit for _, bit in counted], [1, 0, 1])
        np.testing.assert_allclose([edge for edge, _ in counted], [2.5e-6, 3.5e-6, 4.5e-6], atol=1e-10)

    def test_missing_and_garbled_fail(self):
        print("plots: rejecting missing and garbled waves")
        good = (CASES / "plots_conversion.txt").read_text()
        lines = good.splitlines()
        with tempfile.TemporaryDirectory() as folder:
            cases = [
                Path(folder) / "missing.txt",
                write(folder, "empty.txt", ""),
                write(folder, "no_run.txt", good.replace("v(xdut.run)", "v(xdut.rst)")),
                write(folder, "short_row.txt", "\n".join(lines[:10] + [" ".join(lines[10].split()[:-1])]
                                                         + lines[11:]) + "\n"),
                write(folder, "text.txt", good.replace("5.5000000e-01", "5.5x00000e-01", 1)),
                write(folder, "backwards.txt", "\n".join(lines[:4] + [lines[6], lines[5]] + lines[7:]) + "\n"),
                write(folder, "one_point.txt", "\n".join(lines[:5]) + "\n"),
            ]
            for path in cases:
                with self.subTest(path.name), self.assertRaises(plots.PlotError):
                    plots.read_waves(path)


class ErrorTable(unittest.TestCase):
    def test_known_answer(self):
        print("plots: reading a known error table")
        table = plots.read_error(CASES / "plots_error.csv")
        np.testing.assert_allclose(table["temp_c"], [-40, 30, 125])
        np.testing.assert_allclose(table["error_c"], [1.2, 0.1, -1.7])

    def test_missing_and_garbled_fail(self):
        print("plots: rejecting missing and garbled error tables")
        good = (CASES / "plots_error.csv").read_text()
        with tempfile.TemporaryDirectory() as folder:
            cases = [
                Path(folder) / "missing.csv",
                write(folder, "header.csv", good.replace("reading_c,error_c", "error_c,reading_c")),
                # temperature less reading, the sign swapped
                write(folder, "sign.csv", good.replace("-40,-38.8,1.2", "-40,-38.8,-1.2")),
                write(folder, "text.csv", good.replace("30.1", "3o.1")),
                write(folder, "order.csv", good.replace("125,123.3,-1.7", "10,8.3,-1.7")),
            ]
            for path in cases:
                with self.subTest(path.name), self.assertRaises(plots.PlotError):
                    plots.read_error(path)


class Pictures(unittest.TestCase):
    """Each plot through the command line, into a scratch folder."""

    def run_plots(self, *argv):
        output = io.StringIO()
        with redirect_stdout(output), redirect_stderr(output):
            status = plots.main(list(argv))
        return status, output.getvalue()

    def check_png(self, path):
        data = path.read_bytes()
        self.assertEqual(data[:8], b"\x89PNG\r\n\x1a\n")
        self.assertLess(len(data), plots.MAX_BYTES)
        self.assertIn(b"Generated by tools/plots.py", data)

    def test_every_plot_is_made(self):
        print("plots: drawing every plot from the test inputs")
        try:
            import matplotlib  # noqa: F401
        except ImportError:
            self.fail("matplotlib is not installed (python3 -m pip install matplotlib)")
        with tempfile.TemporaryDirectory() as folder:
            commands = {
                "fe_dc.png": ["fe-dc", f"test={CASES / 'plots_fe_dc.csv'}"],
                "trim.png": ["trim", f"a={CASES / 'plots_trim.log'}", f"b={CASES / 'plots_trim.log'}"],
                "conversion.png": ["conversion", str(CASES / "plots_conversion.txt")],
                "error.png": ["error", f"tt={CASES / 'plots_error.csv'}"],
            }
            for name, argv in commands.items():
                out = Path(folder) / name
                status, output = self.run_plots(*argv, "--out", str(out), "--source", "test inputs")
                self.assertEqual(status, 0, output)
                self.check_png(out)

    def test_bad_inputs_write_nothing(self):
        print("plots: bad inputs fail and write no plot")
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "plot.png"
            cases = [
                ["error", f"tt={Path(folder) / 'missing.csv'}"],
                ["error", str(CASES / "plots_error.csv")],
                ["trim", f"tt={CASES / 'plots_error.csv'}"],
                ["conversion", str(CASES / "plots_fe_dc.csv")],
            ]
            for argv in cases:
                status, output = self.run_plots(*argv, "--out", str(out), "--source", "test inputs")
                self.assertEqual(status, 2, output)
                self.assertIn("plots:", output)
                self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
