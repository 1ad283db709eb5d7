"""Closed-loop measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from pitch_skew import loop, model
from pitch_skew.design import GAIN, LOCK_HOLD, LOCK_WINDOW, SLEW

CASES = Path(__file__).resolve().parent / "cases"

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


# Phase step

def test_step_starts_take_the_code_nearest_half_the_range_first():
    # Zero point at 0 ps, 10 ps to saturation either side: codes 4 ps to 6 ps away qualify, 5 ps first
    leads = {fine: 1.0 - fine for fine in range(12)}
    counts = {fine: 8 for fine in leads}
    assert loop.step_starts(leads, counts, 0.0, -10.0, 10.0) == [6, 5, 7]


def test_step_starts_measure_each_side_from_the_zero_point():
    # 2 ps to saturation below the zero point and 8 ps above it: -1 ps and +4 ps are both half way
    leads = {fine: 5.0 - fine for fine in range(8)}
    counts = {fine: 8 for fine in leads}
    assert loop.step_starts(leads, counts, 0.0, -2.0, 8.0) == [1, 6, 0, 2]
    assert loop.step_starts(leads, counts, 0.0, -8.0, 2.0) == [4]


def test_step_starts_look_both_ways_and_pass_over_saturation():
    leads = {fine: 3.0 - fine for fine in range(10)}
    counts = {fine: 8 for fine in leads}
    assert sorted(loop.step_starts(leads, counts, 0.0, -6.0, 6.0)) == [0, 6]
    counts[0] = 16
    assert loop.step_starts(leads, counts, 0.0, -6.0, 6.0) == [6]
    counts[6] = 0
    with pytest.raises(ValueError):
        loop.step_starts(leads, counts, 0.0, -6.0, 6.0)


def test_step_starts_need_a_usable_code():
    leads = {0: 0.1, 1: -0.1}
    with pytest.raises(ValueError):
        loop.step_starts(leads, {0: 8, 1: 8}, 0.0, -10.0, 10.0)
    with pytest.raises(ValueError):
        loop.step_starts(leads, {0: 8}, 0.0, -10.0, 10.0)
    with pytest.raises(ValueError):
        loop.step_starts(leads, {0: 8, 1: 8}, 0.0, 1.0, 10.0)


# Integrator state

def record(fine, acc, coarse=6, count=8, locked=1):
    return {"coarse": coarse, "fine": fine, "acc": acc, "count": count, "locked": locked}


def test_integrator_state_adds_the_accumulator_fraction():
    states = loop.integrator_states([record(10, 16), record(11, 8), record(2, 0, coarse=7)], 18)
    assert np.allclose(states, [10.5, 11.25, 20.0])


def test_integrator_state_counts_a_coarse_step_down():
    assert np.allclose(loop.integrator_states([record(1, 0), record(19, 0, coarse=5)], 20), [1.0, -1.0])


def test_integrator_state_rejects_bad_records():
    with pytest.raises(ValueError):
        loop.integrator_states([record(10, 32)], 18)
    with pytest.raises(ValueError):
        loop.integrator_states([record(33, 0)], 18)
    with pytest.raises(ValueError):
        loop.integrator_states([], 18)
    with pytest.raises(KeyError):
        loop.integrator_states([{"coarse": 6, "fine": 3}], 18)


def test_state_error_of_equal_responses_is_zero():
    states = [10.5, 10.5, 11.0, 11.5, 11.75]
    assert loop.state_error_pct(states, states) == 0.0


def test_state_error_of_a_doubled_gain_in_either_order():
    # The slower sequence travels 1 + 2 + 3 = 6 and the two differ by 1 + 2 + 3 = 6
    slow = [0.0, 1.0, 2.0, 3.0]
    fast = [0.0, 2.0, 4.0, 6.0]
    assert loop.state_error_pct(slow, fast) == pytest.approx(100.0)
    assert loop.state_error_pct(fast, slow) == pytest.approx(100.0)


def test_state_error_of_a_small_offset():
    model_states = [5.0, 6.0, 7.0, 8.0, 9.0]
    assert loop.state_error_pct(model_states, [5.0, 6.2, 7.2, 8.2, 9.2]) == pytest.approx(8.0)


def test_state_error_sees_a_wrong_direction():
    assert loop.state_error_pct([5.0, 6.0, 7.0], [5.0, 4.0, 3.0]) == pytest.approx(200.0)


def test_state_error_needs_one_preset_and_a_travel():
    with pytest.raises(ValueError):
        loop.state_error_pct([5.0, 6.0], [5.5, 6.0])
    with pytest.raises(ValueError):
        loop.state_error_pct([5.0, 5.0], [5.0, 6.0])
    with pytest.raises(ValueError):
        loop.state_error_pct([5.0, 6.0, 7.0], [5.0, 6.0])
    with pytest.raises(ValueError):
        loop.state_error_pct([5.0, float("nan")], [5.0, 6.0])


# Static error on the reset ZERO

THRESHOLDS = [-4.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0]


def test_uncalibrated_error_of_a_zero_below_the_reset_zero():
    # Count 4 sits at -0.5 ps of lead and count 8 at +3.5 ps, so the reset ZERO holds the line 4 ps shorter
    assert loop.uncalibrated_error(0.3, THRESHOLDS, 4.0, 8.0) == pytest.approx(-3.7)


def test_uncalibrated_error_of_a_zero_above_the_reset_zero():
    assert loop.uncalibrated_error(-0.3, THRESHOLDS, 12.0, 8.0) == pytest.approx(3.7)


def test_uncalibrated_error_on_unequal_steps():
    thresholds = [-6.0, -2.0, -1.0, 0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 7.0, 9.0, 12.0]
    # Count 2 lies at -1.5 ps and count 8 at 2.25 ps
    assert loop.uncalibrated_error(1.0, thresholds, 2.0, 8.0) == pytest.approx(1.0 - 3.75)


def test_uncalibrated_error_equals_the_error_when_the_zeros_agree():
    assert loop.uncalibrated_error(0.42, THRESHOLDS, 8.0, 8.0) == pytest.approx(0.42)


def test_uncalibrated_error_needs_whole_inputs():
    with pytest.raises(ValueError):
        loop.uncalibrated_error(float("nan"), THRESHOLDS, 4.0, 8.0)
    with pytest.raises(ValueError):
        loop.uncalibrated_error(0.0, [1.0], 4.0, 8.0)
    with pytest.raises(ValueError):
        loop.uncalibrated_error(0.0, THRESHOLDS, 0.0, 8.0)


def test_steady_state_after_a_transient():
    cycle = [record(21, 30), record(21, 31), record(22, 2), record(22, 0)]
    records = [record(18, 16), record(19, 4), record(20, 20), record(21, 20)] + cycle * 5
    assert loop.steady_state(records) == (4, 4)


def test_steady_state_of_a_still_loop():
    records = [record(18, 16), record(19, 4)] + [record(19, 9)] * 14
    assert loop.steady_state(records) == (2, 1)


def test_steady_state_counts_the_lock_flag():
    cycle = [record(21, 30), record(22, 2)]
    records = [record(21, 30, locked=0), record(22, 2, locked=0)] * 3 + cycle * 8
    assert loop.steady_state(records) == (6, 2)


def test_a_creeping_accumulator_is_not_steady():
    records = [record(20, acc) for acc in range(30)]
    with pytest.raises(ValueError):
        loop.steady_state(records)


def test_a_short_repeat_is_not_steady():
    records = [record(20, acc) for acc in range(20)] + [record(21, 3)] * 5
    with pytest.raises(ValueError):
        loop.steady_state(records)


def test_dither_window_holds_whole_periods():
    assert [loop.dither_window(period) for period in (1, 3, 4, 6, 8, 10)] == [6, 6, 8, 6, 8, 10]
    with pytest.raises(ValueError):
        loop.dither_window(0)


# Co-simulation log

COSIM_LOG = """ctrl_cosim: preset from ctrl_preset.txt: coarse 6 fine 1 gain 5
ctrl_cosim: track-only start at 4000 ps, ZERO 30, calibrated ZERO 30
ctrl_cosim: update 0 at 5000 ps coarse 6 fine 1 acc 16 count 12 locked 0
Note: a simulator line in between
ctrl_cosim: update 1 at 7000 ps coarse 6 fine 1 acc 25 count 12 locked 0
ctrl_cosim: update 2 at 9000 ps coarse 6 fine 2 acc 2 count 11 locked 1
"""


def test_cosim_updates_are_read_in_order():
    records = loop.read_cosim_updates(COSIM_LOG)
    assert [entry["update"] for entry in records] == [0, 1, 2]
    assert records[2] == {"update": 2, "time_ps": 9000, "coarse": 6, "fine": 2, "acc": 2, "count": 11, "locked": 1}


def test_cosim_update_garbled_or_missing_fails():
    with pytest.raises(ValueError):
        loop.read_cosim_updates(COSIM_LOG.replace("acc 25", "acc x25"))
    with pytest.raises(ValueError):
        loop.read_cosim_updates(COSIM_LOG.replace("update 1 at", "update 3 at"))
    with pytest.raises(ValueError):
        loop.read_cosim_updates(COSIM_LOG.replace("at 9000 ps", "at 6000 ps"))
    with pytest.raises(ValueError):
        loop.read_cosim_updates(COSIM_LOG.replace("acc 2 count", "acc 40 count"))
    with pytest.raises(ValueError):
        loop.read_cosim_updates("ctrl_cosim: track-only start at 4000 ps\n")


# Loop gain against the comparison, on each corner's fit in Icarus

@pytest.fixture(scope="module")
def model_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model.build(folder)
    return folder


def step_states(fit, shift, build):
    zero = round(fit.cal_count * 16) / 16
    fine, _, _ = loop.phase_step_fine(fit, fit.lock_coarse, zero, 250.0)
    preset = {"coarse": fit.lock_coarse, "fine": fine, "gain": shift, "slew": SLEW, "window": LOCK_WINDOW,
              "hold": LOCK_HOLD, "step": 18, "zero": zero, "zero_update": 0}
    records = model.step_response(fit, preset, loop.COMPARE_UPDATES, build)
    return loop.integrator_states(records, 18)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_a_factor_of_two_in_loop_gain_fails_the_comparison(corner, model_build):
    fit = model.read_fit(CASES / f"fit_{corner}.txt")
    reference = step_states(fit, GAIN, model_build)
    assert loop.state_error_pct(reference, step_states(fit, GAIN, model_build)) == 0.0
    for shift in (GAIN - 1, GAIN + 1):
        figure = loop.state_error_pct(reference, step_states(fit, shift, model_build))
        print(f"{corner}: shift {shift} against {GAIN} gives {figure:.1f}%")
        assert figure > 40.0

