"""Known-answer tests of the real-number model."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_run  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_synthetic.txt"
KT = 8.617e-5


def table(name):
    """Rows of one table of the synthetic file."""
    lines = [line.split("#")[0].split() for line in CASE.read_text().splitlines()]
    lines = [line for line in lines if line]
    for index, line in enumerate(lines):
        if line[0] == name:
            return [[float(value) for value in row] for row in lines[index + 1:index + 1 + int(line[1])]]
    raise KeyError(name)


def expected_fraction(temp_c, code=32, heat=False):
    """The charge balance of the synthetic file, computed here from its own rows."""
    rows = {row[0]: row for row in table("temperature")}
    codes = table("codes")
    vbe, dvbe = rows[temp_c][1], rows[temp_c][2]
    vbe += (temp_c + 273.15) / 303.15 * (codes[code][1] - codes[32][1])
    dvbe *= codes[code][2] / codes[32][2]
    if heat:
        vbe += rows[temp_c][3]
        dvbe += rows[temp_c][4]
    gain = 10 ** (62 / 20)
    up = 7 / 6 * dvbe / (1 + (1 + 7 / 6) / gain)
    down = 1 / 6 * vbe / (1 + (1 + 1 / 6) / gain)
    return up / (up + down)


class Conversions(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        model_run.build(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def convert(self, jobs, heat=False, params=CASE, corner="tt"):
        return model_run.convert(self.folder.name, params, corner, jobs, heat)

    def test_count_follows_the_charge_balance(self):
        print("model: counts at -40, 30 and 125 C against the charge balance")
        results = self.convert([(-40.0, 32, 16384), (30.0, 32, 16384), (125.0, 32, 1024)])
        for row in results:
            fraction = expected_fraction(row["temp_c"])
            self.assertAlmostEqual(row["fraction"], fraction, places=6)
            self.assertLessEqual(abs(row["count"] - row["cycles"] * fraction), 1.0, row)
        self.assertLess(results[0]["count"] / 16384, results[1]["count"] / 16384)

    def test_self_heating_is_added_only_when_asked(self):
        print("model: self-heating added and left out")
        plain, heated = self.convert([(85.0, 32, 128)]), self.convert([(85.0, 32, 128)], heat=True)
        self.assertAlmostEqual(plain[0]["fraction"], expected_fraction(85.0), places=6)
        self.assertAlmostEqual(heated[0]["fraction"], expected_fraction(85.0, heat=True), places=6)
        self.assertGreater(abs(plain[0]["fraction"] - heated[0]["fraction"]), 2e-5)

    def test_front_end_at_the_code_given(self):
        print("model: VBE and dVBE at codes 0 and 63, 85 C")
        for code in (0, 63):
            row = self.convert([(85.0, code, 128)])[0]
            self.assertAlmostEqual(row["fraction"], expected_fraction(85.0, code), places=6)
            self.assertGreater(abs(row["fraction"] - expected_fraction(85.0)), 0.005)

    def test_bad_files_stop_the_model(self):
        print("model: missing, garbled, other-corner and short files")
        text = CASE.read_text()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            with self.assertRaises(model_run.ModelError):
                self.convert([(30.0, 32, 128)], params=path)
            garbled = {
                "a short row": text.replace("\n-40 0.7500000 0.0425291 0.0001 0.00002", "\n-40 0.7500000 0.0425291 0.0001"),
                "a word for a number": text.replace("vdd 1.2", "vdd high"),
                "no end": text.replace("\nend\n", "\n"),
                "an unknown record": text.replace("vdd 1.2", "vdd 1.2\nsupply 1.2"),
                "no codes table for code 0": text,
            }
            for name, content in garbled.items():
                path.write_text(content if name != "no codes table for code 0" else self._without_codes(content))
                with self.subTest(name):
                    code = 0 if name == "no codes table for code 0" else 32
                    with self.assertRaises(model_run.ModelError):
                        self.convert([(30.0, code, 128)], params=path)
            path.write_text(text)
            with self.assertRaises(model_run.ModelError):
                self.convert([(30.0, 32, 128)], params=path, corner="ss_cold")
            with self.assertRaises(model_run.ModelError):
                self.convert([(130.0, 32, 128)], params=path)

    @staticmethod
    def _without_codes(text):
        lines = text.splitlines()
        start = lines.index("codes 64")
        return "\n".join(lines[:start] + ["codes 0"] + lines[start + 65:]) + "\n"


if __name__ == "__main__":
    unittest.main()
