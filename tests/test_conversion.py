# Conversion bench, tests of its log readers

import io
import os
import stat
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import conversion  # noqa: E402

CASE = ROOT / "tests" / "cases" / "conversion_rusage.log"


class Work(unittest.TestCase):
    def test_known_log(self):
        print("conversion: iterations and time points read from rusage")
        found = conversion.work_of(CASE.read_text(), str(CASE))
        self.assertEqual(found, {"newton_iterations": 56773, "time_points": 15574})

    def test_missing_line(self):
        print("conversion: a log without rusage is refused")
        text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("Total iterations"))
        with self.assertRaises(conversion.BenchError):
            conversion.work_of(text, "cut")

    def test_printed_twice(self):
        text = CASE.read_text() + "Transient timepoints = 12\n"
        with self.assertRaises(conversion.BenchError):
            conversion.work_of(text, "twice")

    def test_garbled_number(self):
        text = CASE.read_text().replace("Total iterations = 56773", "Total iterations = 5.6e4")
        with self.assertRaises(conversion.BenchError):
            conversion.work_of(text, "garbled")


FIGURE_LINES = "".join(f"{name} = 1\n" for name in conversion.FIGURES)
STOP = "doAnalyses: TRAN:  Timestep too small; time = 6.90422e-05, timestep = 2.5e-20"


class Retries(unittest.TestCase):
    """simulate_with_retries on a stand-in ngspice that stops unless the deck's largest step is one it accepts."""

    def run_fake(self, accepted, deck_text="title\ntran 20n 131u 0 20n\n.end\n", stop=STOP):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        root = Path(folder.name)
        (root / "bin").mkdir()
        (root / "ok.log").write_text(FIGURE_LINES + CASE.read_text())
        tool = root / "bin" / "ngspice"
        tool.write_text("#!/bin/sh\n"
                        f"if grep -q '^tran 20n 131u 0 {accepted}$' \"$2\"; then cat {root / 'ok.log'}; exit 0; fi\n"
                        f"echo '{stop}'\necho 'simulation aborted'\nexit 1\n")
        tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
        deck = root / "conversion.sp"
        deck.write_text(deck_text)
        path = {"PATH": f"{root / 'bin'}{os.pathsep}{os.environ['PATH']}"}
        with mock.patch.dict(os.environ, path), redirect_stdout(io.StringIO()):
            try:
                return root, conversion.simulate_with_retries(root, deck), None
            except conversion.BenchError as error:
                return root, None, error

    def test_first_run_kept(self):
        print("conversion: a run that does not stop is taken as it is")
        root, found, error = self.run_fake("20n")
        self.assertIsNone(error)
        self.assertEqual(found["newton_iterations"], 56773)
        self.assertEqual(sorted(path.name for path in root.glob("conversion.*")), ["conversion.log", "conversion.sp"])

    def test_second_step_after_a_stop(self):
        print("conversion: a stop with timestep too small reruns at 10 ns, and the stopped log is kept")
        root, found, error = self.run_fake("10n")
        self.assertIsNone(error)
        self.assertEqual(found["time_points"], 15574)
        self.assertIn("tran 20n 131u 0 10n\n", (root / "conversion.sp").read_text())
        self.assertIn("Timestep too small", (root / "conversion.stopped_1.log").read_text())

    def test_every_step_stops(self):
        print("conversion: a run that stops at 20, 10 and 5 ns fails, with both stopped logs kept")
        root, found, error = self.run_fake("1n")
        self.assertIsInstance(error, conversion.TimestepError)
        self.assertIn("tran 20n 131u 0 5n\n", (root / "conversion.sp").read_text())
        self.assertTrue((root / "conversion.stopped_1.log").is_file())
        self.assertTrue((root / "conversion.stopped_2.log").is_file())

    def test_other_failure_not_rerun(self):
        print("conversion: any other failure fails at once")
        root, found, error = self.run_fake("10n", stop="Error: no such command")
        self.assertIsNotNone(error)
        self.assertNotIsInstance(error, conversion.TimestepError)
        self.assertIn("tran 20n 131u 0 20n\n", (root / "conversion.sp").read_text())
        self.assertFalse((root / "conversion.stopped_1.log").exists())

    def test_deck_without_one_tran(self):
        print("conversion: a deck without exactly one tran line is refused before a rerun")
        root, found, error = self.run_fake("10n", deck_text="title\ntran 20n 131u 0 20n\ntran 20n 131u 0 20n\n.end\n")
        self.assertIsNotNone(error)
        self.assertIn("2 tran lines", str(error))


if __name__ == "__main__":
    unittest.main()
