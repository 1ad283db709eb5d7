"""Line bench measurements"""

import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

# Load the bench as a module, since benches/ is not a package
spec = importlib.util.spec_from_file_location("line_bench", Path(__file__).resolve().parent.parent / "benches" / "line.py")
line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line)

PS = 1e-12


def ramp_wave(edges, rising=True, period=1 * PS, swing=0.7, rise_time=20 * PS, stop=2000 * PS):
    """A piecewise-linear wave with ramps of rise_time centred on the given times."""
    time = np.arange(0, stop, period)
    values = np.zeros_like(time) if rising else np.full_like(time, swing)
    for edge in edges:
        ramp = np.clip((time - edge) / rise_time + 0.5, 0, 1)
        values = swing * ramp if rising else swing * (1 - ramp)
    return time, values


class FakePoint:
    def __init__(self, code_time, end, coarse=3, fine=0):
        self.code_time, self.end, self.coarse, self.fine = code_time, end, coarse, fine


def test_single_crossing_known_time():
    time, values = ramp_wave([512.3 * PS])
    found = line.single_crossing(time, values, 0.35, 0, 2000 * PS, "test")
    assert found == pytest.approx(512.3 * PS, abs=0.01 * PS)


def test_single_crossing_ignores_falling_edge():
    time, values = ramp_wave([700 * PS], rising=False)
    with pytest.raises(ValueError, match="0 rising crossings"):
        line.single_crossing(time, values, 0.35, 0, 2000 * PS, "test")


def test_single_crossing_outside_window_is_missing():
    time, values = ramp_wave([1500 * PS])
    with pytest.raises(ValueError):
        line.single_crossing(time, values, 0.35, 0, 1000 * PS, "test")


def test_single_crossing_rejects_two_edges():
    time = np.arange(0, 2000 * PS, PS)
    values = 0.7 * (((time > 400 * PS) & (time < 800 * PS)) | (time > 1200 * PS))
    with pytest.raises(ValueError, match="2 rising crossings"):
        line.single_crossing(time, values.astype(float), 0.35, 0, 2000 * PS, "test")


def test_edge_times_line_delay_and_order():
    starts = [100, 180, 260, 340, 420, 500]
    vectors = {"time": None}
    for name, edge in zip([line.INPUT] + line.TAPS, starts):
        vectors["time"], vectors[name] = ramp_wave([edge * PS])
    times = line.edge_times(vectors, FakePoint(50 * PS, 1000 * PS), 0.35)
    assert (times[-1] - times[1]) / PS == pytest.approx(320, abs=0.01)
    assert np.diff(times) / PS == pytest.approx([80] * 5, abs=0.01)


def test_edge_times_rejects_swapped_taps():
    starts = [100, 180, 340, 260, 420, 500]
    vectors = {}
    for name, edge in zip([line.INPUT] + line.TAPS, starts):
        vectors["time"], vectors[name] = ramp_wave([edge * PS])
    with pytest.raises(ValueError, match="out of order"):
        line.edge_times(vectors, FakePoint(50 * PS, 1000 * PS), 0.35)


def test_edge_times_missing_tap_vector():
    time, values = ramp_wave([100 * PS])
    vectors = {"time": time, line.INPUT: values}
    with pytest.raises(KeyError):
        line.edge_times(vectors, FakePoint(50 * PS, 1000 * PS), 0.35)


def test_overlap_in_own_step():
    fine0 = [100.0, 110.0, 130.0]
    fine_full = [115.0, 135.0, 150.0]
    # 115 - 110 over a step of 10, then 135 - 130 over a step of 20
    assert line.overlap_steps(fine0, fine_full) == pytest.approx([0.5, 0.25])


def test_overlap_picks_worst_in_either_order():
    assert min(line.overlap_steps([0, 10, 20], [12, 21, 30])) == pytest.approx(0.1)
    assert min(line.overlap_steps([0, 10, 20], [11, 22, 30])) == pytest.approx(0.1)


def test_overlap_gap_is_negative():
    assert line.overlap_steps([0, 10], [8, 18])[0] == pytest.approx(-0.2)


def test_overlap_falls_back_to_mean_step():
    # A step that shrinks is measured against the mean step of 5
    assert line.overlap_steps([0, 12, 10], [13, 14, 20])[1] == pytest.approx(0.8)


def test_overlap_rejects_garbled_input():
    with pytest.raises(ValueError):
        line.overlap_steps([1, 2, 3], [1, 2])
    with pytest.raises(ValueError):
        line.overlap_steps([5, 4, 3], [6, 5, 4])


def test_monotonic():
    assert line.is_monotonic([1, 2, 3], [0.5, 0.6]) == 1
    assert line.is_monotonic([1, 3, 2], [0.5, 0.6]) == 0
    assert line.is_monotonic([1, 2, 3], [0.6, 0.5]) == 0
    assert line.is_monotonic([1, 1, 2]) == 0


def test_monotonic_rejects_garbled_input():
    with pytest.raises(ValueError):
        line.is_monotonic([1])
    with pytest.raises(ValueError):
        line.is_monotonic([1, float("nan"), 3])


def test_fine_range_in_mean_steps():
    fine0 = [100.0, 110.0, 120.0]
    assert line.fine_range_steps(fine0, [118.0, 125.0, 135.0]) == pytest.approx(1.5)
    assert line.fine_range_steps(fine0, [115.0, 128.0, 135.0]) == pytest.approx(1.5)


