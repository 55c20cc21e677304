"""Mismatch samples: headers, netlists, drawn values and statistics."""

import importlib.util
import io
import json
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("mismatch", ROOT / "bench" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

TOPS = {"xcore": "core", "xlatch": "latch"}


def case(name):
    return (CASES / name).read_text()


def written(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class Headers(unittest.TestCase):
    def test_nominal_header(self):
        print("mismatch: corner and supply from the nominal header")
        _, corner, vdd = mismatch.read_header(CASES / "mismatch_header.spice")
        self.assertEqual(corner, "tt")
        self.assertEqual(vdd, 1.2)

    def test_sampled_header(self):
        print("mismatch: the sampled header has the kit's mismatch sections and the seed")
        text, _, _ = mismatch.read_header(CASES / "mismatch_header.spice")
        self.assertEqual(mismatch.mismatch_header(text, 2), case("mismatch_header_sampled.spice"))

    def test_garbled_headers_fail(self):
        print("mismatch: a header without its corner, supply, seed or a section fails")
        text = case("mismatch_header.spice")
        garbled = [text.replace("* tt\n", ""), text.replace(".param vdd=1.2\n", ""),
                   text.replace(" seed=1", ""), text.replace("cornerCAP.lib cap_typ\n", ""),
                   case("mismatch_header_sampled.spice")]
        with tempfile.TemporaryDirectory() as folder:
            for index, body in enumerate(garbled):
                with self.assertRaises(mismatch.MismatchError):
                    mismatch.read_header(written(folder, f"h{index}.spice", body))
            with self.assertRaises(mismatch.MismatchError):
                mismatch.read_header(Path(folder) / "none.spice")

    def test_bad_seed_fails(self):
        print("mismatch: a seed below 1 or not whole fails")
        for seed in (0, -3, 1.5, "2"):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.mismatch_header(case("mismatch_header.spice"), seed)

    def test_reference_error(self):
        print("mismatch: error_c from the signoff command log, printed once")
        self.assertEqual(mismatch.reference_error(CASES / "mismatch_command.log"), 1.18786)
        with tempfile.TemporaryDirectory() as folder:
            for index, body in enumerate(("error_c = 1.2\nerror_c = 1.3\n", "trim_code = 27\n", "error_c = nan\n",
                                          "error_c = 1.2x\n")):
                with self.assertRaises(mismatch.MismatchError):
                    mismatch.reference_error(written(folder, f"c{index}.log", body))


class Netlists(unittest.TestCase):
    def test_statements_join_continuations(self):
        print("mismatch: '+' lines join their statement and comments drop")
        joined = mismatch.statements(case("mismatch_cells.spice"))
        self.assertIn("X2 Q1 Q1 VSS VSS npn13g2 nx=4  selft=0", joined)
        self.assertFalse(any(statement.startswith("*") for statement in joined))
        with self.assertRaises(mismatch.MismatchError):
            mismatch.statements("+ w=1u\n")

    def test_instance_fields(self):
        print("mismatch: name, nodes, subcircuit and parameters of an instance")
        name, nodes, model, parameters = mismatch.instance("xa B A VDD VSS sg13g2_inv_1 m=1")
        self.assertEqual((name, nodes, model, parameters), ("xa", ["B", "A", "VDD", "VSS"], "sg13g2_inv_1", ["m=1"]))
        for statement in ("X1 a b sg13_lv_nmos w = 1u", "X1 w=1u", "X1 a b model w=1u c"):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.instance(statement)

    def test_garbled_subcircuits_fail(self):
        print("mismatch: a nested, unended, repeated or stray subcircuit fails")
        for text in (".subckt a x\n.subckt b y\n.ends\n.ends\n", ".subckt a x\nR1 x 0 1\n",
                     ".subckt a x\n.ends\n.subckt a x\n.ends\n", ".ends\n"):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.subcircuits(text)

    def test_die_cells(self):
        print("mismatch: the die deck must hold every top cell exactly once")
        cells = mismatch.subcircuits(case("mismatch_cells.spice"))
        instances = {"xcore": "core", "xlatch": "latch", "xld1": "sg13g2_inv_1", "xw": "cparasitic"}
        self.assertEqual(mismatch.die_cells(cells, instances), TOPS)
        with self.assertRaises(mismatch.MismatchError):
            mismatch.die_cells(cells, {"xcore": "core"})
        with self.assertRaises(mismatch.MismatchError):
            mismatch.die_cells(cells, {**instances, "xlatch2": "latch"})

    def test_die_devices(self):
        print("mismatch: every drawing device by its path through the hierarchy")
        cells = mismatch.subcircuits(case("mismatch_cells.spice"))
        devices = mismatch.die_devices(cells, TOPS)
        self.assertEqual(devices, [("xcore.x1", "sg13_lv_pmos"), ("xcore.x2", "npn13g2"),
                                   ("xlatch.xa.xn0", "sg13_lv_nmos"), ("xlatch.xa.xp0", "sg13_lv_pmos"),
                                   ("xlatch.xb.xn0", "sg13_lv_nmos"), ("xlatch.xb.xp0", "sg13_lv_pmos"),
                                   ("xlatch.xc", "cap_cmim"), ("xlatch.xr", "rppd")])

    def test_unknown_kit_cell_fails(self):
        print("mismatch: a kit cell that is not known to draw or not fails")
        cells = mismatch.subcircuits(case("mismatch_cells.spice").replace("sg13_lv_pmos w=10u", "sg13_hv_pmos w=10u"))
        with self.assertRaises(mismatch.MismatchError):
            mismatch.die_devices(cells, TOPS)

    def test_drawn_values(self):
        print("mismatch: drawn values from the die deck's printout, every one exactly once")
        devices = [("xcore.x1", "sg13_lv_pmos"), ("xcore.x2", "npn13g2")]
        values = mismatch.draws(case("mismatch_die.log"), devices, "die")
        self.assertEqual(values["xcore.x1"], {"w": 9.99e-06, "l": 8.001e-06, "delvto": -6.74860639198976e-05,
                                              "factuo": 1.0012})
        self.assertEqual(values["xcore.x2"], {"area": 8.904370560793603e-01})
        broken = [case("mismatch_die.log").replace("[area] = 8.9", "[area] = x8.9"),
                  case("mismatch_die.log").replace("@q.xcore.x2.qnpn13g2[area]", "@q.xcore.x3.qnpn13g2[area]"),
                  case("mismatch_die.log") + "@n.xcore.x1.nsg13_lv_pmos[w] = 1e-05\n"]
        for text in broken:
            with self.assertRaises(mismatch.model_blocks.BlockError):
                mismatch.draws(text, devices, "die")

    def test_sample_netlist(self):
        print("mismatch: uniquified cells carry their drawn values on the drawn subcircuits")
        text = case("mismatch_cells.spice")
        devices = mismatch.die_devices(mismatch.subcircuits(text), TOPS)
        values = {}
        for index, (path, kind) in enumerate(devices):
            values[path] = {name: 1.0 + index / 100 for name in mismatch.DEVICES[kind]["values"]}
        netlist = mismatch.sample_netlist(text, TOPS, values, "* library\n")
        cells = mismatch.subcircuits(netlist)
        self.assertIn("sg13g2_inv_1__xlatch_xa", cells)
        self.assertIn("sg13g2_inv_1__xlatch_xb", cells)
        self.assertIn("sg13g2_inv_1", cells)
        self.assertIn("xa B A VDD VSS sg13g2_inv_1__xlatch_xa", cells["latch"][1])
        self.assertIn("XN0 Y A VSS VSS sg13_lv_nmos_drawn w=740.00n l=130.00n ng=1 mm_w=1.04 mm_l=1.04 "
                      "mm_delvto=1.04 mm_factuo=1.04", cells["sg13g2_inv_1__xlatch_xb"][1])
        self.assertIn("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1", cells["sg13g2_inv_1"][1])
        self.assertIn("X2 Q1 Q1 VSS VSS npn13g2_drawn nx=4 selft=0 mm_area=1.01", cells["core"][1])
        self.assertIn("xw B VSS cparasitic c=2f", cells["latch"][1])
        self.assertIn("Cw0 Q1 VSS 1f", cells["core"][1])
        del values["xlatch.xr"]
        with self.assertRaises(mismatch.MismatchError):
            mismatch.sample_netlist(text, TOPS, values, "* library\n")

    def test_drawn_library(self):
        print("mismatch: the kit's mismatch subcircuits with every draw an instance parameter")
        pdk = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk, "PDK_ROOT is not set")
        library = mismatch.drawn_library(Path(pdk) / mismatch.MODELS)
        self.assertNotIn("gauss(", library)
        for kind, device in mismatch.DEVICES.items():
            self.assertIn(f".subckt {kind}{mismatch.SUFFIX} ", library)
            for name in device["values"]:
                self.assertIn(f"'mm_{name}'", library)
        self.assertIn(f".include {Path(pdk) / mismatch.MODELS}/sg13g2_moslv_parm.lib", library)

    def test_library_without_draws_fails(self):
        print("mismatch: a kit library whose draws are not in the expected form fails")
        pdk = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk, "PDK_ROOT is not set")
        with tempfile.TemporaryDirectory() as folder:
            for device in mismatch.DEVICES.values():
                source = Path(pdk) / mismatch.MODELS / device["library"]
                written(folder, device["library"], source.read_text(errors="replace"))
            moslv = Path(folder) / "sg13g2_moslv_mod_mismatch.lib"
            moslv.write_text(moslv.read_text().replace("delvto='agauss", "delvto='bgauss"))
            with self.assertRaises(mismatch.MismatchError):
                mismatch.drawn_library(folder)
            (Path(folder) / "capacitors_mod_mismatch.lib").unlink()
            with self.assertRaises(mismatch.MismatchError):
                mismatch.drawn_library(folder)


