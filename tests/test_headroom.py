"""Tests of the netlist flattener and the headroom figures."""

import tempfile
import unittest
from pathlib import Path

from measure import headroom
from measure.netlist import flatten, logical_lines, parse_subcircuits
from measure.records import MeasureError

TWO_LEVELS = """* two levels
.subckt leaf a b vdd vss
xn a b mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ a note
xp mid b vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=2 l=0.35
xr mid vss vss sky130_fd_pr__res_high_po w=1 l=10
.ends
.subckt top in out vdd vss
xone in out vdd vss leaf
xtwo out in vdd vss leaf
.ends
"""


class Flatten(unittest.TestCase):
    def setUp(self):
        self.devices = flatten(parse_subcircuits(TWO_LEVELS), "top", "xdut", ["pin", "pout", "vdd", "0"])

    def test_every_mosfet_with_its_nets(self):
        by_path = {device.path: device for device in self.devices}
        self.assertEqual(sorted(by_path), ["xdut.xone.xn", "xdut.xone.xp", "xdut.xtwo.xn", "xdut.xtwo.xp"])
        first = by_path["xdut.xone.xn"]
        self.assertEqual((first.drain, first.gate, first.source, first.body), ("pin", "pout", "xdut.xone.mid", "0"))
        second = by_path["xdut.xtwo.xn"]
        self.assertEqual((second.drain, second.gate), ("pout", "pin"))

    def test_continuation_and_probe_name(self):
        pmos = [device for device in self.devices if device.path == "xdut.xone.xp"][0]
        self.assertTrue(pmos.is_pmos)
        self.assertEqual(pmos.probe, "m.xdut.xone.xp.msky130_fd_pr__pfet_01v8_lvt")
        self.assertEqual(pmos.body, "vdd")

    def test_port_count_mismatch_fails(self):
        with self.assertRaises(MeasureError):
            flatten(parse_subcircuits(TWO_LEVELS), "top", "xdut", ["pin", "pout", "vdd"])

    def test_unknown_subcircuit_fails(self):
        text = TWO_LEVELS.replace("vss leaf\nxtwo", "vss leaf_missing\nxtwo")
        with self.assertRaises(MeasureError):
            flatten(parse_subcircuits(text), "top", "xdut", ["pin", "pout", "vdd", "0"])

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaises(MeasureError):
            parse_subcircuits(".subckt a x y\nxn x y x y sky130_fd_pr__nfet_01v8\n")

    def test_comments_dropped(self):
        self.assertEqual(logical_lines("* title\nR1 a b 1 $ note\n+ tc=1\n"), ["r1 a b 1 tc=1"])


class Selection(unittest.TestCase):
    def setUp(self):
        text = (Path(headroom.ROOT) / "spice" / "currentmixsplit.spice").read_text()
        for cell in ("bias", "clock_limiter", "divider", "mixers", "biquad_n", "biquad_p", "output_buffer", "test_mux"):
            text += (Path(headroom.ROOT) / "spice" / f"{cell}.spice").read_text()
        self.devices = flatten(parse_subcircuits(text), "currentmixsplit", "xdut", headroom.TOP_PORTS)

    def test_channel_zero_mixer_devices(self):
        chosen = headroom.channel_devices(self.devices, 0)
        mixer = sorted(device.name for device in chosen if device.cell == "mixers")
        self.assertEqual(mixer, ["xin0_n", "xin0_p", "xon0_n", "xon0_p", "xtail0_n", "xtail0_p"])

    def test_channel_one_takes_its_own_chain(self):
        chosen = headroom.channel_devices(self.devices, 1)
        self.assertTrue(all(".xfilter_n1." in device.path or ".xfilter_p1." in device.path
                            or ".xbuffer1." in device.path or device.cell == "mixers" for device in chosen))
        mixer = sorted(device.name for device in chosen if device.cell == "mixers")
        self.assertEqual(mixer, ["xin1_n", "xin1_p", "xon1_n", "xon1_p", "xtail1_n", "xtail1_p"])

    def test_trim_switches_left_out(self):
        chosen = headroom.channel_devices(self.devices, 0)
        self.assertFalse([device for device in chosen if "trim" in device.name])
        self.assertTrue([device for device in chosen if device.name == "xshunt_p"])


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
