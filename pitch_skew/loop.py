"""Closed-loop measurements"""

import re

import numpy as np

from pitch_skew import model, waves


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


# Accumulator fractional bits of the controller
ACC_STEPS = 32

# Tracking updates compared with the model after the phase step
COMPARE_UPDATES = 8

# One line a tracking update from the co-simulation wrapper
COSIM_UPDATE = re.compile(r"^ctrl_cosim: update (\d+) at (\d+) ps coarse (\d+) fine (\d+) acc (\d+) count (\d+)"
                          r" locked ([01])$")


def step_starts(leads, counts, zero_lead, low, high, least=0.35, most=0.65):
    """Fine codes for a phase step of about half the detector's linear range on its side, nearest to half first.

    `leads` and `counts` give the tap4 lead in ps and the count at each fine code, and `low` and `high` the leads
    at which the count leaves 0 and reaches 16. A code counts when its lead lies `least` to `most` of the way from
    the zero point to the end of the linear range on its own side and its count is not saturated. The detector's
    offset ladder centres the zero point, so half of the whole range from it would land on saturation.
    """
    if not low < zero_lead < high or not np.isfinite(zero_lead):
        raise ValueError(f"the zero point {zero_lead:g} ps must lie inside the linear range {low:g} to {high:g} ps")
    if set(leads) != set(counts) or not leads:
        raise ValueError("the leads and counts must cover the same fine codes")
    found = []
    for fine, lead in leads.items():
        span = high - zero_lead if lead >= zero_lead else zero_lead - low
        share = abs(lead - zero_lead) / span
        if least <= share <= most and 0 < counts[fine] < 16:
            found.append((abs(share - 0.5), fine))
    if not found:
        raise ValueError(f"no fine code lies {least:g} to {most:g} of the way from the zero point to saturation")
    return [fine for _, fine in sorted(found)]


def update_means(updates, times, values):
    """Mean of the values in every interval between successive updates; an empty interval is an error."""
    updates, times, values = (np.asarray(array, float) for array in (updates, times, values))
    if len(updates) < 2 or np.any(np.diff(updates) <= 0):
        raise ValueError("the updates must be at least two rising times")
    return np.array([mean_in_window(times, values, start, stop) for start, stop in zip(updates[:-1], updates[1:])])


def phase_step_fine(fit, coarse, zero, period_ps, top=32):
    """Start code of the phase step at a coarse code, by the model's line and detector, and its lead and count."""
    leads = {fine: period_ps - model.line_delay(fit, coarse, fine) for fine in range(top + 1)}
    counts = {fine: model.count_at(fit.thresholds_ps, lead) for fine, lead in leads.items()}
    low, high = model.linear_range(fit)
    fine = step_starts(leads, counts, model.zero_lead(fit.thresholds_ps, zero), low, high)[0]
    return fine, leads[fine], counts[fine]


def integrator_states(records, step):
    """Fine code plus the accumulator's fraction at every record, a coarse code counting `step` units."""
    if not records:
        raise ValueError("no records")
    if not step > 0:
        raise ValueError("the coarse step must be positive")
    states = []
    for record in records:
        coarse, fine, acc = record["coarse"], record["fine"], record["acc"]
        if not (0 <= coarse <= 31 and 0 <= fine <= 32 and 0 <= acc < ACC_STEPS):
            raise ValueError(f"record {record} holds a code out of range")
        states.append((coarse - records[0]["coarse"]) * step + fine + acc / ACC_STEPS)
    return np.array(states)


def state_error_pct(model_states, transistor_states):
    """Summed difference of two integrator-state sequences from one preset, in percent of the shorter travel.

    The travel of a sequence is its summed distance from the common start. Taking the shorter of the two
    makes a loop gain twice or half the model's read alike.
    """
    model_states, transistor_states = (np.asarray(states, float) for states in (model_states, transistor_states))
    if len(model_states) != len(transistor_states) or len(model_states) < 2:
        raise ValueError("the sequences need the same length of at least two updates")
    if not (np.all(np.isfinite(model_states)) and np.all(np.isfinite(transistor_states))):
        raise ValueError("a state is not finite")
    if model_states[0] != transistor_states[0]:
        raise ValueError(f"the sequences start at {model_states[0]:g} and {transistor_states[0]:g}, not one preset")
    travel = min(np.sum(np.abs(states - states[0])) for states in (model_states, transistor_states))
    if travel == 0:
        raise ValueError("a sequence never leaves the preset")
    return float(np.sum(np.abs(model_states - transistor_states)) / travel * 100)


def uncalibrated_error(error_ps, thresholds_ps, zero, reset_zero):
    """Tap error that the loop would hold on the reset ZERO, from the error it holds on the calibrated one.

    The loop holds the lead at which the count meets ZERO, so moving ZERO from the calibrated value to the reset
    value moves the held lead by the distance between the two on the thresholds, and the error, which is
    positive for a line that is too long, by the same distance the other way.
    """
    if not np.isfinite(error_ps):
        raise ValueError("the calibrated error is not finite")
    moved = model.zero_lead(thresholds_ps, reset_zero) - model.zero_lead(thresholds_ps, zero)
    return float(error_ps - moved)


def steady_state(records, longest=32, least=12):
    """First record of the loop's steady dither and the dither's period.

    The loop is steady from the first record after which coarse, fine, accumulator, count and lock flag repeat
    with one period to the end; the repeat must fill at least three periods and `least` records.
    """
    states = [(record["coarse"], record["fine"], record["acc"], record["count"], record["locked"])
              for record in records]
    for period in range(1, longest + 1):
        span = max(3 * period, least)
        if len(states) < span + period:
            break
        if any(states[index] != states[index + period] for index in range(len(states) - span, len(states) - period)):
            continue
        first = len(states) - span
        while first > 0 and states[first - 1] == states[first - 1 + period]:
            first -= 1
        return first, period
    raise ValueError(f"the loop does not repeat itself within the last {len(states)} records")


def dither_window(period, least=6):
    """Updates in a window of whole dither periods, at least `least` long."""
    if period < 1 or least < 1:
        raise ValueError("the period and the least window must be positive")
    return period * -(-least // period)


def read_cosim_updates(text):
    """Tracking updates printed by the co-simulation wrapper, in order from update 0; anything garbled fails."""
    records = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("ctrl_cosim: update"):
            continue
        found = COSIM_UPDATE.match(line.rstrip())
        if not found:
            raise ValueError(f"line {number} cannot be parsed: {line!r}")
        update, time, coarse, fine, acc, count, locked = (int(value) for value in found.groups())
        if update != len(records):
            raise ValueError(f"line {number}: update {update} follows {len(records) - 1}")
        if records and time <= records[-1]["time_ps"]:
            raise ValueError(f"line {number}: update {update} is not later than the one before")
        if not (0 <= coarse <= 31 and 0 <= fine <= 32 and 0 <= acc < ACC_STEPS and 0 <= count <= 16):
            raise ValueError(f"line {number}: a code is out of range")
        records.append({"update": update, "time_ps": time, "coarse": coarse, "fine": fine, "acc": acc,
                        "count": count, "locked": locked})
    if not records:
        raise ValueError("the co-simulation printed no tracking update")
    return records