class Limits(unittest.TestCase):
    def test_trimmed_limit(self):
        print("mismatch: the limit after trim from the locked limits, and garbled limits fail")
        self.assertEqual(mismatch.trimmed_limit(), 2.5)
        with tempfile.TemporaryDirectory() as folder:
            for index, body in enumerate(("[[spec]]\nname = \"trimmed_error\"\nunit = \"C\"\n", "[[spec\n",
                                          "[[spec]]\nname = \"other\"\nmax = 1\nunit = \"C\"\n")):
                with self.assertRaises(mismatch.MismatchError):
                    mismatch.trimmed_limit(written(folder, f"l{index}.toml", body))


class Retries(unittest.TestCase):
    def test_shorter_steps(self):
        print("mismatch: a retry cuts the largest step of every tran line")
        text, count = mismatch.shorter_steps("* deck\n  tran 0.2n $&t_stop 0 10n\nprint v(y)\n")
        self.assertEqual(count, 1)
        self.assertIn("  tran 0.2n $&t_stop 0 1n\n", text)
        self.assertEqual(mismatch.shorter_steps("* deck\nop\n")[1], 0)

    def test_retry_once_after_timestep(self):
        print("mismatch: timestep too small runs the deck once more, other errors and a second stop fail")
        with tempfile.TemporaryDirectory() as folder:
            deck = written(folder, "charge.sp", "* deck\ntran 0.2n 1u 0 10n\n")
            calls = []

            def stops(times, message="ngspice: doAnalyses: TRAN:  Timestep too small; time = 1e-6"):
                def run(path):
                    calls.append(Path(path).read_text())
                    Path(path).with_suffix(".log").write_text("log\n")
                    if len(calls) <= times:
                        raise mismatch.model_blocks.BlockError(message)
                    return "done", 1.0
                return run

            retries = []
            self.assertEqual(mismatch.retried(stops(1), retries)(deck), ("done", 1.0))
            self.assertEqual(retries, [str(deck)])
            self.assertIn("tran 0.2n 1u 0 1n", calls[-1])
            self.assertTrue(Path(folder, "charge.timestep.log").is_file())
            for runner in (stops(2), stops(1, "ngspice: singular matrix")):
                calls.clear()
                deck.write_text("* deck\ntran 0.2n 1u 0 10n\n")
                with self.assertRaises(mismatch.model_blocks.BlockError):
                    mismatch.retried(runner, [])(deck)


