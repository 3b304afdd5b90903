#!/usr/bin/env python3
"""Datasheet plots."""

import os
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import post, spectra  # noqa: E402
from measure.records import read_wrdata  # noqa: E402

RUNS = Path(os.environ.get("SIGNOFF_RUN", ROOT / "build" / "signoff" / "currentmixsplit")) / "spec"
OUTPUT = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def first_run(bench, corner):
    """The nominal run of a bench at a corner, or else its first mismatch sample."""
    for name in (corner, f"{corner}_sample_1"):
        if (RUNS / bench / name).is_dir():
            return RUNS / bench / name
    raise SystemExit(f"no run of {bench} at {corner} in {RUNS}")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUTPUT / name, dpi=80)
    plt.close(figure)
    print(f"wrote {OUTPUT / name}")


def lo_lines():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, corner in zip(axes, ("tt", "ss_cold")):
        time, vectors = read_wrdata(first_run("clock", corner) / "clock.dat", post.CLOCK_NAMES)
        window = time > time[-1] - 6e-9
        for name, label in zip(post.CLOCK_NAMES, ("lo_q", "lo_qb")):
            axis.plot(1e9 * time[window], vectors[name][window], label=label)
        axis.set_title(f"lo lines at the switch gates, {corner}")
        axis.set_xlabel("time (ns)")
        axis.grid(True)
    axes[0].set_ylabel("V")
    axes[0].legend()
    save(figure, "lo_lines.png")


def responses():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, (bench, title) in zip(axes, (("through", "reset code 3"), ("bandwidth", "after the trim search"))):
        for corner in CORNERS:
            frequency, vectors = read_wrdata(first_run(bench, corner) / f"{bench}_ch0", ["v(out0_p)", "v(out0_n)"])
            gain = np.abs(vectors["v(out0_p)"] - vectors["v(out0_n)"])
            axis.semilogx(frequency / 1e6, 20 * np.log10(gain), label=corner)
        axis.set_xlim(1, 2000)
        axis.set_ylim(-40, 5)
        axis.set_title(f"channel 0 through, {title}")
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, which="both")
    axes[0].set_ylabel("gain (dB)")
    axes[0].legend()
    save(figure, "through.png")


def spectrum():
    folder = first_run("frontend", "tt")
    time, vectors, lo_q, lo_qb = post.clocked_record(folder, "frontend.dat")
    record = post.interleaved(time, vectors, lo_q, lo_qb, post.SAMPLE_DELAY_S)
    bins = np.arange(1, post.COUNT // 2)
    levels = [abs(spectra.phasor(record, index)) for index in bins]
    reference = levels[post.SIGNAL_BIN - 1]
    figure, axis = plt.subplots(figsize=(8, 3))
    axis.stem(bins * 400 / post.COUNT, 20 * np.log10(np.maximum(levels, 1e-12) / reference), bottom=-120)
    axis.set_ylim(-110, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"interleaved 400 MS/s record, 59.375 MHz at 400 mVpp, tt ({folder.name})")
    axis.grid(True)
    save(figure, "spectrum.png")


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    lo_lines()
    responses()
    spectrum()
    return 0


if __name__ == "__main__":
    sys.exit(main())
