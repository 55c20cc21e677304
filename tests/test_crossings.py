"""Crossings script tests."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

LOOP = """loop fast_hot_low temp=125.0: ota_out_v=0.53452, gain_lo_db=59.5, gain_hi_db=62.999, vcmp_at_check=0.58052..0.58062
row ota_gain_low, missed on the schematic: 59.5 dB (at least 60) at fast_hot_low temp=125.0
row ota_gain_high, met on the schematic: 62.99868 dB (at least 60) at fast_hot_low temp=125.0
Not a sign-off. Schematic of bias; runs in build/crossings/loop.fast_hot_low/spec
"""

ROWS = {("loop", "gain_lo_db"): ["ota_gain_low"], ("loop", "gain_hi_db"): ["ota_gain_high"]}


LOG = """Circuit: loop
gain_lo_db          =  5.950000e+01
gain_hi_db          =  6.299868e+01
ota_out_v = 0.53452
pm_p1_deg = 70.1
pm_p1_deg = 69.5
xv1.vcm = 0.5
sweep = none
"""


def result(text, code=0, log=LOG):
    return {"bench": "loop", "corner": "fast_hot_low", "code": code, "text": text,
            "folders": ["fast_hot_low_temp_125.0"], "logs": {"fast_hot_low_temp_125.0": log}, "cpu": 4.2}


class Parse(unittest.TestCase):
    def test_figures(self):
        print("crossings: reading the figures of a run")
        runs = crossings.parse_figures(LOOP, "loop")
        self.assertEqual(list(runs), ["fast_hot_low temp=125.0"])
        figures = dict(runs["fast_hot_low temp=125.0"])
        self.assertEqual(figures["gain_hi_db"], "62.999")
        self.assertEqual(figures["vcmp_at_check"], "0.58052..0.58062")

    def test_garbled_figure(self):
        print("crossings: a figure without a value must fail")
        with self.assertRaises(crossings.CrossingsError):
            crossings.parse_figures("loop tt: ota_out_v=0.5, gain_lo_db\n", "loop")

    def test_log_figures(self):
        print("crossings: listing the numbers that a run printed")
        figures = crossings.log_figures(LOG)
        self.assertEqual(figures["ota_out_v"], "0.53452")
        self.assertEqual(figures["pm_p1_deg"], "69.5..70.1")
        self.assertEqual(figures["vcm"], "0.5")
        self.assertNotIn("sweep", figures)

    def test_post_script_figures(self):
        print("crossings: a bench's post script prints figures beside its deck")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.log").write_text("ota_out_v = 0.53452\n")
            self.assertEqual(crossings.log_figures(crossings.printed_log(folder)), {"ota_out_v": "0.53452"})
            (Path(folder) / "post.log").write_text("pm_p1_deg = 62.6\nphase_margin_deg = 62.6\n")
            figures = crossings.log_figures(crossings.printed_log(folder))
            self.assertEqual(figures, {"ota_out_v": "0.53452", "pm_p1_deg": "62.6", "phase_margin_deg": "62.6"})

    def test_rows(self):
        print("crossings: reading the row verdicts")
        rows = crossings.parse_rows(LOOP)
        self.assertEqual(rows["ota_gain_low"], ("missed on the schematic", "59.5", "dB", "at least 60",
                                                "fast_hot_low temp=125.0"))
        self.assertTrue(rows["ota_gain_high"][0].startswith("met"))


class Table(unittest.TestCase):
    def test_missed_row_lands_on_its_figure(self):
        print("crossings: a missed row marks its own figure and fails the run")
        lines, failed = crossings.lines_of(result(LOOP), ROWS)
        self.assertTrue(failed)
        verdicts = {line[3]: (line[5], line[6]) for line in lines}
        self.assertEqual(verdicts["gain_lo_db"], ("ota_gain_low", "missed on the schematic"))
        self.assertEqual({line[3]: line[4] for line in lines}["gain_lo_db"], "59.5")
        self.assertEqual(verdicts["gain_hi_db"], ("ota_gain_high", "met on the schematic"))
        self.assertEqual(verdicts["ota_out_v"], ("", "no row"))
        self.assertEqual(lines[0][2], "loop/fast_hot_low_temp_125.0")

    def test_met_rows_pass(self):
        print("crossings: a run whose rows are met passes")
        text = LOOP.replace("missed on the schematic: 59.5", "met on the schematic: 61.5")
        _, failed = crossings.lines_of(result(text), ROWS)
        self.assertFalse(failed)

    def test_failed_run(self):
        print("crossings: a run that exits non-zero is an error")
        lines, failed = crossings.lines_of(result("Error: timestep too small\n", code=1), ROWS)
        self.assertTrue(failed)
        self.assertEqual(len(lines), 1)
        self.assertTrue(lines[0][6].startswith("error: exit 1"))

    def test_missed_row_exit(self):
        print("crossings: signoff's exit 1 on a missed row is a verdict, not an error")
        lines, failed = crossings.lines_of(result(LOOP, code=1), ROWS)
        self.assertTrue(failed)
        self.assertNotIn("error", " ".join(line[6] for line in lines))

    def test_aborted_run(self):
        print("crossings: an aborted simulation is an error")
        text = ("loop tt: ngspice: doAnalyses: TRAN:  Timestep too small, tran simulation(s) aborted\n"
                "row ota_gain_low, not measured: 1 of 1 runs gave no value\n")
        lines, failed = crossings.lines_of(result(text, code=1), ROWS)
        self.assertTrue(failed)
        self.assertIn("Timestep too small", lines[0][6])

    def test_exit_with_rows_met(self):
        print("crossings: a non-zero exit with every row met is an error")
        text = LOOP.replace("missed on the schematic: 59.5", "met on the schematic: 61.5")
        lines, failed = crossings.lines_of(result(text, code=1), ROWS)
        self.assertTrue(failed)
        self.assertTrue(lines[0][6].startswith("error"))

    def test_empty_log(self):
        print("crossings: a run whose log holds no figure is an error")
        lines, failed = crossings.lines_of(result(LOOP, log="Circuit: loop\n"), ROWS)
        self.assertTrue(failed)
        self.assertIn("printed no figure", lines[0][6])

    def test_silent_run(self):
        print("crossings: a run that prints no figure is an error")
        lines, failed = crossings.lines_of(result("Not a sign-off.\n"), ROWS)
        self.assertTrue(failed)
        self.assertTrue(lines[0][6].startswith("error"))


class Markup(unittest.TestCase):
    def test_run_name_is_no_link(self):
        print("crossings: underscores and stars are written as plain text")
        self.assertEqual(crossings.escape("loop/slow_cold_temp_-40.0"), "loop/slow\\_cold\\_temp\\_-40.0")
        self.assertEqual(crossings.csv_line(['a "b" *c*']), '"a ""b"" \\*c\\*"')


class Configuration(unittest.TestCase):
    def test_project_rows(self):
        print("crossings: rows of the project's configuration by figure")
        rows = crossings.rows_by_figure(crossings.load_config(crossings.CONFIG))
        self.assertEqual(rows[("loop", "gain_hi_db")], ["ota_gain_high"])
        self.assertIn("trim_step", rows[("trim", "step_c")])

    def test_crossing_without_supply(self):
        print("crossings: a crossing without its supply must fail")
        tables = [{"corner": [{"name": "x", "process": "ss", "temp": -40, "res": "wcs", "cap": "wcs",
                               "hbt": "wcs"}]}]
        with self.assertRaises(crossings.CrossingsError):
            crossings.crossings(tables)

    def test_garbled_configuration(self):
        print("crossings: a garbled configuration must fail")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.toml"
            path.write_text("[[corner]\nname = \n")
            with self.assertRaises(crossings.CrossingsError):
                crossings.load_config(path)


if __name__ == "__main__":
    unittest.main()
