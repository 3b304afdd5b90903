"""clk_in to mon delay from synthetic records."""

import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import mon, post
from measure.records import MeasureError
from tests.test_post import write_record

STEP = 5e-12


def record(divider_delay=0.6e-9, mon_delay=1.1e-9, start_edge=3, rises_before=33, mon_fall=False, amplitude=0.15):
    """clk_in sine from 0 s, lo_q rising on every second clk_in rise from start_edge, mon after it."""
    time = np.arange(0, 185e-9, STEP)
    clock = amplitude * np.sin(2 * np.pi * 400e6 * time)
    first = (start_edge - 1) * 2.5e-9 + divider_delay
    phase = np.mod(time - first, 5e-9)
    lo_q = np.where((time >= first) & (phase < 2.5e-9), 1.8, 0.9)
    edge = first + (rises_before - 1) * 5e-9 + mon_delay
    mon_line = np.where(time >= edge, 1.8, 0.0)
    if mon_fall:
        mon_line = 1.8 - mon_line
    return time, clock, lo_q, mon_line


class MonDelay(unittest.TestCase):
    def test_known_delay(self):
        print("mon: known delay of 0.6 + 1.1 ns")
        delay = mon.mon_delay(*record())
        self.assertAlmostEqual(delay, 1.7, delta=0.01)

    def test_delay_tracks_each_part(self):
        self.assertAlmostEqual(mon.mon_delay(*record(divider_delay=1.2e-9)), 2.3, delta=0.01)
        self.assertAlmostEqual(mon.mon_delay(*record(mon_delay=3.0e-9)), 3.6, delta=0.01)
        self.assertAlmostEqual(mon.mon_delay(*record(amplitude=0.9)), 1.7, delta=0.01)

    def test_later_start_keeps_delay(self):
        # A clock that starts one clk_in edge later moves mon with the chop, so the delay holds
        self.assertAlmostEqual(mon.mon_delay(*record(start_edge=4)), 1.7, delta=0.01)

    def test_wrong_count_fails(self):
        for count in (32, 34):
            with self.assertRaises(MeasureError):
                mon.mon_delay(*record(rises_before=count))

    def test_falling_mon_fails(self):
        with self.assertRaises(MeasureError):
            mon.mon_delay(*record(mon_fall=True))

    def test_flat_mon_fails(self):
        time, clock, lo_q, mon_line = record()
        with self.assertRaises(MeasureError):
            mon.mon_delay(time, clock, lo_q, 0 * mon_line)

    def test_bench_figures_and_missing_record(self):
        folder = Path(tempfile.mkdtemp())
        for name, delay in zip(mon.RECORDS, (1.5e-9, 0.9e-9)):
            time, clock, lo_q, mon_line = record(mon_delay=delay)
            write_record(folder / f"mon_{name}.dat", time, {"v(clk_pin)": clock, "v(lo_q)": lo_q, "v(mon)": mon_line})
        figures = post.mon_figures(folder)
        self.assertEqual(len(figures["delay_ns"]), 2)
        self.assertAlmostEqual(figures["delay_ns"][0], 2.1, delta=0.01)
        self.assertAlmostEqual(figures["delay_ns"][1], 1.5, delta=0.01)
        self.assertAlmostEqual(figures["spread_ns"], 0.6, delta=0.01)
        (folder / "mon_square.dat").unlink()
        with self.assertRaises(MeasureError):
            post.mon_figures(folder)
        self.assertEqual(post.main(["mon", str(folder)]), 1)


if __name__ == "__main__":
    unittest.main()
