"""Known-answer tests of the alias-correction FIR."""

import contextlib
import io
import tempfile
import unittest
from pathlib import Path

import numpy as np

from calibration import fir
from calibration.fir import CalibrationError
from measure import mixing, spectra
from tests import synthetic

RATE = 200e6
PERIOD = 1 / RATE
GAIN_MISMATCH = 0.02
SKEW = 5e-12
MISMATCHED = {"gains": (1.0, 1.0 + GAIN_MISMATCH), "delays": (0.0, SKEW)}
SWAPPED = {"gains": (1.0 + GAIN_MISMATCH, 1.0), "delays": (SKEW, 0.0)}
MATCHED = {"gains": (1.0, 1.0), "delays": (0.0, 0.0)}
CALIBRATION_PAIRS = np.array([2.5e6 * k for k in range(4, 37) if k != 20])
EVALUATION_PAIRS = np.arange(10, 100) * 1e6
HEADER = " ".join(fir.COLUMNS)
TONES_MHZ = "21.875, 59.375, 140.625, 178.125"


def channel_samples(count, start, tone, channel, gains, delays):
    """Channel c's own 200 MS/s samples, chopped and sampled delays[c] late."""
    instants = start + np.arange(count) * PERIOD + channel * PERIOD / 2 + delays[channel]
    return synthetic.chopped_channel(instants, [tone], channel, on_time=delays[channel], gain=gains[channel])


def pair_records(frequencies, count, gains, delays):
    """Tone records of a synthetic pair, each phasor from a coherent record of its own channel."""
    direct = np.zeros((2, len(frequencies)), dtype=complex)
    alias = np.zeros((2, len(frequencies)), dtype=complex)
    for index, frequency in enumerate(frequencies):
        frequency_bin = round(frequency * count / RATE)
        assert abs(frequency_bin - frequency * count / RATE) < 1e-9
        for channel in (0, 1):
            low = channel_samples(count, 0.0, (frequency, 1.0, 0.0), channel, gains, delays)
            high = channel_samples(count, 0.0, (RATE - frequency, 1.0, 0.0), channel, gains, delays)
            direct[channel, index] = spectra.phasor(low, frequency_bin)
            alias[channel, index] = spectra.phasor(high, frequency_bin)
    return fir.ToneRecords(frequencies, direct, alias)


def tones(records):
    return np.concatenate([records.frequencies, RATE - records.frequencies[::-1]])


def exact_image_db(frequency, gain, skew):
    """Image of a channel whose whole timing is skew late and whose gain is 1 + gain.

    Both channels see the input at the same instants apart from the skew, so channel 1 is
    channel 0 times (1 + g) exp(-j 2 pi F dt) at the input frequency F, and the merged
    record keeps abs(1 - (1 + g) exp(-j 2 pi F dt)) / abs(1 + (1 + g) exp(-j 2 pi F dt)),
    about abs(g / 2 + j pi F dt).
    """
    ratio = (1 + gain) * np.exp(-2j * np.pi * frequency * skew)
    return 20 * np.log10(abs(1 - ratio) / abs(1 + ratio))


