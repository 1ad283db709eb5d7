"""Supply-induced jitter measurements"""

import numpy as np

from pitch_skew import spacing, waves

CLOCK = "v(ck_src)"
PHASE_NAMES = ["ph0", "ph90", "ph180", "ph270"]

# Source periods may differ from the nominal by this share before the clock is taken as garbled
PERIOD_TOLERANCE = 0.01


def source_rises(vectors, level, period, start, stop):
    """Rising mid-rail crossings of the clock source in [start, stop), checked to run at one period."""
    if CLOCK not in vectors or "time" not in vectors:
        raise ValueError(f"the waveform lacks time or {CLOCK}")
    rises = waves.in_window(waves.crossings(vectors["time"], vectors[CLOCK], level, rising=True), start, stop)
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} source edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    intervals = np.diff(rises)
    if np.any(np.abs(intervals - period) > PERIOD_TOLERANCE * period):
        raise ValueError(f"source periods of {intervals.min() * 1e12:.1f} to {intervals.max() * 1e12:.1f} ps,"
                         f" not {period * 1e12:.1f} ps")
    return rises


def launch_delays(vectors, level, period, start, stop):
    """Delay of each phase's rising edge from the source edge that launched it, for source edges in [start, stop).

    Returns the source rises and a table with one row an edge and one column a phase (ph0 to ph270). Each edge
    is followed from the source through the taps to its phase, so a lost or extra pulse on the way is an error.
    """
    rises = source_rises(vectors, level, period, start, stop)
    _, phases = spacing.cycle_edges(vectors, level, rises, period)
    return rises, phases - rises[:, None]


def deviations(delays):
    """Each edge's delay less the mean delay of its phase over the window.

    This is the time interval error of each phase against an ideal grid locked to the source's own edges.
    """
    delays = np.asarray(delays, float)
    if delays.ndim != 2 or delays.shape[0] < 2 or delays.shape[1] < 1:
        raise ValueError("deviations need a table of at least two edges by one or more phases")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a delay is not finite")
    return delays - delays.mean(axis=0)


def phase_peaks(delays):
    """Largest absolute deviation of each phase."""
    return np.max(np.abs(deviations(delays)), axis=0)


def worst_phase(peaks, names=PHASE_NAMES):
    """The phase with the largest peak, as (name, value)."""
    peaks = np.asarray(peaks, float)
    if peaks.ndim != 1 or len(peaks) != len(names) or len(peaks) == 0:
        raise ValueError(f"{len(names)} phase peaks are needed")
    if not np.all(np.isfinite(peaks)) or np.any(peaks < 0):
        raise ValueError("a phase peak is negative or not finite")
    worst = int(np.argmax(peaks))
    return names[worst], float(peaks[worst])


def tone_amplitude(times, values, frequency):
    """Amplitude of one tone in samples, fitted by least squares with an offset.

    The samples must span at least one period of the tone, because a shorter span cannot tell the tone from
    the offset. Samples should lie on a uniform grid, or the fit weights the densely sampled parts more.
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 4:
        raise ValueError("a tone fit needs equal time and value vectors of at least four samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("a tone fit needs finite samples")
    if not frequency > 0:
        raise ValueError("the tone's frequency must be positive")
    # Count each sample as one interval wide, so that one whole period of samples spans one period
    span = (times.max() - times.min()) * len(times) / (len(times) - 1)
    if span * frequency < 1 - 1e-6:
        raise ValueError(f"the samples span {span * frequency:.2f} periods of the tone, less than one")
    angle = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones_like(times), np.cos(angle), np.sin(angle)])
    fitted, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(fitted[1], fitted[2]))


def uniform(time, values, start, stop, step):
    """Values resampled on a uniform grid over [start, stop]."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ValueError("time and values must be equal one-dimensional vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) <= 0):
        raise ValueError("a waveform holds a value that is not finite or a time that does not rise")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} lies outside the run {time[0]:g} to {time[-1]:g}")
    grid = np.arange(start, stop + step / 2, step)
    return grid, np.interp(grid, time, values)
