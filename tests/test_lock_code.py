"""Lock code tests"""

import numpy as np
import pytest

from pitch_skew import lock_code

PERIOD = 250e-12


def table(first, step, fine_range, codes):
    return {(coarse, fine): first + coarse * step + fine / 32 * fine_range
            for coarse in codes for fine in (0, 32)}


def test_coarse_guess_on_a_straight_line():
    assert lock_code.coarse_guess(150e-12, 770e-12, PERIOD) == 5
    assert lock_code.coarse_guess(300e-12, 900e-12, PERIOD) == 0
    assert lock_code.coarse_guess(100e-12, 200e-12, PERIOD) == 31


def test_coarse_guess_of_a_flat_line_fails():
    with pytest.raises(ValueError):
        lock_code.coarse_guess(300e-12, 300e-12, PERIOD)


def test_choose_puts_fine_near_mid_range():
    # Coarse 5 reaches 250 ps at fine 16, coarse 4 only at its top
    delays = table(150e-12, 20e-12, 27e-12, [4, 5, 6])
    coarse, fine = lock_code.choose(delays, 150e-12 + 5 * 20e-12 + 13.5e-12)
    assert (coarse, fine) == (5, 16)


def test_choose_takes_the_fine_code_in_the_right_direction():
    delays = table(150e-12, 20e-12, 27e-12, [5])
    assert lock_code.choose(delays, 150e-12 + 100e-12 + 27e-12 * 24 / 32) == (5, 24)
    assert lock_code.choose(delays, 150e-12 + 100e-12 + 27e-12 * 8 / 32) == (5, 8)


def test_choose_out_of_range_fails():
    with pytest.raises(ValueError):
        lock_code.choose(table(150e-12, 20e-12, 27e-12, [1, 2]), PERIOD)


def test_choose_with_a_missing_point_fails():
    delays = table(150e-12, 20e-12, 27e-12, [5])
    del delays[5, 32]
    with pytest.raises(ValueError):
        lock_code.choose(delays, PERIOD)


def test_coarse_step_in_fine_units():
    # 20 ps a coarse step over a 32-unit fine range of 32 ps is 20 units
    delays = table(150e-12, 20e-12, 32e-12, [4, 5, 6])
    assert lock_code.coarse_step_units(delays, 5) == pytest.approx(20.0)


def test_coarse_step_takes_the_lower_neighbour_at_the_top():
    delays = table(150e-12, 20e-12, 40e-12, [4, 5])
    assert lock_code.coarse_step_units(delays, 5) == pytest.approx(16.0)


def test_coarse_step_up_and_down_differ():
    delays = table(150e-12, 20e-12, 32e-12, [4, 5, 6])
    delays[6, 0] += 4e-12
    delays[6, 32] += 4e-12
    assert lock_code.coarse_step_units(delays, 5) == pytest.approx(24.0)
    assert lock_code.coarse_step_units(delays, 6) == pytest.approx(24.0)
    assert lock_code.coarse_step_units(delays, 4) == pytest.approx(20.0)


def test_coarse_step_without_a_neighbour_or_growth_fails():
    with pytest.raises(ValueError):
        lock_code.coarse_step_units(table(150e-12, 20e-12, 32e-12, [5]), 5)
    with pytest.raises(ValueError):
        lock_code.coarse_step_units(table(150e-12, -20e-12, 32e-12, [4, 5]), 4)
    with pytest.raises(ValueError):
        lock_code.coarse_step_units(table(150e-12, 20e-12, 0.0, [4, 5]), 4)


BITS = [10e-12, 21e-12, 40e-12, 82e-12, 160e-12]


def test_bit_code_delay_adds_the_set_bits():
    assert lock_code.bit_code_delay(200e-12, BITS, 0) == pytest.approx(200e-12)
    assert lock_code.bit_code_delay(200e-12, BITS, 5) == pytest.approx(250e-12)
    assert lock_code.bit_code_delay(200e-12, BITS, 31) == pytest.approx(513e-12)


