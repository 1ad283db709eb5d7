"""Zero-point count spread tests"""

import math
from pathlib import Path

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


# Ladder loads read from a netlist

def ladder_text(loads):
    lines = ["* Offset ladder"]
    for index, load in enumerate(loads):
        node = f"arb_q{index}" if load < 0 else f"arb_qb{index}"
        lines.append(f"Coff{index} {node} vss {{{abs(load):.4f}e-15*cap_scale}} $ step {index}")
    return "\n".join(lines) + "\n"


def test_the_project_ladder_is_antisymmetric_and_rises():
    text = (Path(__file__).resolve().parent.parent / "circuits" / "dll_detector.sp").read_text()
    loads = zero_point.ladder_loads(text)
    print("loads", loads)
    assert len(loads) == 16
    assert np.all(np.diff(loads) > 0)
    assert np.allclose(loads, -loads[::-1])


def test_a_load_on_q_reads_negative():
    loads = zero_point.ladder_loads(ladder_text([-0.5] + [0.1 * index for index in range(1, 16)]))
    assert loads[0] == pytest.approx(-0.5) and loads[1] == pytest.approx(0.1) and loads[15] == pytest.approx(1.5)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Coff3 arb_qb3", "Coff3 arb_qb4"),
    lambda text: text.replace("Coff5 arb_qb5 vss {0.5000e-15*cap_scale}", "Coff5 arb_qb5 vss 0.5f"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Coff9 ")),
    lambda text: text + "Coff2 arb_qb2 vss {0.1e-15*cap_scale}\n",
    lambda text: text.replace("{0.7000e-15*cap_scale}", "{-0.7e-15*cap_scale}"),
])
def test_a_garbled_or_missing_ladder_card_fails(edit):
    text = ladder_text([0.1 * index for index in range(16)])
    zero_point.ladder_loads(text)
    with pytest.raises(ValueError):
        zero_point.ladder_loads(edit(text))


# Ladder fit

LOADS = np.linspace(-0.6, 0.6, 16)
RANDOM = np.array([0.9, -1.1, 0.4, -0.2, 1.3, -0.7, 0.1, -1.6, 0.8, 0.0, -0.5, 1.0, -0.9, 0.6, -0.3, 0.2])


def test_fit_recovers_centre_slope_and_random_sigma():
    random = RANDOM - np.polyval(np.polyfit(LOADS, RANDOM, 1), LOADS)
    fit = zero_point.fit_ladder(0.7 + 14.0 * LOADS + random, LOADS)
    print(fit)
    assert fit.centre_ps == pytest.approx(0.7, abs=1e-9)
    assert fit.ps_per_ff == pytest.approx(14.0, abs=1e-9)
    assert fit.random_sigma_ps == pytest.approx(np.sqrt(np.sum(random ** 2) / 14), rel=1e-9)


def test_fit_of_a_clean_ladder_leaves_no_random_spread():
    assert zero_point.fit_ladder(-1.0 + 22.0 * LOADS, LOADS).random_sigma_ps == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("thresholds, loads", [
    (0.5 - 10.0 * LOADS, LOADS),
    (np.ones(16), np.zeros(16)),
    (LOADS[:2], LOADS[:2]),
    (np.append(LOADS[:-1], np.nan), LOADS),
    (LOADS, LOADS[:-1]),
])
def test_a_falling_flat_short_or_garbled_ladder_fails(thresholds, loads):
    with pytest.raises(ValueError):
        zero_point.fit_ladder(thresholds, loads)


# Skew sigma from sensitivities

def test_skew_sigma_adds_both_muxes():
    assert zero_point.skew_sigma([0.6, -0.8]) == pytest.approx(math.sqrt(2.0))
    assert zero_point.skew_sigma([0.6, -0.8], muxes=1) == pytest.approx(1.0)


@pytest.mark.parametrize("values", [[], [0.5, float("nan")], [[0.5, 0.2]]])
def test_garbled_sensitivities_fail(values):
    with pytest.raises(ValueError):
        zero_point.skew_sigma(values)


# Share outside at each rate

def test_spread_without_random_offsets_follows_the_skew_alone():
    # A clean ladder of 1 ps steps: counts 3 to 13 need the lead within -5.5 to +5.5 steps of its centre
    loads = (np.arange(16) - 7.5) / 10
    sigma = 5.5 / 1.96
    fit, found = zero_point.spread_by_rate(10.0 * loads + 2.0, loads, {"4g0": 2.0}, {"4g0": 0.0},
                                           {"4g0": [sigma / math.sqrt(2)]}, DRAWS, SEED)
    print(fit, found)
    assert fit.ps_per_ff == pytest.approx(10.0) and fit.random_sigma_ps == pytest.approx(0.0, abs=1e-9)
    assert found["4g0"].centre_ps == pytest.approx(0.0, abs=1e-9)
    assert found["4g0"].skew_sigma_ps == pytest.approx(sigma)
    assert found["4g0"].outside == pytest.approx(0.05, abs=0.004)