class RecordFile(unittest.TestCase):
    def write(self, text):
        path = Path(tempfile.mkdtemp()) / "calibration_records.txt"
        path.write_text(text)
        return path

    def row(self, frequency, alias1_re="-1"):
        return f"{frequency} 1 0 1 0 1 0 {alias1_re} 0\n"

    def test_round_trip(self):
        records = pair_records(CALIBRATION_PAIRS[:3], 80, **MISMATCHED)
        path = Path(tempfile.mkdtemp()) / "calibration_records.txt"
        fir.write_records(path, records)
        again = fir.read_records(path)
        np.testing.assert_allclose(again.frequencies, records.frequencies)
        np.testing.assert_allclose(again.direct, records.direct, rtol=1e-11)
        np.testing.assert_allclose(again.alias, records.alias, rtol=1e-11)
        print("fir: records written and read back")

    def test_columns_in_any_order_and_comments(self):
        names = list(fir.COLUMNS)
        text = "# part 1\n" + " ".join(reversed(names)) + "\n" + "0 -1 0 1 0 1 0 1 2.5e7  # tone pair\n"
        records = fir.read_records(self.write(text))
        self.assertEqual(records.frequencies[0], 25e6)
        self.assertEqual(records.alias[1, 0], -1)
        self.assertEqual(records.direct[0, 0], 1)
        print("fir: columns read by name")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(CalibrationError, "no such record file"):
            fir.read_records("/nonexistent/calibration_records.txt")
        print("fir: missing record file fails")

    def test_text_in_number_fails(self):
        with self.assertRaisesRegex(CalibrationError, ":3: alias1_re 'x' is not a number"):
            fir.read_records(self.write(HEADER + "\n" + self.row(10e6) + self.row(20e6, "x")))
        print("fir: text in a number fails")

    def test_missing_column_fails(self):
        header = HEADER.replace(" alias1_im", "")
        with self.assertRaisesRegex(CalibrationError, "missing column 'alias1_im'"):
            fir.read_records(self.write(header + "\n10e6 1 0 1 0 1 0 -1\n"))
        print("fir: missing column fails")

    def test_short_row_fails(self):
        with self.assertRaisesRegex(CalibrationError, ":3: 8 fields for 9 columns"):
            fir.read_records(self.write(HEADER + "\n" + self.row(10e6) + "20e6 1 0 1 0 1 0 -1\n"))
        print("fir: short row fails")

    def test_duplicate_frequency_fails(self):
        with self.assertRaisesRegex(CalibrationError, ":4: frequency 1e\\+07 Hz repeats line 2"):
            fir.read_records(self.write(HEADER + "\n" + self.row(10e6) + self.row(20e6) + self.row(10e6)))
        print("fir: repeated frequency fails")

    def test_bad_values_fail(self):
        cases = {
            "is nan": HEADER + "\n" + self.row(10e6, "nan"),
            "outside 0 to 1e\\+08": HEADER + "\n" + self.row(100e6),
            "outside 0 to 1e\\+08 Hz": HEADER + "\n" + self.row(-5e6),
            "channel 1 alias phasor at 1e\\+07 Hz is zero": HEADER + "\n" + self.row(10e6, "0"),
            "unknown column 'alias2_re'": HEADER + " alias2_re\n",
            "no tone pair": HEADER + "\n",
            "empty record file": "# nothing\n",
        }
        for message, text in cases.items():
            with self.subTest(message=message), self.assertRaisesRegex(CalibrationError, message):
                fir.read_records(self.write(text))
        print("fir: non-finite, out-of-range, zero alias, unknown column and empty files fail")


