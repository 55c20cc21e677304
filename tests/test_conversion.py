# Conversion bench, tests of its log readers

import sys
import unittest
from pathlib import Path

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


if __name__ == "__main__":
    unittest.main()
