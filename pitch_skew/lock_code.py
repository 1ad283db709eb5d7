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


def bit_weights(delays, coarse):
    """Delay added by each coarse bit at one code, each taken as the code with the bit set less the code without.

    delays maps (coarse, fine) to seconds and must hold fine 0 of the code and of its five one-bit neighbours.
    """
    weights = []
    for bit in range(5):
        high, low = coarse | 1 << bit, coarse & ~(1 << bit)
        if (high, 0) not in delays or (low, 0) not in delays:
            raise ValueError(f"bit {bit} at coarse {coarse} lacks a delay at code {high} or {low}")
        weights.append(delays[high, 0] - delays[low, 0])
    return weights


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


def delay_at(fine_delays, fine):
    """Delay at one fine code, interpolated between measured fine codes of one coarse code.

    Outside the measured codes the slope of the nearest two is carried on, within 0 to full scale.
    """
    codes = sorted(fine_delays)
    if len(codes) < 2 or not 0 <= fine <= FINE_UNITS:
        raise ValueError(f"no delay at fine {fine} from measured codes {codes}")
    delays = [fine_delays[code] for code in codes]
    if fine < codes[0]:
        return float(delays[0] - (codes[0] - fine) * (delays[1] - delays[0]) / (codes[1] - codes[0]))
    if fine > codes[-1]:
        return float(delays[-1] + (fine - codes[-1]) * (delays[-1] - delays[-2]) / (codes[-1] - codes[-2]))
    return float(np.interp(fine, codes, delays))


def fine_unit(fine_delays, low, high):
    """Mean delay a fine unit between two measured fine codes of one coarse code."""
    if not high > low or low not in fine_delays or high not in fine_delays:
        raise ValueError(f"fine codes {low} and {high} are not a measured rising pair")
    unit = (fine_delays[high] - fine_delays[low]) / (high - low)
    if not unit > 0:
        raise ValueError(f"the line does not grow from fine {low} to {high}")
    return unit


def temperature_drift(fine_delays, fine, other_delay):
    """Delay at one fine code at the other temperature less the same code's delay at the corner's."""
    return other_delay - delay_at(fine_delays, fine)


def drift_temperature(temperature, step=40.0, low=-40.0, high=125.0):
    """The temperature `step` away from a corner's, on whichever side stays within the range."""
    if not low <= temperature <= high:
        raise ValueError(f"{temperature} C lies outside {low:g} to {high:g} C")
    return temperature + step if temperature + step <= high else temperature - step
