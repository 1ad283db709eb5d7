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


def step_start(counts, zero, settle, least=4.0, largest=8, top=32):
    """Start fine code of a phase step, from the count at each fine code of the lock coarse code.

    The nearest code past `settle` whose count lies at least `least` from the zero point and is not saturated
    is taken, on the side where the line is too long (higher fine, lower count) first.
    """
    if not 0 <= settle <= top:
        raise ValueError(f"fine {settle} is outside 0 to {top}")
    for side in (1, -1):
        for offset in range(1, largest + 1):
            fine = settle + side * offset
            if not 0 <= fine <= top or fine not in counts:
                break
            error = side * (zero - counts[fine])
            if 0 < counts[fine] < 16 and error >= least:
                return fine
            if counts[fine] in (0, 16):
                break
    raise ValueError(f"no fine code within {largest} units of {settle} holds a count {least:g} from the zero point")


def update_means(updates, times, values):
    """Mean of the values in every interval between successive updates; an empty interval is an error."""
    updates, times, values = (np.asarray(array, float) for array in (updates, times, values))
    if len(updates) < 2 or np.any(np.diff(updates) <= 0):
        raise ValueError("the updates must be at least two rising times")
    return np.array([mean_in_window(times, values, start, stop) for start, stop in zip(updates[:-1], updates[1:])])


def response_area(errors, final):
    """Area between a step response and its final value, in error units times updates."""
    errors = np.asarray(errors, float)
    if len(errors) == 0 or not np.all(np.isfinite(errors)) or not np.isfinite(final):
        raise ValueError("a response needs finite errors")
    return float(np.sum(errors - final))


def model_error_pct(model_area, transistor_area):
    """Model against transistors on the area of the phase-step response, in percent of the transistors'."""
    if not (np.isfinite(model_area) and np.isfinite(transistor_area)) or transistor_area == 0:
        raise ValueError("the transistor response has no area to compare against")
    return float(abs(model_area - transistor_area) / abs(transistor_area) * 100)


def settle_update(flags, fines, span=2):
    """First update from which the lock flag stays high and fine stays within `span` units to the end."""
    flags, fines = np.asarray(flags, bool), np.asarray(fines, float)
    if len(flags) != len(fines) or len(flags) == 0:
        raise ValueError("settling needs the flag and the fine code at every update")
    for first in range(len(flags)):
        if np.all(flags[first:]) and np.ptp(fines[first:]) <= span:
            return first
    raise ValueError("the response never settles")


def coarse_step_units(coarse, bit_ps, fine_unit_ps):
    """Coarse step from a code to the next one up (down from 31) in fine units, from the bits' delays."""
    bit_ps = np.asarray(bit_ps, float)
    if len(bit_ps) != 5 or np.any(bit_ps <= 0) or not fine_unit_ps > 0:
        raise ValueError("five positive bit delays and a positive fine unit are needed")
    if not 0 <= coarse <= 31:
        raise ValueError(f"coarse {coarse} is outside 0 to 31")
    low, high = (coarse, coarse + 1) if coarse < 31 else (30, 31)

    def delay(code):
        return sum(bit_ps[bit] for bit in range(5) if code >> bit & 1)
    return float((delay(high) - delay(low)) / fine_unit_ps)
