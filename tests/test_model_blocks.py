"""Block runs of the model: parsing, fitting and the parameter file."""

import importlib.util
import io
import os
import stat
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_blocks", ROOT / "bench" / "model_blocks.py")
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)

CHARGE_DECISIONS = "dvdvdddvddv"


def case(name):
    return (CASES / name).read_text()


class Logs(unittest.TestCase):
    def test_sweep_table(self):
        print("model_blocks: three rows of a sweep table")
        rows = blocks.parse_table(case("model_blocks_sweep.log"), ("temp_c", "vbe_v", "dvbe_v"), 3, "sweep")
        self.assertEqual([row["temp_c"] for row in rows], [-40.0, -35.0, -30.0])
        self.assertAlmostEqual(rows[0]["vbe_v"], 0.72320886256, places=12)
        self.assertAlmostEqual(rows[2]["dvbe_v"], 0.044188113107, places=12)

    def test_table_with_other_rows_fails(self):
        print("model_blocks: a table shorter or longer than expected fails")
        for rows in (2, 4):
            with self.assertRaises(blocks.BlockError):
                blocks.parse_table(case("model_blocks_sweep.log"), ("temp_c", "vbe_v", "dvbe_v"), rows, "sweep")

    def test_garbled_table_fails(self):
        print("model_blocks: a garbled number or a missing column fails")
        text = case("model_blocks_sweep.log").replace("7.1625448364e-01", "7.16254x8364e-01")
        with self.assertRaises(blocks.BlockError):
            blocks.parse_table(text, ("temp_c", "vbe_v", "dvbe_v"), 3, "sweep")
        with self.assertRaises(blocks.BlockError):
            blocks.parse_table(case("model_blocks_sweep.log"), ("temp_c", "vbe_heat_v"), 3, "sweep")
        with self.assertRaises(blocks.BlockError):
            blocks.parse_table("", ("temp_c",), 3, "sweep")

    def test_named_values(self):
        print("model_blocks: named values, with and without a plot prefix")
        found = blocks.parse_named(case("model_blocks_threshold.log"), ("threshold_low_v", "comparisons"), "log")
        self.assertEqual(found, {"threshold_low_v": 9.341846e-3, "comparisons": 2.0})
        found = blocks.parse_named(case("model_blocks_charge.log"), ("vbe_run_v",), "log")
        self.assertAlmostEqual(found["vbe_run_v"], 0.60207652104, places=12)

    def test_named_value_missing_twice_or_garbled_fails(self):
        print("model_blocks: a named value that is missing, printed twice or garbled fails")
        text = case("model_blocks_threshold.log")
        for broken in (text.replace("threshold_low_v", "threshold_lo_v"),
                       text + "threshold_low_v = 1e-3\n",
                       text.replace("9.3418460000e-03", "nan"),
                       text.replace("9.3418460000e-03", "9.34l846e-03")):
            with self.assertRaises(blocks.BlockError):
                blocks.parse_named(broken, ("threshold_low_v",), "log")

    def test_header_temperature(self):
        print("model_blocks: the corner's temperature from a header")
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* ss_cold\n.option seed=1\n.temp -40\n.param vdd=1.14\n")
            self.assertEqual(blocks.header_temperature(header), -40.0)
            header.write_text("* ss_cold\n.param vdd=1.14\n")
            with self.assertRaises(blocks.BlockError):
                blocks.header_temperature(header)