def test_search_coarse_keeps_the_last_code_under_the_period():
    # Code 1 gives 240 ps and code 2 gives 251 ps
    assert lock_code.search_coarse(230e-12, BITS, PERIOD) == 1
    # Code 13 gives 242 ps and code 14 gives 253 ps
    assert lock_code.search_coarse(110e-12, BITS, PERIOD) == 13


def test_search_coarse_fails_on_a_long_line_or_a_dead_bit():
    with pytest.raises(ValueError):
        lock_code.search_coarse(251e-12, BITS, PERIOD)
    with pytest.raises(ValueError):
        lock_code.search_coarse(200e-12, [10e-12, 0.0, 40e-12, 80e-12, 160e-12], PERIOD)


def test_search_code_walks_up_from_code_0():
    assert lock_code.search_code([230e-12, 245e-12, 255e-12, 270e-12], PERIOD) == 1
    # A dip after the first long code is never reached
    assert lock_code.search_code([230e-12, 255e-12, 249e-12, 270e-12], PERIOD) == 0
    assert lock_code.search_code([100e-12, 150e-12, 200e-12, 240e-12], PERIOD) == 3


def test_search_code_fails_on_a_long_line_or_garbled_input():
    with pytest.raises(ValueError):
        lock_code.search_code([251e-12, 260e-12], PERIOD)
    with pytest.raises(ValueError):
        lock_code.search_code([230e-12], PERIOD)
    with pytest.raises(ValueError):
        lock_code.search_code([230e-12, float("nan")], PERIOD)


def test_fine_for_period_interpolates():
    fine_delays = {0: 230e-12, 10: 240e-12, 12: 243e-12, 14: 246e-12}
    assert lock_code.fine_for_period(fine_delays, 241.4e-12) == 11
    assert lock_code.fine_for_period(fine_delays, 234e-12) == 4


def test_fine_for_period_carries_the_last_slope():
    fine_delays = {0: 230e-12, 10: 240e-12, 12: 242e-12, 14: 244e-12}
    assert lock_code.fine_for_period(fine_delays, 250e-12) == 20


def test_fine_for_period_fails_out_of_range_or_flat():
    with pytest.raises(ValueError):
        lock_code.fine_for_period({0: 230e-12, 4: 234e-12}, 229e-12)
    with pytest.raises(ValueError):
        lock_code.fine_for_period({0: 230e-12, 4: 234e-12}, 300e-12)
    with pytest.raises(ValueError):
        lock_code.fine_for_period({0: 230e-12, 4: 230e-12}, 230e-12)
    with pytest.raises(ValueError):
        lock_code.fine_for_period({0: 230e-12}, 230e-12)


def test_drift_temperatures_either_side_where_in_range():
    assert lock_code.drift_temperatures(25) == [-15, 65]
    assert lock_code.drift_temperatures(125) == [85]
    assert lock_code.drift_temperatures(-40) == [0]


def test_drift_temperatures_outside_the_range_fail():
    with pytest.raises(ValueError):
        lock_code.drift_temperatures(130)
    with pytest.raises(ValueError):
        lock_code.drift_temperatures(40, step=90)


def test_drifts_are_other_less_reference_in_order():
    assert lock_code.drifts(400e-12, [393e-12, 411e-12]) == pytest.approx([-7e-12, 11e-12])
    assert lock_code.drifts(400e-12, [411e-12, 393e-12]) == pytest.approx([11e-12, -7e-12])


@pytest.mark.parametrize("reference, others", [(400e-12, [400e-12]), (None, [401e-12]), (400e-12, []),
                                               (400e-12, [float("nan")]), (400e-12, [None])])
def test_drifts_missing_or_zero_fail(reference, others):
    with pytest.raises(ValueError):
        lock_code.drifts(reference, others)


def test_curve_codes_hold_the_ends_and_the_codes_near_the_guess():
    assert lock_code.curve_codes(20) == [0, 17, 18, 19, 20, 21, 22, 23, 32]
    assert lock_code.curve_codes(1) == [0, 1, 2, 3, 4, 32]
    assert lock_code.curve_codes(32) == [0, 29, 30, 31, 32]


