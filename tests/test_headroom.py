"""Tests of the netlist flattener and the headroom figures."""

import tempfile
import unittest
from pathlib import Path

from measure import headroom
from measure.netlist import find_instance, flatten, read_subcircuits
from measure.records import MeasureError

LEAF = """* leaf
.subckt leaf a b vdd vss
xn a b mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp mid b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends
"""


class Probe(unittest.TestCase):
    def test_probe_name_inside_the_kit_subcircuit(self):
        path = Path(tempfile.mkdtemp()) / "leaf.spice"
        path.write_text(LEAF)
        devices = flatten(read_subcircuits([path]), "leaf", "xdut.xone", ["pin", "pout", "vdd", "0"])
        probes = sorted(device.probe for device in devices)
        self.assertEqual(probes, ["m.xdut.xone.xn.msky130_fd_pr__nfet_01v8",
                                  "m.xdut.xone.xp.msky130_fd_pr__pfet_01v8_lvt"])


class Selection(unittest.TestCase):
    def setUp(self):
        root = Path(headroom.ROOT)
        nets, cell = find_instance([root / "benches" / "include" / "fixture.spice"], "xdut")
        library = read_subcircuits(sorted((root / "spice").glob("*.spice")))
        self.devices = flatten(library, cell, "xdut", nets)

    def names(self, chosen, prefix):
        return sorted(device.name.rsplit(".", 1)[1] for device in chosen if device.name.startswith(prefix))

    def test_channel_zero_mixer_devices(self):
        chosen = headroom.channel_devices(self.devices, 0)
        self.assertEqual(self.names(chosen, "xdut.xmixers."),
                         ["xin0_n", "xin0_p", "xon0_n", "xon0_p", "xtail0_n", "xtail0_p"])

    def test_channel_one_takes_its_own_chain(self):
        chosen = headroom.channel_devices(self.devices, 1)
        self.assertTrue(all(device.name.startswith(("xdut.xfilter_n1.", "xdut.xfilter_p1.", "xdut.xbuffer1.",
                                                    "xdut.xmixers.")) for device in chosen))
        self.assertEqual(self.names(chosen, "xdut.xmixers."),
                         ["xin1_n", "xin1_p", "xon1_n", "xon1_p", "xtail1_n", "xtail1_p"])

    def test_trim_switches_left_out(self):
        chosen = headroom.channel_devices(self.devices, 0)
        self.assertFalse([device for device in chosen if "trim" in device.name])
        self.assertTrue([device for device in chosen if device.name.endswith(".xshunt_p")])


class Reduction(unittest.TestCase):
    def test_worst_in_either_order(self):
        cases = {"a": [("m1", 0.20, 1e-3), ("m2", 0.07, 1e-3)], "b": [("m3", 0.09, 1e-3)]}
        self.assertEqual(headroom.worst(cases), (0.07, "a", "m2"))
        swapped = {"b": [("m3", 0.09, 1e-3)], "a": [("m2", 0.07, 1e-3), ("m1", 0.20, 1e-3)]}
        self.assertEqual(headroom.worst(swapped), (0.07, "a", "m2"))

    def test_negative_headroom_wins(self):
        cases = {"a": [("m1", 0.10, 1e-3), ("m2", -0.02, 1e-3)]}
        self.assertEqual(headroom.worst(cases)[0], -0.02)

    def test_off_device_ignored(self):
        cases = {"a": [("m1", 0.10, 1e-3), ("dump", -0.5, 1e-9)]}
        self.assertEqual(headroom.worst(cases)[2], "m1")

    def test_nothing_conducting_fails(self):
        with self.assertRaises(MeasureError):
            headroom.worst({"a": [("m1", 0.1, 0.0)]})


class PrintedCase(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "case.txt"
        path.write_text(text)
        return path

    def test_values_in_order(self):
        path = self.write("h0 = 1.0e-01\nc0 = 2.0e-03\nh1 = -5.0e-02\nc1 = 1.0e-04\n")
        self.assertEqual(headroom.read_case(path, 2), [(0.1, 2e-3), (-0.05, 1e-4)])

    def test_missing_device_fails(self):
        path = self.write("h0 = 1.0e-01\nc0 = 2.0e-03\n")
        with self.assertRaises(MeasureError):
            headroom.read_case(path, 2)

    def test_garbled_line_fails(self):
        path = self.write("h0 = 1.0e-01\nc0 = 2.0e-03\nError: no such vector\n")
        with self.assertRaises(MeasureError):
            headroom.read_case(path, 1)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            headroom.read_case(Path(tempfile.mkdtemp()) / "none.txt", 1)


if __name__ == "__main__":
    unittest.main()
