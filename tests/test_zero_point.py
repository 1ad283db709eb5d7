"""Zero-point count spread tests"""

import math

import numpy as np
import pytest

from pitch_skew import zero_point

DRAWS = 200000
SEED = 20261


def normal_inside(limit, sigma):
    return math.erf(limit / sigma / math.sqrt(2))


def test_ladder_is_centred_and_evenly_stepped():
    steps = zero_point.ladder(0.5)
    print("ladder", steps)
    assert len(steps) == 16
    assert steps[0] == pytest.approx(-3.75) and steps[-1] == pytest.approx(3.75)
    assert np.allclose(np.diff(steps), 0.5)


def test_ladder_without_random_offsets_follows_the_skew_alone():
    # Counts 3 to 13 need a skew within -5.5 to +5.5 steps of a 1 ps ladder
    sigma = 5.5 / 1.96
    found = zero_point.inside(zero_point.ladder(1.0), 0.0, sigma, DRAWS, SEED)
    print("inside", found)
    assert found == pytest.approx(normal_inside(5.5, sigma), abs=0.004)
    assert found == pytest.approx(0.95, abs=0.004)


def test_half_the_ladder_step_loses_instances():
    sigma = 5.5 / 1.96
    found = zero_point.inside(zero_point.ladder(0.5), 0.0, sigma, DRAWS, SEED)
    print("inside at half the step", found)
    assert found == pytest.approx(normal_inside(2.75, sigma), abs=0.004)


def test_equal_thresholds_give_no_instance_inside():
    assert zero_point.inside(np.zeros(16), 0.0, 1.0, 1000, SEED) == 0.0


def test_count_rises_with_the_skew():
    found = zero_point.counts(zero_point.ladder(1.0), 0.0, 0.0, 1, SEED, centres_ps=(-6.0, -2.2, 0.0, 2.2, 8.0))
    print("counts", found)
    assert found.tolist() == [[2, 6, 8, 10, 16]]


def test_the_worst_centre_sets_the_share_in_either_order():
    steps = zero_point.ladder(0.6)
    alone = zero_point.inside(steps, 1.0, 1.2, DRAWS, SEED, centres_ps=(0.0,))
    shifted = zero_point.inside(steps, 1.0, 1.2, DRAWS, SEED, centres_ps=(1.5,))
    both = zero_point.inside(steps, 1.0, 1.2, DRAWS, SEED, centres_ps=(0.0, 1.5))
    reverse = zero_point.inside(steps, 1.0, 1.2, DRAWS, SEED, centres_ps=(1.5, 0.0))
    print("alone", alone, "shifted", shifted, "both", both)
    assert shifted < alone
    assert both == reverse
    assert both <= shifted


def test_a_fixed_seed_repeats():
    first = zero_point.inside(zero_point.ladder(0.5), 1.0, 1.2, 5000, 7)
    assert first == zero_point.inside(zero_point.ladder(0.5), 1.0, 1.2, 5000, 7)


@pytest.mark.parametrize("arguments", [
    ([], 1.0, 1.0, 100),
    (np.zeros(16), -1.0, 1.0, 100),
    (np.zeros(16), 1.0, float("nan"), 100),
    (np.zeros(16), 1.0, 1.0, 0),
    (np.zeros(16), 1.0, 1.0, 2.5),
    ([0.0, float("inf")], 1.0, 1.0, 100),
])
def test_missing_or_garbled_input_fails(arguments):
    with pytest.raises(ValueError):
        zero_point.inside(*arguments, SEED)


def test_a_bad_ladder_step_fails():
    with pytest.raises(ValueError):
        zero_point.ladder(float("nan"))
    with pytest.raises(ValueError):
        zero_point.ladder(-0.5)