def test_the_fixed_instance_skew_is_taken_off_its_calibration_lead():
    loads = (np.arange(16) - 7.5) / 10
    _, found = zero_point.spread_by_rate(10.0 * loads, loads, {"3g2": 1.5, "2g5": 1.5}, {"3g2": 1.5, "2g5": -1.5},
                                         {"3g2": [1.0], "2g5": [1.0]}, DRAWS, SEED)
    print(found)
    assert found["3g2"].centre_ps == pytest.approx(0.0, abs=1e-9)
    assert found["2g5"].centre_ps == pytest.approx(3.0, abs=1e-9)
    assert found["2g5"].outside > 2 * found["3g2"].outside


def test_a_wider_skew_at_one_rate_loses_more_instances_in_either_order():
    loads = (np.arange(16) - 7.5) / 10
    steps = 10.0 * loads
    first = zero_point.spread_by_rate(steps, loads, {"a": 0.0, "b": 0.0}, {"a": 0.0, "b": 0.0},
                                      {"a": [1.5], "b": [2.5]}, DRAWS, SEED)[1]
    second = zero_point.spread_by_rate(steps, loads, {"b": 0.0, "a": 0.0}, {"b": 0.0, "a": 0.0},
                                       {"b": [2.5], "a": [1.5]}, DRAWS, SEED)[1]
    assert first["b"].outside > first["a"].outside
    assert first == second


def test_rates_that_do_not_match_fail():
    loads = (np.arange(16) - 7.5) / 10
    with pytest.raises(ValueError):
        zero_point.spread_by_rate(10.0 * loads, loads, {"4g0": 0.0}, {"2g5": 0.0}, {"4g0": [1.0]}, DRAWS, SEED)
    with pytest.raises(ValueError):
        zero_point.spread_by_rate(10.0 * loads, loads, {"4g0": float("nan")}, {"4g0": 0.0}, {"4g0": [1.0]}, DRAWS,
                                  SEED)


# Rest point after calibration

def test_rest_reach_is_the_farther_bounding_threshold():
    # Level 1.0 between thresholds 0.5 and 4.0: the loop rests up to 3.0 ps above the level
    thresholds = np.array([[-2.0, 0.5, 4.0, 6.0], [6.0, 4.0, 0.5, -2.0]])
    reach = zero_point.rest_reach(thresholds, np.array([1.0, 3.0]))
    assert reach == pytest.approx([3.0, 2.5])


def test_rest_reach_below_or_above_every_threshold_is_infinite():
    thresholds = np.array([[0.0, 1.0], [0.0, 1.0], [0.0, 1.0]])
    reach = zero_point.rest_reach(thresholds, np.array([-0.5, 0.5, 1.5]))
    assert np.isinf(reach[0]) and np.isinf(reach[2]) and reach[1] == pytest.approx(0.5)


def test_rest_beyond_of_a_clean_ladder_follows_its_step():
    # Steps of 4 ps with no random spread: a level reaches past 3 ps wherever it lies more than 1 ps from the
    # middle of its step, which is half of all levels spread evenly over many steps
    share = zero_point.rest_beyond(zero_point.ladder(4.0), 0.0, 8.0, DRAWS, SEED)
    inside = normal_inside(30.0, 8.0)
    assert share == pytest.approx(0.5 * inside + (1 - inside), abs=0.01)
    assert zero_point.rest_beyond(zero_point.ladder(2.0), 0.0, 3.0, DRAWS, SEED) < 1e-3


def test_rest_beyond_grows_with_the_ladder_step_in_either_order():
    steps = [zero_point.rest_beyond(zero_point.ladder(step), 1.0, 1.5, DRAWS, SEED) for step in (2.5, 1.0)]
    assert steps[0] > 2 * steps[1]
    assert [zero_point.rest_beyond(zero_point.ladder(step), 1.0, 1.5, DRAWS, SEED) for step in (1.0, 2.5)] == \
        steps[::-1]


def test_the_rate_spread_carries_the_rest_share():
    loads = (np.arange(16) - 7.5) / 10
    _, found = zero_point.spread_by_rate(40.0 * loads, loads, {"4g0": 0.0}, {"4g0": 0.0}, {"4g0": [1.0]}, DRAWS,
                                         SEED)
    assert found["4g0"].beyond == pytest.approx(zero_point.rest_beyond(zero_point.ladder(4.0), 0.0, math.sqrt(2),
                                                                       DRAWS, SEED))
    assert found["4g0"].beyond > 0.2


@pytest.mark.parametrize("thresholds, levels", [
    (np.array([[0.0, 1.0]]), np.array([0.5, 0.5])),
    (np.array([0.0, 1.0]), np.array([0.5])),
    (np.array([[0.0, float("nan")]]), np.array([0.5])),
    (np.array([[0.0, 1.0]]), np.array([float("inf")])),
    (np.zeros((1, 0)), np.array([0.5])),
])
def test_garbled_rest_input_fails(thresholds, levels):
    with pytest.raises(ValueError):
        zero_point.rest_reach(thresholds, levels)


@pytest.mark.parametrize("limit", [0.0, -1.0, float("nan")])
def test_a_bad_rest_limit_fails(limit):
    with pytest.raises(ValueError):
        zero_point.rest_beyond(zero_point.ladder(1.0), 1.0, 1.0, 1000, SEED, limit_ps=limit)