class KnownAnswer(unittest.TestCase):
    """A pair with 2% gain mismatch whose channel 1 runs 5 ps late, chopping and sampling."""

    @classmethod
    def setUpClass(cls):
        print("fir: building synthetic tone records")
        cls.calibration = pair_records(CALIBRATION_PAIRS, 80, **MISMATCHED)
        cls.evaluation = pair_records(EVALUATION_PAIRS, 200, **MISMATCHED)
        cls.swapped = pair_records(EVALUATION_PAIRS, 200, **SWAPPED)
        cls.coefficients = fir.fit_fir(cls.calibration.frequencies, fir.alias_target(cls.calibration))

    def test_matched_pair_needs_no_filter(self):
        matched = pair_records(CALIBRATION_PAIRS[::4], 80, **MATCHED)
        np.testing.assert_allclose(fir.alias_target(matched), 1.0, atol=1e-9)
        self.assertLess(fir.image_dbc(matched).max(), -150)
        identity = np.zeros(31)
        identity[15] = 1.0
        self.assertLess(fir.image_dbc(matched, identity).max(), -150)
        print("fir: matched channels give H1 = 1 and no image")

    def test_uncalibrated_image_is_analytic(self):
        frequencies = tones(self.evaluation)
        images = fir.image_dbc(self.evaluation)
        exact = exact_image_db(frequencies, GAIN_MISMATCH, SKEW)
        rough = 20 * np.log10(np.abs(GAIN_MISMATCH / 2 + 1j * np.pi * frequencies * SKEW))
        np.testing.assert_allclose(images, exact, atol=0.01)
        np.testing.assert_allclose(images, rough, atol=0.1)
        self.assertAlmostEqual(fir.image_dbc(self.evaluation, frequencies=[140e6])[0], -39.88, delta=0.01)
        print(f"fir: uncalibrated image {images.min():.2f} to {images.max():.2f} dBc, as abs(g/2 + j pi F dt)")

    def test_fir_removes_image(self):
        images = fir.image_dbc(self.evaluation, self.coefficients)
        worst = int(np.argmax(images))
        self.assertEqual(len(images), 180)
        self.assertLess(images.max(), -55)
        print(f"fir: after 31 taps, worst image {images[worst]:.1f} dBc at "
              f"{tones(self.evaluation)[worst] / 1e6:.0f} MHz, 10 to 190 MHz in 1 MHz steps")

    def test_swapped_channels_keep_image(self):
        before = fir.image_dbc(self.swapped)
        after = fir.image_dbc(self.swapped, self.coefficients)
        rise = after - before
        self.assertTrue(np.all((rise > 5.5) & (rise < 6.5)), f"image rises by {rise.min():.2f} to {rise.max():.2f} dB")
        print(f"fir: swapped pair, image rises by {rise.min():.2f} to {rise.max():.2f} dB, "
              f"worst {after.max():.1f} dBc")

    def test_order_of_frequencies_is_kept(self):
        forward = fir.image_dbc(self.evaluation, self.coefficients, [20e6, 180e6, 60e6])
        backward = fir.image_dbc(self.evaluation, self.coefficients, [60e6, 180e6, 20e6])
        np.testing.assert_array_equal(forward, backward[::-1])
        with self.assertRaisesRegex(CalibrationError, "no tone record at 1.055e\\+08 Hz"):
            fir.image_dbc(self.evaluation, self.coefficients, [105.5e6])
        print("fir: images returned in the order asked, unknown tone fails")

    def test_too_few_pairs_fail(self):
        target = fir.alias_target(self.calibration)
        fir.fit_fir(self.calibration.frequencies[:16], target[:16])
        with self.assertRaisesRegex(CalibrationError, "30 usable H1 points for 31 taps"):
            fir.fit_fir(self.calibration.frequencies[:15], target[:15])
        with self.assertRaisesRegex(CalibrationError, "odd number of taps"):
            fir.fit_fir(self.calibration.frequencies, target, taps=30)
        with self.assertRaisesRegex(CalibrationError, "shape"):
            fir.fit_fir(self.calibration.frequencies[:20], target)
        print("fir: too few tone pairs, even taps and mismatched shapes fail")


