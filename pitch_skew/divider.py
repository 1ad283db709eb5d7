"""Divider period count"""

import math

import numpy as np

RATIO = 8

# An output period within this many input periods of RATIO is whole
TOLERANCE = 0.25


def wrong_periods(edges, period, start, cycles, ratio=RATIO):
    """Output periods in a window of cycles input periods from start that are not exactly ratio input periods.

    edges holds the output's rising crossings. An interval between two edges in the window counts once if it
    is not ratio periods, or as the output periods that it spans where it is longer. The stretch before the
    first edge and after the last counts the whole output periods that it holds beyond one, so an output
    that stops anywhere in the window counts.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("the edges must be one finite vector")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("the edges do not rise in time")
    if not (np.isfinite(period) and period > 0 and np.isfinite(start)):
        raise ValueError("the period must be positive and the start finite")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 2 * ratio:
        raise ValueError(f"the window must hold at least two output periods, not {cycles!r} input periods")

    # Count the intervals inside the window
    stop = start + cycles * period
    inside = edges[(edges >= start) & (edges < stop)]
    wrong = 0
    for length in np.diff(inside) / period:
        if abs(length - ratio) >= TOLERANCE:
            wrong += max(1, round(length / ratio))

    # Count the periods missing at either end
    ends = [stop - start] if len(inside) == 0 else [inside[0] - start, stop - inside[-1]]
    for gap in ends:
        wrong += max(0, math.floor((gap / period - TOLERANCE) / ratio))
    return wrong
