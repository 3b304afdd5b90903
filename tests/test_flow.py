"""Flow figures from routed-design reports."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import figures  # noqa: E402

DRC_TWO = """violation type: Short
\tsrcs: net12 net14
\tbbox = ( 20.1, 30.2 ) - ( 20.4, 30.6 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3 PIN/VPWR
\tbbox = ( 41, 12.5 ) - ( 41.2, 12.9 ) on Layer met2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 13.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {}.
"""


def timing_log(setup, hold):
    return f"Startpoint: count[0]\nslack (MET)\nworst_setup_slack = {setup}\nworst_hold_slack = {hold}\n"


class Violations(unittest.TestCase):
    def test_drc_report_counted(self):
        print("flow: DRC report with two violations")
        self.assertEqual(figures.drc_count(DRC_TWO), 2)
        self.assertEqual(figures.drc_count(""), 0)

    def test_last_route_iteration_read(self):
        print("flow: route log read at its last iteration")
        self.assertEqual(figures.route_log_count(ROUTE_LOG.format(2)), 2)

    def test_route_log_without_count_fails(self):
        print("flow: route log without a count fails")
        with self.assertRaisesRegex(figures.ReportError, "Number of violations"):
            figures.route_log_count("[INFO DRT-0195] Start detailed routing.\n")

    def test_report_and_log_must_agree(self):
        print("flow: DRC report and route log that disagree fail")
        corners = {"slow": timing_log("0.5", "0.3")}
        with self.assertRaisesRegex(figures.ReportError, "lists 2 violations, the route log 0"):
            figures.figures(DRC_TWO, ROUTE_LOG.format(0), corners)


class Slacks(unittest.TestCase):
    def test_known_slacks(self):
        print("flow: slacks read from one corner")
        self.assertEqual(figures.corner_slacks(timing_log("0.0747", "-0.1659")), (0.0747, -0.1659))

    def test_worst_over_corners_in_both_orders(self):
        print("flow: worst slack over corners, both orders")
        slow = timing_log("0.2", "0.9")
        fast = timing_log("2.1", "-0.1")
        for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            violations, setup, hold, _ = figures.figures("", ROUTE_LOG.format(0), corners)
            self.assertEqual((violations, setup, hold), (0, 0.2, -0.1))

    def test_garbled_slack_fails(self):
        print("flow: garbled slack fails")
        with self.assertRaisesRegex(figures.ReportError, "unreadable worst_setup_slack"):
            figures.corner_slacks(timing_log("0.2ns", "0.1"))

    def test_missing_slack_fails(self):
        print("flow: missing hold slack fails")
        with self.assertRaisesRegex(figures.ReportError, "worst_hold_slack"):
            figures.corner_slacks("worst_setup_slack = 0.2\n")

    def test_untimed_design_fails(self):
        print("flow: infinite slack of an untimed design fails")
        with self.assertRaisesRegex(figures.ReportError, "no path was timed"):
            figures.corner_slacks(timing_log("1e+30", "0.1"))
        with self.assertRaisesRegex(figures.ReportError, "no path was timed"):
            figures.corner_slacks(timing_log("inf", "0.1"))

    def test_no_corner_fails(self):
        print("flow: no corner timed fails")
        with self.assertRaisesRegex(figures.ReportError, "no corner"):
            figures.figures("", ROUTE_LOG.format(0), {})


class Command(unittest.TestCase):
    def run_main(self, arguments):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = figures.main(arguments)
        return status, output.getvalue(), errors.getvalue()

    def test_figure_lines(self):
        print("flow: figure lines printed")
        folder = Path(tempfile.mkdtemp())
        (folder / "drc.rpt").write_text("")
        (folder / "route.log").write_text(ROUTE_LOG.format(0))
        (folder / "slow.log").write_text(timing_log("0.0747", "0.6535"))
        (folder / "fast.log").write_text(timing_log("2.1411", "0.1659"))
        status, output, _ = self.run_main([str(folder / "drc.rpt"), str(folder / "route.log"),
                                           f"slow={folder / 'slow.log'}", f"fast={folder / 'fast.log'}"])
        self.assertEqual(status, 0)
        self.assertIn("violations = 0\n", output)
        self.assertIn("setup_slack_ns = 0.0747\n", output)
        self.assertIn("hold_slack_ns = 0.1659\n", output)

    def test_missing_report_fails(self):
        print("flow: missing DRC report fails")
        folder = Path(tempfile.mkdtemp())
        (folder / "route.log").write_text(ROUTE_LOG.format(0))
        (folder / "slow.log").write_text(timing_log("0.1", "0.1"))
        status, output, errors = self.run_main([str(folder / "drc.rpt"), str(folder / "route.log"),
                                                f"slow={folder / 'slow.log'}"])
        self.assertEqual(status, 1)
        self.assertIn("missing report", errors)
        self.assertNotIn("violations =", output)


if __name__ == "__main__":
    unittest.main()