class Runs(unittest.TestCase):
    def run_fake(self, log):
        """run_deck on a stand-in ngspice that prints a case log and exits 0."""
        with tempfile.TemporaryDirectory() as folder:
            tool = Path(folder) / "ngspice"
            tool.write_text(f"#!/bin/sh\ncat {CASES / log}\n")
            tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
            deck = Path(folder) / "run.sp"
            deck.write_text("title\n.end\n")
            with mock.patch.dict(os.environ, {"PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}):
                return blocks.run_deck(deck)

    def test_clean_log_passes(self):
        print("model_blocks: a clean log comes back with its CPU time")
        text, cpu = self.run_fake("model_blocks_threshold.log")
        self.assertIn("threshold_high_v", text)
        self.assertGreaterEqual(cpu, 0)

    def test_stopped_transient_fails(self):
        print("model_blocks: 'Timestep too small' fails a run that exits 0")
        with self.assertRaisesRegex(blocks.BlockError, "Timestep too small"):
            self.run_fake("model_blocks_failed.log")

    def test_failure_patterns(self):
        print("model_blocks: failure lines, and warnings that are no failure")
        for line in ("Error: measure  y_end  find(AT) : out of interval", "tran simulation(s) aborted",
                     "Warning from checkvalid: vector y_at is not available or has zero length.",
                     "doAnalyses: TRAN:  Timestep too small; time = 4e-06"):
            self.assertTrue(blocks.FAILURE.search(line), line)
        for line in ("Warning: singular matrix:  check node n.xvcm.xrt8.nr1#i2", "Note: Starting dynamic gmin stepping",
                     "vbe_run_v = 6.0207652104e-01"):
            self.assertFalse(blocks.FAILURE.search(line), line)


class Codes(unittest.TestCase):
    def test_codes_table(self):
        print("model_blocks: the 64 codes of a code sweep, in order")
        rows = blocks.parse_table(case("model_blocks_codes.log"), ("code_n", "vbe_v", "dvbe_v"), 64, "codes")
        self.assertEqual([row["code_n"] for row in rows], list(range(64)))
        self.assertAlmostEqual(rows[0]["vbe_v"], 0.58691883384, places=12)
        self.assertAlmostEqual(rows[63]["dvbe_v"], 0.055845906984, places=12)

    def test_short_codes_table_fails(self):
        print("model_blocks: a code sweep that stopped after 63 codes fails")
        text = "\n".join(line for line in case("model_blocks_codes.log").splitlines() if not line.startswith("63\t"))
        with self.assertRaises(blocks.BlockError):
            blocks.parse_table(text, ("code_n", "vbe_v", "dvbe_v"), 64, "codes")


class Threshold(unittest.TestCase):
    def fake_ngspice(self, folder, script):
        tool = Path(folder) / "bin" / "ngspice"
        tool.parent.mkdir()
        tool.write_text("#!/bin/sh\n" + script)
        tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
        return mock.patch.dict(os.environ, {"PATH": f"{tool.parent}{os.pathsep}{os.environ['PATH']}"})

    def search(self, folder, script):
        kit = Path(folder) / "kit.spice"
        kit.write_text("* kit\n")
        with self.fake_ngspice(folder, script), redirect_stdout(io.StringIO()):
            return blocks.threshold_run(Path(folder) / "threshold_d", "header.spice", "cells.spice", kit, "d", 0.068,
                                        32, 240)

    def test_grid(self):
        print("model_blocks: 512 cells, each narrower than the resolution, half as many not")
        cells = blocks.grid_cells()
        span = blocks.THRESHOLD_LEVELS[1] - blocks.THRESHOLD_LEVELS[0]
        self.assertEqual(cells, 512)
        self.assertLess(span / cells, blocks.THRESHOLD_RESOLUTION)
        self.assertGreater(span / (cells // 2), blocks.THRESHOLD_RESOLUTION)

    def test_probe_range(self):
        print("model_blocks: the probe voltages for Y - VCM of -40 and 60 mV after a 68 mV step")
        low, high = blocks.probe_range(0.068)
        gain = -blocks.PROBE_CAPACITANCE / blocks.INTEGRATING_CAPACITANCE
        self.assertAlmostEqual(low * gain + 0.068, -0.04, places=12)
        self.assertAlmostEqual(high * gain + 0.068, 0.06, places=12)
        self.assertGreater(low, high)

    def test_start_cells(self):
        print("model_blocks: start cells at a table temperature, between two, beyond the ends and at another corner")
        self.assertEqual(blocks.start_cell("tt", "d", 27), 240)
        self.assertEqual(blocks.start_cell("tt", "d", 0), 228)
        self.assertEqual(blocks.start_cell("tt", "v", -60), 208)
        self.assertEqual(blocks.start_cell("ff_hot", "v", 150), 261)
        self.assertEqual(blocks.start_cell("sf_warm", "d", 27), 256)
        for corner, choices in blocks.THRESHOLD_START.items():
            for cells in choices.values():
                self.assertTrue(all(0 <= cell < blocks.grid_cells() for cell in cells.values()), corner)

    def test_search_log(self):
        print("model_blocks: a search log gives its bracket and the cell it ended in")
        with tempfile.TemporaryDirectory() as folder:
            found, _ = self.search(folder, f"cat {CASES / 'model_blocks_threshold.log'}\n")
            deck = (Path(folder) / "threshold_d" / "threshold.sp").read_text()
        self.assertEqual(found["low_cell"], 240)
        self.assertAlmostEqual(found["threshold_high_v"], 9.532883e-3, places=12)
        self.assertIn("start=240", deck)
        self.assertIn("cells=512", deck)

    def test_search_without_cell_or_with_wide_bracket_fails(self):
        print("model_blocks: a search log without its cell, with a wide bracket or with D falling fails")
        text = case("model_blocks_threshold.log")
        for broken in (text.replace("low_cell", "cell"), text.replace("9.5328830000e-03", "9.6328830000e-03"),
                       text.replace("d_rises = 1.0", "d_rises = 0.0")):
            with tempfile.TemporaryDirectory() as folder:
                log = Path(folder) / "broken.log"
                log.write_text(broken)
                with self.assertRaises(blocks.BlockError):
                    self.search(folder, f"cat {log}\n")

    def test_timestep_too_small_runs_once_more(self):
        print("model_blocks: a search that stops with timestep too small runs once more with 1 ns steps")
        script = (f"if grep -q '^  tran .* 1n$' \"$2\"; then cat {CASES / 'model_blocks_threshold.log'}; "
                  f"else cat {CASES / 'model_blocks_failed.log'}; fi\n")
        with tempfile.TemporaryDirectory() as folder:
            found, _ = self.search(folder, script)
            run = Path(folder) / "threshold_d"
            self.assertTrue((run / "threshold.timestep.log").is_file())
            self.assertIn("  tran 0.2n $&t_stop 0 1n", (run / "threshold.sp").read_text())
        self.assertEqual(found["comparisons"], 2)

    def test_timestep_too_small_twice_fails(self):
        print("model_blocks: a search that stops with timestep too small twice fails")
        with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(blocks.BlockError, "Timestep too small"):
            self.search(folder, f"cat {CASES / 'model_blocks_failed.log'}\n")


class Netlists(unittest.TestCase):
    def test_heated_netlist_changes_only_units_with_current(self):
        print("model_blocks: selft=1 on Q1 and Q8 units, dummies and other lines untouched")
        text = case("model_blocks_core.spice")
        heated, count = blocks.heated_netlist(text)
        self.assertEqual(count, 3)
        before, after = text.splitlines(), heated.splitlines()
        self.assertEqual(len(before), len(after))
        changed = [(old, new) for old, new in zip(before, after) if old != new]
        self.assertEqual(len(changed), 3)
        for old, new in changed:
            self.assertEqual(old.replace("selft=0", "selft=1"), new)
        self.assertEqual(heated.count("VSS VSS VSS VSS npn13g2 nx=4 selft=0"), 2)

    def test_netlist_without_selft_fails(self):
        print("model_blocks: a netlist with no selft=0 on a unit, or no unit at all, fails")
        with self.assertRaises(blocks.BlockError):
            blocks.heated_netlist(case("model_blocks_core.spice").replace("Xq1 Q1 Q1 VSS VSS npn13g2 nx=4 selft=0",
                                                                          "Xq1 Q1 Q1 VSS VSS npn13g2 nx=4"))
        with self.assertRaises(blocks.BlockError):
            blocks.heated_netlist(".subckt fe_core A B\nR1 A B 1k\n.ends\n")

    def test_kit_cells(self):
        print("model_blocks: kit cells that the netlist lacks, from the library")
        library = CASES / "model_blocks_kit.spice"
        cells = blocks.kit_cells(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n", library)
        self.assertIn(".subckt sg13g2_buf_1 X A VDD VSS", cells)
        self.assertNotIn("sg13g2_inv_1", cells)
        self.assertNotIn("sg13g2_buf_16", cells)
        self.assertEqual(cells.count(".ends"), 1)

    def test_kit_cell_missing_from_library_fails(self):
        print("model_blocks: a library without the buffer fails")
        with tempfile.TemporaryDirectory() as folder:
            library = Path(folder) / "nokit.spice"
            library.write_text(case("model_blocks_kit.spice").replace("sg13g2_buf_1 ", "sg13g2_buf_9 "))
            with self.assertRaises(blocks.BlockError):
                blocks.kit_cells("", library)


class Charge(unittest.TestCase):
    def samples(self):
        return blocks.parse_table(case("model_blocks_charge.log"), ("y_held_v", "y_strobe_v", "vcmp_strobe_v",
                                                                     "d_level_v"), 12, "charge")

    def test_fit_line_known_answer(self):
        print("model_blocks: a line through exact points, and its residue")
        points = [(x, 0.068 + 0.002 * x) for x in (-0.1, -0.03, 0.04, 0.09)]
        intercept, slope, residue = blocks.fit_line(points)
        self.assertAlmostEqual(intercept, 0.068, places=12)
        self.assertAlmostEqual(slope, 0.002, places=10)
        self.assertLess(residue, 1e-12)
        # a point moved by 40 uV keeps 1 - 1/n - x**2/Sxx of it as its residue
        points[1] = (points[1][0], points[1][1] + 40e-6)
        leverage = 1 / 4 + 0.03 ** 2 / (0.1 ** 2 + 0.03 ** 2 + 0.04 ** 2 + 0.09 ** 2)
        self.assertAlmostEqual(blocks.fit_line(points)[2], 40e-6 * (1 - leverage), places=12)

    def test_fit_line_needs_three_spread_points(self):
        print("model_blocks: two points, or three at one level, fail")
        with self.assertRaises(blocks.BlockError):
            blocks.fit_line([(0.0, 0.068), (0.1, 0.0682)])
        with self.assertRaises(blocks.BlockError):
            blocks.fit_line([(0.05, 0.068)] * 3)

    def test_charge_log_gives_its_lines(self):
        print("model_blocks: the step lines of a charge log, without its first cycle")
        levels = [row["y_held_v"] for row in self.samples()]
        steps = blocks.cycle_steps(levels, CHARGE_DECISIONS)
        lines = blocks.step_lines(steps)
        self.assertAlmostEqual(lines["d"][0], 0.068, delta=1e-9)
        self.assertAlmostEqual(lines["d"][1], 0.002, delta=1e-7)
        self.assertAlmostEqual(lines["v"][0], -0.1005, delta=1e-9)
        self.assertAlmostEqual(lines["v"][1], -0.001, delta=1e-7)
        self.assertLess(max(lines["d"][2], lines["v"][2]), 1e-9)
        self.assertAlmostEqual(blocks.first_deviation(steps, lines), -0.9e-3, delta=1e-9)
        blocks.check_steps(lines, 0.60207652104, 0.058556260125)

    def test_swapped_decisions_fail(self):
        print("model_blocks: steps read against the wrong decisions fail the line check")
        levels = [row["y_held_v"] for row in self.samples()]
        swapped = CHARGE_DECISIONS.translate(str.maketrans("dv", "vd"))
        with self.assertRaises(blocks.BlockError):
            lines = blocks.step_lines(blocks.cycle_steps(levels, swapped))
            blocks.check_steps(lines, 0.60207652104, 0.058556260125)
        with self.assertRaises(blocks.BlockError):
            blocks.cycle_steps(levels[:-1], CHARGE_DECISIONS)

    def test_line_beyond_its_limit_fails(self):
        print("model_blocks: one cycle 0.2 mV off its line fails the run")
        levels = [row["y_held_v"] for row in self.samples()]
        levels[6:] = [level + 0.2e-3 for level in levels[6:]]
        with self.assertRaisesRegex(blocks.BlockError, "misses a cycle"):
            blocks.step_lines(blocks.cycle_steps(levels, CHARGE_DECISIONS))

    def test_steps_far_from_ideal_fail(self):
        print("model_blocks: a Cd step of half 7/6 dVBE fails, and so does a Cv step of the wrong sign")
        lines = {"d": (0.034, 0.0, 0.0), "v": (-0.1005, 0.0, 0.0)}
        with self.assertRaises(blocks.BlockError):
            blocks.check_steps(lines, 0.602, 0.0585)
        lines = {"d": (0.068, 0.0, 0.0), "v": (0.1005, 0.0, 0.0)}
        with self.assertRaises(blocks.BlockError):
            blocks.check_steps(lines, 0.602, 0.0585)


class Plans(unittest.TestCase):
    def levels(self, sequence, cd_step, cv_step):
        level, starts, every = 0.0, {"d": [], "v": []}, []
        for index, choice in enumerate(sequence):
            if index:
                starts[choice].append(level)
            level += cd_step if choice == "d" else cv_step
            every.append(level)
        return starts, every

    def test_plans_keep_the_band_and_the_counts(self):
        print("model_blocks: planned cycles at -40, 45 and 125 C stay in the band with three of each")
        for cd_step, cv_step, threshold in ((0.0493, -0.1205, -0.004), (0.0683, -0.1003, 0.0), (0.0866, -0.0807, 0.0067)):
            sequence = blocks.plan_decisions(cd_step, cv_step, threshold)
            self.assertEqual(len(sequence), blocks.CYCLES)
            starts, every = self.levels(sequence, cd_step, cv_step)
            self.assertGreaterEqual(min(len(levels) for levels in starts.values()), blocks.MIN_POINTS)
            self.assertGreaterEqual(min(every), threshold + cv_step - blocks.BAND_BELOW)
            self.assertLessEqual(max(every), threshold + cd_step + blocks.BAND_ABOVE)
            self.assertEqual(sequence, blocks.plan_decisions(cd_step, cv_step, threshold))

    def test_known_plan(self):
        print("model_blocks: the plan at 45 C, tt, with the threshold at VCM")
        self.assertEqual(blocks.plan_decisions(0.0683, -0.1003), "dvvdddvdvdv")

    def test_impossible_plans_fail(self):
        print("model_blocks: steps of one sign, or a Cd step far beyond Cv, fail")
        with self.assertRaises(blocks.BlockError):
            blocks.plan_decisions(0.068, 0.1)
        with self.assertRaises(blocks.BlockError):
            blocks.plan_decisions(0.5, -0.01)


class Controls(unittest.TestCase):
    def events(self, decisions):
        edges = blocks.read_edges((blocks.DECKS / blocks.CIRCUIT).read_text())
        stop = blocks.FIRST_CYCLE + len(decisions) * blocks.PERIOD + edges["stb_fall"] + 5e-9
        return edges, blocks.control_events(decisions, edges, stop)

    def test_edges_of_the_deck(self):
        print("model_blocks: edge times read from the integrator circuit")
        edges, _ = self.events("d")
        self.assertAlmostEqual(edges["p1e_rise"], 13.46e-9, places=15)
        self.assertAlmostEqual(edges["p2_fall"], 1004.51e-9, places=15)
        self.assertLess(edges["tv_fall"], edges["tx_rise"])
        self.assertLess(edges["p1e_fall"], edges["st2n_fall"])

    def test_missing_edge_fails(self):
        print("model_blocks: a circuit without the strobe edges fails")
        text = (blocks.DECKS / blocks.CIRCUIT).read_text().replace("e_stb_rise", "e_strobe_rise")
        with self.assertRaises(blocks.BlockError):
            blocks.read_edges(text)

    def test_selection_follows_the_decisions(self):
        print("model_blocks: cycle 1 selects Cd and cycle 2 Cv, each with its own switches")
        edges, events = self.events("dv")
        start = lambda cycle: blocks.FIRST_CYCLE + (cycle - 1) * blocks.PERIOD
        self.assertEqual(events["txd"], [(start(1) + edges["tx_rise"], 1), (start(1) + edges["tx_fall"], 0)])
        self.assertEqual(events["txv"], [(start(2) + edges["tx_rise"], 1), (start(2) + edges["tx_fall"], 0)])
        self.assertEqual([level for _, level in events["bqv"]], [1, 0])
        self.assertAlmostEqual(events["bqv"][0][0], start(2) + edges["bqv_rise"], places=15)
        self.assertEqual(len(events["stb"]), 6)
        self.assertEqual(events["rsti"], [(start(0) + edges["rsti_fall"], 0)])
        self.assertEqual(events["rstl"], [(start(1) + edges["rstl_fall"], 0)])

    def test_steering_swaps_inside_the_phase_gap(self):
        print("model_blocks: every steering edge falls between P2 and P1E, or P1E and P2")
        _, events = self.events("dvd")
        p1e = [time for time, level in events["p1e"]]
        p2 = [time for time, level in events["p2"]]
        for time, _ in events["st1n"] + events["st2n"]:
            on = [t for t in p1e + p2 if t < time]
            self.assertTrue(on)
            self.assertTrue(all(abs(time - t) > 1e-9 for t in p1e + p2))

    def test_sources_start_at_the_reset_levels(self):
        print("model_blocks: every source starts at its reset level and has its buffer")
        _, events = self.events("dv")
        text = blocks.control_sources(events)
        for name, level in blocks.RESET_LEVELS.items():
            dc = "{vdd}" if level else "0"
            self.assertIn(f"v{name} {name}_in 0 dc {dc} pwl(0.0000n {dc} ", text)
            self.assertIn(f"xb{name} {name} {name}_in vdd 0 sg13g2_buf_1", text)


class Params(unittest.TestCase):
    def test_read_known_file(self):
        print("model_blocks: the parameter file case, read")
        params = blocks.read_params(CASES / "model_blocks_params.txt")
        self.assertEqual(params["corner"], "tt")
        self.assertEqual(params["temp_code"], 32)
        self.assertAlmostEqual(params["comparator_threshold_v"], 0.0066661, places=12)
        self.assertEqual([row["temp_c"] for row in params["temperature"]], [-40, 27, 125])
        self.assertAlmostEqual(params["temperature"][1]["dvbe_heat_v"], -0.0000205, places=12)
        self.assertEqual(params["codes"], [])
        self.assertAlmostEqual(params["charge"][1]["cv_step_v"], -0.0808745, places=12)

    def test_write_then_read_is_the_same(self):
        print("model_blocks: a file written and read back keeps every value")
        params = blocks.read_params(CASES / "model_blocks_params.txt")
        params["codes"] = [{"code": code, "vbe_v": 0.587 + 0.0011 * code, "dvbe_v": 0.0556 + 4e-6 * code}
                           for code in range(64)]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            blocks.write_params(path, params)
            again = blocks.read_params(path)
            self.assertEqual(path.read_text().splitlines()[0].split()[:2], ["seatherm_model_params", "1"])
        self.assertEqual(again["codes"][63]["code"], 63)
        for table in ("temperature", "codes", "charge"):
            for row, other in zip(params[table], again[table]):
                for column, value in row.items():
                    self.assertAlmostEqual(other[column], value, delta=abs(value) * 1e-9)

    def test_garbled_files_fail(self):
        print("model_blocks: every garbled parameter file fails")
        text = case("model_blocks_params.txt")
        broken = {
            "version": text.replace("seatherm_model_params 1", "seatherm_model_params 2"),
            "order": text.replace("vdd 1.2\ntemp_code 32\n", "temp_code 32\nvdd 1.2\n"),
            "count": text.replace("temperature 3", "temperature 4"),
            "number": text.replace("72.199393", "72.19g393"),
            "fields": text.replace("-40 0.7232089 0.0422990 -0.0000027 -0.0000176",
                                   "-40 0.7232089 0.0422990 -0.0000027"),
            "end": text.replace("end\n", ""),
            "after": text + "charge 0\n",
            "rising": text.replace("125 0.4840216 0.0742653 -0.0000034", "20 0.4840216 0.0742653 -0.0000034"),
            "codes": text.replace("codes 0", "codes 1\n0 0.587 0.0556"),
            "sign": text.replace("0.0863239 0.0016262 -0.0808745", "0.0863239 0.0016262 0.0808745"),
            "code": text.replace("temp_code 32", "temp_code 64"),
            "empty": "",
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, content in broken.items():
                path = Path(folder) / f"{name}.txt"
                path.write_text(content)
                with self.assertRaises(blocks.BlockError, msg=name):
                    blocks.read_params(path)
            with self.assertRaises(blocks.BlockError):
                blocks.read_params(Path(folder) / "missing.txt")

    def test_writer_refuses_unsound_values(self):
        print("model_blocks: the writer refuses a missing table and a value that is not finite")
        params = blocks.read_params(CASES / "model_blocks_params.txt")
        with tempfile.TemporaryDirectory() as folder:
            for change in ({"y_reset_v": float("nan")}, {"charge": []}, {"corner": "t t"}):
                with self.assertRaises(blocks.BlockError):
                    blocks.write_params(Path(folder) / "params.txt", {**params, **change})
            missing = dict(params)
            del missing["codes"]
            with self.assertRaises(blocks.BlockError):
                blocks.write_params(Path(folder) / "params.txt", missing)


class CommandLine(unittest.TestCase):
    def test_negative_temperatures_join_their_option(self):
        print("model_blocks: --charge-temps -40,0,45 reads as three temperatures")
        argv = blocks.joined(["--out", "p.txt", "--charge-temps", "-40,0,45", "--no-codes"])
        self.assertEqual(argv, ["--out", "p.txt", "--charge-temps=-40,0,45", "--no-codes"])
        self.assertEqual(blocks.charge_temperatures("-40,0,45"), [-40.0, 0.0, 45.0])

    def test_missing_environment_fails(self):
        print("model_blocks: the command fails outside signoff")
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        with mock.patch.dict(os.environ, environment, clear=True), redirect_stderr(io.StringIO()) as error:
            self.assertEqual(blocks.main(["--out", "p.txt", "--charge-temps", "-40,45"]), 1)
        self.assertIn("SIGNOFF_HEADER", error.getvalue())

    def test_garbled_temperatures_fail(self):
        print("model_blocks: --charge-temps with a word in it fails")
        with redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            blocks.main(["--out", "p.txt", "--charge-temps", "-40,warm"])


if __name__ == "__main__":
    unittest.main()