class TimeDomain(unittest.TestCase):
    """apply_fir on interleaved synthetic records, measured by measure.mixing.image_dbc."""

    count = 64
    start = 0.5e-9
    bins = (7, 19, 45, 57)

    @classmethod
    def setUpClass(cls):
        cls.records = pair_records(np.array([21.875e6, 59.375e6]), cls.count, **MISMATCHED)
        calibration = pair_records(CALIBRATION_PAIRS, 80, **MISMATCHED)
        cls.coefficients = fir.fit_fir(calibration.frequencies, fir.alias_target(calibration))

    def channels(self, frequency_bin):
        tone = (frequency_bin * RATE / self.count, 0.2, 0.7)
        return [channel_samples(self.count, self.start, tone, channel, **MISMATCHED) for channel in (0, 1)]

    def compare(self, coefficients, tolerance):
        measured, predicted = [], []
        for frequency_bin in self.bins:
            channel0, channel1 = self.channels(frequency_bin)
            record = fir.apply_fir(channel0, channel1, coefficients)
            measured.append(mixing.image_dbc(record, frequency_bin))
            frequency = frequency_bin * RATE / self.count
            predicted.append(fir.image_dbc(self.records, coefficients, [frequency])[0])
        np.testing.assert_allclose(measured, predicted, atol=tolerance)
        return np.array(measured)

    def test_identity_is_interleaving(self):
        channel0, channel1 = self.channels(19)
        identity = np.zeros(31)
        identity[15] = 1.0
        np.testing.assert_array_equal(fir.apply_fir(channel0, channel1), mixing.interleave(channel0, channel1))
        np.testing.assert_allclose(fir.apply_fir(channel0, channel1, identity), mixing.interleave(channel0, channel1),
                                   atol=1e-15)
        print("fir: unit middle tap returns the interleaved record")

    def test_uncalibrated_agrees(self):
        measured = self.compare(None, 0.01)
        self.assertAlmostEqual(measured[1], exact_image_db(59.375e6, GAIN_MISMATCH, SKEW), delta=0.01)
        print(f"fir: time-domain uncalibrated image {measured.round(2)} dBc at {TONES_MHZ} MHz agrees with the phasors")

    def test_calibrated_agrees(self):
        measured = self.compare(self.coefficients, 0.1)
        self.assertLess(measured.max(), -55)
        print(f"fir: time-domain calibrated image {measured.round(1)} dBc at {TONES_MHZ} MHz agrees with the phasors")

    def test_arbitrary_taps_agree(self):
        # Perturb every tap, odd offsets included, which put channel 1 into channel 0's slots
        taps = np.random.default_rng(7).normal(0, 0.01, 31)
        taps[15] += 1.0
        measured = self.compare(taps, 0.01)
        self.assertGreater(measured.max(), -45)
        print(f"fir: time-domain image with perturbed taps {measured.round(2)} dBc at {TONES_MHZ} MHz agrees with the phasors")

    def test_garbled_channels_fail(self):
        with self.assertRaisesRegex(CalibrationError, "shapes"):
            fir.apply_fir(np.zeros(64), np.zeros(63))
        with self.assertRaisesRegex(CalibrationError, "odd number of taps"):
            fir.apply_fir(np.zeros(64), np.zeros(64), np.ones(4))
        print("fir: unequal channels and even taps fail")


class CommandLine(unittest.TestCase):
    case = Path(__file__).parent / "cases" / "calibration_records.txt"

    def test_case_is_the_synthetic_pair(self):
        stored = fir.read_records(self.case)
        fresh = pair_records(CALIBRATION_PAIRS, 80, **MISMATCHED)
        np.testing.assert_allclose(stored.frequencies, fresh.frequencies)
        np.testing.assert_allclose(stored.direct, fresh.direct, rtol=1e-10)
        np.testing.assert_allclose(stored.alias, fresh.alias, rtol=1e-10)
        print(f"fir: {self.case.name} holds the 2% and 5 ps pair")

    def test_fit_and_write(self):
        folder = Path(tempfile.mkdtemp())
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = fir.main([str(self.case), "--out", str(folder / "fir.txt")])
        self.assertEqual(status, 0)
        self.assertRegex(output.getvalue(), r"calibrated image: worst -7\d\.\d\d dBc")
        records = fir.read_records(self.case)
        expected = fir.fit_fir(records.frequencies, fir.alias_target(records))
        np.testing.assert_allclose(fir.read_coefficients(folder / "fir.txt"), expected, rtol=1e-12, atol=1e-15)
        print("fir: command line wrote the fitted taps")

    def test_garbled_records_exit_nonzero(self):
        folder = Path(tempfile.mkdtemp())
        records = folder / "calibration_records.txt"
        records.write_text(HEADER + "\n10e6 1 0 1 0 1 0 -1 zero\n")
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            status = fir.main([str(records), "--out", str(folder / "fir.txt")])
        self.assertEqual(status, 1)
        self.assertIn("alias1_im 'zero' is not a number", errors.getvalue())
        self.assertFalse((folder / "fir.txt").exists())
        print("fir: command line fails on a garbled record")


if __name__ == "__main__":
    unittest.main()
