"""Tests of tools/run_times.py on run folders made here."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import run_times  # noqa: E402


def make_run(root, bench, run, seconds, log=True):
    folder = Path(root) / "spec" / bench / run
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    deck.write_text("* deck\n")
    os.utime(deck, (1000.0, 1000.0))
    if log:
        (folder / "run.log").write_text("log\n")
        os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


class RunTimes(unittest.TestCase):
    def test_sums_each_bench(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "loop", "tt", 30)
            make_run(root, "loop", "ff_hot", 90)
            make_run(root, "conversion", "tt", 600)
            times = run_times.bench_times(root)
            self.assertEqual(sorted(times["loop"]), [30, 90])
            lines, total = run_times.table(root, times)
            self.assertEqual(total, 720)
            self.assertIn("conversion", lines[2])

    def test_fault_runs_count_under_the_fault(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "loop", "tt", 30)
            make_run(Path(root) / "faults" / "open_q8" / "run", "charge", "tt", 45)
            times = run_times.bench_times(root)
            self.assertEqual(times["fault open_q8"], [45])
            self.assertEqual(times["loop"], [30])

    def test_command_bench_counts(self):
        with tempfile.TemporaryDirectory() as root:
            folder = Path(root) / "spec" / "gradient" / "tt"
            folder.mkdir(parents=True)
            for name, stamp in (("command.log.cmd", 1000.0), ("command.log", 1006.0)):
                (folder / name).write_text("x\n")
                os.utime(folder / name, (stamp, stamp))
            self.assertEqual(run_times.bench_times(root)["gradient"], [6])

    def test_folder_that_is_no_run_fails(self):
        with tempfile.TemporaryDirectory() as root:
            (Path(root) / "spec" / "loop" / "tt").mkdir(parents=True)
            with self.assertRaises(run_times.RunTimesError):
                run_times.bench_times(root)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "loop", "tt", 30, log=False)
            with self.assertRaises(run_times.RunTimesError):
                run_times.bench_times(root)

    def test_log_older_than_deck_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "loop", "tt", -5)
            with self.assertRaises(run_times.RunTimesError):
                run_times.bench_times(root)

    def test_folder_without_runs_fails(self):
        with tempfile.TemporaryDirectory() as root:
            self.assertEqual(run_times.main([root]), 1)
            (Path(root) / "spec").mkdir()
            self.assertEqual(run_times.main([root]), 1)


if __name__ == "__main__":
    unittest.main()
