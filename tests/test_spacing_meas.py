"""Phase spacing measurements"""

import numpy as np
import pytest

from pitch_skew import spacing

PS = 1e-12
PERIOD = 250 * PS
LEVEL = 0.35


def ramp_wave(time, edges, swing=0.7, rise_time=20 * PS):
    """A wave that rises through mid-rail at each edge time and falls half a period later."""
    values = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / rise_time + 0.5, 0, 1)
        fall = np.clip((time - edge - PERIOD / 2) / rise_time + 0.5, 0, 1)
        values = values + swing * (rise - fall)
    return values


def synthetic_run(segments, buffers, cycles=4, start=100 * PS, input_delay=60 * PS):
    """Vectors of a line whose taps follow each other by `segments` and whose phases lag their taps by `buffers`."""
    time = np.arange(0, start + (cycles + 3) * PERIOD, 0.25 * PS)
    rises = start + PERIOD * np.arange(cycles)
    taps = [rises + input_delay]
    for segment in segments:
        taps.append(taps[-1] + segment)
    vectors = {"time": time}
    for name, tap in zip(spacing.TAPS, taps):
        vectors[name] = ramp_wave(time, tap)
    for name, tap, buffer in zip(spacing.PHASES, taps, buffers):
        vectors[name] = ramp_wave(time, tap + buffer)
    return vectors, rises


def test_cycle_edges_known_times():
    segments = [62 * PS, 63 * PS, 61 * PS, 65 * PS]
    buffers = [15 * PS, 16 * PS, 15 * PS, 17 * PS]
    vectors, rises = synthetic_run(segments, buffers)
    taps, phases = spacing.cycle_edges(vectors, LEVEL, rises, PERIOD)
    assert taps.shape == (4, 5) and phases.shape == (4, 4)
    assert taps[1, 0] - rises[1] == pytest.approx(60 * PS, abs=0.01 * PS)
    assert taps[2, 4] - taps[2, 0] == pytest.approx(251 * PS, abs=0.01 * PS)
    assert phases[0, 1] - taps[0, 1] == pytest.approx(16 * PS, abs=0.01 * PS)


def test_referred_spacings_known_answer():
    # The line is 1 ps long (e = +1 ps), so each of the first three loses 0.25 ps
    segments = [62 * PS, 63 * PS, 61 * PS, 65 * PS]
    buffers = [15 * PS, 16 * PS, 15 * PS, 17 * PS]
    vectors, rises = synthetic_run(segments, buffers)
    taps, phases = spacing.cycle_edges(vectors, LEVEL, rises, PERIOD)
    raw, referred = spacing.referred_spacings(phases, taps[:, 0], taps[:, -1], PERIOD)
    assert raw.shape == referred.shape == (3, 4)
    assert raw[0] / PS == pytest.approx([63, 62, 63, 62], abs=0.01)
    assert referred[1] / PS == pytest.approx([62.75, 61.75, 62.75, 62.75], abs=0.01)
    assert referred[2].sum() == pytest.approx(PERIOD, abs=1e-18)


def test_referred_spacings_sign_of_excess():
    # A line 2 ps short must lengthen the first three by 0.5 ps each, not shorten them
    phases = np.array([[0, 62, 124, 186], [250, 312, 374, 436]], float) * PS
    tap0 = np.array([0.0, 250.0]) * PS
    tap4 = tap0 + 248 * PS
    _, referred = spacing.referred_spacings(phases, tap0, tap4, PERIOD)
    assert referred[0] / PS == pytest.approx([62.5, 62.5, 62.5, 62.5])


def test_referred_spacings_catch_a_doubled_excess():
    phases = np.array([[0, 62, 124, 186], [250, 312, 374, 436]], float) * PS
    tap0 = np.array([0.0, 250.0]) * PS
    _, once = spacing.referred_spacings(phases, tap0, tap0 + 248 * PS, PERIOD)
    _, twice = spacing.referred_spacings(phases, tap0, tap0 + 246 * PS, PERIOD)
    assert twice[0, 0] - once[0, 0] == pytest.approx(0.5 * PS)


def test_swapped_phase_edge_fails():
    phases = np.array([[0, 124, 62, 186], [250, 374, 312, 436]], float) * PS
    tap0 = np.array([0.0, 250.0]) * PS
    with pytest.raises(ValueError):
        spacing.referred_spacings(phases, tap0, tap0 + 250 * PS, PERIOD)


def test_swapped_tap_wave_fails():
    vectors, rises = synthetic_run([62 * PS, 63 * PS, 61 * PS, 65 * PS], [15 * PS] * 4)
    vectors[spacing.TAPS[1]], vectors[spacing.TAPS[2]] = vectors[spacing.TAPS[2]], vectors[spacing.TAPS[1]]
    with pytest.raises(ValueError):
        taps, phases = spacing.cycle_edges(vectors, LEVEL, rises, PERIOD)
        spacing.referred_spacings(phases, taps[:, 0], taps[:, -1], PERIOD)


def test_line_far_from_lock_fails():
    phases = np.array([[0, 62, 124, 186], [250, 312, 374, 436]], float) * PS
    tap0 = np.array([0.0, 250.0]) * PS
    with pytest.raises(ValueError, match="from one period"):
        spacing.referred_spacings(phases, tap0, tap0 + 2 * PERIOD, PERIOD)


