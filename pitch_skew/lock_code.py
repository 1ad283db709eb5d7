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


def bit_code_delay(delay_zero, bits, coarse):
    """Fine-0 delay of a coarse code from the delay at code 0 and the five bit weights."""
    if len(bits) != 5:
        raise ValueError("five bit weights are needed")
    return delay_zero + sum(bits[bit] for bit in range(5) if coarse >> bit & 1)


def search_coarse(delay_zero, bits, period, coarse_codes=32):
    """The code that the coarse search keeps, on fine-0 delays built from code 0 and the bit weights."""
    if any(not weight > 0 for weight in bits):
        raise ValueError("a coarse bit does not lengthen the line")
    return search_code([bit_code_delay(delay_zero, bits, code) for code in range(coarse_codes)], period)


def search_code(fine0, period):
    """The code that the coarse search keeps, from measured fine-0 delays in coarse order.

    The search walks up from code 0 and keeps the last code before the first one longer than the period.
    """
    fine0 = np.asarray(fine0, float)
    if len(fine0) < 2 or not np.all(np.isfinite(fine0)):
        raise ValueError("the search needs finite delays of at least two coarse codes")
    if fine0[0] > period:
        raise ValueError(f"the line at code 0 ({fine0[0] * 1e12:.1f} ps) is longer than the period")
    code = 0
    while code + 1 < len(fine0) and fine0[code + 1] <= period:
        code += 1
    return code


def fine_for_period(fine_delays, period):
    """Fine code nearest one period, interpolated between measured fine codes of one coarse code.

    fine_delays maps fine codes to seconds. Past the highest measured code the last slope is carried on.
    """
    codes = sorted(fine_delays)
    if len(codes) < 2:
        raise ValueError("at least two fine codes are needed")
    delays = np.array([fine_delays[code] for code in codes])
    if np.any(np.diff(delays) <= 0):
        raise ValueError("the fine delays do not grow with the code")
    if period < delays[0]:
        raise ValueError(f"the period lies below the delay at fine {codes[0]}")
    if period <= delays[-1]:
        fine = float(np.interp(period, delays, codes))
    else:
        slope = (delays[-1] - delays[-2]) / (codes[-1] - codes[-2])
        fine = codes[-1] + (period - delays[-1]) / slope
    if fine > FINE_UNITS + 0.5:
        raise ValueError(f"one period needs fine {fine:.1f}, beyond full scale")
    return int(round(fine))


def drift_temperatures(temperature, step=40.0, low=-40.0, high=125.0):
    """The temperatures `step` below and above a corner's that stay within the range, lower first."""
    if not low <= temperature <= high:
        raise ValueError(f"{temperature} C lies outside {low:g} to {high:g} C")
    found = [value for value in (temperature - step, temperature + step) if low <= value <= high]
    if not found:
        raise ValueError(f"no temperature {step:g} C from {temperature:g} C lies within {low:g} to {high:g} C")
    return found


def drifts(reference, others):
    """Delay at each other temperature less the reference delay, in the order given.

    A missing, non-finite or zero difference is an error, because a drift that reads as nothing would let the
    relock pass without moving.
    """
    if reference is None or not np.isfinite(reference):
        raise ValueError("no delay at the corner's temperature")
    if len(others) == 0:
        raise ValueError("no delay at another temperature")
    found = []
    for other in others:
        if other is None or not np.isfinite(other):
            raise ValueError("a drift delay is missing")
        drift = float(other - reference)
        if abs(drift) < 1e-15:
            raise ValueError("a drift of 0 ps was measured")
        found.append(drift)
    return found


def curve_codes(guess, spread=3, top=FINE_UNITS):
    """Fine codes of the lock code's curve: both ends and every code within `spread` of the guess."""
    if not 0 <= guess <= top:
        raise ValueError(f"fine guess {guess} lies outside 0 to {top}")
    near = {code for code in range(guess - spread, guess + spread + 1) if 0 <= code <= top}
    return sorted(near | {0, top})


def bracket(fine_delays, period):
    """The two consecutive measured fine codes whose delays hold the period, or None.

    fine_delays maps fine codes to seconds and must grow with the code.
    """
    codes = sorted(fine_delays)
    delays = np.array([fine_delays[code] for code in codes], float)
    if len(codes) < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("a fine curve needs finite delays at two or more codes")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("the fine delays do not grow with the code")
    for low, high, first, second in zip(codes, codes[1:], delays, delays[1:]):
        if first <= period <= second:
            return (low, high) if high == low + 1 else None
    return None


def shifted_table(fine0, fine_full, coarse, delay):
    """Fine-0 delays and fine ranges of every coarse code, moved by one offset so that `coarse` reads `delay`.

    The offset keeps every carry of the measured table, and puts the lock code's fine-0 delay on the reading
    that the fine curve starts from.
    """
    fine0, fine_full = np.asarray(fine0, float), np.asarray(fine_full, float)
    if fine0.shape != fine_full.shape or fine0.ndim != 1 or not 0 <= coarse < len(fine0):
        raise ValueError("the table needs equal delay lists that hold the lock code")
    if not (np.all(np.isfinite(fine0)) and np.all(np.isfinite(fine_full)) and np.isfinite(delay)):
        raise ValueError("the table needs finite delays")
    ranges = fine_full - fine0
    if not np.all(ranges > 0):
        raise ValueError("the fine range does not lengthen the line at every code")
    return fine0 + (delay - fine0[coarse]), ranges


def table_delay(fit, coarse, fine):
    """Line delay in ps of a code in the model's terms, from a fit's line keys in ps.

    At lock_coarse it is the piecewise-linear curve through fine_codes and fine_ps. Elsewhere the curve's shape
    is scaled to the code's own fine range and added to the code's fine-0 delay.
    """
    codes, curve = list(fit["fine_codes"]), np.asarray(fit["fine_ps"], float)
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != FINE_UNITS or len(codes) != len(curve):
        raise ValueError("the fine curve must run from fine 0 to full fine")
    if not curve[-1] > curve[0]:
        raise ValueError("the fine curve does not grow")
    if not 0 <= fine <= FINE_UNITS:
        raise ValueError(f"fine {fine} lies outside 0 to {FINE_UNITS}")
    shape = float(np.interp(fine, codes, curve)) - curve[0]
    if coarse == fit["lock_coarse"]:
        return float(curve[0] + shape)
    return float(fit["coarse_ps"][coarse] + shape * fit["fine_range_ps"][coarse] / (curve[-1] - curve[0]))


def table_code(fit, period):
    """Code of a period in seconds on a fit's line keys: the coarse search's code, then the nearest fine code."""
    coarse = search_code(np.asarray(fit["coarse_ps"], float) * 1e-12, period)
    delays = {fine: table_delay(fit, coarse, fine) * 1e-12 for fine in range(FINE_UNITS + 1)}
    if period > delays[FINE_UNITS]:
        raise ValueError(f"coarse {coarse} at full fine stays short of {period * 1e12:.1f} ps")
    return coarse, fine_for_period(delays, period)