def test_fine_range_rejects_flat_line():
    with pytest.raises(ValueError):
        line.fine_range_steps([10, 10], [12, 12])


def test_spacing_drift_known_answer():
    # Segment 2 gains 0.3 at the third code, which is 0.225 against the mean of all four
    segments = [[50.0, 50.0, 50.0, 50.0], [50.2, 50.2, 50.2, 50.2], [50.4, 50.4, 50.7, 50.4], [50.6, 50.6, 50.6, 50.6]]
    assert line.spacing_drift(segments) == pytest.approx(0.225, abs=1e-9)


def test_spacing_drift_uniform_growth_is_zero():
    segments = [[50.0 + 0.2 * k, 51.0 + 0.2 * k, 49.0 + 0.2 * k, 50.0 + 0.2 * k] for k in range(4)]
    assert line.spacing_drift(segments) == pytest.approx(0.0, abs=1e-12)


def test_spacing_drift_rejects_garbled_input():
    with pytest.raises(ValueError):
        line.spacing_drift([50.0, 50.1])
    with pytest.raises(ValueError):
        line.spacing_drift([[50.0, float("nan")], [50.0, 50.0]])


def test_schedule_keeps_codes_still_during_each_edge():
    estimate = line.linear_estimate(200 * PS, 1000 * PS)
    points = [line.Point(0, 0), line.Point(0, 32), line.Point(1, 0), line.Point(1, 32), line.Point(2, 0)]
    line.build_schedule(points, estimate, 60 * PS, 0.15)
    assert [point.kind for point in points] == ["reset", "grow", "reset", "grow", "reset"]
    for before, after in zip(points, points[1:]):
        assert after.code_time == pytest.approx(before.end)
        # Every measured edge reaches the lead cell after its own code has settled
        assert after.rise + 52 * PS >= after.code_time + line.CODE_EDGE
    for point in points:
        assert point.end >= point.rise + 68 * PS + 1.15 * point.estimate - 1 * PS
        assert point.rise - point.fall >= line.SETTLE_CELLS * point.estimate / line.CELLS - 1 * PS
        # A reset's falling edge reaches the lead cell after the code has settled
        if point.kind == "reset":
            assert point.fall + 52 * PS >= point.code_time + line.CODE_EDGE - 1 * PS


def test_schedule_starts_after_the_supply_ramp():
    estimate = line.linear_estimate(200 * PS, 1000 * PS)
    first = line.build_schedule([line.Point(0, 0), line.Point(1, 0)], estimate, 60 * PS, 0.15)[0]
    assert first.code_time == pytest.approx(line.SCHEDULE_START)
    assert first.fall > 300 * PS
    moved = line.build_schedule([line.Point(0, 0)], estimate, 60 * PS, 0.15, start=100 * PS)[0]
    assert moved.code_time == pytest.approx(100 * PS)


def test_code_sources_hold_every_load_in_during_the_ramp():
    text = line.code_sources([], tail=[(0.0, 5, 3), (900 * PS, 6, 3)])
    rows = {row.split()[0]: row for row in text.replace("\n+", "").splitlines()}
    # Bit 0 stays in until the second code, bits 1 and 4 and fine 3 and up leave at the end of the ramp
    assert rows["Vc0"] == "Vc0 c0 0 pwl(0p {vdd} 900p {vdd} 910p 0)"
    assert rows["Vc1"] == "Vc1 c1 0 pwl(0p {vdd} 150p {vdd} 160p 0 900p 0 910p {vdd})"
    assert rows["Vc2"] == "Vc2 c2 0 {vdd}"
    assert "pwl(0p {vdd} 150p {vdd} 160p 0)" in rows["Vc4"]
    assert "pwl(0p {vdd} 150p {vdd} 160p 0)" in rows["Vf3"]
    assert rows["Vf2"] == "Vf2 f2 0 {vdd}"
    with pytest.raises(ValueError):
        line.code_sources([])


def test_schedule_keeps_every_time_on_its_grid():
    estimate = line.linear_estimate(223 * PS, 1141 * PS)

    def times(grid):
        points = [line.Point(coarse, fine) for coarse in range(8) for fine in (0, 32)]
        line.build_schedule(points, estimate, 83 * PS, 0.14, grid=grid)
        return [round(time / PS) for point in points for time in (point.code_time, point.fall, point.rise, point.end)]

    assert all(time % 2 == 0 for time in times(2 * PS))
    assert any(time % 2 for time in times(1 * PS))


def test_schedule_slows_low_time_after_release():
    estimate = line.linear_estimate(200 * PS, 1000 * PS)
    small = line.build_schedule([line.Point(14, 0), line.Point(15, 0)], estimate, 60 * PS, 0.15)[1]
    large = line.build_schedule([line.Point(15, 0), line.Point(16, 0)], estimate, 60 * PS, 0.15)[1]
    assert small.kind == "grow" and large.kind == "reset"
    assert large.rise - large.fall > line.SETTLE_CELLS * large.estimate / line.CELLS + 40 * PS


