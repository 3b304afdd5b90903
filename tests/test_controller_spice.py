"""Controller netlist of kit cells."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import controller_spice  # noqa: E402


class ControllerNetlist(unittest.TestCase):
    def test_committed_netlist_is_current(self):
        print("controller_spice: regenerating from rtl/mode_controller.sv")
        with tempfile.TemporaryDirectory() as folder:
            netlist, holds = Path(folder) / "netlist.spice", Path(folder) / "holds.spice"
            result = subprocess.run([sys.executable, str(ROOT / "scripts/controller_spice.py"), str(netlist), str(holds)],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(netlist.read_text(), (ROOT / "spice/mode_controller.spice").read_text())
            self.assertEqual(holds.read_text(), (ROOT / "benches/include/controller_holds.spice").read_text())

    def test_alias_of_two_ports_gets_a_buffer(self):
        cells = [("sky130_fd_sc_hd__dfrtp_1", "_1_", {"CLK": "sle", "D": "x", "RESET_B": "rst_n", "Q": "force_set"})]
        merged = controller_spice.merge(cells, [("sel0", "force_set"), ("count_alias", "count0")])
        self.assertEqual(merged[-1][0], controller_spice.ALIAS_BUFFER)
        self.assertEqual(merged[-1][2], {"A": "force_set", "X": "sel0"})

    def test_unknown_pin_or_cell_fails(self):
        pins = controller_spice.cell_pins()
        with self.assertRaises(controller_spice.NetlistError):
            controller_spice.write([("sky130_fd_sc_hd__nocell_1", "_1_", {})], pins)
        with self.assertRaises(controller_spice.NetlistError):
            controller_spice.write([("sky130_fd_sc_hd__inv_1", "_1_", {"A": "a"})], pins)

    def test_constant_assignment_fails(self):
        with self.assertRaises(controller_spice.NetlistError):
            controller_spice.parse("sky130_fd_sc_hd__inv_1 _1_ ( .A(a), .Y(b) );\\nassign c = 1'h0;\\n")


if __name__ == "__main__":
    unittest.main()
