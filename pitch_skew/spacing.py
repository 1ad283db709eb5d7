"""Phase spacing measurements"""

from collections import namedtuple
from pathlib import Path

import numpy as np

from pitch_skew import waves

TAPS = ["v(tap0_t)", "v(xline.tap1_t)", "v(xline.tap2_t)", "v(xline.tap3_t)", "v(tap4_t)"]
PHASES = ["v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)"]
PAIRS = ["ph0 to ph90", "ph90 to ph180", "ph180 to ph270", "ph270 to ph0"]

Spread = namedtuple("Spread", "figure worst_pair mean sigma pair_figures")


def spacing_drift(segments):
    """Largest move of one segment against the mean segment over consecutive fine codes.

    segments holds one row a fine code and one column a segment or spacing. Adding fine units must move every
    segment alike (design review R5), so each segment's offset from the row's mean should not change with the
    code.
    """
    segments = np.asarray(segments, float)
    if segments.ndim != 2 or segments.shape[0] < 2 or segments.shape[1] < 2 or not np.all(np.isfinite(segments)):
        raise ValueError("spacing drift needs a finite table of two or more codes by two or more segments")
    offsets = segments - segments.mean(axis=1, keepdims=True)
    return float(np.max(offsets.max(axis=0) - offsets.min(axis=0)))


def _first_after(found, start, window, what):
    index = int(np.searchsorted(found, start, side="right"))
    if index == len(found) or found[index] - start > window:
        raise ValueError(f"{what}: no rising edge within {window * 1e12:.0f} ps of {start * 1e12:.1f} ps")
    return float(found[index])


def cycle_edges(vectors, level, source_rises, period):
    """Tap and phase times of the edges that leave the clock source at each of source_rises.

    Each tap's edge is the first rising crossing after the previous tap's, and each phase's edge the first
    after its own tap's, each within half a period, because no segment or phase buffer near lock takes longer.
    The tap0 edge must follow the source edge within one period. Returns (taps, phases), one row an edge, with columns tap0 to
    tap4 and ph0 to ph270.
    """
    missing = [name for name in ["time"] + TAPS + PHASES if name not in vectors]
    if missing:
        raise ValueError(f"the waveform lacks {', '.join(missing)}")
    if len(source_rises) < 2:
        raise ValueError("at least two source edges are needed")
    time = vectors["time"]
    tap_edges = [waves.crossings(time, vectors[name], level, rising=True) for name in TAPS]
    phase_edges = [waves.crossings(time, vectors[name], level, rising=True) for name in PHASES]
    taps, phases = [], []
    for rise in source_rises:
        row, start, window = [], float(rise), period
        for name, found in zip(TAPS, tap_edges):
            start = _first_after(found, start, window, f"{name} after the source edge at {rise * 1e12:.0f} ps")
            row.append(start)
            window = period / 2
        taps.append(row)
        phases.append([_first_after(found, tap, period / 2, f"{name} after its tap at {tap * 1e12:.1f} ps")
                       for name, found, tap in zip(PHASES, phase_edges, row)])
    return np.array(taps), np.array(phases)


def referred_spacings(phases, tap0, tap4, period):
    """Adjacent phase spacings of consecutive edges, raw and referred to lock.

    phases holds one row an edge (ph0 to ph270) and tap0 and tap4 one time an edge. Row k gives the spacings
    ph0 to ph90, ph90 to ph180 and ph180 to ph270 of edge k, and ph270 of edge k to ph0 of edge k + 1, so
    n + 1 edges give n rows. The loop holds tap4 one period after tap0, and every fine unit is split equally
    over the four segments, so the line's excess e = (tap4 - tap0) - period is taken off the first three
    spacings in quarters and the fourth is the period less their sum.
    """
    phases = np.asarray(phases, float)
    tap0, tap4 = np.asarray(tap0, float), np.asarray(tap4, float)
    if phases.ndim != 2 or phases.shape[1] != 4 or len(phases) < 2:
        raise ValueError("spacings need four phase times on each of at least two edges")
    if tap0.shape != (len(phases),) or tap4.shape != tap0.shape:
        raise ValueError("spacings need a tap0 and a tap4 time for every edge")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(tap0)) and np.all(np.isfinite(tap4))):
        raise ValueError("an edge time is not finite")
    if not period > 0:
        raise ValueError("the period must be positive")
    raw = np.empty((len(phases) - 1, 4))
    raw[:, :3] = np.diff(phases[:-1], axis=1)
    raw[:, 3] = phases[1:, 0] - phases[:-1, 3]
    if np.any(raw <= 0) or np.any(raw >= period):
        raise ValueError("the phases do not follow each other within one period")
    excess = (tap4 - tap0)[:-1] - period
    if np.any(np.abs(excess) > period / 8):
        raise ValueError(f"the line is {np.max(np.abs(excess)) * 1e12:.1f} ps from one period, too far from lock"
                         " to refer its spacings to it")
    referred = np.empty_like(raw)
    referred[:, :3] = raw[:, :3] - excess[:, None] / 4
    referred[:, 3] = period - referred[:, :3].sum(axis=1)
    return raw, referred


def settling(raw, referred, period):
    """How far the last edge is from a settled one, in seconds.

    The larger of the move of any referred spacing between the last two rows and the last ph0 period's
    distance from the source period.
    """
    raw, referred = np.asarray(raw, float), np.asarray(referred, float)
    if referred.ndim != 2 or referred.shape[1] != 4 or len(referred) < 2 or raw.shape != referred.shape:
        raise ValueError("settling needs raw and referred spacings of at least two edges")
    move = float(np.max(np.abs(referred[-1] - referred[-2])))
    return max(move, abs(float(raw[-1].sum()) - period))


def seed_spread(errors):
    """Worst pair of |mean| + 3 sigma of the spacing errors over seeds.

    errors holds one row a seed and one column a pair, each the referred spacing less a quarter period.
    Sigma is the sample deviation (n - 1). Returns the figure, the worst pair's index, and that pair's mean
    and sigma, with every pair's figure.
    """
    errors = np.asarray(errors, float)
    if errors.ndim != 2 or errors.shape[1] != 4:
        raise ValueError("the spread needs four spacing errors for every seed")
    if len(errors) < 2:
        raise ValueError("the spread needs at least two seeds")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a spacing error is not finite")
    means = errors.mean(axis=0)
    sigmas = errors.std(axis=0, ddof=1)
    figures = np.abs(means) + 3 * sigmas
    worst = int(np.argmax(figures))
    return Spread(float(figures[worst]), worst, float(means[worst]), float(sigmas[worst]), figures)


# Seed table of a run folder

TABLE_HEAD = "seed name, then spacing errors of ph0 to ph90, ph90 to ph180, ph180 to ph270 and ph270 to ph0 (ps)"


def write_table(path, rows):
    """Write (seed, name, four errors in ps) rows, one seed a line."""
    lines = [f"# {TABLE_HEAD}"]
    for seed, name, values in rows:
        lines.append(f"{seed} {name} " + " ".join(f"{value:+.4f}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Seed names and spacing errors in ps from a table written by write_table."""
    names, rows = [], []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 6:
            raise ValueError(f"{path}: a row holds {len(words)} fields, not 6: {line!r}")
        try:
            rows.append([float(word) for word in words[2:]])
        except ValueError:
            raise ValueError(f"{path}: unparsed row {line!r}") from None
        names.append(words[1])
    table = np.array(rows, float)
    if len(rows) < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: fewer than two seeds or a value that is not finite")
    return names, table
