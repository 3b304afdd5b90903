"""Mismatch statistics from sim results."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import mismatch  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values_file(folder, name, lines):
    path = folder / name / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


class Statistics(unittest.TestCase):
    def test_known_mean_sigma_and_worst(self):
        print("mismatch: known mean, sigma and worst")
        mean, sigma, worst = mismatch.summary({1: -40.0, 2: -44.0, 3: -42.0}, None, -34)
        self.assertAlmostEqual(mean, -42.0, places=9)
        self.assertAlmostEqual(sigma, 2.0, places=9)
        self.assertEqual(worst, (1, -40.0))

    def test_worst_of_a_max_limit_in_both_orders(self):
        print("mismatch: worst under a max limit, both orders")
        self.assertEqual(mismatch.summary({1: 3.0, 2: 7.5}, None, 10)[2], (2, 7.5))
        self.assertEqual(mismatch.summary({1: 7.5, 2: 3.0}, None, 10)[2], (1, 7.5))

    def test_worst_of_a_two_sided_limit_in_both_orders(self):
        print("mismatch: worst under a two-sided limit, both orders")
        self.assertEqual(mismatch.summary({1: 49.7, 2: 50.2}, 49.5, 50.5)[2], (1, 49.7))
        self.assertEqual(mismatch.summary({1: 50.2, 2: 49.7}, 49.5, 50.5)[2], (2, 49.7))
        self.assertEqual(mismatch.summary({1: 50.45, 2: 49.6}, 49.5, 50.5)[2], (1, 50.45))

    def test_one_sample_has_no_sigma(self):
        print("mismatch: one sample fails")
        with self.assertRaises(mismatch.MismatchError):
            mismatch.summary({1: 50.0}, 49.5, 50.5)


class Reading(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_samples_by_seed(self):
        print("mismatch: samples read by seed")
        path = values_file(self.folder, "set", ["image,ss_hot sample 2,-41.5,dBc,schematic",
                                                "image,ss_hot sample 1,-47.25,dBc,schematic"])
        found = mismatch.samples_of(mismatch.read_values(path), "image", "ss_hot", 2)
        self.assertEqual(found, {1: -47.25, 2: -41.5})

    def test_missing_file_fails(self):
        print("mismatch: missing results fail")
        with self.assertRaises(mismatch.MismatchError):
            mismatch.read_values(self.folder / "none" / "values.csv")

    def test_garbled_files_fail(self):
        print("mismatch: garbled results fail")
        for number, lines in enumerate([["image,ss_hot sample 1,-4x1,dBc,schematic"],
                                         ["image,ss_hot sample 1,nan,dBc,schematic"],
                                         ["image,ss_hot sample 1,-41"]]):
            with self.subTest(lines=lines), self.assertRaises(mismatch.MismatchError):
                mismatch.read_values(values_file(self.folder, f"set{number}", lines))
        path = self.folder / "header.csv"
        path.write_text("name,value\nimage,-41\n")
        with self.assertRaises(mismatch.MismatchError):
            mismatch.read_values(path)

    def test_missing_or_repeated_seed_fails(self):
        print("mismatch: missing or repeated seed fails")
        rows = [("image", "ss_hot sample 1", -41.0, "dBc", "schematic"),
                ("image", "ss_hot sample 3", -42.0, "dBc", "schematic")]
        with self.assertRaises(mismatch.MismatchError):
            mismatch.samples_of(rows, "image", "ss_hot", 3)
        with self.assertRaises(mismatch.MismatchError):
            mismatch.samples_of(rows[:1] * 2, "image", "ss_hot", 1)
        with self.assertRaises(mismatch.MismatchError):
            mismatch.samples_of([("image", "ff_cold sample 1", -41.0, "dBc", "schematic")], "image", "ss_hot", 1)


class Document(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / "run.txt").write_text("2026-01-01 00:00 UTC abc1234\n")
        values_file(self.folder, "frontend_ss_hot", ["image,ss_hot sample 1,-40.0,dBc,schematic",
                                                     "image,ss_hot sample 2,-44.0,dBc,schematic"])
        values_file(self.folder, "clock_ss_cold", ["duty,ss_cold sample 1,50.1,%,schematic",
                                                   "duty,ss_cold sample 2,49.8,%,schematic",
                                                   "skew,ss_cold sample 1,4.0,ps,schematic",
                                                   "skew,ss_cold sample 2,2.0,ps,schematic"])
        for name in ("frontend_ss_hot", "clock_ss_cold", "frontend_ff_cold"):
            (self.folder / f"{name}.status").write_text("0\n")
            (self.folder / f"{name}.time").write_text("60.0 6.0 40.0\n")

    def test_document_and_failed_set(self):
        print("mismatch: document with one failed set")
        output = self.folder / "mismatch.rst"
        failures = mismatch.write("signoff/currentmixsplit.toml", self.folder, output, 2)
        text = output.read_text()
        self.assertIn("abc1234", text)
        self.assertIn("-42 dBc", text)
        self.assertIn(f"{math.sqrt(8):.3g}", text)
        self.assertIn("-40 (seed 1)", text)
        self.assertIn("49.8 (seed 2)", text)
        self.assertIn("4 (seed 1)", text)
        self.assertIn("1.1 CPU minutes", text)
        self.assertEqual(len(failures), 1)
        self.assertIn("frontend_ff_cold", failures[0])
        self.assertIn("not measured", text)
        self.assertIn("--corner ss_hot --samples 2``", text)
        self.assertNotIn("The set started", text)

    def test_set_with_its_own_run(self):
        print("mismatch: a set with its own records names its command and start")
        (self.folder / "clock_ss_cold.cmd").write_text("signoff sim X clock --corner ss_cold --samples 2 -j 3\n")
        (self.folder / "clock_ss_cold.run.txt").write_text("2026-01-02 00:00 UTC def5678\n")
        (self.folder / "frontend_ss_hot.run.txt").write_text("2026-01-01 00:00 UTC abc1234\n")
        output = self.folder / "mismatch.rst"
        mismatch.write("signoff/currentmixsplit.toml", self.folder, output, 2)
        text = output.read_text()
        self.assertIn("``signoff sim X clock --corner ss_cold --samples 2 -j 3``", text)
        self.assertIn("The set started 2026-01-02 00:00 UTC def5678.", text)
        self.assertIn("The set started 2026-01-01 00:00 UTC abc1234.", text)
        self.assertEqual(text.count("The set started"), 2)

    def test_empty_record_fails(self):
        print("mismatch: an empty command record fails")
        (self.folder / "clock_ss_cold.cmd").write_text("")
        with self.assertRaises(mismatch.MismatchError):
            mismatch.write("signoff/currentmixsplit.toml", self.folder, self.folder / "mismatch.rst", 2)


if __name__ == "__main__":
    unittest.main()
