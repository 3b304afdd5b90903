"""Crossed corner tables from sim results."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import corners  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

LOCKED = """kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = 0
res = "high"
cap = "high"
[[spec]]
name = "mixer_hd3"
figure = "mixers_block.ch0_dbc"
max = -55
unit = "dBc"
about = "Mixer HD3"
"""

CROSSING = """include = "locked.toml"
[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.71
temp = 100
res = "high"
cap = "high"
[[spec]]
name = "mixer_droop"
figure = "mixers_block.droop_mv"
unit = "mV"
stretch = true
about = "Drain droop"
"""


def table_line(about, worst, least, greatest, status):
    return f"| {about} | limit | {worst} | unit | here | {least} | {greatest} | {status} |\n"


class Parts(unittest.TestCase):
    def test_table_read(self):
        print("corners: table.md read")
        path = Path(tempfile.mkdtemp()) / "table.md"
        path.write_text(HEADER + table_line("Mixer HD3", "-54.2", "-54.2", "-54.2", "missed on the schematic")
                        + table_line("Drain droop", "150", "150", "170", "measured on the schematic")
                        + table_line("Loop", "", "", "", "not measured"))
        found = corners.read_table(path)
        self.assertEqual(found["Mixer HD3"], (-54.2, -54.2, -54.2, "missed on the schematic"))
        self.assertEqual(found["Drain droop"][1:3], (150.0, 170.0))
        self.assertIsNone(found["Loop"][0])

    def test_missing_or_garbled_table_fails(self):
        print("corners: missing or garbled table.md fails")
        folder = Path(tempfile.mkdtemp())
        with self.assertRaises(corners.CornersError):
            corners.read_table(folder / "table.md")
        for number, text in enumerate(["| Row | Worst |\n|---|---|\n| a | 1 |\n",
                                       HEADER + table_line("a", "1x", "1", "1", "met"),
                                       HEADER + "| a | 1 | 2 |\n"]):
            path = folder / f"table{number}.md"
            path.write_text(text)
            with self.subTest(text=text), self.assertRaises(corners.CornersError):
                corners.read_table(path)

    def test_beyond_the_locked_span(self):
        print("corners: outside the locked span, toward the bound")
        self.assertTrue(corners.beyond(-54.0, (-60.0, -56.0), None, -55))
        self.assertFalse(corners.beyond(-62.0, (-60.0, -56.0), None, -55))
        self.assertTrue(corners.beyond(0.30, (0.37, 0.81), 0.36, None))
        self.assertFalse(corners.beyond(0.90, (0.37, 0.81), 0.36, None))
        self.assertTrue(corners.beyond(0.90, (0.37, 0.81), None, None))
        self.assertTrue(corners.beyond(0.30, (0.37, 0.81), None, None))
        self.assertFalse(corners.beyond(0.50, (0.37, 0.81), None, None))

    def test_shown_values(self):
        print("corners: one corner's figure as text")
        self.assertEqual(corners.shown((-54.2, -54.2, -54.2, "missed on the schematic")), "-54.2 missed")
        self.assertEqual(corners.shown((150.0, 150.0, 170.0, "measured on the schematic")), "150 to 170")
        self.assertEqual(corners.shown((None, None, None, "not measured")), "not measured")
        self.assertEqual(corners.shown((49.99993, 49.99993, 50.00193, "measured")), "50 to 50.002")
        self.assertEqual(corners.span_text(3.0, 3.0, " V"), "3 V")


class Document(unittest.TestCase):
    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        (self.root / "locked.toml").write_text(LOCKED)
        (self.root / "crossing.toml").write_text(CROSSING)
        self.folder = self.root / "run"
        self.folder.mkdir()
        (self.folder / "run.txt").write_text("2026-01-01 00:00 UTC abc1234\n")
        self.corner("tt", ("-59.5", "met"), ("150", "150"))
        self.corner("ss_cold", ("-62.4", "met"), ("160", "160"))

    def corner(self, name, hd3, droop, status="0"):
        spec = self.folder / name / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
        text = HEADER + table_line("Mixer HD3", hd3[0], hd3[0], hd3[0], hd3[1] + " on the schematic")
        if droop:
            text += table_line("Drain droop", droop[0], droop[0], droop[1], "measured on the schematic")
        else:
            text += table_line("Drain droop", "", "", "", "not measured")
        (spec / "table.md").write_text(text)
        (self.folder / f"{name}.status").write_text(status + "\n")
        (self.folder / f"{name}.time").write_text("120.0 6.0 70.0\n")

    def test_miss_and_beyond(self):
        print("corners: a missed row and a figure beyond the locked corners")
        self.corner("sf_hot", ("-54.1", "missed"), ("140", "210"), "1")
        output = self.root / "corners.rst"
        failures = corners.write("crossing.toml", self.folder, output, self.root)
        text = output.read_text()
        self.assertIn("abc1234", text)
        self.assertIn("-54.1 missed*", text)
        self.assertIn("140 to 210*", text)
        self.assertIn("-62.4 to -59.5 dBc", text)
        self.assertIn("2.1", text)
        self.assertEqual(failures, ["- mixer_hd3 at sf_hot (crossing): -54.1 dBc against <= -55 dBc."])

    def test_failed_run_is_listed(self):
        print("corners: a run that failed is listed")
        self.corner("sf_hot", ("-58.0", "met"), None, "1")
        failures = corners.write("crossing.toml", self.folder, self.root / "corners.rst", self.root)
        self.assertEqual(len(failures), 1)
        self.assertIn("mixer_droop at sf_hot", failures[0])
        self.assertIn("not measured", failures[0])

    def test_missing_corner_fails(self):
        print("corners: a corner without results fails")
        with self.assertRaises(corners.CornersError):
            corners.write("crossing.toml", self.folder, self.root / "corners.rst", self.root)


if __name__ == "__main__":
    unittest.main()
