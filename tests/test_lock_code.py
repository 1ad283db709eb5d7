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