def deck_card(tmp_path, monkeypatch, **options):
    """The .tran card of a deck written for two points."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    points = line.build_schedule([line.Point(0, 0), line.Point(31, 32)], line.linear_estimate(200 * PS, 1000 * PS),
                                 60 * PS, 0.15)
    deck = line.write_deck(tmp_path, "probe", points, points[-1].end, **options)
    cards = [row for row in deck.read_text().splitlines() if row.startswith(".tran")]
    assert len(cards) == 1
    return cards[0].split()


def test_deck_keeps_1ps_steps_unless_told(tmp_path, monkeypatch):
    card = deck_card(tmp_path, monkeypatch)
    assert card[-1] == "1p"


def test_deck_takes_the_pulse_step(tmp_path, monkeypatch):
    card = deck_card(tmp_path, monkeypatch, step=line.PULSE_STEP)
    assert card[-1] == f"{line.PULSE_STEP / PS:g}p"
    assert card[-2] == "0" and card[2].endswith("p")


def test_deck_includes_the_anchor_instance_beside_it(tmp_path, monkeypatch):
    deck_card(tmp_path, monkeypatch)
    text = (tmp_path / "probe.sp").read_text()
    assert ".include mismatch.spice" in text.splitlines()
    first = (tmp_path / "mismatch.spice").read_text().splitlines()[0]
    assert "anchor (4217)" in first


def test_deck_rejects_a_step_that_misses_the_edges(tmp_path, monkeypatch):
    for step in (0.0, -1 * PS, 10 * PS):
        with pytest.raises(ValueError):
            deck_card(tmp_path, monkeypatch, step=step)


def test_pwl_source_whole_picoseconds():
    text = line.pwl_source("Vx", "x", [(0, 0), (100.4 * PS, 0), (110.4 * PS, "{vdd}")])
    assert "100p" in text and "110p" in text


def test_pwl_source_rejects_unsorted_breakpoints():
    with pytest.raises(ValueError):
        line.pwl_source("Vx", "x", [(0, 0), (100 * PS, 0), (100.2 * PS, 1)])


def test_hold_period_slows_only_long_cells():
    assert line.hold_period(250 * PS) == pytest.approx(250 * PS)
    # 690 ps over 8 cells is 86.25 ps a cell, and three of them need a 259 ps half period
    assert line.hold_period(690 * PS) == pytest.approx(518 * PS)


def test_clock_schedule_settles_each_code_before_its_falling_edge():
    estimate = line.linear_estimate(200 * PS, 1000 * PS)
    holds = [line.Hold(0, 0, warm=2), line.Hold(0, 32), line.Hold(3, 0, edges=2)]
    cycles, changes = line.clock_schedule(holds, estimate, 60 * PS, 0.15)
    assert [change[1:] for change in changes] == [(0, 0), (0, 32), (3, 0)]
    falls = np.array([fall for fall, _ in cycles])
    rises = np.array([rise for _, rise in cycles])
    assert np.all(rises - falls == pytest.approx(125 * PS))
    assert len(holds[0].rises) == 1 and len(holds[2].rises) == 2
    assert holds[0].rises[0] == pytest.approx(rises[2])
    for before, hold in zip(holds, holds[1:]):
        assert hold.code_time == pytest.approx(before.end)
        # The edge before each measured rise reaches the lead cell after the code settled
        fall = hold.rises[0] - hold.period / 2
        assert fall + 52 * PS >= hold.code_time + line.CODE_SETTLE
        # The previous hold's measured edge leaves tap4 before the code changes
        assert before.end >= before.rises[-1] + 68 * PS + 1.15 * estimate(before.coarse, before.fine)


def test_clock_schedule_keeps_the_clock_running():
    estimate = line.linear_estimate(200 * PS, 1000 * PS)
    holds = [line.Hold(0, 0), line.Hold(1, 0), line.Hold(2, 0)]
    cycles, _ = line.clock_schedule(holds, estimate, 60 * PS, 0.15)
    assert np.diff([fall for fall, _ in cycles]) == pytest.approx([250 * PS] * (len(cycles) - 1))


def test_clock_schedule_switches_rate_after_the_last_measured_edge():
    estimate = line.linear_estimate(200 * PS, 1000 * PS)
    holds = [line.Hold(0, 0), line.Hold(31, 32, period=400 * PS)]
    cycles, _ = line.clock_schedule(holds, estimate, 60 * PS, 0.15)
    first_rise = holds[0].rises[0]
    after = [fall for fall, _ in cycles if fall > first_rise]
    assert after[0] == pytest.approx(first_rise + 200 * PS)
    assert np.diff(after) == pytest.approx([400 * PS] * (len(after) - 1))


def test_clock_schedule_puts_every_time_on_its_grid():
    estimate = line.linear_estimate(200 * PS, 1000 * PS)
    holds = [line.Hold(0, 0, warm=2), line.Hold(0, 32), line.Hold(3, 0, edges=2)]
    cycles, changes = line.clock_schedule(holds, estimate, 60 * PS, 0.15, grid=2 * PS)
    times = [time for cycle in cycles for time in cycle] + [change[0] for change in changes]
    times += [hold.end for hold in holds]
    assert all(round(time / PS) % 2 == 0 for time in times)
    # The 125 ps half period of 4.0 GHz rounds to 124 ps low, and the period stays 250 ps
    assert all(round((rise - fall) / PS) == 124 for fall, rise in cycles)
    assert np.diff([fall for fall, _ in cycles]) == pytest.approx([250 * PS] * (len(cycles) - 1))


def test_carry_on_keeps_its_grid():
    cycles = line.carry_on([(100 * PS, 224 * PS)], 1200 * PS, 250 * PS, grid=2 * PS)
    assert [round(fall / PS) for fall, _ in cycles] == [100, 350, 600, 850]
    assert all(round(time / PS) % 2 == 0 for cycle in cycles for time in cycle)


def test_clock_schedule_rejects_a_period_off_its_grid():
    with pytest.raises(ValueError):
        line.clock_schedule([line.Hold(0, 0, period=250 * PS)], line.linear_estimate(200 * PS, 1000 * PS), 60 * PS,
                            0.15, grid=4 * PS)


def test_clock_schedule_rejects_an_odd_period():
    with pytest.raises(ValueError):
        line.clock_schedule([line.Hold(0, 0, period=251 * PS)], line.linear_estimate(200 * PS, 1000 * PS), 60 * PS, 0.15)


def edge_lists(source_rises, delays):
    """Crossing lists of the lead cell input and five taps for edges with the given hop delays."""
    lists = [[] for _ in range(6)]
    for rise in source_rises:
        time = rise
        for node, hop in enumerate(delays):
            time += hop
            lists[node].append(time)
    return [np.array(found) for found in lists]


def handover_case(lose_tap4_at=None):
    """A carry held at 300 ps a cycle with two switches, ph0 to ph270 20 ps after their taps."""
    hold = line.Hold(15, 31, period=300 * PS, edges=8)
    hold.rises = [1000 * PS + k * 300 * PS for k in range(8)]
    hold.code_time, hold.end = 0.0, 4000 * PS
    hold.switches = [1900 * PS, 2800 * PS]
    edges = edge_lists(hold.rises, [80 * PS, 30 * PS, 100 * PS, 100 * PS, 100 * PS, 100 * PS])
    if lose_tap4_at is not None:
        edges[5] = np.delete(edges[5], lose_tap4_at)
    outputs = [found + 20 * PS for found in edges[1:5]]
    return edges, outputs, hold


def test_judge_handover_reads_no_hit_on_a_steady_line():
    edges, outputs, hold = handover_case()
    hits = line.judge_handover(edges, outputs, hold, (15, 31), (16, 11))
    assert len(hits) == 2 * len(line.JUDGED_NAMES)
    assert max(hit for hit, _ in hits) == pytest.approx(0.0, abs=1e-15)


def test_judge_handover_counts_a_lost_edge_as_one_period():
    edges, outputs, hold = handover_case(lose_tap4_at=4)
    hits = line.judge_handover(edges, outputs, hold, (15, 31), (16, 11))
    assert len(hits) == 1
    assert hits[0][0] == pytest.approx(300 * PS)
    assert "lost" in hits[0][1]


def test_follow_edge_known_times_with_edges_in_flight():
    # 80 ps to the lead cell input, 30 ps of lead cell and four 120 ps segments, with a 250 ps clock
    rises = [250 * PS * k for k in range(1, 8)]
    edges = edge_lists(rises, [80 * PS, 30 * PS, 120 * PS, 120 * PS, 120 * PS, 120 * PS])
    times = line.follow_edge(edges, rises[3], 250 * PS, "test")
    assert np.array(times) / PS == pytest.approx([1080, 1110, 1230, 1350, 1470, 1590])


def test_follow_edge_lost_pulse_fails():
    rises = [250 * PS * k for k in range(1, 8)]
    edges = edge_lists(rises, [80 * PS, 30 * PS, 120 * PS, 120 * PS, 120 * PS, 120 * PS])
    edges[3] = np.delete(edges[3], 3)
    with pytest.raises(ValueError, match="no edge"):
        line.follow_edge(edges, rises[3], 250 * PS, "test")


def test_hold_edges_rejects_an_edge_still_in_the_line():
    rises = [250 * PS * k for k in range(1, 8)]
    edges = edge_lists(rises, [80 * PS, 30 * PS, 120 * PS, 120 * PS, 120 * PS, 120 * PS])
    hold = line.Hold(0, 0, period=250 * PS)
    hold.code_time, hold.rises = 500 * PS, [rises[3]]
    hold.end = 1600 * PS
    times = line.hold_edges(edges, hold)[0]
    assert (times[-1] - times[1]) / PS == pytest.approx(480)
    hold.end = 1500 * PS
    with pytest.raises(ValueError, match="after the next code change"):
        line.hold_edges(edges, hold)
    hold.end, hold.code_time = 1600 * PS, 1100 * PS
    with pytest.raises(ValueError, match="before the code settled"):
        line.hold_edges(edges, hold)


def test_handover_codes():
    assert line.handover_codes(5, 20) == ((5, 31), (6, 11))
    with pytest.raises(ValueError):
        line.handover_codes(31, 20)
    with pytest.raises(ValueError):
        line.handover_codes(5, 0)


def handover_table(jumps):
    """Four taps with phases 10, 20, 30 and 40 ps, plus a move per edge, and their exit times."""
    rises = np.arange(10) * 250 * PS
    phases = np.array([[10, 20, 30, 40]] * 10, float) * PS + np.asarray(jumps, float)[:, None] * PS
    return rises, rises[:, None] + phases, rises + 100 * PS


def test_phase_hit_known_step_and_spike():
    # A 2 ps step from edge 4 and a 5 ps spike on edge 5, switched at 1 ns
    rises, taps, last = handover_table([0, 0, 0, 0, 2, 5, 2, 2, 2, 2])
    assert line.phase_hit(rises, taps, last, 1000 * PS, 0, 3000 * PS) == pytest.approx(5 * PS)
    rises, taps, last = handover_table([0, 0, 0, 0, 2, -5, 2, 2, 2, 2])
    assert line.phase_hit(rises, taps, last, 1000 * PS, 0, 3000 * PS) == pytest.approx(5 * PS)


def test_phase_hit_picks_the_worst_tap_in_either_order():
    rises, taps, last = handover_table([0] * 10)
    taps[6, 1] += 3 * PS
    taps[7, 3] -= 4 * PS
    assert line.phase_hit(rises, taps, last, 1000 * PS, 0, 3000 * PS) == pytest.approx(4 * PS)
    taps[6, 1] += 3 * PS
    assert line.phase_hit(rises, taps, last, 1000 * PS, 0, 3000 * PS) == pytest.approx(6 * PS)


def test_phase_hit_ignores_edges_outside_the_windows():
    rises, taps, last = handover_table([9, 0, 0, 0, 1, 1, 1, 1, 8, 8])
    # The first edge is before `stable` and the last two after `back`
    assert line.phase_hit(rises, taps, last, 1000 * PS, 300 * PS, 1900 * PS) == pytest.approx(1 * PS)


def test_phase_hit_rejects_garbled_input():
    rises, taps, last = handover_table([0] * 10)
    with pytest.raises(ValueError):
        line.phase_hit(rises[:-1], taps, last, 1000 * PS, 0, 3000 * PS)
    with pytest.raises(ValueError):
        line.phase_hit(rises, taps, last, 5000 * PS, 0, 6000 * PS)
    taps[2, 2] = np.nan
    with pytest.raises(ValueError):
        line.phase_hit(rises, taps, last, 1000 * PS, 0, 3000 * PS)


def test_carry_on_keeps_the_period_to_the_stop():
    cycles = line.carry_on([(100 * PS, 225 * PS)], 1200 * PS, 250 * PS)
    assert [round(fall / PS) for fall, _ in cycles] == [100, 350, 600, 850]
    assert all(round((rise - fall) / PS) == 125 for fall, rise in cycles)


def test_clock_schedule_keeps_a_slow_hold_pulse_behind_its_edge():
    estimate = line.linear_estimate(200 * PS, 1000 * PS)
    holds = [line.Hold(16, 0, period=600 * PS), line.Hold(0, 32, period=250 * PS)]
    cycles, _ = line.clock_schedule(holds, estimate, 60 * PS, 0.15)
    falls = [fall for fall, _ in cycles]
    after = [fall for fall in falls if fall > holds[0].rises[0]]
    assert after[0] - holds[0].rises[0] == pytest.approx(300 * PS)
    assert np.diff(after) == pytest.approx([250 * PS] * (len(after) - 1))


def test_releases_finds_any_load_switched_out():
    assert not line.releases((4, 10), (5, 10))
    assert not line.releases((4, 10), (4, 32))
    assert line.releases((4, 10), (5, 9))
    assert line.releases((5, 0), (6, 0))
    assert line.releases((15, 32), (16, 0))


def carry_ladder(misses, unit=0.8 * PS, step_units=20.0):
    """Fine-0 and full-fine delays of 32 coarse codes whose carries miss the mean step by the given units.

    misses maps a carry's lower code to its miss; the other carries share the opposite, so the mean step holds.
    """
    carries = np.full(31, step_units)
    for code, miss in misses.items():
        carries[code] += miss
    others = [code for code in range(31) if code not in misses]
    carries[others] -= sum(misses.values()) / len(others)
    fine0 = 150 * PS + unit * np.concatenate([[0.0], np.cumsum(carries)])
    return fine0, fine0 + line.FINE_UNITS * unit


def test_carry_spread_perfect_ladder_is_zero():
    units, _ = line.carry_spread(*carry_ladder({}))
    assert units == pytest.approx(0, abs=1e-9)


def test_carry_spread_one_short_carry():
    units, code = line.carry_spread(*carry_ladder({7: -3.0}))
    assert units == pytest.approx(3.0, abs=1e-6)
    assert code == 7


def test_carry_spread_divides_by_the_fine_unit():
    print("carry spread: a 1.5 ps short carry on a 0.5 ps unit")
    units, _ = line.carry_spread(*carry_ladder({15: -3.0}, unit=0.5 * PS))
    assert units == pytest.approx(3.0, abs=1e-6)


def test_carry_spread_takes_each_carry_in_its_own_unit():
    # Every carry is exactly 20 units of its own code, while the unit grows 10% over the codes
    units = np.linspace(0.45, 0.495, 32) * PS
    fine0 = 150 * PS + np.concatenate([[0.0], np.cumsum(20 * units[:-1])])
    spread, _ = line.carry_spread(fine0, fine0 + line.FINE_UNITS * units)
    assert spread == pytest.approx(0, abs=1e-9)
    # One carry a unit long at code 20
    fine0[21:] += units[20]
    spread, code = line.carry_spread(fine0, fine0 + line.FINE_UNITS * units)
    assert spread == pytest.approx(1 - 1 / 31, abs=1e-6)
    assert code == 20


def test_carry_spread_picks_the_worst_in_either_order():
    units, code = line.carry_spread(*carry_ladder({7: -3.0, 15: 2.0}))
    assert (units, code) == (pytest.approx(3.0, abs=1e-6), 7)
    units, code = line.carry_spread(*carry_ladder({7: 2.0, 15: -3.0}))
    assert (units, code) == (pytest.approx(3.0, abs=1e-6), 15)


def test_carry_spread_rejects_garbled_input():
    fine0, fine_full = carry_ladder({})
    with pytest.raises(ValueError):
        line.carry_spread(fine0[:-1], fine_full)
    with pytest.raises(ValueError):
        line.carry_spread(fine0[:1], fine_full[:1])
    broken = fine0.copy()
    broken[4] = np.nan
    with pytest.raises(ValueError):
        line.carry_spread(broken, fine_full)
    with pytest.raises(ValueError):
        line.carry_spread(fine0, fine0)


def test_handover_switches_meet_four_phases_in_each_direction():
    switches = line.handover_switches(1000 * PS, 250 * PS)
    assert len(switches) == 8
    offsets = [round((time - 1000 * PS) / PS) for time in switches]
    assert offsets == [1000, 2000, 3062, 4062, 5125, 6125, 7188, 8188]
    # Up at even numbers, back at odd ones, each at 0, 90, 180 and 270 degrees after a source rise
    for direction in (0, 1):
        phases = sorted(round((offset % 250) / 250 * 4) % 4 for offset in offsets[direction::2])
        assert phases == [0, 1, 2, 3]


def test_handover_switches_reject_no_cycles():
    with pytest.raises(ValueError):
        line.handover_switches(0, 250 * PS, cycles=0)


def test_handover_plan_switches_inside_each_carry_hold():
    print("handover plan at tt-like delays, carries 7 and 15")
    estimate = line.linear_estimate(150 * PS, 710 * PS)
    holds, handovers, cycles, changes, stop = line.handover_plan([(7, 21), (15, 20)], 6, estimate, 64 * PS, 0.14, True)
    assert [(hold.coarse, hold.fine) for hold in holds] == [(0, 0), (6, 31), (7, 31), (15, 31)]
    times = [time for time, _, _ in changes]
    assert times == sorted(times)
    for hold, first, second in handovers:
        assert len(hold.switches) == 8
        assert hold.rises[0] < hold.switches[0] and hold.switches[-1] < hold.rises[-1] < hold.end
        assert all(round(time / PS) * PS == pytest.approx(time) for time in hold.switches)
        codes = [(coarse, fine) for time, coarse, fine in changes if hold.code_time < time <= hold.switches[-1]]
        assert codes == [second, first] * 4
    # The 15/31 hold runs slower than 4.0 GHz, because its half period would be under three cell delays
    assert handovers[0][0].period == pytest.approx(250 * PS)
    assert handovers[1][0].period > 250 * PS
    assert stop > holds[-1].end


def test_output_times_follow_their_taps():
    taps = [100 * PS, 200 * PS, 300 * PS, 400 * PS]
    outputs = [np.array([t - 150 * PS, t + 30 * PS, t + 280 * PS]) for t in taps]
    assert line.output_times(outputs, taps, 250 * PS, "test") == pytest.approx([t + 30 * PS for t in taps])


def test_output_times_missing_edge_fails():
    taps = [100 * PS, 200 * PS, 300 * PS, 400 * PS]
    outputs = [np.array([t + 30 * PS]) for t in taps]
    outputs[2] = np.array([50 * PS])
    with pytest.raises(ValueError, match="ph180"):
        line.output_times(outputs, taps, 250 * PS, "test")
    outputs[2] = np.array([300 * PS + 260 * PS])
    with pytest.raises(ValueError, match="ph180"):
        line.output_times(outputs, taps, 250 * PS, "test")


def test_worst_handover_in_either_order():
    assert line.worst_handover([(1 * PS, "a"), (4 * PS, "b"), (2 * PS, "c")]) == (4 * PS, "b")
    assert line.worst_handover([(4 * PS, "b"), (1 * PS, "a"), (2 * PS, "c")]) == (4 * PS, "b")


def test_worst_handover_rejects_garbled_input():
    with pytest.raises(ValueError):
        line.worst_handover([])
    with pytest.raises(ValueError):
        line.worst_handover([(1 * PS, "a"), (float("nan"), "b")])


def test_phase_hit_on_one_output_column():
    # The bench judges each output on its own column, so a hit on tap4 alone must show
    rises, taps, last = handover_table([0] * 10)
    taps[6, 3] += 24.5 * PS
    assert line.phase_hit(rises, taps[:, [3]], last, 1000 * PS, 0, 3000 * PS) == pytest.approx(24.5 * PS)
    assert line.phase_hit(rises, taps[:, [0]], last, 1000 * PS, 0, 3000 * PS) == pytest.approx(0, abs=1e-18)


# Model figures on a line of known delays

def fake_delay(coarse, fine, temperature=25.0):
    """150 ps at code 0, 16 ps a coarse code, a fine unit of 0.8 ps growing 1% a coarse code, 0.05% a degree."""
    delay = 150 * PS + 16 * PS * coarse + 0.8 * PS * (1 + 0.01 * coarse) * fine
    return delay * (1 + 0.0005 * (temperature - 25.0))


class FakeLine:
    """Stands in for the running-clock and sweep decks, recording each deck's codes and temperature."""

    def __init__(self, delay=fake_delay, single_pulse_offset=-1.5 * PS):
        self.delay, self.offset, self.decks = delay, single_pulse_offset, []

    def run_holds(self, folder, name, holds, estimate, input_delay, lead_share, level, temperature=None):
        self.decks.append((name, [(hold.coarse, hold.fine) for hold in holds], temperature, holds))
        celsius = float(os.environ["SIGNOFF_TEMP"]) if temperature is None else temperature
        return {(hold.coarse, hold.fine): self.delay(hold.coarse, hold.fine, celsius) for hold in holds}, 60 * PS, 0.15

    def measure_sweep(self, folder, level, corner):
        delays = {(coarse, fine): self.delay(coarse, fine, float(os.environ["SIGNOFF_TEMP"])) + self.offset
                  for coarse in range(32) for fine in (0, 32)}
        return {"delays": delays, "segments": {}, "low": delays[0, 0], "high": delays[31, 32],
                "input_delay": 60 * PS, "lead_share": 0.15}


