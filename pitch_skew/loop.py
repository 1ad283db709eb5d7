"""Closed-loop measurements"""

import numpy as np

from pitch_skew import waves


def tap_errors(tap0_edges, tap4_edges):
    """Error of each tap4 edge against the nearest tap0 edge: positive when the line is too long."""
    tap0_edges, tap4_edges = np.asarray(tap0_edges, float), np.asarray(tap4_edges, float)
    if len(tap0_edges) < 2 or len(tap4_edges) < 1:
        raise ValueError("too few tap edges for a phase error")
    if np.any(np.diff(tap0_edges) <= 0):
        raise ValueError("tap0 edges are not sorted")
    index = np.clip(np.searchsorted(tap0_edges, tap4_edges), 1, len(tap0_edges) - 1)
    before, after = tap0_edges[index - 1], tap0_edges[index]
    nearest = np.where(tap4_edges - before < after - tap4_edges, before, after)
    return tap4_edges - nearest


def update_window(updates, count, end=None):
    """Start and end time of the last `count` update intervals before update index `end`."""
    updates = np.asarray(updates, float)
    end = len(updates) - 1 if end is None else end
    if count < 1 or end - count < 0 or end >= len(updates):
        raise ValueError(f"no window of {count} updates ending at update {end} in {len(updates)} updates")
    return updates[end - count], updates[end]


def values_in_window(times, values, start, stop):
    """The values whose times lie in [start, stop); an empty window is an error."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    inside = (times >= start) & (times < stop)
    if not np.any(inside):
        raise ValueError(f"no value between {start:g} and {stop:g}")
    return values[inside]


def mean_in_window(times, values, start, stop):
    """Mean of the values whose times lie in [start, stop); an empty window is an error."""
    return float(values_in_window(times, values, start, stop).mean())


def jitter_pp(edges, period, start, stop):
    """Peak-to-peak time interval error of the edges in [start, stop) against the input period."""
    inside = waves.in_window(edges, start, stop)
    if len(inside) < 8:
        raise ValueError(f"only {len(inside)} edges in the jitter window")
    cycles = np.round((inside - inside[0]) / period)
    if np.any(np.diff(cycles) != 1):
        raise ValueError("an edge is missing or doubled in the jitter window")
    return waves.peak_to_peak(waves.interval_error(inside, period))


def level_at(time, values, instant):
    """A waveform's value at one instant."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:g} lies outside the run")
    return float(np.interp(instant, time, values))


def midpoints(updates, start, stop):
    """The middle of every update interval that lies in [start, stop]."""
    updates = np.asarray(updates, float)
    inside = updates[(updates >= start) & (updates <= stop)]
    if len(inside) < 2:
        raise ValueError(f"no whole update between {start:g} and {stop:g}")
    return (inside[:-1] + inside[1:]) / 2


def settled(flags, fines, coarses, span=2):
    """Whether the lock flag stays high, coarse holds and fine moves by at most `span` units over a window."""
    flags, fines, coarses = (np.asarray(values) for values in (flags, fines, coarses))
    if not len(flags) == len(fines) == len(coarses) or len(flags) == 0:
        raise ValueError("a window needs the flag and both codes at every update")
    return bool(np.all(flags) and np.ptp(coarses) == 0 and np.ptp(fines) <= span)


def lock_decision(is_settled, static_error, saturated, limit=3e-12):
    """Locked: a settled window whose mean tap error is within the limit and whose codes are not saturated."""
    if not np.isfinite(static_error):
        raise ValueError("the static error is not finite")
    return bool(is_settled and abs(static_error) <= limit and not saturated)
