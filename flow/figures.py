"""Flow figures from the routed design's reports."""

import math
import re
import sys
from pathlib import Path

# A slack this large means that no path was timed
UNTIMED_NS = 1e6


class ReportError(Exception):
    pass


def drc_count(text):
    """Violations listed in a detailed-route DRC report."""
    return sum(1 for line in text.splitlines() if re.match(r"\s*violation type:", line))


def route_log_count(text):
    """Violations left after the last detailed-route iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError("no 'Number of violations' line in the detailed-route log")
    return int(counts[-1])


def read_value(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"expected one '{name} = ...' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ReportError(f"unreadable {name}: {values[0]!r}") from None
    if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
        raise ReportError(f"{name} is {values[0]}, so no path was timed")
    return value


def corner_slacks(text):
    """Worst setup and hold slack in ns from one corner's timing log."""
    return read_value(text, "worst_setup_slack"), read_value(text, "worst_hold_slack")


def figures(drc_text, route_log_text, corner_texts):
    """Violations and the worst slacks over every corner."""
    violations = drc_count(drc_text)
    logged = route_log_count(route_log_text)
    if logged != violations:
        raise ReportError(f"the DRC report lists {violations} violations, the route log {logged}")
    if not corner_texts:
        raise ReportError("no corner timed")
    slacks = {corner: corner_slacks(text) for corner, text in corner_texts.items()}
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())
    return violations, setup, hold, slacks


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def main(arguments):
    if len(arguments) < 3:
        print("usage: figures.py DRC_REPORT ROUTE_LOG CORNER=TIMING_LOG...", file=sys.stderr)
        return 2
    try:
        corners = {}
        for item in arguments[2:]:
            corner, _, path = item.partition("=")
            corners[corner] = read_text(path)
        violations, setup, hold, slacks = figures(read_text(arguments[0]), read_text(arguments[1]), corners)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"flow: {corner} corner, setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
