"""Alias-correction FIR."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg

RATE_HZ = 200e6
TAPS = 31
GUARD_HZ = 0.5e6
MATCH_HZ = 1.0

# Record file columns. Each phasor is the complex peak amplitude at frequency_hz in the
# channel's own 200 MS/s samples (measure.spectra.phasor of that channel's record).
# Channel 1's record starts half a clock period after channel 0's, as in the interleaved
# record. direct is the response to a tone at frequency_hz, alias the fold of a tone at
# 200 MHz minus frequency_hz. Only the two channels' ratio for one tone is used, so the
# tone's own amplitude and phase may stay in when both channels come from the same run.
COLUMNS = (
    "frequency_hz",
    "direct0_re", "direct0_im", "direct1_re", "direct1_im",
    "alias0_re", "alias0_im", "alias1_re", "alias1_im",
)


class CalibrationError(Exception):
    """Tone records or taps that cannot give a filter."""


@dataclass
class ToneRecords:
    """Channel phasors of one part, tone pair by tone pair.

    frequencies has shape (N,), in Hz, strictly between 0 and 100 MHz and ascending.
    direct[c] and alias[c] are channel c's phasors, shape (2, N), as in the record file.
    """

    frequencies: np.ndarray
    direct: np.ndarray
    alias: np.ndarray

    def __post_init__(self):
        self.frequencies = np.asarray(self.frequencies, dtype=float)
        self.direct = np.asarray(self.direct, dtype=complex)
        self.alias = np.asarray(self.alias, dtype=complex)
        count = len(self.frequencies)

        # Check shapes and values
        if self.frequencies.ndim != 1 or count == 0:
            raise CalibrationError("records hold no tone pair")
        for name in ("direct", "alias"):
            if getattr(self, name).shape != (2, count):
                raise CalibrationError(f"{name} phasors have shape {getattr(self, name).shape}, not (2, {count})")
        if not np.all(np.isfinite(self.frequencies)):
            raise CalibrationError("a frequency is not finite")
        outside = (self.frequencies <= 0) | (self.frequencies >= RATE_HZ / 2)
        if np.any(outside):
            raise CalibrationError(f"frequency {self.frequencies[outside][0]:.6g} Hz is outside 0 to {RATE_HZ / 2:.6g} Hz")
        if not (np.all(np.isfinite(self.direct)) and np.all(np.isfinite(self.alias))):
            raise CalibrationError("a phasor is not finite")
        for name in ("direct", "alias"):
            zero = np.argwhere(getattr(self, name) == 0)
            if len(zero):
                channel, index = zero[0]
                raise CalibrationError(
                    f"channel {channel} {name} phasor at {self.frequencies[index]:.6g} Hz is zero")

        # Sort, refusing repeats
        order = np.argsort(self.frequencies, kind="stable")
        self.frequencies = self.frequencies[order]
        self.direct = self.direct[:, order]
        self.alias = self.alias[:, order]
        repeated = np.flatnonzero(np.diff(self.frequencies) < MATCH_HZ)
        if len(repeated):
            raise CalibrationError(f"frequency {self.frequencies[repeated[0]]:.6g} Hz is repeated")

    def common_time(self):
        """Direct and alias phasors with channel 1 referred to channel 0's sample instants.

        Channel 1 samples half a clock period later, so its own-sample phasor is turned back
        by pi f / 200 MHz. Matched channels then give equal direct phasors and opposite
        alias phasors.
        """
        turn = np.array([np.ones_like(self.frequencies), np.exp(-1j * np.pi * self.frequencies / RATE_HZ)])
        return self.direct * turn, self.alias * turn


def read_records(path):
    """Read a tone record file (COLUMNS, in any order, one tone pair a line, # comments)."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: no such record file")
    lines = [(number, line.split("#")[0].split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise CalibrationError(f"{path}: empty record file")

    # Parse the header
    header_line, header = lines[0]
    for name in header:
        if name not in COLUMNS:
            raise CalibrationError(f"{path}:{header_line}: unknown column {name!r}")
        if header.count(name) > 1:
            raise CalibrationError(f"{path}:{header_line}: column {name!r} appears twice")
    for name in COLUMNS:
        if name not in header:
            raise CalibrationError(f"{path}:{header_line}: missing column {name!r}")
    if len(lines) == 1:
        raise CalibrationError(f"{path}: no tone pair after the header")

    # Parse the rows
    table = {name: [] for name in COLUMNS}
    first_line = {}
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise CalibrationError(f"{path}:{number}: {len(fields)} fields for {len(header)} columns")
        for name, text in zip(header, fields):
            try:
                value = float(text)
            except ValueError:
                raise CalibrationError(f"{path}:{number}: {name} {text!r} is not a number") from None
            if not math.isfinite(value):
                raise CalibrationError(f"{path}:{number}: {name} is {text}")
            table[name].append(value)
        frequency = table["frequency_hz"][-1]
        if not 0 < frequency < RATE_HZ / 2:
            raise CalibrationError(f"{path}:{number}: frequency {frequency:.6g} Hz is outside 0 to {RATE_HZ / 2:.6g} Hz")
        for earlier, line in first_line.items():
            if abs(earlier - frequency) < MATCH_HZ:
                raise CalibrationError(f"{path}:{number}: frequency {frequency:.6g} Hz repeats line {line}")
        first_line[frequency] = number

    # Build the phasors
    columns = {name: np.array(values) for name, values in table.items()}
    direct = np.array([columns[f"direct{c}_re"] + 1j * columns[f"direct{c}_im"] for c in (0, 1)])
    alias = np.array([columns[f"alias{c}_re"] + 1j * columns[f"alias{c}_im"] for c in (0, 1)])
    try:
        return ToneRecords(columns["frequency_hz"], direct, alias)
    except CalibrationError as error:
        raise CalibrationError(f"{path}: {error}") from None


def write_records(path, records):
    """Write tone records in the format read_records reads."""
    rows = []
    for index, frequency in enumerate(records.frequencies):
        values = [frequency]
        for phasor in (records.direct[0, index], records.direct[1, index],
                       records.alias[0, index], records.alias[1, index]):
            values += [phasor.real, phasor.imag]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    Path(path).write_text(" ".join(COLUMNS) + "\n" + "\n".join(rows) + "\n")


def alias_target(records):
    """H1 that removes each tone's image, shape (N, 2).

    Column 0 is H1 at f, from the tone at 200 MHz minus f. Column 1 is H1 at 200 MHz
    minus f, from the tone at f. Each is minus the ratio of the two channels' phasors at
    the image (Pulseless MFP digitizer paper, section II.B, equation 4). On the merged
    grid the image of the tone at f carries channel 0's conjugate direct phasor and
    channel 1's with the opposite sign, so column 1 is conj(direct0 / direct1). Matched
    channels give 1 in both columns.
    """
    direct, alias = records.common_time()
    return np.column_stack([-alias[0] / alias[1], np.conj(direct[0] / direct[1])])


def target_points(frequencies, h1, rate=RATE_HZ):
    """Flatten H1 to frequencies on 0 to rate, from pair form (N, 2) or point form (N,)."""
    frequencies = np.asarray(frequencies, dtype=float)
    h1 = np.asarray(h1, dtype=complex)
    if frequencies.ndim != 1:
        raise CalibrationError("frequencies must be one-dimensional")
    if h1.shape == (len(frequencies), 2):
        if np.any((frequencies <= 0) | (frequencies >= rate / 2)):
            raise CalibrationError(f"pair frequencies must lie strictly between 0 and {rate / 2:.6g} Hz")
        frequencies = np.concatenate([frequencies, rate - frequencies])
        h1 = np.concatenate([h1[:, 0], h1[:, 1]])
    elif h1.shape != frequencies.shape:
        raise CalibrationError(f"H1 has shape {h1.shape} for {len(frequencies)} frequencies")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(h1))):
        raise CalibrationError("H1 or its frequencies are not finite")
    if np.any((frequencies <= 0) | (frequencies >= rate)):
        raise CalibrationError(f"H1 frequencies must lie strictly between 0 and {rate:.6g} Hz")
    return frequencies, h1


def response(coefficients, frequencies, rate=RATE_HZ):
    """Frequency response of the taps, centred on the middle tap.

    The taps are spaced 1 / (2 rate), the merged 400 MS/s grid, and act on channel 1's
    samples in their own slots of that grid, zero elsewhere.
    """
    coefficients = check_taps(coefficients)
    offsets = np.arange(len(coefficients)) - (len(coefficients) - 1) // 2
    frequencies = np.asarray(frequencies, dtype=float)
    return np.exp(-1j * np.pi * np.outer(frequencies, offsets) / rate) @ coefficients


def check_taps(coefficients):
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.ndim != 1 or len(coefficients) % 2 == 0:
        raise CalibrationError(f"the FIR needs an odd number of taps, not {coefficients.shape}")
    if not np.all(np.isfinite(coefficients)):
        raise CalibrationError("a tap is not finite")
    return coefficients


def fit_fir(frequencies, h1, taps=TAPS, rate=RATE_HZ):
    """Real taps whose response is closest to H1 in the L2 sense.

    h1 is either alias_target's (N, 2) array with the records' pair frequencies, or one value
    per frequency on 0 to rate. rate is each channel's sampling rate. The FIR runs on the
    merged grid at twice that rate, on channel 1's samples with zeros in channel 0's slots,
    and its sum is added to channel 0 (Pulseless MFP digitizer paper, section II.B,
    equation 2). Its delay is (taps - 1) / 2 slots of the merged grid (37.5 ns for 31 taps),
    so a streaming implementation delays channel 0 by the same 37.5 ns, 7.5 of its own
    samples, which moves channel 0 onto the odd slots of the merged record. Points within
    0.5 MHz of rate / 4, rate / 2 and 3 rate / 4 (50, 100 and 150 MHz) are left out, because
    a tone there or its third harmonic falls on its image.
    """
    if not isinstance(taps, (int, np.integer)) or taps < 1 or taps % 2 == 0:
        raise CalibrationError(f"the FIR needs an odd number of taps, not {taps}")
    frequencies, h1 = target_points(frequencies, h1, rate)

    # Leave out the coincident points
    keep = np.ones(len(frequencies), dtype=bool)
    for avoided in (rate / 4, rate / 2, 3 * rate / 4):
        keep &= np.abs(frequencies - avoided) >= GUARD_HZ
    frequencies, h1 = frequencies[keep], h1[keep]
    if len(frequencies) < taps:
        raise CalibrationError(
            f"{len(frequencies)} usable H1 points for {taps} taps; a {taps}-tap fit needs {taps} or more "
            f"(tone pairs at {(taps + 1) // 2} or more frequencies)")

    # Solve real and imaginary parts together
    offsets = np.arange(taps) - (taps - 1) // 2
    basis = np.exp(-1j * np.pi * np.outer(frequencies, offsets) / rate)
    coefficients, _, rank, _ = scipy.linalg.lstsq(np.vstack([basis.real, basis.imag]),
                                                  np.concatenate([h1.real, h1.imag]))
    if rank < taps:
        raise CalibrationError(f"H1 points determine only {rank} of {taps} taps")
    return coefficients


def fit_error(frequencies, h1, coefficients, rate=RATE_HZ):
    """RMS and largest abs(FIR - H1) over the given points."""
    frequencies, h1 = target_points(frequencies, h1, rate)
    error = np.abs(response(coefficients, frequencies, rate) - h1)
    return float(np.sqrt(np.mean(error ** 2))), float(np.max(error))


def image_dbc(records, coefficients=None, frequencies=None):
    """Image at 400 MS/s against the tone, for input tones at the records' frequencies.

    frequencies defaults to every tone of the records, f and 200 MHz minus f, ascending;
    each must be one of them. With H1 the FIR response (1 without coefficients), a tone at
    f leaves signal abs(D0 + H1(f) D1) and image abs(D0 - conj(H1(200 MHz - f)) D1), and
    a tone at 200 MHz minus f leaves signal abs(A0 - conj(H1(200 MHz - f)) A1) and image
    abs(A0 + H1(f) A1), where D and A are the common-time direct and alias phasors.
    """
    direct, alias = records.common_time()
    pair = records.frequencies
    if frequencies is None:
        frequencies = np.concatenate([pair, RATE_HZ - pair[::-1]])
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if coefficients is None:
        low = high = np.ones(len(pair), dtype=complex)
    else:
        low = response(coefficients, pair)
        high = response(coefficients, RATE_HZ - pair)

    images = []
    for frequency in frequencies:
        lower = np.flatnonzero(np.abs(pair - frequency) < MATCH_HZ)
        upper = np.flatnonzero(np.abs(RATE_HZ - pair - frequency) < MATCH_HZ)
        if len(lower):
            index = lower[0]
            signal = direct[0, index] + low[index] * direct[1, index]
            image = direct[0, index] - np.conj(high[index]) * direct[1, index]
        elif len(upper):
            index = upper[0]
            signal = alias[0, index] - np.conj(high[index]) * alias[1, index]
            image = alias[0, index] + low[index] * alias[1, index]
        else:
            raise CalibrationError(f"no tone record at {frequency:.6g} Hz")
        if abs(signal) == 0:
            raise CalibrationError(f"the tone at {frequency:.6g} Hz cancels in the merged record")
        images.append(20 * np.log10(max(abs(image), 1e-30) / abs(signal)))
    return np.array(images)


def apply_fir(channel0, channel1, coefficients=None):
    """Merged 400 MS/s record with channel 1 through the FIR, channel 0 first.

    The filter is applied circularly, which is exact for coherent records. It is centred on
    the middle tap, so a unit middle tap returns measure.mixing.interleave(channel0,
    channel1) exactly. This stands for the streaming form in which channel 0 is delayed by
    (taps - 1) / 2 slots.
    """
    channel0 = np.asarray(channel0, dtype=float)
    channel1 = np.asarray(channel1, dtype=float)
    if channel0.ndim != 1 or channel0.shape != channel1.shape:
        raise CalibrationError(f"channel records have shapes {channel0.shape} and {channel1.shape}")
    if not (np.all(np.isfinite(channel0)) and np.all(np.isfinite(channel1))):
        raise CalibrationError("a channel sample is not finite")
    merged = np.zeros(2 * len(channel0))
    merged[0::2] = channel0
    if coefficients is None:
        merged[1::2] = channel1
        return merged

    # Spread channel 1's filtered samples over both slots
    coefficients = check_taps(coefficients)
    if len(coefficients) > len(merged):
        raise CalibrationError(f"{len(coefficients)} taps for a record of {len(merged)} samples")
    stuffed = np.zeros(len(merged))
    stuffed[1::2] = channel1
    centre = (len(coefficients) - 1) // 2
    for index, tap in enumerate(coefficients):
        merged += tap * np.roll(stuffed, index - centre)
    return merged


def write_coefficients(path, coefficients):
    """Write the taps one a line, first tap first, after a title line."""
    coefficients = check_taps(coefficients)
    text = f"# alias-correction FIR, {len(coefficients)} taps on the 400 MS/s grid, applied to channel 1\n"
    Path(path).write_text(text + "".join(f"{tap:.15e}\n" for tap in coefficients))


def read_coefficients(path):
    """Read taps written by write_coefficients."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: no such FIR file")
    taps = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        try:
            taps.append(float(text))
        except ValueError:
            raise CalibrationError(f"{path}:{number}: {text!r} is not a number") from None
    try:
        return check_taps(taps)
    except CalibrationError as error:
        raise CalibrationError(f"{path}: {error}") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m calibration.fir",
                                     description="Fit the alias-correction FIR to a part's tone records.")
    parser.add_argument("records", help="tone record file")
    parser.add_argument("--out", required=True, help="FIR file to write")
    parser.add_argument("--taps", type=int, default=TAPS, help=f"FIR length (default {TAPS})")
    options = parser.parse_args(arguments)

    try:
        # Read and check the records
        records = read_records(options.records)
        print(f"read {len(records.frequencies)} tone pairs, {records.frequencies[0] / 1e6:.4g} to "
              f"{records.frequencies[-1] / 1e6:.4g} MHz, from {options.records}")
        before = image_dbc(records)
        print(f"uncalibrated image: worst {before.max():.2f} dBc")

        # Fit the taps
        target = alias_target(records)
        coefficients = fit_fir(records.frequencies, target, options.taps)
        rms, worst = fit_error(records.frequencies, target, coefficients)
        print(f"fitted {options.taps} taps: fit error rms {20 * np.log10(max(rms, 1e-30)):.1f} dB, "
              f"largest {20 * np.log10(max(worst, 1e-30)):.1f} dB (abs(FIR - H1))")

        # Predict the image and write the taps
        after = image_dbc(records, coefficients)
        worst_index = int(np.argmax(after))
        frequencies = np.concatenate([records.frequencies, RATE_HZ - records.frequencies[::-1]])
        print(f"calibrated image: worst {after[worst_index]:.2f} dBc at {frequencies[worst_index] / 1e6:.4g} MHz")
        write_coefficients(options.out, coefficients)
        print(f"wrote {options.out}")
    except CalibrationError as error:
        print(f"calibration.fir: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
