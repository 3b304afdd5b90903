"""Results tables from sign-off values."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import results  # noqa: E402


class Worst(unittest.TestCase):
    def test_max_row_picks_the_highest_in_either_order(self):
        print("results: worst of a max row")
        row = {"name": "image", "figure": "frontend.image_dbc", "max": -34}
        for values in ([("tt", -50.0), ("ss_hot", -40.0)], [("ss_hot", -40.0), ("tt", -50.0)]):
            self.assertEqual(results.worst(row, values), ("-40", "ss_hot", False))

    def test_min_row_picks_the_lowest_in_either_order(self):
        row = {"name": "headroom", "figure": "headroom.min_margin_v", "min": 0.05}
        for values in ([("tt", 0.2), ("ss_cold", 0.04)], [("ss_cold", 0.04), ("tt", 0.2)]):
            self.assertEqual(results.worst(row, values), ("0.04", "ss_cold", True))

    def test_window_row_gives_the_range(self):
        row = {"name": "function", "figure": "split.fold_db", "min": -6, "max": -2}
        self.assertEqual(results.worst(row, [("tt", -4.0), ("ss_hot", -3.5)]), ("-4 to -3.5", "tt / ss_hot", False))
        self.assertIsNone(results.worst(row, []))

    def test_readme_table_marks_misses_and_views(self):
        rows = [{"name": "image", "figure": "frontend.image_dbc", "max": -34, "unit": "dBc"},
                {"name": "model_image", "figure": "model.image_delta_db", "min": -3, "max": 3},
                {"name": "flow_setup_slack", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns"}]
        values = {"image": [("tt sample 1", -30.0)], "model_image": [("tt sample 1", 1.0)]}
        lines = results.readme_table(rows, values, "of a test")
        text = "\n".join(lines)
        self.assertIn("| image | ≤ -34 dBc | -30 (missed) | tt sample 1 | extracted mixers |", text)
        self.assertIn("| model_image | ≥ -3 and ≤ 3 | 1 | tt sample 1 | model against extracted mixers |", text)
        self.assertIn("| flow_setup_slack | ≥ 0 ns | not run | - | routed netlist (OpenROAD) |", text)
        self.assertEqual(lines[0], results.TABLE_START)
        self.assertEqual(lines[-1], results.TABLE_END)


class Electrical(unittest.TestCase):
    def test_table_spans_corners_and_samples(self):
        print("results: electrical table")
        rows = [{"name": name, "figure": "split.fold_db", "min": -6, "max": -2, "unit": "dB"} for name, _ in results.ELECTRICAL]
        rows[1]["figure"] = "model.image_delta_db"
        values = {"function": [("tt", -4.0), ("ss_cold", -4.1)],
                  results.ELECTRICAL[1][0]: [("tt sample 1", -50.0), ("tt sample 2", -45.0)]}
        text = "\n".join(results.electrical_table(rows, values, "of a test"))
        self.assertIn("     - -4\n     - -4.1\n", text)
        self.assertIn("     - -50 to -45\n", text)
        self.assertIn("model against extracted mixers", text)

    def test_unknown_row_fails(self):
        with self.assertRaises(SystemExit):
            results.electrical_table([], {}, "of a test")


if __name__ == "__main__":
    unittest.main()
