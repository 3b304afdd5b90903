"""Steps shared by the model record scripts."""

import argparse
import csv
from pathlib import Path


def options(description, out, plots):
    """Parse the run folder, the working folder and the plot paths, and make the folder."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", help="run folder of one model bench sample (holds model.parameters)")
    parser.add_argument("--out", default=out, help="working folder and table")
    for name, path in plots.items():
        parser.add_argument(f"--{name}", default=path)
    parsed = parser.parse_args()
    parsed.out = Path(parsed.out)
    parsed.out.mkdir(parents=True, exist_ok=True)
    return parsed


def write_table(path, header, rows):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path}")


def pyplot():
    """matplotlib's pyplot on a file backend, or None where it is not installed."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("matplotlib is not installed, no plot written")
        return None
    return plt


def save(figure, axes, path):
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    print(f"wrote {path}")
