"""Logic bench tests: figure parsing and the reset test."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import kit_models  # noqa: E402
import logic  # noqa: E402


def bench(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "logic.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def cut_flop_reset(netlist, q_net):
    """Tie RESET_B high on the flip-flop that drives q_net."""
    text = Path(netlist).read_text()
    pattern = re.compile(r"(sg13g2_dfrbpq?_\d\s+\S+\s*\((?:(?!\);).)*?\.Q\(" + re.escape(q_net) +
                         r"\)(?:(?!\);).)*?\.RESET_B\()RST_N(\))", re.S)
    cut, found = pattern.subn(r"\g<1>1'b1\g<2>", text)
    if found != 1:
        raise AssertionError(f"{found} flip-flops drive {q_net}")
    return cut


class Figures(unittest.TestCase):
    def test_known_answer(self):
        print("logic: figures of a reset test log")
        text = (CASES / "logic_reset_log.txt").read_text()
        self.assertEqual(logic.figure(text, "unknown_outputs", "case"), 3)

    def test_garbled_logs_fail(self):
        for name in ("logic_log_missing.txt", "logic_log_twice.txt", "logic_log_garbled.txt"):
            with self.subTest(case=name):
                text = (CASES / name).read_text()
                with self.assertRaises(logic.BenchError):
                    logic.figure(text, "failures", name)


class KitModels(unittest.TestCase):
    def test_ifnone_paths_dropped(self):
        text = "specify\n\t\tifnone \n\t\t\t(posedge A => (X : A)) = (0.0,0.0);\n\t\t(A => X) = 0;\nendspecify\n"
        with tempfile.TemporaryDirectory() as folder:
            models = kit_models.write_models(folder, text)
            written = models[0].read_text()
        self.assertNotIn("ifnone", written)
        self.assertNotIn("posedge A", written)
        self.assertIn("(A => X) = 0;", written)

    def test_unexpected_ifnone_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(kit_models.KitError):
                kit_models.write_models(folder, "specify\n ifnone (A => X) = 0;\nendspecify\n")


class ResetTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.work = Path(cls.folder.name)
        result = bench("--only", "reset", "--folder", cls.work / "clean")
        if result.returncode != 0:
            raise AssertionError(f"the reset test did not run:\n{result.stdout}{result.stderr}")
        cls.clean = result.stdout
        cls.netlist = cls.work / "clean" / "seatherm_ctrl_synth.v"

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def unknown_outputs(self, *arguments):
        result = bench("--only", "reset", *arguments)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return logic.figure(result.stdout, "unknown_outputs", "reset test")

    def test_synthesised_netlist_resets(self):
        print("logic: reset test on the synthesised netlist")
        self.assertEqual(logic.figure(self.clean, "unknown_outputs", "reset test"), 0)

    def test_kit_clock_gates(self):
        print("logic: the netlist gates its clocks with the kit's clock gate, not with latches")
        cells = re.findall(r"^\s*(sg13g2_\w+)\s", self.netlist.read_text(), re.M)
        self.assertEqual(cells.count("sg13g2_lgcp_1"), 7)
        self.assertEqual([cell for cell in cells if cell.startswith("sg13g2_dl")], [])

    def test_every_output_starts_unknown(self):
        log = (self.work / "clean" / "reset.log").read_text()
        self.assertIn("outputs unknown before reset: 18", log)

    def test_cut_reset_in_the_cell_model(self):
        print("logic: reset test with the flip-flop model's reset cut")
        text = kit_models.kit_folder().joinpath("sg13g2_stdcell.v").read_text()
        cut, found = re.subn(r"(module sg13g2_dfrbpq_1 .*?)not \(int_fwire_r, delayed_RESET_B\);",
                             r"\g<1>buf (int_fwire_r, 1'b0);", text, count=1, flags=re.S)
        self.assertEqual(found, 1)
        cells = self.work / "cut_cells.v"
        cells.write_text(cut)
        self.assertEqual(self.unknown_outputs("--netlist", self.netlist, "--cells", cells,
                                              "--folder", self.work / "cut_cells"), 18)

    def test_cut_reset_on_a_count_flop(self):
        netlist = self.work / "cut_count.v"
        netlist.write_text(cut_flop_reset(self.netlist, "COUNT[3]"))
        self.assertEqual(self.unknown_outputs("--netlist", netlist, "--folder", self.work / "cut_count"), 1)

    def test_cut_reset_on_the_run_flop(self):
        print("logic: reset test with the RUN flip-flop's reset cut")
        netlist = self.work / "cut_run.v"
        netlist.write_text(cut_flop_reset(self.netlist, "RUN"))
        self.assertEqual(self.unknown_outputs("--netlist", netlist, "--folder", self.work / "cut_run"), 18)

    def test_missing_netlist_fails(self):
        result = bench("--only", "reset", "--netlist", self.work / "none.v", "--folder", self.work / "none")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("unknown_outputs =", result.stdout)


class ModelBench(unittest.TestCase):
    def test_garbled_parameters_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            params = Path(folder) / "params.txt"
            params.write_text("seatherm_model_params 1\ncorner tt\nvdd\nend\n")
            result = bench("--only", "bench", "--params", params, "--folder", folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)


if __name__ == "__main__":
    unittest.main()
