"""Code of one period of line delay"""

import numpy as np

FINE_UNITS = 32
MID_FINE = 16


def coarse_guess(low, high, period, coarse_codes=32):
    """Coarse code whose mid-fine delay lies nearest the period, on a straight line between the end codes."""
    if not high > low:
        raise ValueError("the line delay does not grow from the lowest to the highest code")
    step = (high - low) / (coarse_codes - 1)
    return int(np.clip(round((period - low) / step), 0, coarse_codes - 1))


def choose(delays, period):
    """The coarse and fine code that give one period, from delays at fine 0 and full fine of a few coarse codes.

    delays maps (coarse, fine) to seconds. Of the coarse codes whose fine range holds the period, the one
    that puts the fine code nearest mid-range is taken, so the loop has room both ways.
    """
    found = []
    for coarse in sorted({coarse for coarse, _ in delays}):
        low, high = delays.get((coarse, 0)), delays.get((coarse, FINE_UNITS))
        if low is None or high is None:
            raise ValueError(f"coarse {coarse} lacks a delay at fine 0 or full fine")
        if not high > low:
            raise ValueError(f"the fine range of coarse {coarse} does not grow")
        if low <= period <= high:
            fine = int(round((period - low) / (high - low) * FINE_UNITS))
            found.append((abs(fine - MID_FINE), coarse, fine))
    if not found:
        raise ValueError(f"no measured code reaches {period * 1e12:.1f} ps")
    _, coarse, fine = min(found)
    return coarse, fine


def coarse_step_units(delays, coarse):
    """Coarse step at one code in units of that code's fine step, from delays at fine 0 and full fine.

    The step is taken to the next code up, or to the next code down where the code above was not measured.
    """
    low, high = delays.get((coarse, 0)), delays.get((coarse, FINE_UNITS))
    if low is None or high is None:
        raise ValueError(f"coarse {coarse} lacks a delay at fine 0 or full fine")
    if not high > low:
        raise ValueError(f"the fine range of coarse {coarse} does not grow")
    if (coarse + 1, 0) in delays:
        step = delays[coarse + 1, 0] - low
    elif (coarse - 1, 0) in delays:
        step = low - delays[coarse - 1, 0]
    else:
        raise ValueError(f"no neighbour of coarse {coarse} was measured")
    if not step > 0:
        raise ValueError(f"the coarse step at {coarse} does not lengthen the line")
    return step / ((high - low) / FINE_UNITS)
