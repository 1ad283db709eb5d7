"""Detector dead band tests"""

import numpy as np
import pytest

from pitch_skew import model

EVEN = tuple(0.25 * index - 1.875 for index in range(16))


def test_even_ladder_has_one_step():
    assert model.dead_band(EVEN, 8) == pytest.approx(0.25)


def test_review_example_at_ss():
    # Thresholds at -0.31 and +2.15 ps around the zero point leave 2.46 ps
    thresholds = [-4.0, -3.2, -2.4, -1.6, -1.1, -0.7, -0.31, 2.15, 2.6, 3.1, 3.5, 4.0, 4.4, 5.0, 5.5, 6.0]
    assert model.dead_band(thresholds, 7) == pytest.approx(2.46)


def test_either_order_and_either_side():
    wide_below = [-8.0, -7.0, -6.0, -5.0, -4.0, -3.0, -2.9, -0.2, 0.1, 0.3, 0.6, 0.8, 1.0, 1.2, 1.4, 8.0]
    wide_above = sorted(-value for value in wide_below)
    assert model.dead_band(wide_below, 8) == pytest.approx(2.7)
    assert model.dead_band(list(reversed(wide_below)), 8) == pytest.approx(2.7)
    assert model.dead_band(wide_above, 8) == pytest.approx(2.7)


def test_gaps_beyond_the_span_do_not_count():
    thresholds = [-20.0] + [0.2 * index - 1.5 for index in range(14)] + [20.0]
    assert model.dead_band(thresholds, 8) == pytest.approx(0.2)


def test_gap_holding_the_zero_point_counts_in_full():
    thresholds = [-12.0, -11.0, -10.0, -9.0, -8.0, -7.0, -6.0, -5.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0]
    assert model.dead_band(thresholds, 8) == pytest.approx(10.0)


def test_span_scales_the_window():
    thresholds = [-9.0, -8.0, -7.0, -6.0, -5.0, -4.0, -2.5, -0.5, 0.5, 2.5, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0]
    assert model.dead_band(thresholds, 8) == pytest.approx(2.0)
    assert model.dead_band(thresholds, 8, span_ps=1.0) == pytest.approx(1.0)


def test_missing_or_garbled_thresholds_fail():
    for bad in ([], [0.5], [0.0, np.nan, 1.0], [-1.0, np.inf, 2.0]):
        with pytest.raises(ValueError):
            model.dead_band(bad, 1)
    with pytest.raises(ValueError):
        model.dead_band(["a", "b", "c"], 1)
    with pytest.raises(ValueError):
        model.dead_band(EVEN, 16)
    with pytest.raises(ValueError):
        model.dead_band(EVEN, 8, span_ps=0)
