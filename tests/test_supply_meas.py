"""Supply-induced jitter measurements"""

import numpy as np
import pytest

from pitch_skew import spacing, supply

PS = 1e-12
PERIOD = 250 * PS
LEVEL = 0.35
RIPPLE_PERIOD = 5000 * PS
START = 200 * PS
CYCLES = 20
SEGMENT = PERIOD / 4
INPUT_DELAY = 90 * PS
BUFFER = 40 * PS


def pulse_wave(time, rises, falls, swing=0.7, edge=20 * PS):
    """A wave that rises through mid-rail at each rise and falls through it at each fall."""
    values = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        values = values + swing * (up - down)
    return values


def modulated_run(amplitudes, fall_amplitude=0.0, cycles=CYCLES):
    """Vectors of a line whose phase rises move by amplitudes[k] * sin(2 pi t / RIPPLE_PERIOD), phase k.

    The falling edges move by fall_amplitude alike, so a measurement that reads falls gives that instead.
    """
    time = np.arange(0, START + (cycles + 3) * PERIOD, 1 * PS)
    rises = START + PERIOD * np.arange(cycles)
    vectors = {"time": time, supply.CLOCK: pulse_wave(time, rises, rises + PERIOD / 2)}
    shape = np.sin(2 * np.pi * rises / RIPPLE_PERIOD)
    taps = [rises + INPUT_DELAY + number * SEGMENT for number in range(5)]
    for name, tap in zip(spacing.TAPS, taps):
        vectors[name] = pulse_wave(time, tap, tap + PERIOD / 2)
    for name, tap, amplitude in zip(spacing.PHASES, taps, amplitudes):
        phase = tap + BUFFER + amplitude * shape
        vectors[name] = pulse_wave(time, phase, tap + BUFFER + PERIOD / 2 + fall_amplitude * shape)
    return vectors, rises


def measured_peaks(vectors, start=0.0, stop=None):
    stop = START + CYCLES * PERIOD if stop is None else stop
    _, delays = supply.launch_delays(vectors, LEVEL, PERIOD, start, stop)
    return supply.phase_peaks(delays)


def test_sinusoidal_modulation_gives_its_amplitude():
    vectors, _ = modulated_run([3 * PS, 3 * PS, 3 * PS, 3 * PS])
    assert measured_peaks(vectors) / PS == pytest.approx([3, 3, 3, 3], abs=0.05)


def test_delays_include_the_whole_path():
    vectors, rises = modulated_run([0, 0, 0, 0])
    found, delays = supply.launch_delays(vectors, LEVEL, PERIOD, 0.0, START + CYCLES * PERIOD)
    assert found == pytest.approx(rises, abs=0.01 * PS)
    expected = INPUT_DELAY + BUFFER + SEGMENT * np.arange(4)
    assert delays.mean(axis=0) / PS == pytest.approx(expected / PS, abs=0.01)


def test_rising_edges_not_falling_are_read():
    vectors, _ = modulated_run([1 * PS] * 4, fall_amplitude=4 * PS)
    assert measured_peaks(vectors) / PS == pytest.approx([1, 1, 1, 1], abs=0.05)


def test_each_phase_keeps_its_own_peak():
    vectors, _ = modulated_run([1 * PS, 2 * PS, 4 * PS, 0.5 * PS])
    assert measured_peaks(vectors) / PS == pytest.approx([1, 2, 4, 0.5], abs=0.05)


def test_deviation_is_against_the_mean_delay():
    deviation = supply.deviations([[10 * PS, 20 * PS], [14 * PS, 20 * PS], [12 * PS, 23 * PS]])
    assert deviation[:, 0] / PS == pytest.approx([-2, 2, 0])
    assert deviation[:, 1] / PS == pytest.approx([-1, -1, 2])
    assert supply.phase_peaks([[10 * PS], [16 * PS]]) / PS == pytest.approx([3])


@pytest.mark.parametrize("peaks, name", [([1.0, 2.0, 5.0, 3.0], "ph180"), ([3.0, 5.0, 2.0, 1.0], "ph90"),
                                         ([6.0, 1.0, 1.0, 2.0], "ph0"), ([2.0, 1.0, 1.0, 6.0], "ph270")])
def test_worst_phase_in_either_order(peaks, name):
    assert supply.worst_phase(peaks) == (name, max(peaks))


def test_tone_amplitude_known_answer():
    time = np.arange(0, 20e-9, 1e-12)
    values = 0.7 + 0.010 * np.sin(2 * np.pi * 50e6 * time + 0.4) + 0.004 * np.sin(2 * np.pi * 4e9 * time)
    assert supply.tone_amplitude(time, values, 50e6) == pytest.approx(0.010, rel=0.002)
    assert supply.tone_amplitude(time, values, 4e9) == pytest.approx(0.004, rel=0.01)


def test_uniform_resampling():
    grid, values = supply.uniform([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], 0.5, 2.5, 0.5)
    assert grid == pytest.approx([0.5, 1.0, 1.5, 2.0, 2.5])
    assert values == pytest.approx([1.0, 2.0, 3.0, 4.0, 5.0])
    with pytest.raises(ValueError):
        supply.uniform([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], 0.5, 3.5, 0.5)
    with pytest.raises(ValueError):
        supply.uniform([0.0, 3.0, 1.0], [0.0, 2.0, 6.0], 0.5, 2.5, 0.5)


def test_missing_vector_fails():
    vectors, _ = modulated_run([1 * PS] * 4)
    del vectors["v(ph90)"]
    with pytest.raises(ValueError):
        measured_peaks(vectors)
    vectors, _ = modulated_run([1 * PS] * 4)
    del vectors[supply.CLOCK]
    with pytest.raises(ValueError):
        measured_peaks(vectors)


def test_lost_phase_pulse_fails():
    vectors, rises = modulated_run([0, 0, 0, 0])
    time = vectors["time"]
    lost = (time > rises[5] + INPUT_DELAY + 2 * SEGMENT) & (time < rises[6] + INPUT_DELAY)
    vectors["v(ph180)"][lost] = 0.0
    with pytest.raises(ValueError):
        measured_peaks(vectors)


def test_garbled_clock_fails():
    vectors, rises = modulated_run([0, 0, 0, 0])
    time = vectors["time"]
    vectors[supply.CLOCK][(time > rises[4] - 20 * PS) & (time < rises[4] + 40 * PS)] = 0.0
    with pytest.raises(ValueError):
        measured_peaks(vectors)
    with pytest.raises(ValueError):
        measured_peaks(vectors, start=rises[3], stop=rises[3] + 1 * PS)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        supply.deviations([[1.0, 2.0]])
    with pytest.raises(ValueError):
        supply.deviations([[1.0, np.nan], [1.0, 2.0]])
    with pytest.raises(ValueError):
        supply.worst_phase([1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        supply.worst_phase([1.0, np.nan, 2.0, 3.0])
    with pytest.raises(ValueError):
        supply.tone_amplitude(np.arange(0, 10e-9, 1e-12), np.zeros(10000), 50e6)
    with pytest.raises(ValueError):
        supply.tone_amplitude([0.0, 1.0, 2.0], [0.0, 1.0], 1.0)