def test_curve_codes_refuse_a_guess_beyond_full_scale():
    with pytest.raises(ValueError):
        lock_code.curve_codes(33)


def test_bracket_finds_consecutive_codes_around_the_period():
    curve = {0: 230e-12, 8: 238e-12, 17: 247e-12, 18: 248.2e-12, 19: 249.1e-12, 20: 250.5e-12, 32: 262e-12}
    assert lock_code.bracket(curve, 250e-12) == (19, 20)
    assert lock_code.bracket(curve, 248.5e-12) == (18, 19)


def test_bracket_between_distant_codes_or_outside_is_none():
    curve = {0: 230e-12, 8: 238e-12, 17: 247e-12, 18: 248e-12, 32: 262e-12}
    assert lock_code.bracket(curve, 240e-12) is None
    assert lock_code.bracket(curve, 263e-12) is None


def test_bracket_refuses_a_curve_that_does_not_grow():
    with pytest.raises(ValueError):
        lock_code.bracket({0: 230e-12, 1: 229e-12, 32: 262e-12}, 240e-12)
    with pytest.raises(ValueError):
        lock_code.bracket({0: 230e-12}, 240e-12)


def test_shifted_table_keeps_every_carry_and_lands_on_the_reading():
    fine0 = 150e-12 + 16e-12 * np.arange(32) + np.tile([0.0, 0.5e-12], 16)
    fine_full = fine0 + 25e-12
    moved, ranges = lock_code.shifted_table(fine0, fine_full, 6, 252e-12)
    assert moved[6] == pytest.approx(252e-12)
    assert np.diff(moved) == pytest.approx(np.diff(fine0))
    assert ranges == pytest.approx(np.full(32, 25e-12))


def test_shifted_table_refuses_garbled_input():
    fine0 = np.linspace(150e-12, 650e-12, 32)
    with pytest.raises(ValueError):
        lock_code.shifted_table(fine0, fine0 - 1e-12, 6, 250e-12)
    with pytest.raises(ValueError):
        lock_code.shifted_table(fine0, fine0[:-1] + 25e-12, 6, 250e-12)
    with pytest.raises(ValueError):
        lock_code.shifted_table(fine0, fine0 + 25e-12, 32, 250e-12)


def fit_table():
    """A fit in ps whose lock code 6 bends: 1 ps a unit up to fine 16, 0.5 ps above."""
    coarse = [150.0 + 16.0 * code for code in range(32)]
    return {"lock_coarse": 6, "fine_codes": [0, 16, 32], "fine_ps": [coarse[6], coarse[6] + 16.0, coarse[6] + 24.0],
            "coarse_ps": coarse, "fine_range_ps": [48.0] * 32}


def test_table_delay_follows_the_curve_at_the_lock_code_and_scales_it_elsewhere():
    fit = fit_table()
    assert lock_code.table_delay(fit, 6, 8) == pytest.approx(254.0)
    assert lock_code.table_delay(fit, 6, 24) == pytest.approx(266.0)
    # Coarse 7 has twice the lock code's range, so every step of the shape counts double
    assert lock_code.table_delay(fit, 7, 8) == pytest.approx(262.0 + 16.0)
    assert lock_code.table_delay(fit, 7, 32) == pytest.approx(262.0 + 48.0)


def test_table_delay_refuses_a_curve_without_both_ends():
    fit = fit_table()
    fit["fine_codes"], fit["fine_ps"] = [0, 16], [246.0, 262.0]
    with pytest.raises(ValueError):
        lock_code.table_delay(fit, 6, 8)
    with pytest.raises(ValueError):
        lock_code.table_delay(fit_table(), 6, 33)


def test_table_code_searches_the_coarse_table_then_the_fine_curve():
    fit = fit_table()
    # 400 ps: coarse 15 starts at 390 ps, and its shape is scaled by 2, so 10 ps is fine 5
    assert lock_code.table_code(fit, 400e-12) == (15, 5)
    assert lock_code.table_code(fit, 250e-12) == (6, 4)


def test_table_code_past_the_longest_code_fails():
    with pytest.raises(ValueError):
        lock_code.table_code(fit_table(), 700e-12)
