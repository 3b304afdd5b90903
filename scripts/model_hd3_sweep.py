#!/usr/bin/env python3
"""HD3 of each channel against input level, on the model."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import model_bench, model_run, post  # noqa: E402
from measure.records import MeasureError  # noqa: E402
from scripts import model_records  # noqa: E402

TONE_HZ = 21.875e6
LEVELS_MVPP = range(100, 801, 100)
STOP_S = 360e-9


def sweep(run_folder, out):
    """HD3 of both channels at every level; returns rows of (level, ch0, ch1)."""
    parameters = model_bench.read_parameters(Path(run_folder) / model_bench.PARAMETERS)
    executable = model_run.build(out)
    rows = []
    for level in LEVELS_MVPP:
        # Run each channel in its own through mode, then measure as the hd3 bench does
        folder = out / f"hd3_{level}mvpp"
        for channel, mode in enumerate(model_run.THROUGH):
            model_run.run(executable, parameters, [model_run.sine_source(TONE_HZ, level / 2e3)], STOP_S,
                          folder, f"hd3_ch{channel}.dat", mode)
        figures = post.hd3(folder)
        rows.append((level, figures["ch0_dbc"], figures["ch1_dbc"]))
        print(f"{level} mVpp: channel 0 {figures['ch0_dbc']:.2f} dBc, channel 1 {figures['ch1_dbc']:.2f} dBc", flush=True)
    return rows


def plot(rows, path):
    plt = model_records.pyplot()
    if plt is None:
        return
    figure, axes = plt.subplots(figsize=(5, 3.2))
    levels = [row[0] for row in rows]
    for channel in (0, 1):
        axes.plot(levels, [row[1 + channel] for row in rows], marker="o", label=f"channel {channel}")
    axes.axhline(-45, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input level (mVpp differential)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title("HD3 through, 21.875 MHz (model)")
    model_records.save(figure, axes, path)


def main():
    options = model_records.options(__doc__, "build/model_records/hd3", {"plot": "doc/plots/model_hd3.png"})
    try:
        rows = sweep(options.run, options.out)
    except MeasureError as error:
        print(f"model hd3 sweep failed: {error}", file=sys.stderr)
        return 1

    # Write the table and the plot
    model_records.write_table(options.out / "model_hd3.csv", ["level_mvpp", "ch0_dbc", "ch1_dbc"],
                              [(level, f"{ch0:.2f}", f"{ch1:.2f}") for level, ch0, ch1 in rows])
    plot(rows, options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
