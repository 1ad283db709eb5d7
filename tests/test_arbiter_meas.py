"""Arbiter bench measurement tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "arbiter.py"
spec = importlib.util.spec_from_file_location("arbiter_bench", BENCH)
arbiter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(arbiter)

VDD = 0.7
STEP = 0.5e-12


def ramp(time, start, level_from, level_to, edge=10e-12):
    """A straight edge from one level to another, starting at start."""
    fraction = np.clip((time - start) / edge, 0, 1)
    return level_from + (level_to - level_from) * fraction


def pulse(time, rise, fall, edge=10e-12):
    return ramp(time, rise, 0, VDD, edge) - ramp(time, fall, 0, VDD, edge)


def latch(time, start, decide, winner_low):
    """Arbiter outputs: both high, both sag to mid-rail at start, then part at decide."""
    q = np.full(time.shape, VDD)
    qb = np.full(time.shape, VDD)
    sag = ramp(time, start, VDD, VDD / 2)
    part_low = ramp(time, decide, VDD / 2, 0, 4e-12)
    part_high = ramp(time, decide, VDD / 2, VDD, 4e-12)
    low = np.where(time < decide, sag, part_low)
    high = np.where(time < decide, sag, part_high)
    if winner_low == "q":
        q, qb = low, high
    else:
        q, qb = high, low
    return q, qb


@pytest.fixture
def time():
    return np.arange(0, 1e-9, STEP)


# Sample instants

def test_sample_instants_are_mid_edge(time):
    clock = pulse(time, 100e-12, 220e-12) + pulse(time, 600e-12, 720e-12)
    found = arbiter.sample_instants(time, clock, VDD)
    assert np.allclose(found, [105e-12, 605e-12], atol=0.1e-12)


def test_sample_instants_skip_early_edges(time):
    clock = pulse(time, 100e-12, 220e-12) + pulse(time, 600e-12, 720e-12)
    assert np.allclose(arbiter.sample_instants(time, clock, VDD, after=300e-12), [605e-12], atol=0.1e-12)


def test_sample_instants_need_a_clock(time):
    with pytest.raises(ValueError):
        arbiter.sample_instants(time, np.zeros(time.shape), VDD)


# Counts

def test_count_reads_the_ones(time):
    bits = [np.full(time.shape, VDD)] * 5 + [np.zeros(time.shape)] * 11
    assert arbiter.count_at(time, bits, 500e-12, VDD) == 5


def test_count_follows_the_instant(time):
    rising = ramp(time, 400e-12, 0, VDD)
    assert arbiter.count_at(time, [rising] * 3, 300e-12, VDD) == 0
    assert arbiter.count_at(time, [rising] * 3, 600e-12, VDD) == 3


def test_count_refuses_a_bit_between_the_rails(time):
    bits = [np.full(time.shape, VDD)] * 4 + [np.full(time.shape, 0.4)]
    with pytest.raises(ValueError):
        arbiter.count_at(time, bits, 500e-12, VDD)


def test_count_refuses_an_instant_outside_the_run(time):
    with pytest.raises(ValueError):
        arbiter.count_at(time, [np.zeros(time.shape)], 2e-9, VDD)


def test_count_refuses_no_bits(time):
    with pytest.raises(ValueError):
        arbiter.count_at(time, [], 500e-12, VDD)


# Decisions

@pytest.mark.parametrize("winner", ["q", "qb"])
def test_decision_is_where_the_outputs_part(time, winner):
    q, qb = latch(time, 200e-12, 260e-12, winner)
    found = arbiter.decision_time(time, q, qb, 190e-12, 400e-12, VDD)
    # Outputs part from 0 to vdd over 4 ps, so half the supply is reached 2 ps in
    assert found == pytest.approx(262e-12, abs=0.2e-12)


def test_undecided_arbiter_takes_the_window_end(time):
    q, qb = latch(time, 200e-12, 900e-12, "q")
    assert arbiter.decision_time(time, q, qb, 190e-12, 400e-12, VDD) == pytest.approx(400e-12)


def test_decision_window_must_not_be_empty(time):
    q, qb = latch(time, 200e-12, 260e-12, "q")
    with pytest.raises(ValueError):
        arbiter.decision_time(time, q, qb, 400e-12, 300e-12, VDD)


def test_decision_refuses_unequal_waveforms(time):
    q, qb = latch(time, 200e-12, 260e-12, "q")
    with pytest.raises(ValueError):
        arbiter.decision_time(time, q, qb[:-3], 190e-12, 400e-12, VDD)


# Margins

def bench_signals(time, decide_first, decide_second, skew=0.0):
    fan_a = pulse(time, 100e-12, 225e-12)
    fan_b = pulse(time, 100e-12 + skew, 225e-12 + skew)
    arbiters = [latch(time, 105e-12, decide_first, "q"), latch(time, 105e-12, decide_second, "qb")]
    return fan_a, fan_b, arbiters


@pytest.mark.parametrize("first, second", [(140e-12, 160e-12), (160e-12, 140e-12)])
def test_margin_takes_the_latest_decision_in_either_order(time, first, second):
    fan_a, fan_b, arbiters = bench_signals(time, first, second)
    decision, fall, _ = arbiter.margins(time, fan_a, fan_b, arbiters, 180e-12, 250e-12, VDD)
    assert decision == pytest.approx(180e-12 - 162e-12, abs=0.2e-12)
    assert fall == pytest.approx(230e-12 - 180e-12, abs=0.2e-12)


@pytest.mark.parametrize("skew", [-7e-12, 7e-12])
def test_margin_takes_the_earlier_fall_in_either_order(time, skew):
    fan_a, fan_b, arbiters = bench_signals(time, 140e-12, 150e-12, skew)
    _, fall, rise_a = arbiter.margins(time, fan_a, fan_b, arbiters, 180e-12, 250e-12, VDD)
    assert fall == pytest.approx(230e-12 + min(skew, 0) - 180e-12, abs=0.2e-12)
    assert rise_a == pytest.approx(105e-12, abs=0.2e-12)


def test_sample_after_the_fall_gives_a_negative_margin(time):
    fan_a, fan_b, arbiters = bench_signals(time, 140e-12, 150e-12)
    decision, fall, _ = arbiter.margins(time, fan_a, fan_b, arbiters, 240e-12, 250e-12, VDD)
    assert fall < 0 < decision


def test_margin_needs_a_paired_edge(time):
    fan_a = pulse(time, 100e-12, 225e-12)
    fan_b = pulse(time, 400e-12, 525e-12)
    with pytest.raises(ValueError):
        arbiter.margins(time, fan_a, fan_b, [latch(time, 105e-12, 140e-12, "q")], 180e-12, 250e-12, VDD)


# Stimulus

def seconds(word):
    return float(word[:-1]) * 1e-12 if word.endswith("p") else float(word)


def pwl_times(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name))
    return np.array([seconds(word) for word in line.split("(")[1].rstrip(")").split()[::2]])


def test_tap4_source_moves_by_the_programmed_offset():
    groups = [arbiter.Group("a", 250e-12, 0, 0.0, 4), arbiter.Group("b", 250e-12, 0, -5.0, 4)]
    text, starts, owners = arbiter.stimulus(groups)
    difference = pwl_times(text, "Vsrc_tap4") - pwl_times(text, "Vsrc_ref")

    # Each cycle is "0 0" then rise, rise end, fall, fall end; the fall moves with the next rise
    rises = difference[1::4]
    falls = difference[3::4]
    assert np.allclose(rises, [0] * 8 + [-5e-12] * 8, atol=1e-18)
    assert np.allclose(falls, [0] * 7 + [-5e-12] * 9, atol=1e-18)
    assert len(starts) == 16 and list(owners) == [0] * 8 + [1] * 8


def test_every_low_time_is_half_a_period():
    starts = np.array([0.0, 250e-12, 500e-12, 750e-12])
    shifts = np.array([0.0, -1e-12, -3e-12, 3e-12])
    times = np.array([seconds(word) for word in arbiter.clock_pwl(starts, np.full(4, 250e-12), shifts).split()[::2]])
    rises, falls = times[1::4], times[3::4]
    assert np.allclose(rises, starts + shifts, atol=1e-18)
    assert np.allclose(rises[1:] - falls[:-1], 125e-12, atol=1e-18)


def test_breakpoints_sit_on_whole_picoseconds():
    assert arbiter.picoseconds(10415e-12) == "10415p"
    with pytest.raises(ValueError):
        arbiter.picoseconds(10415.5e-12)


def test_sweep_steps_the_lead_once_a_cycle():
    groups = arbiter.sweep_groups(5, 13, leads=(-1.0, 0.0, 2.0), settle=2)
    table = arbiter.cycle_table(groups)
    # A lead is a tap4 edge earlier than the reference, so the source moves the other way
    assert np.allclose(table["shifts"], [1e-12, 1e-12, 1e-12, 0.0, -2e-12], atol=1e-18)
    assert list(table["cal"]) == [0] * 5 and list(table["coarse"]) == [5] * 5 and list(table["fine"]) == [13] * 5
    assert not groups[0].read and groups[1].read


def test_fine_lines_follow_each_group():
    groups = [arbiter.Group("a", 250e-12, 1, 0.0, 0, fine=0, cycles=2),
              arbiter.Group("b", 250e-12, 1, 0.0, 0, fine=4, cycles=2)]
    text, starts, _ = arbiter.stimulus(groups)
    # Fine 4 turns on units 2 and 3 (lead cell loads 0 of either rail) and nothing above
    switched = {name: pwl_times(text, name) for name in ("Vft0", "Vfc0", "Vft1")}
    moment = starts[2] + arbiter.CODE_SWITCH
    assert np.allclose(switched["Vft0"][1:], [moment, moment + 10e-12])
    assert np.allclose(switched["Vfc0"][1:], switched["Vft0"][1:])
    assert len(switched["Vft1"]) == 1


@pytest.mark.parametrize("group", [arbiter.Group("a", 250e-12, 0, 0.0, 32),
                                   arbiter.Group("a", 250e-12, 0, 0.0, 4, fine=33),
                                   arbiter.Group("a", 250e-12, 0, -70.0, 4),
                                   arbiter.Group("a", 250e-12, 0, 0.0, 4, cycles=0),
                                   arbiter.Group("a", 250e-12, 0, -2.0004, 4)])
def test_bad_group_is_refused(group):
    with pytest.raises(ValueError):
        arbiter.cycle_table([group])


def test_cycle_of_finds_the_source_edge():
    starts = np.array([0.0, 250e-12, 500e-12])
    assert arbiter.cycle_of(360e-12, starts) == 1
    with pytest.raises(ValueError):
        arbiter.cycle_of(-1e-12, starts)


# Tap skew and enable separation

def test_skew_is_other_minus_reference():
    assert arbiter.skew_before([100e-12, 350e-12], [95e-12, 353e-12], 400e-12, 60e-12) == pytest.approx(3e-12)
    assert arbiter.skew_before([100e-12, 350e-12], [95e-12, 353e-12], 200e-12, 60e-12) == pytest.approx(-5e-12)


def test_skew_needs_a_paired_rise():
    with pytest.raises(ValueError):
        arbiter.skew_before([100e-12], [300e-12], 200e-12, 60e-12)
    with pytest.raises(ValueError):
        arbiter.skew_before([100e-12], [95e-12], 50e-12, 60e-12)


@pytest.mark.parametrize("edges, references", [([10e-12, 500e-12], [200e-12, 530e-12]),
                                               ([200e-12, 530e-12], [10e-12, 500e-12])])
def test_least_separation_in_either_order(edges, references):
    assert arbiter.least_separation(edges, references) == pytest.approx(30e-12)


def test_least_separation_needs_edges():
    with pytest.raises(ValueError):
        arbiter.least_separation([], [1e-12])


# Latch reads

def pulse_pair(time, rise, fall, edge=10e-12):
    return ramp(time, rise, 0, VDD, edge) - ramp(time, fall, 0, VDD, edge)


def deciding(time, rise, fall, won):
    """Arbiter outputs for one cycle: the loser falls 20 ps after the inputs rise and recovers as they fall."""
    low = VDD - ramp(time, rise + 20e-12, 0, VDD, 4e-12) + ramp(time, fall, 0, VDD, 4e-12)
    high = np.full(time.shape, VDD)
    return (high, low) if won else (low, high)


def one_cycle(time, winners, decide_late=None):
    fan_a = pulse_pair(time, 100e-12, 225e-12)
    fan_b = pulse_pair(time, 101e-12, 226e-12)
    arbiters = [deciding(time, 100e-12, 226e-12, won) for won in winners]
    if decide_late is not None:
        arbiters[decide_late] = (np.full(time.shape, VDD / 2), np.full(time.shape, VDD / 2))
    return fan_a, fan_b, arbiters


def test_latch_bits_read_the_winners(time):
    winners = [True, False, False, True, True]
    fan_a, fan_b, arbiters = one_cycle(time, winners)
    bits = arbiter.latch_bits(time, fan_a, fan_b, arbiters, 105e-12, 250e-12, VDD)
    assert list(bits) == winners


def test_latch_bits_refuse_an_undecided_arbiter(time):
    fan_a, fan_b, arbiters = one_cycle(time, [True, False], decide_late=1)
    with pytest.raises(ValueError):
        arbiter.latch_bits(time, fan_a, fan_b, arbiters, 105e-12, 250e-12, VDD)


def test_latch_bits_need_arbiters(time):
    fan_a, fan_b, _ = one_cycle(time, [True])
    with pytest.raises(ValueError):
        arbiter.latch_bits(time, fan_a, fan_b, [], 105e-12, 250e-12, VDD)


# Thresholds

LEADS = np.array([-3.0, -2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0, 3.0])


def decisions_for(true_thresholds, leads=LEADS):
    return np.array([[lead > threshold for threshold in true_thresholds] for lead in leads])


def test_thresholds_lie_midway_between_the_leads():
    found = arbiter.thresholds(LEADS, decisions_for([-2.6, -0.7, 0.2, 1.4, 2.9]))
    assert np.allclose(found, [-2.5, -0.75, 0.25, 1.5, 2.5])


def test_thresholds_do_not_depend_on_the_order_of_the_cycles():
    order = np.array([4, 0, 8, 2, 6, 1, 7, 3, 5])
    truth = [-1.7, 0.3, 0.6, 2.2]
    found = arbiter.thresholds(LEADS[order], decisions_for(truth)[order])
    assert np.allclose(found, arbiter.thresholds(LEADS, decisions_for(truth)))


def test_threshold_outside_the_leads_is_refused():
    with pytest.raises(ValueError, match="does not turn"):
        arbiter.thresholds(LEADS, decisions_for([0.1, 4.0]))
    with pytest.raises(ValueError, match="does not turn"):
        arbiter.thresholds(LEADS, decisions_for([-3.5, 0.1]))


def test_arbiter_that_turns_twice_is_refused():
    decisions = decisions_for([0.1, 0.2])
    decisions[6, 1] = False
    with pytest.raises(ValueError, match="more than once"):
        arbiter.thresholds(LEADS, decisions)


def test_swapped_lead_sign_is_refused():
    with pytest.raises(ValueError):
        arbiter.thresholds(-LEADS, decisions_for([0.1, 0.7]))


@pytest.mark.parametrize("leads, decisions", [(LEADS[:-1], decisions_for([0.1])),
                                              (LEADS, decisions_for([0.1])[:, 0]),
                                              (np.where(LEADS == 0, np.nan, LEADS), decisions_for([0.1]))])
def test_garbled_threshold_input_is_refused(leads, decisions):
    with pytest.raises(ValueError):
        arbiter.thresholds(leads, decisions)


def test_zero_lead_is_the_middle_of_its_step():
    found = [-3.0, -1.0, 0.0, 2.0, 5.0]
    assert arbiter.zero_lead(found, 2) == pytest.approx(-0.5)
    assert arbiter.zero_lead(found[::-1], 3) == pytest.approx(1.0)
    assert arbiter.zero_lead(found, 2.5) == pytest.approx(0.25)


@pytest.mark.parametrize("count", [0, 5, 5.5])
def test_saturated_zero_has_no_lead(count):
    with pytest.raises(ValueError):
        arbiter.zero_lead([-3.0, -1.0, 0.0, 2.0, 5.0], count)


def test_gain_counts_the_thresholds_within_a_ps_of_the_zero_lead():
    # Zero lead -0.5: the thresholds at -1.0 and 0.0 lie within a ps of it, -3.0 and 2.0 outside
    assert arbiter.gain_at([-3.0, -1.0, 0.0, 2.0, 5.0], 2) == pytest.approx(1.0)
    assert arbiter.gain_at([-3.0, -1.0, -0.9, -0.2, 0.0, 2.0], 3, half_width=0.5) == pytest.approx(3.0)


def test_threshold_on_a_gain_edge_counts_half():
    # Zero lead -1.5: the window edges -2.5 and -0.5 fall on thresholds, whichever side rounding puts them
    found = [-3.5, -2.5 + 1e-9, -1.5, -1.5, -0.5 - 1e-9, 0.5]
    assert arbiter.gain_at(found, 3) == pytest.approx((4.5 - 1.5) / 2)
    assert arbiter.gain_at([value + 2e-9 for value in found], 3) == pytest.approx((4.5 - 1.5) / 2)


def test_counts_are_the_thresholds_below_the_lead():
    assert list(arbiter.counts_from([-1.5, -0.25, 0.25, 2.0], [-2, -1, 0, 1, 5])) == [0, 1, 2, 3, 4]


# Cycle reads of a whole run

TRUTH = [-2.3, -1.4, -0.8, -0.3, 0.2, 0.7, 1.2, 1.9, -2.3, -1.4, -0.8, -0.3, 0.2, 0.7, 1.2, 1.9]


def synthetic_run(cal_cycles=2, leads=(-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0)):
    """Waveforms of a detector with known thresholds, taps 60 ps and arbiter inputs 110 ps after each source edge."""
    groups = [arbiter.Group("cal", 250e-12, 1, 0.0, 5, measured=False, fine=13, cycles=cal_cycles, read=True),
              arbiter.Group("sweep", 250e-12, 0, 0.0, 5, measured=False, fine=13,
                            offsets_ps=tuple(-lead for lead in leads), read=True)]
    table = arbiter.cycle_table(groups)
    starts = table["starts"]
    time = np.arange(0, starts[-1] + 400e-12, STEP)
    vectors = {"time": time}
    tap0 = sum(pulse_pair(time, start + 60e-12, start + 185e-12) for start in starts)
    tap4 = sum(pulse_pair(time, start + 60e-12 + shift, start + 185e-12 + shift)
               for start, shift in zip(starts, table["shifts"]))
    vectors["v(tap0_t)"], vectors["v(tap4_t)"] = tap0, tap4
    vectors["v(xdet.fan_a)"] = sum(pulse_pair(time, start + 110e-12, start + 250e-12) for start in starts)
    vectors["v(xdet.fan_b)"] = sum(pulse_pair(time, start + 110e-12 + (0 if cal else shift), start + 250e-12)
                                   for start, shift, cal in zip(starts, table["shifts"], table["cal"]))
    for index, threshold in enumerate(TRUTH):
        q, qb = np.full(time.shape, VDD), np.full(time.shape, VDD)
        for start, shift, cal in zip(starts, table["shifts"], table["cal"]):
            won = (index % 2 == 0) if cal else -shift * 1e12 > threshold
            high, low = deciding(time, start + 110e-12, start + 250e-12, won)
            q, qb = q + high - VDD, qb + low - VDD
        vectors[f"v(xdet.arb_q{index})"], vectors[f"v(xdet.arb_qb{index})"] = q, qb
    return vectors, groups, starts, table["owners"]


def test_cycle_reads_give_leads_and_thresholds_of_a_known_run():
    vectors, groups, starts, owners = synthetic_run()
    reads = arbiter.cycle_reads(vectors, groups, starts, owners, VDD)
    assert sorted(reads) == list(range(9))
    cal = [int(np.sum(reads[cycle].bits)) for cycle in (0, 1)]
    assert cal == [8, 8]
    leads = [reads[cycle].lead * 1e12 for cycle in range(2, 9)]
    assert np.allclose(leads, [-3, -2, -1, 0, 1, 2, 3], atol=0.01)
    found = arbiter.thresholds(leads, [reads[cycle].bits for cycle in range(2, 9)])
    assert np.allclose(found, [-2.5, -1.5, -0.5, -0.5, 0.5, 0.5, 1.5, 1.5] * 2, atol=0.01)

    # Both taps leave at a steady delay from their own source edges
    assert np.allclose([reads[cycle].tap0_delay for cycle in reads], 65e-12, atol=0.1e-12)
    assert np.allclose([reads[cycle].tap4_delay for cycle in reads], 65e-12, atol=0.1e-12)

    # Input b follows tap4 in tracking and tap0 in calibration
    assert np.allclose([reads[cycle].fan_skew * 1e12 for cycle in range(9)], [0, 0] + [-lead for lead in leads],
                       atol=0.01)
    assert arbiter.path_offset([reads[0], reads[1]], [reads[cycle] for cycle in range(2, 9)]) == \
        pytest.approx(0, abs=0.01e-12)


def read_with(lead, fan_skew):
    return arbiter.CycleRead(np.zeros(16, bool), lead * 1e-12, 60e-12, 60e-12, fan_skew * 1e-12)


def test_path_offset_is_the_lead_left_after_calibration():
    # Calibration sees b 0.3 ps late; in tracking b's path adds 0.5 ps more than a's
    cal = [read_with(0.0, 0.3), read_with(0.0, 0.3)]
    tracking = [read_with(lead, -lead + 0.5) for lead in (-1.0, 0.0, 1.0)]
    assert arbiter.path_offset(cal, tracking) == pytest.approx(0.2e-12)

    # The other way round the loop locks with tap4 late
    cal = [read_with(0.0, 0.5)]
    tracking = [read_with(lead, -lead + 0.3) for lead in (-0.5, 0.5)]
    assert arbiter.path_offset(cal, tracking) == pytest.approx(-0.2e-12)


def test_path_offset_needs_both_modes():
    with pytest.raises(ValueError):
        arbiter.path_offset([], [read_with(0.0, 0.1)])


def test_cycle_reads_refuse_a_missing_cycle():
    vectors, groups, starts, owners = synthetic_run()
    cut = vectors["time"] < starts[-1]
    vectors = {name: values[cut] for name, values in vectors.items()}
    with pytest.raises(ValueError):
        arbiter.cycle_reads(vectors, groups, starts, owners, VDD)


# Waveform file

def write_waves(path, vectors, drop=None):
    names = [name for name in vectors if name != drop]
    rows = np.column_stack([vectors[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))


def full_vectors():
    vectors, _, _, _ = synthetic_run(cal_cycles=1, leads=(-1.0, 1.0))
    vectors = {name: values[::20] for name, values in vectors.items()}
    for name in ("v(xdet.ck_smp)", "v(xdet.xsmp.ck_d)", "v(smp_en)", "i(vdd_det)"):
        vectors[name] = np.zeros(vectors["time"].shape)
    for index in range(arbiter.ARBITERS):
        vectors[f"v(pd{index})"] = np.zeros(vectors["time"].shape)
    return vectors


def test_wave_file_is_read_whole(tmp_path):
    vectors = full_vectors()
    write_waves(tmp_path / "waves.txt", vectors)
    found = arbiter.read_waves(tmp_path / "waves.txt")
    assert np.allclose(found["v(xdet.fan_a)"], vectors["v(xdet.fan_a)"], atol=1e-9)


def test_wave_file_without_a_vector_fails(tmp_path):
    write_waves(tmp_path / "waves.txt", full_vectors(), drop="v(xdet.arb_qb7)")
    with pytest.raises(arbiter.spice.SimulationError):
        arbiter.read_waves(tmp_path / "waves.txt")


def test_garbled_wave_file_fails(tmp_path):
    write_waves(tmp_path / "waves.txt", full_vectors())
    text = (tmp_path / "waves.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "waves.txt").write_text("\n".join(text))
    with pytest.raises(ValueError):
        arbiter.read_waves(tmp_path / "waves.txt")


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(OSError):
        arbiter.read_waves(tmp_path / "absent.txt")


# Offset of a mux pair that calibration cannot see

PAIR_GROUPS = [arbiter.Group("pair_track", 250e-12, 0, 0.0, 5, fine=16, cycles=4),
               arbiter.Group("pair_cal", 250e-12, 1, 0.0, 5, fine=16, cycles=4)]
PAIR_STARTS = 300e-12 + 250e-12 * np.arange(8)
PAIR_OWNERS = np.array([0] * 4 + [1] * 4)


def pair_waves(tap4_late, track_b_late, cal_b_late, garble_cycle=None):
    """Taps and arbiter inputs of a pair whose input b rises late by the given skews in each mode."""
    time = np.arange(0, 2.6e-9, STEP)
    taps = [np.zeros(time.shape), np.zeros(time.shape)]
    fans = [np.zeros(time.shape), np.zeros(time.shape)]
    for cycle, start in enumerate(PAIR_STARTS):
        if cycle == garble_cycle:
            continue
        b_late = cal_b_late if PAIR_OWNERS[cycle] else track_b_late
        taps[0] += pulse(time, start + 100e-12, start + 220e-12)
        taps[1] += pulse(time, start + 100e-12 + tap4_late, start + 220e-12)
        fans[0] += pulse(time, start + 150e-12, start + 240e-12)
        fans[1] += pulse(time, start + 150e-12 + b_late, start + 240e-12)
    return time, taps, fans


def pair_offset(tap4_late, track_b_late, cal_b_late, **options):
    time, taps, fans = pair_waves(tap4_late, track_b_late, cal_b_late, **options)
    return arbiter.pair_offset(time, taps, fans, PAIR_STARTS, PAIR_OWNERS, PAIR_GROUPS, VDD)


def test_pair_offset_is_tracking_skew_less_tap_skew_less_cal_skew():
    assert pair_offset(1e-12, 2.5e-12, 0.5e-12) == pytest.approx(1e-12, abs=0.01e-12)


def test_pair_offset_doubles_with_the_skews():
    assert pair_offset(0.0, 3e-12, 1e-12) == pytest.approx(2 * pair_offset(0.0, 2e-12, 1e-12), abs=0.01e-12)


@pytest.mark.parametrize("track, cal, expected", [(1.5e-12, 0.0, 1.5e-12), (0.0, 1.5e-12, -1.5e-12)])
def test_pair_offset_sign_follows_the_mode(track, cal, expected):
    assert pair_offset(0.0, track, cal) == pytest.approx(expected, abs=0.01e-12)


def test_late_tap4_alone_gives_no_offset():
    assert pair_offset(2e-12, 2e-12, 0.0) == pytest.approx(0.0, abs=0.01e-12)


@pytest.mark.parametrize("cycle", [3, 7])
def test_pair_offset_needs_every_read_cycle(cycle):
    with pytest.raises(ValueError):
        pair_offset(0.0, 1e-12, 0.0, garble_cycle=cycle)


def test_pair_offset_needs_both_modes():
    time, taps, fans = pair_waves(0.0, 1e-12, 0.0)
    with pytest.raises(ValueError):
        arbiter.pair_offset(time, taps, fans, PAIR_STARTS, PAIR_OWNERS, [PAIR_GROUPS[0], PAIR_GROUPS[0]], VDD)


def test_pair_offset_refuses_unequal_waveforms():
    time, taps, fans = pair_waves(0.0, 1e-12, 0.0)
    with pytest.raises(ValueError):
        arbiter.pair_offset(time, taps, [fans[0][:-5], fans[1]], PAIR_STARTS, PAIR_OWNERS, PAIR_GROUPS, VDD)


# Calibration count farthest from the middle

@pytest.mark.parametrize("counts", [(8, 12, 9), (9, 12, 8), (12, 8, 9)])
def test_farthest_count_in_any_order(counts):
    assert arbiter.farthest_from_middle(counts) == 12


def test_farthest_count_below_the_middle():
    assert arbiter.farthest_from_middle((7, 3, 10)) == 3


@pytest.mark.parametrize("counts", [(), (8, float("nan")), (8, "x")])
def test_garbled_counts_are_refused(counts):
    with pytest.raises(ValueError):
        arbiter.farthest_from_middle(counts)


def test_schedule_puts_every_breakpoint_on_a_whole_picosecond():
    groups = arbiter.schedule({"4g0": (6, 14), "3g2": (9, 20), "2g5": (13, 10)})
    text, _, _ = arbiter.stimulus(groups, 16)
    assert "Vsrc_ref" in text and "Vcal" in text


def test_schedule_calibrates_each_rate_at_its_own_code_and_period():
    groups = arbiter.schedule({"4g0": (6, 14), "3g2": (9, 20), "2g5": (13, 10)})
    found = {group.name: group for group in groups}
    for suffix, period_ps, coarse, fine in (("4g0", 250, 6, 14), ("3g2", 312, 9, 20), ("2g5", 400, 13, 10)):
        group = found[f"cal_{suffix}"]
        assert group.cal == 1 and group.measured
        assert group.period * 1e12 == pytest.approx(period_ps)
        assert (group.coarse, group.fine) == (coarse, fine)


# Settling of the late-fall node

def late_fall_node(time, rises, peaks):
    """A node that falls at each rise and climbs back to its peak level before the next one."""
    node = np.zeros(time.shape)
    for rise, after, peak in zip(rises[:-1], rises[1:], peaks):
        inside = (time > rise + 130e-12) & (time < after)
        node[inside] = peak
    return node


def test_settled_node_has_no_shortfall():
    time = np.arange(0, 1e-9, STEP)
    rises = np.array([100e-12, 350e-12, 600e-12, 850e-12])
    assert arbiter.settle_shortfall(time, late_fall_node(time, rises, [VDD] * 3), rises, VDD) == pytest.approx(0.0)


@pytest.mark.parametrize("peaks", [(0.70, 0.64, 0.69), (0.64, 0.69, 0.70)])
def test_shortfall_is_the_worst_low_time_in_either_order(peaks):
    time = np.arange(0, 1e-9, STEP)
    rises = np.array([100e-12, 350e-12, 600e-12, 850e-12])
    assert arbiter.settle_shortfall(time, late_fall_node(time, rises, peaks), rises, VDD) == pytest.approx(0.06)


def test_shortfall_needs_two_rises_and_a_waveform_between():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        arbiter.settle_shortfall(time, np.zeros(time.shape), [100e-12], VDD)
    with pytest.raises(ValueError):
        arbiter.settle_shortfall(time, np.zeros(time.shape), [100e-12, 100.1e-12], VDD)
    with pytest.raises(ValueError):
        arbiter.settle_shortfall(time, np.zeros(len(time) - 1), [100e-12, 500e-12], VDD)


# Sub-picosecond leads

def pwl_pairs(text):
    words = text.split()
    return [(seconds(time), value) for time, value in zip(words[::2], words[1::2])]


def level_of(value):
    if value == "0":
        return 0.0
    if value == "{vdd}":
        return VDD
    return float(value.strip("{}").split("*")[0]) * VDD


def mid_crossing(points):
    times = np.array([time for time, _ in points])
    levels = np.array([level_of(value) for _, value in points])
    rising = levels[-1] > levels[0]
    return float(np.interp(VDD / 2, levels if rising else levels[::-1], times if rising else times[::-1]))


@pytest.mark.parametrize("fraction", [0.125, 0.2, 0.35, 0.875])
@pytest.mark.parametrize("rising", [True, False])
def test_edge_mid_point_moves_by_the_fraction(fraction, rising):
    points = pwl_pairs(" ".join(arbiter.edge_points(1000e-12 + fraction * 1e-12, rising)))
    assert mid_crossing(points) == pytest.approx(1010e-12 + fraction * 1e-12, abs=1e-16)
    assert all(abs(time * 1e12 - round(time * 1e12)) < 1e-9 for time, _ in points)

    # The inner segment keeps the ramp's own slope
    (first, low), (second, high) = points[1], points[2]
    slope = (level_of(high) - level_of(low)) / (second - first)
    assert abs(slope) == pytest.approx(VDD / arbiter.EDGE, rel=1e-5)


def test_edge_on_a_whole_picosecond_keeps_two_breakpoints():
    assert arbiter.edge_points(1000e-12, True) == ["1000p 0", "1020p {vdd}"]
    assert arbiter.edge_points(1000e-12, False) == ["1000p {vdd}", "1020p 0"]


def test_tap4_source_moves_by_a_fraction_of_a_picosecond():
    groups = [arbiter.Group("a", 250e-12, 0, 0.0, 4, cycles=2), arbiter.Group("b", 250e-12, 0, -0.375, 4, cycles=2)]
    text, starts, _ = arbiter.stimulus(groups)
    line = next(line for line in text.splitlines() if line.startswith("Vsrc_tap4"))
    points = pwl_pairs(line.split("(")[1].rstrip(")"))
    rising = [index for index, (_, value) in enumerate(points) if value == "0" and index + 1 < len(points)
              and level_of(points[index + 1][1]) > 0]
    crossings = [mid_crossing(points[index:index + 4 if level_of(points[index + 1][1]) < VDD else index + 2])
                 for index in rising]
    assert np.array(crossings) - starts - 10e-12 == pytest.approx([0, 0, -0.375e-12, -0.375e-12], abs=1e-16)


def test_threshold_leads_are_a_quarter_unit_apart_near_zero():
    leads, step, (low, high) = arbiter.threshold_leads(0.88)
    assert step == pytest.approx(0.2)
    inside = [lead for lead in leads if low <= lead <= high]
    assert np.diff(inside) == pytest.approx([0.2] * (len(inside) - 1))
    assert low <= -1.8 and high >= 1.8
    assert {-12.0, -3.0, 3.0, 12.0} <= set(leads) and 1.5 not in leads


@pytest.mark.parametrize("unit, step", [(1.436, 0.35), (0.509, 0.125), (0.52, 0.125)])
def test_threshold_grid_is_never_coarser_than_a_quarter_unit(unit, step):
    leads, found, (low, high) = arbiter.threshold_leads(unit, center=0.3)
    assert found == pytest.approx(step) and found <= unit / 4
    assert low <= 0.3 - 2 * unit + 1e-9 and high >= 0.3 + 2 * unit - 1e-9
    assert np.all(np.diff(leads) > 0)


def test_threshold_leads_half_a_picosecond_apart_up_to_3_ps():
    leads, _, (low, high) = arbiter.threshold_leads(0.4, center=0.2)
    middle = [lead for lead in leads if high < lead <= 3.2 + 1e-9]
    assert middle == pytest.approx([1.2, 1.7, 2.2, 2.7, 3.2])
    assert [lead for lead in leads if lead > 3.2 + 1e-9] == [4.0, 5.0, 6.0, 7.0, 9.0, 12.0, 16.0, 20.0, 24.0]
    assert [lead for lead in leads if -2.8 - 1e-9 <= lead < low] == pytest.approx([-2.8, -2.3, -1.8, -1.3, -0.8])


def test_threshold_leads_refuse_a_garbled_unit():
    for unit in (0.0, -1.0, 0.05, float("nan")):
        with pytest.raises(ValueError):
            arbiter.threshold_leads(unit)


def reads_from(thresholds_ps, leads, zero):
    """Latch reads of a bank with known thresholds: two cal cycles at the zero count, then one cycle a lead."""
    cal = [arbiter.CycleRead(np.arange(16) < zero, 0.0, 60e-12, 60e-12, 0.0) for _ in range(2)]
    sweep = [arbiter.CycleRead(np.asarray(thresholds_ps) < lead, lead * 1e-12, 60e-12, 60e-12, 0.0)
             for lead in leads]
    return cal, sweep


def fake_threshold_decks(monkeypatch, thresholds_ps, zero):
    decks = []

    def run_deck(folder, groups, fine, wire_scale, tail=2):
        decks.append(groups)
        table = arbiter.cycle_table(groups, fine)
        return {}, table["starts"], table["owners"], 10.0

    def cycle_reads(vectors, groups, starts, owners, vdd):
        leads = [-offset for offset in groups[-1].offsets_ps]
        cal, sweep = reads_from(thresholds_ps, leads, zero)
        cycles = [cycle for cycle, owner in enumerate(owners) if groups[owner].read]
        return dict(zip(cycles, cal + sweep))

    monkeypatch.setattr(arbiter, "run_deck", run_deck)
    monkeypatch.setattr(arbiter, "cycle_reads", cycle_reads)
    return decks


def test_thresholds_at_resolve_a_quarter_unit(monkeypatch, tmp_path):
    # Six thresholds within 0.8 ps, which a 1 ps grid would put on two values
    known = np.array([-2.5, -1.5, -0.75, -0.55, -0.35, 0.05, 0.3, 0.45, 0.9, 1.3, 2.5, 3.5, 4.5, 5.5, 6.5, 8.5])
    decks = fake_threshold_decks(monkeypatch, known, 6)
    found, zero = arbiter.thresholds_at(tmp_path, VDD, 1, 6, 3, 0.9)
    assert zero == 6
    assert len(decks) == 1
    near = np.abs(known) < 1.7
    assert np.abs(found - known)[near].max() <= 0.225 / 2 + 1e-9
    assert len(set(np.round(found[near], 6))) == near.sum()


def test_thresholds_at_sweep_again_around_a_zero_point_near_the_edge(monkeypatch, tmp_path):
    known = np.array([-4.0, -3.0, -2.0, -1.0, 1.0, 1.3, 1.5, 1.7, 1.9, 2.1, 2.3, 3.0, 4.0, 5.0, 6.0, 8.0])
    decks = fake_threshold_decks(monkeypatch, known, 6)
    found, zero = arbiter.thresholds_at(tmp_path, VDD, 1, 6, 3, 0.9)
    assert len(decks) == 2
    # The zero point lies midway between 1.3 and 1.5 ps, so the second grid is centred on 1.35 ps
    second = np.array([-offset for offset in decks[1][-1].offsets_ps])
    assert np.any(np.abs(second - 1.35) < 1e-9) and np.any(np.abs(second - 3.15) < 1e-9)
    assert found[7] == pytest.approx(1.7, abs=0.225 / 2)


# Calibration counts of every rate

def test_zero_counts_take_each_rate_group_mean():
    groups = {name: arbiter.Group(name, 250e-12, 1, 0.0, 4) for name in ("cal_4g0", "cal_2g5", "sweep")}
    samples = [(groups["cal_4g0"], 3, 0, 0), (groups["cal_4g0"], 4, 0, 0), (groups["cal_2g5"], 6, 0, 0),
               (groups["sweep"], 12, 0, 0)]
    assert arbiter.zero_counts(samples, ["4g0", "2g5"]) == {"4g0": 3.5, "2g5": 6.0}
    assert arbiter.zero_counts(samples, ["2g5", "4g0"]) == {"2g5": 6.0, "4g0": 3.5}


def test_zero_counts_without_a_sample_fail():
    samples = [(arbiter.Group("cal_4g0", 250e-12, 1, 0.0, 4), 3, 0, 0)]
    with pytest.raises(ValueError):
        arbiter.zero_counts(samples, ["4g0", "3g2"])


def fake_detector_deck(monkeypatch, thresholds_ps, counts):
    """Decks whose latches read the known thresholds in the sweep and a known count in each cal group.

    counts maps a cal group's name to its count, or to one count a cycle.
    """
    decks = []

    def run_deck(folder, groups, fine, wire_scale, tail=2):
        decks.append(groups)
        table = arbiter.cycle_table(groups, fine)
        return {}, table["starts"], table["owners"], 10.0

    def cycle_reads(vectors, groups, starts, owners, vdd):
        reads, seen = {}, {}
        for cycle, owner in enumerate(owners):
            group = groups[owner]
            if not group.read:
                continue
            lead = -group.shifts()[seen.get(group.name, 0)] * 1e12
            if group.name == "sweep":
                bits = np.asarray(thresholds_ps) < lead
            else:
                count = counts[group.name]
                count = count[seen.get(group.name, 0)] if np.ndim(count) else count
                bits = np.arange(16) < count
            seen[group.name] = seen.get(group.name, 0) + 1
            reads[cycle] = arbiter.CycleRead(bits, lead * 1e-12, 60e-12, 60e-12, 0.0)
        return reads

    monkeypatch.setattr(arbiter, "run_deck", run_deck)
    monkeypatch.setattr(arbiter, "cycle_reads", cycle_reads)
    return decks


SPREAD_THRESHOLDS = np.array([-2.5, -1.5, -0.75, -0.55, -0.35, 0.05, 0.3, 0.45, 0.9, 1.3, 2.5, 3.5, 4.5, 5.5, 6.5,
                              8.5])
RATE_CODES = {4.0: (6, 3), 3.2: (10, 12), 2.5: (15, 11)}


def test_detector_fit_reads_thresholds_and_every_rate_in_one_deck(monkeypatch, tmp_path):
    decks = fake_detector_deck(monkeypatch, SPREAD_THRESHOLDS, {"cal": 6, "cal_3g2": 5, "cal_2g5": 7})
    found, zero, counts = arbiter.detector_fit_at(tmp_path, VDD, 1, RATE_CODES, 0.9)
    assert len(decks) == 1
    assert zero == 6 and counts == {2.5: 7.0, 3.2: 5.0, 4.0: 6.0}
    near = np.abs(SPREAD_THRESHOLDS) < 1.7
    assert np.abs(found - SPREAD_THRESHOLDS)[near].max() <= 0.225 / 2 + 1e-9

    # The slower rates follow the sweep, each settling at its own period and code before its reads
    names = [group.name for group in decks[0]]
    assert names.index("sweep") < names.index("settle_3g2") < names.index("cal_3g2") < names.index("settle_2g5")
    groups = {group.name: group for group in decks[0]}
    assert groups["cal_3g2"].period == pytest.approx(312e-12) and groups["settle_3g2"].period == pytest.approx(312e-12)
    assert (groups["cal_3g2"].coarse, groups["cal_3g2"].fine) == (10, 12)
    assert groups["cal_2g5"].period == pytest.approx(400e-12)
    assert (groups["cal_2g5"].coarse, groups["cal_2g5"].fine) == (15, 11)
    assert groups["cal_2g5"].read and not groups["settle_2g5"].read
    assert all(groups[name].cal == 1 for name in ("settle_3g2", "cal_3g2", "settle_2g5", "cal_2g5"))


def test_detector_fit_keeps_each_count_with_its_rate(monkeypatch, tmp_path):
    fake_detector_deck(monkeypatch, SPREAD_THRESHOLDS, {"cal": 6, "cal_3g2": 7, "cal_2g5": 5})
    _, _, counts = arbiter.detector_fit_at(tmp_path, VDD, 1, RATE_CODES, 0.9)
    assert counts == {2.5: 5.0, 3.2: 7.0, 4.0: 6.0}


def test_detector_fit_takes_the_mean_of_a_rate_reads(monkeypatch, tmp_path):
    fake_detector_deck(monkeypatch, SPREAD_THRESHOLDS, {"cal": 6, "cal_3g2": [4, 5], "cal_2g5": [8, 6]})
    _, _, counts = arbiter.detector_fit_at(tmp_path, VDD, 1, RATE_CODES, 0.9)
    assert counts[3.2] == 4.5 and counts[2.5] == 7.0


def test_detector_fit_does_not_repeat_the_rates_on_a_second_sweep(monkeypatch, tmp_path):
    known = np.array([-4.0, -3.0, -2.0, -1.0, 1.0, 1.3, 1.5, 1.7, 1.9, 2.1, 2.3, 3.0, 4.0, 5.0, 6.0, 8.0])
    decks = fake_detector_deck(monkeypatch, known, {"cal": 6, "cal_3g2": 5, "cal_2g5": 7})
    _, zero, counts = arbiter.detector_fit_at(tmp_path, VDD, 1, RATE_CODES, 0.9)
    assert len(decks) == 2
    assert "cal_3g2" in [group.name for group in decks[0]]
    assert "cal_3g2" not in [group.name for group in decks[1]]
    assert zero == 6 and counts == {2.5: 7.0, 3.2: 5.0, 4.0: 6.0}


def test_detector_fit_needs_all_three_rates(tmp_path):
    with pytest.raises(ValueError):
        arbiter.detector_fit_at(tmp_path, VDD, 1, {4.0: (6, 3), 2.5: (15, 11)}, 0.9)


def test_detector_fit_without_a_rate_read_fails(monkeypatch, tmp_path):
    fake_detector_deck(monkeypatch, SPREAD_THRESHOLDS, {"cal": 6, "cal_3g2": 5, "cal_2g5": 7})
    reads = arbiter.cycle_reads

    def lose_2g5(vectors, groups, starts, owners, vdd):
        return {cycle: read for cycle, read in reads(vectors, groups, starts, owners, vdd).items()
                if groups[owners[cycle]].name != "cal_2g5"}

    monkeypatch.setattr(arbiter, "cycle_reads", lose_2g5)
    with pytest.raises(ValueError):
        arbiter.detector_fit_at(tmp_path, VDD, 1, RATE_CODES, 0.9)


def test_rate_groups_refuse_an_unknown_rate():
    with pytest.raises(ValueError):
        arbiter.rate_groups({"1g0": (3, 4)})


# Skew between the muxes in calibration

def test_group_skews_read_the_last_cycles_of_each_group():
    time, _, fans = pair_waves(0.0, 2.5e-12, -0.75e-12)
    found = arbiter.group_skews(time, fans, PAIR_STARTS, PAIR_OWNERS, PAIR_GROUPS,
                                [group.name for group in PAIR_GROUPS], VDD, 2)
    print(found)
    assert found[PAIR_GROUPS[0].name] == pytest.approx(2.5e-12, abs=0.01e-12)
    assert found[PAIR_GROUPS[1].name] == pytest.approx(-0.75e-12, abs=0.01e-12)


def test_group_skews_need_each_read_cycle_and_a_known_group():
    time, _, fans = pair_waves(0.0, 1e-12, 0.0, garble_cycle=7)
    with pytest.raises(ValueError):
        arbiter.group_skews(time, fans, PAIR_STARTS, PAIR_OWNERS, PAIR_GROUPS, [PAIR_GROUPS[1].name], VDD, 2)
    time, _, fans = pair_waves(0.0, 1e-12, 0.0)
    with pytest.raises(ValueError):
        arbiter.group_skews(time, fans, PAIR_STARTS, PAIR_OWNERS, PAIR_GROUPS, ["absent"], VDD, 2)


def test_skew_groups_calibrate_every_rate_at_its_own_code():
    groups = arbiter.skew_groups({"4g0": (6, 14), "3g2": (9, 20), "2g5": (13, 10)})
    found = {group.name: group for group in groups}
    for suffix, period_ps, coarse, fine in (("4g0", 250, 6, 14), ("3g2", 312, 9, 20), ("2g5", 400, 13, 10)):
        group = found[f"skew_{suffix}"]
        assert group.cal == 1 and group.cycles == arbiter.SKEW_SETTLE + arbiter.SKEW_READS
        assert group.period * 1e12 == pytest.approx(period_ps) and (group.coarse, group.fine) == (coarse, fine)
    assert all(group.cal == 1 for group in groups)


def test_skew_pairs_move_one_device_of_mux_b_by_one_sigma():
    pairs = arbiter.skew_pairs(("Nn_in", "Np_out"))
    cell = arbiter.mismatch.read_cells()["dll_pd_mux"]
    assert not np.any(pairs[arbiter.NOMINAL_PAIR]["mux_a"]) and not np.any(pairs[arbiter.NOMINAL_PAIR]["mux_b"])
    for device, fins in (("Nn_in", 6), ("Np_out", 4)):
        moved = pairs[device]["mux_b"]
        index = cell.devices.index(device)
        assert moved[index] == pytest.approx(0.020 / np.sqrt(fins))
        assert np.count_nonzero(moved) == 1 and not np.any(pairs[device]["mux_a"])
    fixed = arbiter.mismatch.draw_all(arbiter.mismatch.FIXED_SEED)
    assert np.array_equal(pairs[arbiter.mismatch.FIXED_NAME]["mux_b"], fixed["mux_b"])
    with pytest.raises(ValueError):
        arbiter.skew_pairs(("Nn_nothing",))


def calibration_reads(leads_by_group):
    """Reads of calibration groups whose input b leads input a by the given ps, one list a group."""
    groups, owners, reads = [], [], {}
    for name, leads in leads_by_group.items():
        groups.append(arbiter.Group(name, 250e-12, 1, 0.0, 5, fine=10, cycles=len(leads), read=True))
        for lead in leads:
            reads[len(owners)] = arbiter.CycleRead(None, 0.0, None, None, -lead * 1e-12)
            owners.append(len(groups) - 1)
    return reads, groups, owners


def test_calibration_leads_skip_the_first_cycles():
    reads, groups, owners = calibration_reads({"cal_4g0": [5.0, 3.0, 1.0, 1.2], "cal_2g5": [-9.0, -9.0, -0.5, -0.7]})
    found = arbiter.calibration_leads(reads, groups, owners, ["4g0", "2g5"])
    assert found["4g0"] == pytest.approx(1.1) and found["2g5"] == pytest.approx(-0.6)


def test_calibration_leads_need_cycles_past_the_skip():
    reads, groups, owners = calibration_reads({"cal_4g0": [1.0, 1.0]})
    with pytest.raises(ValueError):
        arbiter.calibration_leads(reads, groups, owners, ["4g0"])
    with pytest.raises(ValueError):
        arbiter.calibration_leads(reads, groups, owners, ["3g2"])


def test_zero_spread_takes_the_skews_as_input_b_after_input_a():
    loads = (np.arange(16) - 7.5) / 10
    # The fixed pair's input b rises 1.5 ps after the nominal pair's, so its own skew lowers its lead by 1.5 ps
    skews = {arbiter.NOMINAL_PAIR: {"4g0": 0.2e-12}, arbiter.mismatch.FIXED_NAME: {"4g0": 1.7e-12},
             "Nn_in": {"4g0": 1.0e-12}}
    fit, found = arbiter.zero_spread(10.0 * loads, loads, {"4g0": -1.5}, skews, draws=20000)
    print(found)
    assert found["4g0"].centre_ps == pytest.approx(0.0, abs=1e-9)
    assert found["4g0"].skew_sigma_ps == pytest.approx(0.8 * np.sqrt(2))
    with pytest.raises(ValueError):
        arbiter.zero_spread(10.0 * loads, loads, {"4g0": -1.5}, {key: skews[key] for key in list(skews)[:2]})
