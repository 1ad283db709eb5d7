"""Divider period count tests"""

import numpy as np
import pytest

from pitch_skew import divider

PERIOD = 227e-12
START = 1e-9
CYCLES = 48


def edges(spacing, first=START + 3.3 * PERIOD, stop=START + 60 * PERIOD):
    return np.arange(first, stop, spacing * PERIOD)


def test_exact_division_counts_nothing():
    for first in (START + 0.01 * PERIOD, START + 4.5 * PERIOD, START + 7.9 * PERIOD):
        assert divider.wrong_periods(edges(8, first=first), PERIOD, START, CYCLES) == 0


def test_small_jitter_counts_nothing():
    jittered = edges(8) + np.array([0.0, 3e-12, -2e-12, 4e-12, -1e-12, 2e-12, 0.0, 1e-12])[:len(edges(8))]
    assert divider.wrong_periods(jittered, PERIOD, START, CYCLES) == 0


def test_wrong_ratio_counts_every_period():
    # 48 periods hold 6 or 7 edges of a divide-by-7 and 5 intervals of a divide-by-9
    assert divider.wrong_periods(edges(7), PERIOD, START, CYCLES) == 6
    assert divider.wrong_periods(edges(9), PERIOD, START, CYCLES) == 5
    assert divider.wrong_periods(edges(4), PERIOD, START, CYCLES) == 11


def test_one_early_edge_counts_two():
    spaced = edges(8)
    split = np.sort(np.append(spaced, spaced[2] + 3 * PERIOD))
    assert divider.wrong_periods(split, PERIOD, START, CYCLES) == 2


def test_stopped_output_counts_the_missing_periods():
    assert divider.wrong_periods([], PERIOD, START, CYCLES) == 5
    stopped = edges(8)[:2]
    assert divider.wrong_periods(stopped, PERIOD, START, CYCLES) == 4
    late = edges(8, first=START + 27.3 * PERIOD)
    assert divider.wrong_periods(late, PERIOD, START, CYCLES) == 3
    gap = np.delete(edges(8), [2, 3])
    assert divider.wrong_periods(gap, PERIOD, START, CYCLES) == 3


def test_edges_outside_the_window_do_not_count():
    before = np.concatenate([START - np.array([5, 3, 2]) * PERIOD, edges(8)])
    assert divider.wrong_periods(before, PERIOD, START, CYCLES) == 0


def test_garbled_input_fails():
    for bad in ([1e-9, np.nan], [[1e-9, 2e-9]], [2e-9, 1e-9]):
        with pytest.raises(ValueError):
            divider.wrong_periods(bad, PERIOD, START, CYCLES)
    for period in (0.0, -PERIOD, np.nan):
        with pytest.raises(ValueError):
            divider.wrong_periods(edges(8), period, START, CYCLES)
    for cycles in (8, 48.0, True):
        with pytest.raises(ValueError):
            divider.wrong_periods(edges(8), PERIOD, START, cycles)
