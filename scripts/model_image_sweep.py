#!/usr/bin/env python3
"""Image from 10 to 190 MHz before and after the FIR, on the model."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from calibration import fir  # noqa: E402
from measure import model_bench, model_run  # noqa: E402
from measure.records import MeasureError  # noqa: E402
from scripts import model_records  # noqa: E402


SPECTRUM_BIN = 24


def sweep(run_folder, out):
    """Images by input frequency before and after calibration, the taps and the tone runs."""
    parameters = model_bench.read_parameters(Path(run_folder) / model_bench.PARAMETERS)
    executable = model_run.build(out)
    print(f"running {len(model_run.TONE_BINS)} tones from {run_folder}", flush=True)
    runs = model_run.tone_runs(executable, parameters, out / "tones")
    records, coefficients, before, after = model_run.calibrate(runs)
    fir.write_records(out / "model_tone_records.txt", records)
    fir.write_coefficients(out / "model_fir.txt", coefficients)
    return before, after, runs, coefficients


def plot(before, after, path):
    plt = model_records.pyplot()
    if plt is None:
        return
    figure, axes = plt.subplots(figsize=(5, 3.2))
    frequencies = sorted(before)
    axes.plot([f / 1e6 for f in frequencies], [before[f] for f in frequencies], marker=".", label="uncalibrated")
    axes.plot([f / 1e6 for f in frequencies], [after[f] for f in frequencies], marker=".", label="31-tap FIR")
    axes.axhline(-34, color="gray", linestyle="--", linewidth=0.8)
    axes.axhline(-55, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Input frequency (MHz)")
    axes.set_ylabel("Image (dBc)")
    axes.set_title("Image of the interleaved pair (model)")
    model_records.save(figure, axes, path)


def plot_spectrum(runs, coefficients, path):
    """Interleaved spectrum of one tone before and after the FIR."""
    plt = model_records.pyplot()
    if plt is None:
        return
    import numpy as np

    channel0, channel1 = runs[SPECTRUM_BIN]
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for taps, label in ((None, "uncalibrated"), (coefficients, "31-tap FIR")):
        merged = fir.apply_fir(channel0, channel1, taps)
        spectrum = np.abs(np.fft.rfft(merged)) * 2 / len(merged)
        frequency = np.arange(len(spectrum)) * 400e6 / len(merged)
        axes.plot(frequency / 1e6, 20 * np.log10(np.maximum(spectrum / spectrum.max(), 1e-9)), marker=".", label=label)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-160, 5)
    axes.set_title(f"Interleaved spectrum, {SPECTRUM_BIN * 2.5:g} MHz tone (model)")
    model_records.save(figure, axes, path)


def main():
    options = model_records.options(__doc__, "build/model_records/image",
                                    {"plot": "doc/plots/model_image.png", "spectrum": "doc/plots/model_spectrum.png"})
    try:
        before, after, runs, coefficients = sweep(options.run, options.out)
    except MeasureError as error:
        print(f"model image sweep failed: {error}", file=sys.stderr)
        return 1

    # Write the table and the plot
    model_records.write_table(options.out / "model_image.csv", ["frequency_mhz", "uncalibrated_dbc", "calibrated_dbc"],
                              [(f"{frequency / 1e6:.1f}", f"{before[frequency]:.2f}", f"{after[frequency]:.2f}")
                               for frequency in sorted(before)])
    worst = max(after, key=after.get)
    print(f"worst image {max(before.values()):.2f} dBc uncalibrated, {after[worst]:.2f} dBc at {worst / 1e6:.1f} MHz calibrated")
    plot(before, after, options.plot)
    plot_spectrum(runs, coefficients, options.spectrum)
    return 0


if __name__ == "__main__":
    sys.exit(main())