@pytest.fixture
def fake_line(monkeypatch):
    fake = FakeLine()
    monkeypatch.setattr(line, "run_holds", fake.run_holds)
    monkeypatch.setattr(line, "measure_sweep", fake.measure_sweep)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    return fake


def test_line_fit_full_known_line(fake_line, tmp_path):
    fit = line.line_fit(tmp_path, 0.35, 0.7)

    # 250 ps is coarse 6 (246 ps) and fine 4.7 in units of 0.848 ps
    assert (fit["lock_coarse"], fit["lock_fine"]) == (6, 5)
    assert fit["fine_codes"][0] == 0 and fit["fine_codes"][-1] == 32 and {4, 5} <= set(fit["fine_codes"])
    assert fit["fine_ps"] == pytest.approx([fake_delay(6, code) / PS for code in fit["fine_codes"]])

    # The sweep reads 1.5 ps short, and is moved onto the lock code's reading with every carry kept
    assert fit["coarse_ps"][6] == fit["fine_ps"][0]
    assert fit["coarse_ps"] == pytest.approx([fake_delay(code, 0) / PS for code in range(32)])
    assert fit["fine_range_ps"] == pytest.approx([25.6 * (1 + 0.01 * code) for code in range(32)])

    # 400 ps on the table is coarse 15 (390 ps) and fine 10.9 in units of 0.92 ps
    assert (fit["relock_coarse"], fit["relock_fine"]) == (15, 11)
    reference = fake_delay(15, 11)
    assert fit["drift_temps_c"] == [-15, 65]
    assert fit["drift_ps"] == pytest.approx([-0.02 * reference / PS, 0.02 * reference / PS])

    # Each temperature is held in a deck of its own, alike but for the temperature
    drift_decks = [deck for deck in fake_line.decks if deck[0].startswith("fit_drift")]
    assert [deck[2] for deck in drift_decks] == [None, -15, 65]
    assert all(deck[1] == [(15, 11)] and deck[3][0].period == pytest.approx(400 * PS) for deck in drift_decks)