def test_referred_spacings_reject_garbled_input():
    phases = np.array([[0, 62, 124, 186], [250, 312, 374, 436]], float) * PS
    tap0 = np.array([0.0, 250.0]) * PS
    with pytest.raises(ValueError):
        spacing.referred_spacings(phases[:1], tap0[:1], tap0[:1], PERIOD)
    with pytest.raises(ValueError):
        spacing.referred_spacings(np.where(phases == 124 * PS, np.nan, phases), tap0, tap0 + PERIOD, PERIOD)
    with pytest.raises(ValueError):
        spacing.referred_spacings(phases[:, :3], tap0, tap0 + PERIOD, PERIOD)
    with pytest.raises(ValueError):
        spacing.referred_spacings(phases, tap0[:1], tap0[:1] + PERIOD, PERIOD)


def test_missing_column_fails():
    vectors, rises = synthetic_run([62 * PS] * 4, [15 * PS] * 4)
    del vectors["v(ph180)"]
    with pytest.raises(ValueError, match="ph180"):
        spacing.cycle_edges(vectors, LEVEL, rises, PERIOD)


def test_missing_crossing_fails():
    vectors, rises = synthetic_run([62 * PS] * 4, [15 * PS] * 4)
    vectors["v(ph90)"] = np.zeros_like(vectors["time"])
    with pytest.raises(ValueError, match="ph90"):
        spacing.cycle_edges(vectors, LEVEL, rises, PERIOD)


def test_nan_in_wave_fails():
    vectors, rises = synthetic_run([62 * PS] * 4, [15 * PS] * 4)
    vectors["v(tap4_t)"][100] = np.nan
    with pytest.raises(ValueError):
        spacing.cycle_edges(vectors, LEVEL, rises, PERIOD)


def test_settling_sees_a_moving_edge():
    raw = np.array([[62.5] * 4, [62.5, 62.5, 62.5, 62.7]]) * PS
    referred = np.array([[62.5] * 4, [62.6, 62.5, 62.5, 62.4]]) * PS
    assert spacing.settling(raw, referred, PERIOD) == pytest.approx(0.2 * PS)
    assert spacing.settling(raw[:, [0, 0, 0, 0]], referred[[0, 0]], PERIOD) == pytest.approx(0.0, abs=1e-18)


def test_seed_spread_known_answer():
    errors = np.array([[1.0, -1.0, 0.0, 0.0], [3.0, 1.0, 0.0, 0.0], [2.0, 0.0, 0.0, 0.0]])
    spread = spacing.seed_spread(errors)
    assert spread.worst_pair == 0
    assert spread.mean == pytest.approx(2.0)
    assert spread.sigma == pytest.approx(1.0)
    assert spread.figure == pytest.approx(5.0)
    assert spread.pair_figures[1] == pytest.approx(3.0)


def test_seed_spread_picks_worst_in_both_orders():
    low = [0.1, -0.1, 0.2]
    high = [1.0, -2.0, 1.5]
    flat = [0.0, 0.0, 0.0]
    first = np.array([high, low, flat, flat]).T
    second = np.array([flat, flat, low, high]).T
    assert spacing.seed_spread(first).worst_pair == 0
    assert spacing.seed_spread(second).worst_pair == 3
    assert spacing.seed_spread(first).figure == pytest.approx(spacing.seed_spread(second).figure)


def test_seed_spread_negative_mean_counts_by_size():
    errors = np.array([[-3.0, 1.0, 0, 0], [-3.0, 1.2, 0, 0], [-3.0, 0.8, 0, 0]])
    spread = spacing.seed_spread(errors)
    assert spread.worst_pair == 0
    assert spread.mean == pytest.approx(-3.0)
    assert spread.figure == pytest.approx(3.0)


def test_seed_spread_rejects_garbled_input():
    with pytest.raises(ValueError):
        spacing.seed_spread(np.zeros((1, 4)))
    with pytest.raises(ValueError):
        spacing.seed_spread(np.zeros((3, 3)))
    with pytest.raises(ValueError):
        spacing.seed_spread(np.array([[0.0, np.nan, 0, 0], [0, 0, 0, 0]]))


def test_table_round_trip(tmp_path):
    path = tmp_path / "spacing_seeds.txt"
    spacing.write_table(path, [(4217, "anchor", [0.1, -0.2, 0.3, -0.2]), (1201, "1201", [0.0, 0.5, -0.5, 0.0])])
    names, table = spacing.read_table(path)
    assert names == ["anchor", "1201"]
    assert table[1].tolist() == [0.0, 0.5, -0.5, 0.0]


def test_table_garbled_or_short_fails(tmp_path):
    path = tmp_path / "spacing_seeds.txt"
    path.write_text("# head\n4217 anchor 0.1 -0.2 0.3\n1201 1201 0 0 0 0\n")
    with pytest.raises(ValueError):
        spacing.read_table(path)
    path.write_text("# head\n4217 anchor 0.1 -0.2 0.3 x\n1201 1201 0 0 0 0\n")
    with pytest.raises(ValueError):
        spacing.read_table(path)
    path.write_text("# head\n4217 anchor 0.1 -0.2 0.3 0.1\n")
    with pytest.raises(ValueError):
        spacing.read_table(path)
    with pytest.raises(OSError):
        spacing.read_table(tmp_path / "absent.txt")