class Statistics(unittest.TestCase):
    def test_summary(self):
        print("mismatch: mean, sample standard deviation and mean + 3 sigma")
        stats = mismatch.summary([1.0, 2.0, 3.0, 4.0])
        self.assertAlmostEqual(stats["mean"], 2.5)
        self.assertAlmostEqual(stats["sigma"], math.sqrt(5 / 3))
        self.assertAlmostEqual(stats["three_sigma"], 2.5 + 3 * math.sqrt(5 / 3))

    def test_bad_samples_fail(self):
        print("mismatch: fewer than two samples, or one that is not a finite number, fails")
        for errors in ([], [1.2], [1.2, math.nan], [1.2, math.inf], [1.2, True], [1.2, "1.3"]):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.summary(errors)

    def record(self):
        spread = {"devices": 89, "differing": 88, "example": {"path": "xcore.x1", "value": "delvto",
                                                             "die": -6.75e-5, "block": -4.88e-5}}
        sample = {"seed": 1, "code": 27, "beyond": False, "measured": -1.3, "error_c": 1.2, "die_difference": 1e-8,
                  "divergence": spread, "retries": []}
        return {"command": "bench/mismatch.py", "reference": "build/x", "reference_error_c": 1.18786,
                "minutes": 40.0, "nominal": {"code": 27, "error_c": 1.1879},
                "samples": [sample, {**sample, "seed": 2, "code": 29, "beyond": True, "error_c": 1.6,
                                     "retries": ["default/threshold_d/threshold.sp"]}],
                "failed": [{"seed": 3, "error": "ngspice: timestep too small"}]}

    def test_divergence(self):
        print("mismatch: devices that the block deck draws otherwise than the die")
        die = {"xcore.x1": {"w": 1e-5, "delvto": 1e-4}, "xcore.x2": {"area": 0.9}}
        same = mismatch.divergence(die, die)
        self.assertEqual((same["devices"], same["differing"], same["example"]), (2, 0, None))
        other = mismatch.divergence(die, {"xcore.x1": {"w": 1e-5, "delvto": 2e-4}, "xcore.x2": {"area": 0.9}})
        self.assertEqual(other["differing"], 1)
        self.assertEqual(other["example"], {"path": "xcore.x1", "value": "delvto", "die": 1e-4, "block": 2e-4})

    def test_report(self):
        print("mismatch: the report lists each sample and the 3 sigma figure")
        with tempfile.TemporaryDirectory() as folder:
            doc = Path(folder) / "mismatch.rst"
            stats = mismatch.write_report(self.record(), doc)
            table = doc.read_text()
        text = " ".join(table.split())
        self.assertTrue(table.startswith(".. Generated by bench/mismatch.py"))
        self.assertIn("29 (end)", text)
        self.assertIn(f"mean + 3 sigma is {stats['three_sigma']:.3f} C, within the 2.5 C that the specification", text)
        self.assertIn("1.1879 C from the signoff model_error bench", text)
        self.assertIn("xcore.x1 a delvto of -48.8 uV, and the die deck gives it -67.5 uV", text)
        self.assertIn("88 of 89", text)
        self.assertIn("1 of the 3 samples did not finish", text)
        self.assertIn("- Seed 3: ngspice: timestep too small", text)
        self.assertRegex(table, r"\n3 +failed\n")
        self.assertIn("- Seed 2: default/threshold_d/threshold.sp", text)

    def test_report_with_mean_die(self):
        print("mismatch: the kit's mean die and the command that ran it go in the report")
        record = self.record()
        record["mean"] = {"code": 26, "measured": -1.5, "error_c": 1.4}
        record["mean_command"] = "bench/mismatch.py --mean-only"
        with tempfile.TemporaryDirectory() as folder:
            doc = Path(folder) / "mismatch.rst"
            mismatch.write_report(record, doc)
            text = " ".join(doc.read_text().split())
        self.assertIn("It gave error_c = 1.4000 C at trim code 26, with -1.500 C", text)
        self.assertIn("run apart by ``bench/mismatch.py --mean-only``", text)
        self.assertEqual([mismatch.folder_of(seed) for seed in (None, mismatch.MEAN, 3)],
                         ["nominal", "mean", "sample_3"])

    def test_garbled_summary_fails(self):
        print("mismatch: --report-only rejects a missing or garbled summary with exit 1")
        record = self.record()
        del record["samples"][1]["error_c"]
        with tempfile.TemporaryDirectory() as folder:
            doc = str(Path(folder) / "mismatch.rst")
            no_failed = self.record()
            del no_failed["failed"]
            bad_failed = self.record()
            bad_failed["failed"] = [{"seed": "3"}]
            for body in (None, "{not json", "[1, 2]", json.dumps(record), json.dumps({"samples": []}),
                         json.dumps(no_failed), json.dumps(bad_failed)):
                if body is not None:
                    written(folder, "summary.json", body)
                with redirect_stderr(io.StringIO()) as errors, redirect_stdout(io.StringIO()):
                    status = mismatch.main(["--report-only", "--out", folder, "--doc", doc])
                self.assertEqual(status, 1)
                self.assertIn("mismatch:", errors.getvalue())
            self.assertFalse(Path(doc).exists())

    def test_run_needs_reference(self):
        print("mismatch: a run without --reference fails")
        with tempfile.TemporaryDirectory() as folder:
            with redirect_stderr(io.StringIO()) as errors, redirect_stdout(io.StringIO()):
                status = mismatch.main(["--out", folder, "--doc", str(Path(folder) / "m.rst")])
        self.assertEqual(status, 1)
        self.assertIn("--reference", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
