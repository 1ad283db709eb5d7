"""Closed-loop measurement tests"""

import numpy as np
import pytest

from pitch_skew import loop

PERIOD = 250e-12


def edges(count, offset=0.0):
    return offset + PERIOD * np.arange(count)


# Tap error

def test_long_line_gives_a_positive_error():
    tap0 = edges(20)
    tap4 = tap0 + PERIOD + 2e-12
    assert np.allclose(loop.tap_errors(tap0, tap4[:-2]), 2e-12)


def test_short_line_gives_a_negative_error():
    tap0 = edges(20)
    tap4 = tap0 + PERIOD - 3e-12
    assert np.allclose(loop.tap_errors(tap0, tap4[:-2]), -3e-12)


def test_swapped_taps_flip_the_sign():
    tap0 = edges(20)
    tap4 = tap0 + 2e-12
    forward = loop.tap_errors(tap0, tap4[:-2])
    backward = loop.tap_errors(tap4, tap0[2:])
    assert np.allclose(forward, 2e-12) and np.allclose(backward, -2e-12)


def test_tap_error_needs_edges():
    with pytest.raises(ValueError):
        loop.tap_errors([1e-9], [1.2e-9])
    with pytest.raises(ValueError):
        loop.tap_errors([2e-9, 1e-9], [1.2e-9])


# Windows

def test_window_of_the_last_updates():
    updates = 2e-9 * np.arange(30)
    assert loop.update_window(updates, 8) == (2e-9 * 21, 2e-9 * 29)


def test_window_ending_early():
    updates = 2e-9 * np.arange(30)
    assert loop.update_window(updates, 8, end=12) == (2e-9 * 4, 2e-9 * 12)


def test_window_longer_than_the_run_fails():
    with pytest.raises(ValueError):
        loop.update_window(2e-9 * np.arange(5), 8)


def test_mean_in_window_uses_only_the_window():
    times = np.arange(10.0)
    values = np.where(times < 5, 100.0, 1.0)
    assert loop.mean_in_window(times, values, 5, 10) == 1.0
    with pytest.raises(ValueError):
        loop.mean_in_window(times, values, 20, 30)


# Jitter

def test_clean_phase_has_no_jitter():
    assert loop.jitter_pp(edges(40, 3e-12), PERIOD, 0, 10e-9) == pytest.approx(0, abs=1e-18)


def test_jitter_sees_a_dither_of_two_picoseconds():
    found = edges(40)
    found[10::2] += 2e-12
    assert loop.jitter_pp(found, PERIOD, 0, 10e-9) == pytest.approx(2e-12, rel=1e-6)


def test_jitter_of_unequal_phases_picks_the_worse_in_either_order():
    quiet, noisy = edges(40), edges(40)
    noisy[5::3] += 4e-12
    results = [loop.jitter_pp(e, PERIOD, 0, 10e-9) for e in (quiet, noisy)]
    assert max(results) == max(reversed(results)) == pytest.approx(4e-12, rel=1e-6)


def test_missing_edge_fails():
    found = np.delete(edges(40), 12)
    with pytest.raises(ValueError):
        loop.jitter_pp(found, PERIOD, 0, 10e-9)


def test_level_outside_the_run_fails():
    with pytest.raises(ValueError):
        loop.level_at([0, 1], [0, 1], 2)
    assert loop.level_at([0, 1], [0, 0.7], 0.5) == pytest.approx(0.35)


# Settling and lock

def test_midpoints_of_the_updates_in_a_window():
    updates = 2e-9 * np.arange(10)
    assert np.allclose(loop.midpoints(updates, 4e-9, 10e-9), [5e-9, 7e-9, 9e-9])
    with pytest.raises(ValueError):
        loop.midpoints(updates, 30e-9, 40e-9)


def test_settled_window():
    assert loop.settled([1] * 8, [12, 13, 14, 13, 12, 13, 14, 13], [5] * 8)


def test_a_low_flag_is_not_settled_wherever_it_falls():
    fines, coarses = [12] * 8, [5] * 8
    assert not loop.settled([0] + [1] * 7, fines, coarses)
    assert not loop.settled([1] * 7 + [0], fines, coarses)


def test_a_fine_swing_of_three_units_is_not_settled_in_either_order():
    flags, coarses = [1] * 8, [5] * 8
    assert not loop.settled(flags, [8, 11, 9, 9, 9, 9, 9, 9], coarses)
    assert not loop.settled(flags, [11, 8, 9, 9, 9, 9, 9, 9], coarses)
    assert loop.settled(flags, [8, 10, 9, 9, 9, 9, 9, 9], coarses)


def test_a_coarse_handover_is_not_settled():
    assert not loop.settled([1] * 8, [12] * 8, [5] * 7 + [6])


def test_settled_needs_matching_samples():
    with pytest.raises(ValueError):
        loop.settled([1] * 8, [12] * 7, [5] * 8)
    with pytest.raises(ValueError):
        loop.settled([], [], [])


