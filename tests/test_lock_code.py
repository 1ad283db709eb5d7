"""Lock code tests"""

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


def test_bit_weights_take_set_less_clear_at_the_code():
    # Code 5 has bits 0 and 2 set, so those weights come from codes 4 and 1
    delays = {(code, 0): lock_code.bit_code_delay(200e-12, BITS, code) for code in (5, 4, 7, 1, 13, 21)}
    delays[4, 0] -= 1e-12
    assert lock_code.bit_weights(delays, 5) == pytest.approx([11e-12, 21e-12, 40e-12, 82e-12, 160e-12])


def test_bit_weights_need_every_neighbour():
    delays = {(code, 0): 0.0 for code in (5, 4, 7, 1, 13)}
    with pytest.raises(ValueError):
        lock_code.bit_weights(delays, 5)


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


def test_delay_at_interpolates_and_carries_the_end_slopes():
    fine_delays = {4: 234e-12, 10: 240e-12, 14: 248e-12}
    assert lock_code.delay_at(fine_delays, 12) == pytest.approx(244e-12)
    assert lock_code.delay_at(fine_delays, 15) == pytest.approx(250e-12)
    assert lock_code.delay_at(fine_delays, 2) == pytest.approx(232e-12)


def test_delay_at_refuses_codes_beyond_full_scale_or_a_lone_code():
    with pytest.raises(ValueError):
        lock_code.delay_at({4: 234e-12, 10: 240e-12}, 33)
    with pytest.raises(ValueError):
        lock_code.delay_at({4: 234e-12}, 4)


def test_drift_temperature_stays_in_range():
    assert lock_code.drift_temperature(25) == 65
    assert lock_code.drift_temperature(125) == 85
    assert lock_code.drift_temperature(-40) == 0
    assert lock_code.drift_temperature(90) == 50


def test_drift_temperature_outside_the_range_fails():
    with pytest.raises(ValueError):
        lock_code.drift_temperature(130)


def test_temperature_drift_is_other_less_corner():
    fine_delays = {0: 230e-12, 10: 240e-12, 14: 248e-12}
    assert lock_code.temperature_drift(fine_delays, 12, 239e-12) == pytest.approx(-5e-12)
    assert lock_code.temperature_drift(fine_delays, 10, 252e-12) == pytest.approx(12e-12)
    with pytest.raises(ValueError):
        lock_code.temperature_drift(fine_delays, 40, 250e-12)


def test_fine_unit_between_two_codes():
    fine_delays = {0: 230e-12, 17: 250e-12, 21: 256e-12}
    assert lock_code.fine_unit(fine_delays, 17, 21) == pytest.approx(1.5e-12)


def test_fine_unit_fails_on_a_shrinking_line_or_a_missing_code():
    with pytest.raises(ValueError):
        lock_code.fine_unit({17: 256e-12, 21: 250e-12}, 17, 21)
    with pytest.raises(ValueError):
        lock_code.fine_unit({17: 250e-12, 21: 256e-12}, 21, 17)
    with pytest.raises(ValueError):
        lock_code.fine_unit({17: 250e-12}, 17, 21)
