# Extracted netlist without self-heating, tests

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "extracted_selft.py"
CASE = ROOT / "tests" / "cases" / "fe_core_extracted.spice"
SUFFIX = " selft=0"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


class ExtractedSelft(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.target = Path(self.folder.name) / "out.spice"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        source = Path(self.folder.name) / "in.spice"
        source.write_text(text)
        return source

    def test_only_selft_added(self):
        print("extracted_selft: every kept line but the added parameter is unchanged")
        result = run(CASE, self.target)
        self.assertEqual(result.returncode, 0, result.stderr)
        before = CASE.read_text().splitlines()
        after = self.target.read_text().splitlines()
        # X0 (all on VDD) and X25 (all on VSS) are the tied-off dummies
        kept = [line for line in before if not line.startswith(("X0 ", "X25 "))]
        self.assertEqual(len(kept), len(before) - 2)
        self.assertEqual(len(kept), len(after))
        changed = []
        for number, (old, new) in enumerate(zip(kept, after), start=1):
            if old != new:
                self.assertEqual(new, old + SUFFIX, f"kept line {number}")
                changed.append(number)
        # the continuation line of X41, and Xq1; npn13g2l and the MOS lines stay
        self.assertEqual(changed, [5, 6])

    def test_count_printed(self):
        result = run(CASE, self.target)
        self.assertIn("2 npn13G2 instances", result.stdout)
        self.assertIn("2 devices with every terminal on one net left out", result.stdout)

    def test_dummy_kinds(self):
        print("extracted_selft: only devices with every terminal on one net are left out")
        source = self.write(".subckt core VDD VSS A B\n"
                            "X1 VDD VDD VDD A sg13_lv_pmos w=1u l=1u\n"
                            "X2 vss VSS VSS VSS sg13_lv_nmos w=1u l=1u\n"
                            "X3 A A VSS VSS npn13g2 nx=4\n"
                            "X4 VSS VSS VSS\n+ VSS npn13g2 nx=4\n"
                            "X5 B VDD B B sg13_lv_pmos w=1u l=1u\n"
                            ".ends core\n")
        result = run(source, self.target)
        self.assertEqual(result.returncode, 0, result.stderr)
        names = [line.split()[0] for line in self.target.read_text().splitlines() if line.startswith("X")]
        self.assertEqual(names, ["X1", "X3", "X5"])

    def test_missing_input(self):
        print("extracted_selft: a missing netlist fails")
        result = run(Path(self.folder.name) / "absent.spice", self.target)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such file", result.stderr)
        self.assertFalse(self.target.exists())

    def test_truncated_input(self):
        print("extracted_selft: a netlist cut before .ends fails")
        text = CASE.read_text()
        source = self.write(text[:text.index(".ends")])
        result = run(source, self.target)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(".ends", result.stderr)
        self.assertFalse(self.target.exists())

    def test_garbled_input(self):
        source = self.write("\x00\x01 not a netlist\n")
        result = run(source, self.target)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(self.target.exists())

    def test_no_npn(self):
        print("extracted_selft: a netlist without npn13G2 fails")
        lines = [line for line in CASE.read_text().splitlines()
                 if "npn13g2" not in line.lower().split() and not line.startswith("+")]
        source = self.write("\n".join(lines) + "\n")
        result = run(source, self.target)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no npn13G2", result.stderr)

    def test_selft_already_set(self):
        source = self.write(CASE.read_text().replace("Xq1 Q1 Q1 VSS VSS NPN13G2 nx=4",
                                                     "Xq1 Q1 Q1 VSS VSS NPN13G2 nx=4 selft=1"))
        result = run(source, self.target)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("already sets selft", result.stderr)


if __name__ == "__main__":
    unittest.main()
