"""Delay from clk_in to the monitor pin."""

import numpy as np

from .records import MeasureError, read_wrdata
from .timing import crossings

CK200_PERIOD_S = 5e-9
CLOCK_PERIOD_S = 2.5e-9
FIRST_EDGE_COUNT = 33
RECORDS = ("sine_small", "square")


def middle(signal):
    return 0.5 * (float(np.min(signal)) + float(np.max(signal)))


def mon_rises(time, mon):
    """Rising crossings of mon at the middle of its swing, failing if it never toggles."""
    if np.ptp(mon) < 0.5:
        raise MeasureError(f"mon swings {np.ptp(mon):.3f} V, it never toggles")
    return crossings(time, mon, middle(mon), "rise", 0.1 * np.ptp(mon))


def ck200_rises(time, lo_q, before):
    """Rising crossings of lo_q, the divider's Q line that ck200 taps, ahead of an instant."""
    rises = crossings(time, lo_q, middle(lo_q), "rise", 0.05 * np.ptp(lo_q))
    return rises[rises < before]


def mon_delay(time, clock, lo_q, mon):
    """Time from the clk_in rising crossing that clocks mon's first rise to that rise.

    The causing edge is the last clk_in rise ahead of the last lo_q rise ahead of mon, because
    the divider and the mon retiming flip-flop each act on a rising edge. mon must rise once,
    after exactly 33 ck200 rises, or the count is wrong.
    """
    time = np.asarray(time, dtype=float)
    if np.ptp(clock) < 0.1:
        raise MeasureError(f"clk_in swings {np.ptp(clock):.3f} V")
    rises = mon_rises(time, mon)
    if len(rises) != 1:
        raise MeasureError(f"mon rises {len(rises)} times, once expected")
    lo_rises = ck200_rises(time, lo_q, rises[0])
    if len(lo_rises) != FIRST_EDGE_COUNT:
        raise MeasureError(f"mon rises after {len(lo_rises)} ck200 rises, {FIRST_EDGE_COUNT} expected")
    if not np.allclose(np.diff(lo_rises), CK200_PERIOD_S, rtol=0.05):
        raise MeasureError("ck200 does not run at 200 MHz ahead of mon")
    clock_rises = crossings(time, clock, middle(clock), "rise", 0.05 * np.ptp(clock))
    clock_rises = clock_rises[clock_rises < lo_rises[-1]]
    if len(clock_rises) == 0 or lo_rises[-1] - clock_rises[-1] > CLOCK_PERIOD_S:
        raise MeasureError("no clk_in rise within a period ahead of the last ck200 rise")
    return 1e9 * (rises[0] - clock_rises[-1])


def mon_figures(folder):
    """Delay at each clock amplitude, printed under one name so that every one is judged."""
    delays = []
    for name in RECORDS:
        time, vectors = read_wrdata(folder / f"mon_{name}.dat", ["v(clk_pin)", "v(lo_q)", "v(mon)"], min_rows=1000)
        delays.append(mon_delay(time, vectors["v(clk_pin)"], vectors["v(lo_q)"], vectors["v(mon)"]))
    return delays
