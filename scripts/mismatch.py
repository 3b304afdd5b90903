#!/usr/bin/env python3
"""Mismatch statistics."""

import csv
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corners import load  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Bench, corner and the rows read from its runs
SETS = [
    ("frontend", "ss_hot", ["image"]),
    ("frontend", "ff_cold", ["image"]),
    ("clock", "ss_cold", ["duty", "skew"]),
]

HEADER = ["row", "where", "value", "unit", "netlist"]


class MismatchError(Exception):
    pass


def set_name(bench, corner):
    return f"{bench}_{corner}"


def read_values(path):
    """Rows of a values.csv that signoff sim left, as (row, where, value, unit, netlist)."""
    if not path.is_file():
        raise MismatchError(f"no results in {path}")
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != HEADER:
        raise MismatchError(f"{path} does not start with the header {','.join(HEADER)}")
    rows = []
    for number, line in enumerate(table[1:], start=2):
        if len(line) != len(HEADER):
            raise MismatchError(f"{path}, line {number}: {len(line)} fields")
        try:
            value = float(line[2])
        except ValueError:
            raise MismatchError(f"{path}, line {number}: {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MismatchError(f"{path}, line {number}: {line[2]} is not finite")
        rows.append((line[0], line[1], value, line[3], line[4]))
    return rows


def samples_of(rows, row, corner, count):
    """Each seed's value of one row at one corner. Every seed from 1 to count must be there once."""
    found = {}
    for name, where, value, _, _ in rows:
        if name != row:
            continue
        match = re.fullmatch(rf"{re.escape(corner)} sample (\d+)", where)
        if not match:
            raise MismatchError(f"row {row}: {where!r} is not a sample at {corner}")
        seed = int(match.group(1))
        if seed in found:
            raise MismatchError(f"row {row}: seed {seed} appears twice")
        found[seed] = value
    if sorted(found) != list(range(1, count + 1)):
        raise MismatchError(f"row {row} at {corner}: seeds {sorted(found)}, not 1 to {count}")
    return found


def margin(value, low, high):
    bars = ([] if low is None else [value - low]) + ([] if high is None else [high - value])
    if not bars:
        raise MismatchError("a row without a limit has no worst sample")
    return min(bars)


def summary(values, low, high):
    """Mean, sample sigma, and the (seed, value) with the least margin to the limits."""
    if len(values) < 2:
        raise MismatchError("a sigma needs two samples or more")
    numbers = list(values.values())
    worst = min(values.items(), key=lambda item: (margin(item[1], low, high), item[0]))
    return statistics.fmean(numbers), statistics.stdev(numbers), worst


def limit_text(low, high):
    parts = ([] if low is None else [f">= {low:g}"]) + ([] if high is None else [f"<= {high:g}"])
    return " and ".join(parts)


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def read_limits(config):
    """Limits and figure of every row, from the configuration and the files it includes."""
    _, rows = load(config)
    return {row["name"]: (row["figure"], row.get("min"), row.get("max"), row.get("unit", "")) for row in rows}


def collect(limits, folder, count):
    """Statistics of every set, or the reason that a set has none."""
    results = []
    for bench, corner, names in SETS:
        name = set_name(bench, corner)
        status = (folder / f"{name}.status").read_text().strip() if (folder / f"{name}.status").is_file() else "not run"
        try:
            rows = read_values(folder / name / "spec" / "values.csv")
            found = {row: samples_of(rows, row, corner, count) for row in names}
            error = ""
        except MismatchError as problem:
            found, error = {}, str(problem)
        results.append((bench, corner, names, found, status, error))
    return results


def own_record(folder, name):
    """The first line of a set's own record file, or None when the set has none."""
    path = folder / name
    if not path.is_file():
        return None
    text = path.read_text().strip()
    if not text:
        raise MismatchError(f"{path} is empty")
    return text.splitlines()[0]


def cpu_minutes(folder, name):
    path = folder / f"{name}.time"
    if not path.is_file():
        return None
    words = path.read_text().split()[-3:]
    return (float(words[0]) + float(words[1])) / 60


def write(config, folder, output, count):
    limits = read_limits(config)
    results = collect(limits, folder, count)
    if not (folder / "run.txt").is_file():
        raise MismatchError(f"no run is recorded in {folder}")
    stamp = (folder / "run.txt").read_text().strip()

    # Summary of every figure
    lines = [
        "Mismatch runs",
        "=============",
        "",
        f"Generated by ``make mismatch`` (scripts/mismatch.py) from the run of {stamp},",
        f"{count} fixed-seed mismatch samples per set. The mixers are simulated from their",
        "capacitance-only extraction and every other cell from its schematic.",
        "",
        "The long mismatch set runs the frontend bench at ss_hot and ff_cold and the clock bench at",
        "ss_cold. Sample k draws seed k at every corner, so a seed names the same mismatch draw in",
        "each set. Sigma is the sample standard deviation, and the worst sample is the one with the",
        "least margin to the row's limit.",
        "",
        "You run the whole set with ``make mismatch`` (JOBS simulations at a time, two by default), and a short",
        "check of the machinery with ``make mismatch MISMATCH_SAMPLES=2``. The CPU time of each set",
        "is given with its samples below.",
        "",
        "Summary",
        "-------",
        "",
    ]
    summary_rows, failures = [], []
    for bench, corner, names, found, status, error in results:
        name = set_name(bench, corner)
        if error:
            failures.append(f"{name}: {error} (signoff sim exit status {status}, log in {folder / name}.log)")
        for row in names:
            figure, low, high, unit = limits[row]
            if not found:
                summary_rows.append([f"{figure} ({row})", corner, "not measured", "", "", "", limit_text(low, high)])
                continue
            mean, sigma, (seed, value) = summary(found[row], low, high)
            summary_rows.append([f"{figure} ({row})", corner, f"{mean:.5g} {unit}".strip(), f"{sigma:.3g}",
                                 f"{value:.5g} (seed {seed})", str(len(found[row])), limit_text(low, high)])
    lines += table(["Figure", "Corner", "Mean", "Sigma", "Worst", "Samples", "Limit"], summary_rows)

    # Every sample
    for bench, corner, names, found, status, error in results:
        name = set_name(bench, corner)
        minutes = cpu_minutes(folder, name)
        title = f"{bench} at {corner}"
        lines += [title, "-" * len(title), ""]
        command = own_record(folder, f"{name}.cmd") or f"signoff sim signoff/currentmixsplit.toml {bench} --corner {corner} --samples {count}"
        lines.append(f"``{command}`` exited with status {status}"
                     + (f" after {minutes:.1f} CPU minutes." if minutes is not None else "."))
        if started := own_record(folder, f"{name}.run.txt"):
            lines.append(f"The set started {started}.")
        lines.append("")
        if not found:
            lines += [f"No figures: {error}", ""]
            continue
        header = ["Seed"] + [f"{limits[row][0].split('.')[1]} ({limits[row][3]})" if limits[row][3] else limits[row][0].split(".")[1] for row in names]
        seeds = sorted(found[names[0]])
        lines += table(header, [[str(seed)] + [f"{found[row][seed]:.5g}" for row in names] for seed in seeds])

    # Sets that gave no figures
    if failures:
        lines += ["Failed sets", "-----------", ""]
        lines += [f"- {failure}" for failure in failures] + [""]
    output.write_text("\n".join(lines))
    return failures


def main(arguments):
    if arguments == ["sets"]:
        print(" ".join(f"{bench}:{corner}" for bench, corner, _ in SETS))
        return 0
    if len(arguments) != 5 or arguments[0] != "write":
        print("usage: mismatch.py sets | write CONFIG RUN_FOLDER OUTPUT SAMPLES", file=sys.stderr)
        return 2
    config, folder, output, count = arguments[1], Path(arguments[2]), Path(arguments[3]), int(arguments[4])
    print(f"reading {count} samples per set from {folder}")
    try:
        failures = write(config, folder, output, count)
    except MismatchError as problem:
        print(f"FAILED {problem}", file=sys.stderr)
        return 1
    print(f"wrote {output}")
    for failure in failures:
        print(f"FAILED {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
