"""Figures of the mode controller benches."""

import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic  # noqa: E402

BENCH_LOG = """reset
FAIL channel-0 through to normal on sle: controls: got 00010110, expected 00100100 at 1236450 ps
120 checks run
failures = 3
"""


class Figures(unittest.TestCase):
    def test_known_count(self):
        print("logic: failure count read")
        self.assertEqual(logic.figure(BENCH_LOG, "failures"), 3)
        self.assertEqual(logic.figure("unknown_outputs = 0\n", "unknown_outputs"), 0)

    def test_missing_line_fails(self):
        print("logic: missing figure line fails")
        with self.assertRaisesRegex(logic.BenchError, "found 0"):
            logic.figure("reset\n120 checks run\n", "failures")

    def test_repeated_line_fails(self):
        print("logic: repeated figure line fails")
        with self.assertRaisesRegex(logic.BenchError, "found 2"):
            logic.figure("failures = 0\nfailures = 2\n", "failures")

    def test_garbled_line_fails(self):
        print("logic: garbled figure fails")
        for value in ("x", "-1", "2.5", ""):
            with self.assertRaisesRegex(logic.BenchError, "unreadable failures"):
                logic.figure(f"failures = {value}\n", "failures")

    def test_echo_leaves_figures_out(self):
        print("logic: bench log echoed without its figure lines")
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            logic.echo(BENCH_LOG)
        self.assertIn("FAIL channel-0 through", output.getvalue())
        self.assertNotIn("failures =", output.getvalue())


class Command(unittest.TestCase):
    def run_main(self):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = logic.main()
        return status, output.getvalue(), errors.getvalue()

    def test_missing_tool_fails(self):
        print("logic: missing simulator fails")
        with mock.patch.dict(os.environ, {"PATH": tempfile.mkdtemp()}):
            status, output, errors = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("missing tool: verilator, iverilog, vvp", errors)
        self.assertNotIn("failures =", output)

    def test_outside_project_fails(self):
        print("logic: run outside the project root fails")
        folder = tempfile.mkdtemp()
        here = os.getcwd()
        os.chdir(folder)
        try:
            with mock.patch.object(logic.shutil, "which", return_value="/bin/true"):
                status, output, errors = self.run_main()
        finally:
            os.chdir(here)
        self.assertEqual(status, 1)
        self.assertIn("missing source: rtl/mode_controller.sv", errors)
        self.assertNotIn("failures =", output)


if __name__ == "__main__":
    unittest.main()