def test_line_fit_hot_corner_drifts_one_way(fake_line, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    fit = line.line_fit(tmp_path, 0.35, 0.7)
    assert fit["drift_temps_c"] == [85]
    assert fit["drift_ps"][0] < 0


def test_line_fit_local_returns_the_lock_code_alone(fake_line, tmp_path):
    fit = line.line_fit(tmp_path, 0.35, 0.7, full=False)
    assert set(fit) == {"lock_coarse", "lock_fine", "fine_codes", "fine_ps"}
    assert (fit["lock_coarse"], fit["lock_fine"]) == (6, 5)
    assert [deck[0] for deck in fake_line.decks] == ["fit_probe", "fit_lock0"]
    assert fit["fine_codes"] == [0, 3, 4, 5, 6, 7, 32]


def test_line_fit_without_drift_fails(tmp_path, monkeypatch):
    fake = FakeLine(delay=lambda coarse, fine, temperature=25.0: fake_delay(coarse, fine))
    monkeypatch.setattr(line, "run_holds", fake.run_holds)
    monkeypatch.setattr(line, "measure_sweep", fake.measure_sweep)
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    with pytest.raises(ValueError):
        line.line_fit(tmp_path, 0.35, 0.7)


def fake_unit(code):
    return 0.8 * PS * (1 + 0.01 * code)


def test_lock_curve_moves_a_wrong_coarse_code(fake_line, tmp_path):
    estimate = line.linear_estimate(150 * PS, 700 * PS)
    coarse, fine, curve, above = line.lock_curve(tmp_path, 0.35, 7, lambda code: fake_delay(code, 0), fake_unit,
                                                 estimate, 60 * PS, 0.15)
    assert (coarse, fine) == (6, 5)
    assert above == pytest.approx(fake_delay(7, 0))
    assert curve[5] == pytest.approx(fake_delay(6, 5))
    assert len(fake_line.decks) == 2


def test_lock_curve_carries_the_reading_into_the_next_guess(fake_line, tmp_path):
    # The guesses read 4 ps short, which alone would put coarse 6's first fine guess at 9
    estimate = line.linear_estimate(150 * PS, 700 * PS)
    line.lock_curve(tmp_path, 0.35, 7, lambda code: fake_delay(code, 0) - 4 * PS, fake_unit, estimate, 60 * PS, 0.15)
    assert [deck[1][0] for deck in fake_line.decks] == [(7, 0), (6, 0)]
    assert (6, 5) in fake_line.decks[1][1] and (6, 9) not in fake_line.decks[1][1]


def test_lock_curve_moves_a_wrong_fine_guess(fake_line, tmp_path):
    estimate = line.linear_estimate(150 * PS, 700 * PS)
    coarse, fine, curve, _ = line.lock_curve(tmp_path, 0.35, 6, lambda code: fake_delay(code, 0) - 12.7 * PS,
                                             fake_unit, estimate, 60 * PS, 0.15)
    assert (coarse, fine) == (6, 5)
    assert [deck[1][:3] for deck in fake_line.decks] == [[(6, 0), (6, 17), (6, 18)], [(6, 0), (6, 3), (6, 4)]]


def test_lock_curve_holds_rising_fine_codes_then_the_next_coarse_code(fake_line, tmp_path):
    estimate = line.linear_estimate(150 * PS, 700 * PS)
    line.lock_curve(tmp_path, 0.35, 6, lambda code: fake_delay(code, 0), fake_unit, estimate, 60 * PS, 0.15)
    _, codes, _, holds = fake_line.decks[0]
    assert codes == [(6, 0), (6, 2), (6, 3), (6, 4), (6, 5), (6, 6), (6, 7), (6, 8), (6, 32), (7, 0)]
    assert holds[0].warm == line.SETTLE_CYCLES and holds[-1].warm == 1
    assert all(hold.warm == 0 for hold in holds[1:-1])


def test_lock_curve_settles_after_the_jump_from_fine_0(fake_line, tmp_path):
    estimate = line.linear_estimate(150 * PS, 700 * PS)
    line.lock_curve(tmp_path, 0.35, 6, lambda code: fake_delay(code, 0) - 12.7 * PS, fake_unit, estimate, 60 * PS,
                    0.15)
    _, codes, _, holds = fake_line.decks[0]
    assert codes[:3] == [(6, 0), (6, 17), (6, 18)]
    assert [hold.warm for hold in holds[:3]] == [line.SETTLE_CYCLES, line.SETTLE_CYCLES, 0]
    assert all(hold.warm == 0 for hold in holds[2:-1])


def test_lock_curve_line_too_long_at_code_0_fails(tmp_path, monkeypatch):
    fake = FakeLine(delay=lambda coarse, fine, temperature: 260 * PS + 16 * PS * coarse + 0.8 * PS * fine)
    monkeypatch.setattr(line, "run_holds", fake.run_holds)
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    estimate = line.linear_estimate(260 * PS, 800 * PS)
    with pytest.raises(ValueError):
        line.lock_curve(tmp_path, 0.35, 0, lambda code: 250 * PS, fake_unit, estimate, 60 * PS, 0.15)


def test_fine_guess_on_a_straight_range():
    assert line.fine_guess(241 * PS, 0.8 * PS, 250 * PS) == 11
    assert line.fine_guess(260 * PS, 0.8 * PS, 250 * PS) == 0
    assert line.fine_guess(200 * PS, 0.8 * PS, 250 * PS) == 32
    with pytest.raises(ValueError):
        line.fine_guess(240 * PS, 0.0, 250 * PS)


# Doubled arbiter wire loads

def run_main(monkeypatch, tmp_path, capsys, scale):
    fake = FakeLine()
    calls = []
    monkeypatch.setattr(line.spice, "run_folder", lambda: tmp_path)
    monkeypatch.setattr(line, "measure_sweep", lambda folder, level, corner: dict(
        fake.measure_sweep(folder, level, corner), segments={(4, f): np.full(4, 60 * PS) for f in line.SWEEP_FINE},
        delays={**fake.measure_sweep(folder, level, corner)["delays"],
                **{(4, f): fake_delay(4, f) for f in line.SWEEP_FINE}}))
    monkeypatch.setattr(line, "clock_run", lambda *args: calls.append(args) or {
        "delay_min": 151 * PS, "handover": [(1 * PS, "somewhere")], "power": 0.7e-3})
    monkeypatch.setattr(line.mismatch, "label", lambda: "anchor (4217)")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    if scale is None:
        monkeypatch.delenv("SIGNOFF_ARB_WIRE_SCALE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_ARB_WIRE_SCALE", scale)
    line.main()
    captured = capsys.readouterr()
    return calls, {row.split(" = ")[0] for row in captured.out.splitlines()}, captured.err


def test_doubled_wire_loads_skip_the_running_clock_deck(monkeypatch, tmp_path, capsys):
    calls, figures, log = run_main(monkeypatch, tmp_path, capsys, "2.0")
    assert not calls
    assert "overlap_min_steps" in figures
    assert not {"handover_jump_ps", "delay_min_ps", "power_mw"} & figures
    assert "skipped" in log and "handover hit" not in log


@pytest.mark.parametrize("scale", [None, "1.0"])
def test_unit_wire_loads_run_the_running_clock_deck(monkeypatch, tmp_path, capsys, scale):
    calls, figures, _ = run_main(monkeypatch, tmp_path, capsys, scale)
    assert len(calls) == 1
    assert {"overlap_min_steps", "handover_jump_ps", "delay_min_ps", "power_mw"} <= figures
