"""Known-answer tests of the bench measurements."""

import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import clock, mixing, response, settling, spectra, timing, trim
from measure.records import MeasureError, read_wrdata
from tests.test_post import write_search
from tests import synthetic

RATE = 400e6
COUNT = 128
PERIOD = 5e-9


def db(value):
    return 20 * np.log10(abs(value))


class Records(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "record.dat"
        path.write_text(text)
        return path

    def test_transient_columns(self):
        path = self.write(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
        scale, vectors = read_wrdata(path, ["v(a)", "v(b)"])
        self.assertEqual(list(scale), [0, 1e-9, 2e-9])
        self.assertEqual(list(vectors["v(b)"]), [2, 4, 6])

    def test_complex_columns(self):
        path = self.write(" frequency v(x) v(x)\n 1e6 1 -1\n 2e6 0.5 0.25\n")
        _, vectors = read_wrdata(path, ["v(x)"])
        self.assertEqual(vectors["v(x)"][1], 0.5 + 0.25j)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            read_wrdata("/nonexistent/record.dat", ["v(a)"])

    def test_garbled_line_fails(self):
        path = self.write(" time v(a)\n 0 1\n 1e-9 x\n 2e-9 3\n")
        with self.assertRaises(MeasureError):
            read_wrdata(path, ["v(a)"])

    def test_short_line_fails(self):
        path = self.write(" time v(a) v(b)\n 0 1 2\n 1e-9 3\n")
        with self.assertRaises(MeasureError):
            read_wrdata(path, ["v(a)"])

    def test_missing_vector_fails(self):
        path = self.write(" time v(a)\n 0 1\n 1e-9 3\n")
        with self.assertRaises(MeasureError):
            read_wrdata(path, ["v(b)"])

    def test_headerless_fails(self):
        path = self.write(" 0 1\n 1e-9 3\n 2e-9 4\n")
        with self.assertRaises(MeasureError):
            read_wrdata(path, ["v(a)"])

    def test_nan_fails(self):
        path = self.write(" time v(a)\n 0 1\n 1e-9 nan\n")
        with self.assertRaises(MeasureError):
            read_wrdata(path, ["v(a)"])


class SamplingInstants(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 60e-9, 2e-12)
        self.first = 2.3456e-9
        self.lo_q, self.lo_qb = synthetic.lo_lines(self.time, self.first)

    def test_commutations_at_known_instants(self):
        instants = timing.commutations(self.time, self.lo_q, self.lo_qb)
        expected = self.first + PERIOD * np.arange(len(instants))
        self.assertLess(np.max(np.abs(instants - expected)), 0.05e-12)

    def test_channel_one_commutes_half_a_period_later(self):
        instants = timing.commutations(self.time, self.lo_qb, self.lo_q)
        self.assertAlmostEqual(instants[0], self.first + PERIOD / 2, delta=0.05e-12)

    def test_known_delay_on_a_ramp(self):
        ramp = 1e9 * self.time
        instants = timing.sampling_instants(self.time, self.lo_q, self.lo_qb, 1.1e-9, 8, 0.0, PERIOD)
        values = timing.sample_at(self.time, ramp, instants)
        expected = 1e9 * (self.first + 1.1e-9 + PERIOD * np.arange(8))
        self.assertLess(np.max(np.abs(values - expected)), 1e-4)

    def test_missing_commutation_fails(self):
        broken = self.lo_q.copy()
        broken[(self.time > 17e-9) & (self.time < 23e-9)] = 0.9
        with self.assertRaises(MeasureError):
            timing.sampling_instants(self.time, broken, self.lo_qb, 1e-9, 8, 0.0, PERIOD)

    def test_stopped_clock_fails(self):
        with self.assertRaises(MeasureError):
            timing.sampling_instants(self.time, np.full_like(self.time, 1.8), self.lo_qb, 1e-9, 8, 0.0, PERIOD)

    def test_instant_outside_record_fails(self):
        with self.assertRaises(MeasureError):
            timing.sample_at(self.time, self.lo_q, [70e-9])


class Spectra(unittest.TestCase):
    def test_phasor_amplitude_and_phase(self):
        index = np.arange(COUNT)
        record = 0.3 * np.cos(2 * np.pi * 7 * index / COUNT + 0.4)
        value = spectra.phasor(record, 7)
        self.assertAlmostEqual(abs(value), 0.3, places=9)
        self.assertAlmostEqual(np.angle(value), 0.4, places=9)

    def test_hd3(self):
        index = np.arange(COUNT)
        record = np.cos(2 * np.pi * 7 * index / COUNT) + 0.01 * np.cos(2 * np.pi * 21 * index / COUNT + 1)
        self.assertAlmostEqual(spectra.hd3_dbc(record, 7), -40.0, places=6)

    def test_hd3_not_second(self):
        index = np.arange(COUNT)
        record = np.cos(2 * np.pi * 7 * index / COUNT) + 0.01 * np.cos(2 * np.pi * 14 * index / COUNT)
        self.assertLess(spectra.hd3_dbc(record, 7), -200)

    def test_bin_out_of_range_fails(self):
        with self.assertRaises(MeasureError):
            spectra.phasor(np.zeros(COUNT), 64)

    def test_missing_tone_fails(self):
        with self.assertRaises(MeasureError):
            spectra.hd3_dbc(np.zeros(COUNT), 7)


class Fold(unittest.TestCase):
    """The split measurement, with the filter's leakage of 140.625 MHz left in."""

    def channels(self, delay, gains=(1.0, 1.0)):
        tones = [(21.875e6, 0.1, 0.3), (140.625e6, 0.1, -1.1)]
        instants = delay + np.arange(COUNT) / RATE
        return [synthetic.chopped_channel(instants, tones, channel, gain=gains[channel]) for channel in (0, 1)]

    def expected(self):
        return db(2 / np.pi * synthetic.butterworth(59.375e6) / synthetic.butterworth(21.875e6))

    def test_fold_at_every_phase(self):
        for delay in np.linspace(0, 2.5e-9, 6, endpoint=False):
            channel0, channel1 = self.channels(delay)
            value = mixing.fold_db(channel0, channel1, 7, 19)
            self.assertAlmostEqual(value, self.expected(), delta=0.15, msg=f"delay {delay}")

    def test_leakage_stays_in_its_own_bin(self):
        channel0, _ = self.channels(0.7e-9)
        leak = abs(spectra.phasor(channel0, 45))
        self.assertAlmostEqual(leak, 0.05 * abs(synthetic.butterworth(140.625e6)), delta=2e-3)

    def test_same_sign_channels_show_no_fold(self):
        channel0, _ = self.channels(0.7e-9)
        self.assertLess(mixing.fold_db(channel0, channel0, 7, 19), -100)

    def test_unequal_channels_either_order(self):
        channel0, channel1 = self.channels(0.7e-9)
        forward = mixing.fold_db(channel0, 0.9 * channel1, 7, 19)
        backward = mixing.fold_db(0.9 * channel1, channel0, 7, 19)
        self.assertAlmostEqual(forward, backward, places=9)
        self.assertAlmostEqual(forward, self.expected(), delta=0.15)

    def test_missing_low_tone_fails(self):
        with self.assertRaises(MeasureError):
            mixing.fold_db(np.zeros(COUNT), np.zeros(COUNT), 7, 19)


class Image(unittest.TestCase):
    """Interleaving of the two channels, each sampled a fixed delay after its own commutation."""

    def record(self, delay, gains=(1.0, 1.0), skew=0.0):
        tone = [(59.375e6, 0.2, 0.5)]
        instants0 = delay + PERIOD * np.arange(COUNT // 2)
        instants1 = instants0 + PERIOD / 2 + skew
        channel0 = synthetic.chopped_channel(instants0, tone, 0, gain=gains[0])
        channel1 = synthetic.chopped_channel(instants1, tone, 1, gain=gains[1])
        return mixing.interleave(channel0, channel1)

    def test_matched_channels_leave_no_image(self):
        for delay in (0.3e-9, 1.7e-9, 3.9e-9):
            self.assertLess(mixing.image_dbc(self.record(delay), 19), -120)

    def test_two_percent_gain_mismatch(self):
        expected = db(0.01 / 1.01)
        self.assertAlmostEqual(mixing.image_dbc(self.record(1.0e-9, (1.0, 1.02)), 19), expected, delta=0.05)
        self.assertAlmostEqual(mixing.image_dbc(self.record(1.0e-9, (1.02, 1.0)), 19), expected, delta=0.05)

    def test_image_bin(self):
        index = np.arange(COUNT)
        record = np.cos(2 * np.pi * 19 * index / COUNT) + 0.1 * np.cos(2 * np.pi * 45 * index / COUNT)
        self.assertAlmostEqual(mixing.image_dbc(record, 19), -20.0, places=6)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(MeasureError):
            mixing.interleave(np.zeros(64), np.zeros(63))


class Clock(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 40e-9, 1e-12)

    def test_duty_of_a_known_square(self):
        lo_q, lo_qb = synthetic.lo_lines(self.time, 1e-9, delay_qb=0.0)
        self.assertAlmostEqual(clock.duty_pct(self.time, lo_q, lo_qb, 2e-9, 6), 50.0, delta=0.01)

    def test_duty_holds_with_a_late_qb(self):
        # A QB late on both transitions moves both crossings by half of it
        lo_q, lo_qb = synthetic.lo_lines(self.time, 1e-9, delay_qb=10e-12)
        self.assertAlmostEqual(clock.duty_pct(self.time, lo_q, lo_qb, 2e-9, 6), 50.0, delta=0.01)

    def test_duty_of_a_short_high_phase(self):
        high = (np.mod(self.time, PERIOD) < 0.47 * PERIOD).astype(float)
        self.assertAlmostEqual(clock.duty_pct(self.time, high, 1 - high, 2e-9, 6), 47.0, delta=0.05)
        self.assertAlmostEqual(clock.duty_pct(self.time, 1 - high, high, 2e-9, 6), 53.0, delta=0.05)

    def test_skew_at_mid_swing(self):
        lo_q, lo_qb = synthetic.lo_lines(self.time, 1e-9, delay_qb=7e-12)
        self.assertAlmostEqual(clock.skew_ps(self.time, lo_q, lo_qb, 2e-9, 6), 7.0, delta=0.05)

    def test_skew_picks_the_worse_edge_in_either_order(self):
        lo_q, _ = synthetic.lo_lines(self.time, 1e-9)

        # QB that falls 3 ps late and rises 8 ps late against Q, then the reverse
        _, qb_a = synthetic.lo_lines(self.time, 1e-9, delay_qb=3e-12)
        _, qb_b = synthetic.lo_lines(self.time, 1e-9, delay_qb=8e-12)
        phase = np.mod(self.time - 1e-9, PERIOD)
        mixed = np.where((phase > PERIOD / 4) & (phase < 3 * PERIOD / 4), qb_b, qb_a)
        reverse = np.where((phase > PERIOD / 4) & (phase < 3 * PERIOD / 4), qb_a, qb_b)
        self.assertAlmostEqual(clock.skew_ps(self.time, lo_q, mixed, 2e-9, 6), 8.0, delta=0.05)
        self.assertAlmostEqual(clock.skew_ps(self.time, lo_q, reverse, 2e-9, 6), 8.0, delta=0.05)

    def test_skew_uses_each_line_own_swing(self):
        # Raised low level: timing at vdd/2 would never see these lines cross 0.855 V
        lo_q, lo_qb = synthetic.lo_lines(self.time, 1e-9, high=1.71, low=0.9, delay_qb=4e-12)
        self.assertAlmostEqual(clock.skew_ps(self.time, lo_q, lo_qb, 2e-9, 6), 4.0, delta=0.05)

    def test_crossing_level(self):
        lo_q, lo_qb = synthetic.lo_lines(self.time, 1e-9, high=1.8, low=0.9)
        self.assertAlmostEqual(clock.crossing_level(self.time, lo_q, lo_qb, 2e-9), 1.35, delta=0.002)

    def test_stopped_line_fails(self):
        lo_q, _ = synthetic.lo_lines(self.time, 1e-9)
        with self.assertRaises(MeasureError):
            clock.skew_ps(self.time, lo_q, np.full_like(self.time, 0.9), 2e-9, 6)
        with self.assertRaises(MeasureError):
            clock.duty_pct(self.time, lo_q, np.full_like(self.time, 1.8), 2e-9, 6)


class Responses(unittest.TestCase):
    def setUp(self):
        self.frequency = np.logspace(6, 10, 801)

    def test_first_order_bandwidth(self):
        value = 1 / (1 + 1j * self.frequency / 100e6)
        self.assertAlmostEqual(response.bandwidth(self.frequency, 0.8 * value) / 1e6, 100.0, delta=0.2)

    def test_butterworth_bandwidth_and_flatness(self):
        value = synthetic.butterworth(self.frequency)
        self.assertAlmostEqual(response.bandwidth(self.frequency, value) / 1e6, 115.0, delta=0.3)
        self.assertLess(response.peaking_db(self.frequency, value), 0.01)

    def test_peaking_of_a_known_section(self):
        quality = 1.31
        s = 1j * self.frequency / 115e6
        value = 1 / (s * s + s / quality + 1)
        expected = db(quality / np.sqrt(1 - 1 / (4 * quality ** 2)))
        self.assertAlmostEqual(response.peaking_db(self.frequency, value), expected, delta=0.02)

    def test_gain(self):
        self.assertAlmostEqual(response.gain_db(self.frequency, 0.5 + 0 * self.frequency), db(0.5), places=9)

    def test_no_corner_fails(self):
        with self.assertRaises(MeasureError):
            response.bandwidth(self.frequency, np.ones_like(self.frequency))

    def test_pick_code_nearest(self):
        self.assertEqual(response.pick_code({0: 150e6, 1: 120e6, 2: 104e6, 3: 90e6}, 110e6), 2)
        self.assertEqual(response.pick_code({0: 90e6, 1: 104e6, 2: 120e6, 3: 150e6}, 110e6), 1)

    def test_pick_code_tie_goes_low(self):
        self.assertEqual(response.pick_code({4: 105e6, 5: 115e6}, 110e6), 4)
        self.assertEqual(response.pick_code({4: 115e6, 5: 105e6}, 110e6), 4)

    def test_pick_code_empty_fails(self):
        with self.assertRaises(MeasureError):
            response.pick_code({}, 110e6)


class TrimSearch(unittest.TestCase):
    def test_search_files(self):
        folder = Path(tempfile.mkdtemp())
        write_search(folder)
        code, averages = trim.search(folder)
        self.assertEqual(code, 4)
        self.assertAlmostEqual(averages[4] / 1e6, 111.0, delta=0.5)
        self.assertEqual(trim.main([str(folder)]), 0)
        self.assertIn("trim_code", (folder / "trim.raw").read_text())

    def test_missing_sweep_fails(self):
        folder = Path(tempfile.mkdtemp())
        self.assertEqual(trim.main([str(folder)]), 1)
        self.assertFalse((folder / "trim.raw").exists())


class Noise(unittest.TestCase):
    def test_flat_density(self):
        frequency = np.logspace(3, 9, 601)
        value = settling.integrated_noise(frequency, 10e-9 + 0 * frequency, 100e6)
        self.assertAlmostEqual(value * 1e6, 100.0, delta=0.01)

    def test_dynamic_range(self):
        self.assertAlmostEqual(settling.dynamic_range_db(0.2, 100e-6), db(0.2 / np.sqrt(2) / 100e-6), places=9)

    def test_short_sweep_fails(self):
        with self.assertRaises(MeasureError):
            settling.integrated_noise(np.logspace(3, 7, 50), np.ones(50), 100e6)


class Settling(unittest.TestCase):
    def test_exponential(self):
        time = np.linspace(0, 1e-6, 100001)
        signal = 0.7 * (1 - np.exp(-time / 20e-9))
        expected = -20e-9 * np.log(0.01)
        self.assertAlmostEqual(settling.settling_time(time, signal, 0.7, 0.007) * 1e9, expected * 1e9, delta=0.05)

    def test_unsettled_fails(self):
        time = np.linspace(0, 1e-6, 1001)
        with self.assertRaises(MeasureError):
            settling.settling_time(time, time, 0.5, 0.01)

    def test_average(self):
        time = np.linspace(0, 10e-9, 1001)
        self.assertAlmostEqual(settling.average(time, 2 + np.sin(2 * np.pi * time / 5e-9), 0, 10e-9), 2.0, places=3)


if __name__ == "__main__":
    unittest.main(verbosity=2)