def test_lock_decision():
    assert loop.lock_decision(True, -2.9e-12, False)
    assert not loop.lock_decision(True, 3.1e-12, False)
    assert not loop.lock_decision(True, -3.1e-12, False)
    assert not loop.lock_decision(False, 0.1e-12, False)
    assert not loop.lock_decision(True, 0.1e-12, True)
    with pytest.raises(ValueError):
        loop.lock_decision(True, float("nan"), False)


# Phase step

def test_step_start_takes_the_nearest_code_far_enough_from_zero():
    counts = {5: 14, 6: 12, 7: 9, 8: 3, 9: 2, 10: 0}
    assert loop.step_start(counts, 10.0, 6) == 8
    assert loop.step_start(counts, 10.0, 7) == 8
    assert loop.step_start(counts, 10.0, 6, least=1.0) == 7


def test_step_start_turns_where_the_count_saturates():
    counts = {4: 16, 5: 15, 6: 13, 7: 9, 8: 0}
    assert loop.step_start(counts, 10.0, 7) == 5


def test_step_start_turns_at_the_top_of_fine():
    counts = {28: 15, 29: 14, 30: 12, 31: 10, 32: 9}
    assert loop.step_start(counts, 10.0, 31, top=32) == 29


def test_step_start_needs_a_usable_code():
    with pytest.raises(ValueError):
        loop.step_start({5: 16, 6: 11, 7: 10, 8: 0}, 10.0, 7)
    with pytest.raises(ValueError):
        loop.step_start({6: 10}, 10.0, 40)


def test_update_means_of_a_ramp():
    updates = np.array([0.0, 2.0, 4.0, 6.0])
    times = np.arange(0.0, 6.0, 0.5)
    means = loop.update_means(updates, times, times)
    assert np.allclose(means, [0.75, 2.75, 4.75])


def test_update_means_needs_samples_in_every_interval():
    with pytest.raises(ValueError):
        loop.update_means([0.0, 2.0, 4.0], [0.5, 1.0], [1.0, 1.0])
    with pytest.raises(ValueError):
        loop.update_means([2.0, 0.0], [0.5, 1.0], [1.0, 1.0])


def test_response_area_of_a_decay():
    errors = [3.0, 3.0, 1.0, 0.0, 0.0]
    assert loop.response_area(errors, 0.0) == pytest.approx(7.0)
    assert loop.response_area(np.array(errors) + 0.5, 0.5) == pytest.approx(7.0)


def test_response_area_keeps_the_sign():
    assert loop.response_area([-2.0, -1.0, 0.0], 0.0) == pytest.approx(-3.0)


def test_response_area_rejects_a_garbled_response():
    with pytest.raises(ValueError):
        loop.response_area([], 0.0)
    with pytest.raises(ValueError):
        loop.response_area([1.0, float("nan")], 0.0)


def test_model_error_of_a_doubled_gain():
    # A loop gain twice as high halves the area of a first-order response
    assert loop.model_error_pct(3.5, 7.0) == pytest.approx(50.0)
    assert loop.model_error_pct(14.0, 7.0) == pytest.approx(100.0)


def test_model_error_is_symmetric_in_sign():
    assert loop.model_error_pct(-6.0, -5.0) == pytest.approx(20.0)


def test_model_error_needs_a_transistor_area():
    with pytest.raises(ValueError):
        loop.model_error_pct(1.0, 0.0)


def test_settle_update_of_a_late_lock():
    flags = [0, 0, 1, 0, 1, 1, 1, 1]
    fines = [20, 19, 18, 17, 17, 16, 17, 17]
    assert loop.settle_update(flags, fines) == 4


def test_settle_update_waits_for_the_code():
    flags = [1, 1, 1, 1, 1, 1]
    fines = [22, 20, 18, 17, 17, 17]
    assert loop.settle_update(flags, fines) == 2
    assert loop.settle_update(flags, fines, span=0) == 3


def test_settle_update_fails_without_lock():
    with pytest.raises(ValueError):
        loop.settle_update([0, 0, 1, 0], [3, 3, 3, 3])
    with pytest.raises(ValueError):
        loop.settle_update([1, 1], [3])


# Coarse step from bit delays

def test_coarse_step_without_a_carry():
    assert loop.coarse_step_units(4, [10.0, 21.0, 40.0, 80.0, 160.0], 0.5) == pytest.approx(20.0)


def test_coarse_step_over_a_carry():
    # 7 to 8 drops bits 0 to 2 and adds bit 3
    assert loop.coarse_step_units(7, [10.0, 21.0, 40.0, 80.0, 160.0], 0.5) == pytest.approx(2 * (80 - 71))


def test_coarse_step_at_the_top_looks_down():
    assert loop.coarse_step_units(31, [10.0, 20.0, 40.0, 80.0, 160.0], 1.0) == pytest.approx(10.0)


def test_coarse_step_rejects_bad_figures():
    with pytest.raises(ValueError):
        loop.coarse_step_units(3, [10.0, 20.0, 40.0, 80.0], 1.0)
    with pytest.raises(ValueError):
        loop.coarse_step_units(3, [10.0, -20.0, 40.0, 80.0, 160.0], 1.0)
    with pytest.raises(ValueError):
        loop.coarse_step_units(32, [10.0, 20.0, 40.0, 80.0, 160.0], 1.0)
