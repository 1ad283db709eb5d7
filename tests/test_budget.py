"""Random-jitter budget tests"""

import math

import numpy as np
import pytest

from pitch_skew import budget, model

RATE = 4e9
UPDATE = RATE / 8
BAND = (1e4, 2e9)


# Integration and transfers

def test_white_density_gives_its_rms():
    grid = budget.offsets(*BAND)
    density = np.full(len(grid), 1e-37)
    assert budget.integrated_rms(grid, density, *BAND) == pytest.approx(math.sqrt(1e-37 * (BAND[1] - BAND[0])),
                                                                        rel=1e-6)


def test_white_density_through_a_first_order_high_pass():
    corner = 5e6
    grid = budget.offsets(*BAND, per_decade=2000)
    density = 2e-37 * grid ** 2 / (grid ** 2 + corner ** 2)
    low, high = BAND
    expected = math.sqrt(2e-37 * ((high - low) - corner * (math.atan(high / corner) - math.atan(low / corner))))
    assert budget.integrated_rms(grid, density, *BAND) == pytest.approx(expected, rel=1e-4)


def test_white_edges_give_their_rms_per_edge():
    sigma = 40e-15
    grid = budget.offsets(*BAND)
    density = budget.timing_density(grid, sigma ** 2, 0.0, RATE)
    assert budget.integrated_rms(grid, density, *BAND) == pytest.approx(sigma, rel=1e-4)
    doubled = budget.timing_density(grid, 2 * sigma ** 2, 0.0, RATE)
    assert budget.integrated_rms(grid, doubled, *BAND) == pytest.approx(math.sqrt(2) * sigma, rel=1e-4)


def test_flicker_density_integrates_to_its_log_span():
    grid = budget.offsets(*BAND, per_decade=2000)
    density = budget.timing_density(grid, 0.0, 1e-30, RATE)
    assert budget.integrated_rms(grid, density, *BAND) ** 2 == pytest.approx(1e-30 * math.log(BAND[1] / BAND[0]),
                                                                             rel=1e-4)


def test_band_outside_the_density_fails():
    grid = budget.offsets(1e5, 2e9)
    with pytest.raises(ValueError):
        budget.integrated_rms(grid, np.ones(len(grid)), *BAND)


def test_closed_loop_at_dc_and_at_half_the_update_rate():
    g = 0.1
    assert abs(model.closed_loop_transfer(g, 1.0, UPDATE)) == pytest.approx(1.0, abs=1e-6)
    assert model.closed_loop_transfer(g, UPDATE / 2, UPDATE) == pytest.approx(g / (2 + g))


def test_tap4_carries_the_line_high_passed():
    grid = budget.offsets(*BAND)
    cell = np.full(len(grid), 1e-38)
    density = budget.tap_density(grid, 4, [cell] * 8, [], 0.1, UPDATE)
    below = grid <= UPDATE / 2
    expected = 8 * 1e-38 * np.abs(1 - model.closed_loop_transfer(0.1, grid[below], UPDATE)) ** 2
    assert density[below] == pytest.approx(expected)
    assert density[~below] == pytest.approx(np.full((~below).sum(), 8e-38))
    assert density[0] < 1e-3 * 8e-38


def test_middle_tap_keeps_half_its_line_noise_at_low_frequency():
    # At DC the loop takes the whole line's error out of tap4, and half of it out of tap2: four cells
    # ahead at (1 - 1/2)^2 and four behind at (1/2)^2
    density = budget.tap_density([1.0], 2, [np.array([3.0])] * 8, [np.array([5.0])], 1e-3, UPDATE)
    assert density[0] == pytest.approx(5.0 + 3.0 * (4 * 0.25 + 4 * 0.25), rel=1e-4)


def test_tap0_holds_only_the_unfiltered_sources():
    density = budget.tap_density([1e4, 1e8], 0, [np.array([3.0, 3.0])] * 8, [np.array([5.0, 7.0])], 0.1, UPDATE)
    assert density.tolist() == pytest.approx([5.0, 7.0])


def test_tap_outside_the_line_fails():
    with pytest.raises(ValueError):
        budget.tap_density([1.0], 5, [np.array([1.0])] * 8, [], 0.1, UPDATE)


def test_phase_noise_of_a_known_timing_density():
    # 1e-36 s^2/Hz at 4 GHz is 0.5 (2 pi 4e9)^2 1e-36 = 3.16e-16, -155.0 dBc/Hz
    assert budget.phase_noise_dbc(1e-36, RATE) == pytest.approx(10 * math.log10(0.5 * (2 * math.pi * RATE) ** 2
                                                                                * 1e-36))
    assert budget.phase_noise_dbc(2e-36, RATE) - budget.phase_noise_dbc(1e-36, RATE) == pytest.approx(3.0103,
                                                                                                       abs=1e-3)


# Sensitivity and its weighting

def test_white_variance_of_a_flat_sensitivity():
    phases = np.linspace(0, 20e-12, 11)
    variance = budget.white_variance(phases, np.full(11, 1e3), np.full(11, 4e-24))
    assert variance == pytest.approx(0.5 * 1e6 * 4e-24 * 20e-12)


def test_white_variance_weights_uneven_phases():
    phases = np.array([0.0, 1e-12, 5e-12])
    variance = budget.white_variance(phases, [0.0, 1e3, 0.0], [1e-24, 1e-24, 1e-24])
    assert variance == pytest.approx(0.5 * 1e6 * 1e-24 * (1e-12 + 4e-12) / 2)


def test_flicker_weight_takes_the_signed_mean():
    phases = np.array([0.0, 1e-12, 2e-12])
    same = budget.flicker_weight(phases, [1e3, 1e3, 1e3], [1e-20, 1e-20, 1e-20])
    assert same == pytest.approx((1e3 * 1e-10 * 2e-12) ** 2)
    opposite = budget.flicker_weight(phases, [1e3, 0.0, -1e3], [1e-20, 1e-20, 1e-20])
    assert opposite == pytest.approx(0.0, abs=1e-60)


def test_phases_that_do_not_rise_fail():
    with pytest.raises(ValueError):
        budget.phase_weights([0.0, 2e-12, 1e-12])


def edges(count=20, period=250e-12, first=1e-9, drift=0.0):
    return first + period * np.arange(count) + drift * np.arange(count)


def test_shift_of_a_kicked_cycle_over_its_charge():
    found = edges()
    found[5] += 0.3e-12
    found[6] -= 0.2e-12
    shifts = budget.edge_shifts(found, 250e-12, [0, 4, 8, 19])
    assert shifts[5] == pytest.approx(0.3e-12, abs=1e-16)
    sensitivity = budget.sensitivities(shifts, [5, 6], [0.5e-15, 0.5e-15])
    assert sensitivity == pytest.approx([600.0, -400.0], rel=1e-6)
    assert budget.sensitivities(shifts, [5], [-0.5e-15])[0] == pytest.approx(-600.0, rel=1e-6)


def test_slow_drift_between_quiet_cycles_is_no_shift():
    found = edges(drift=0.01e-12)
    found[3] += 0.1e-12
    shifts = budget.edge_shifts(found, 250e-12, [0, 10, 19])
    assert shifts[3] == pytest.approx(0.1e-12, abs=1e-17)
    assert np.max(np.abs(np.delete(shifts, 3))) < 1e-17


def test_missing_edge_or_too_few_quiet_cycles_fail():
    found = edges()
    found[4] = np.nan
    with pytest.raises(ValueError):
        budget.edge_shifts(found, 250e-12, [0, 10])
    with pytest.raises(ValueError):
        budget.edge_shifts(edges(), 250e-12, [3])
    with pytest.raises(ValueError):
        budget.sensitivities([1e-12], [0], [0.0])


def test_cycle_edges_needs_exactly_one_edge_a_cycle():
    crossings = edges(5)
    assert budget.cycle_edges(crossings, crossings + 10e-12, 250e-12) == pytest.approx(crossings)
    with pytest.raises(ValueError):
        budget.cycle_edges(np.delete(crossings, 2), crossings, 250e-12)
    with pytest.raises(ValueError):
        budget.cycle_edges(np.sort(np.append(crossings, crossings[2] + 5e-12)), crossings, 250e-12)


def test_linearity_error_of_a_pair():
    assert budget.linearity_error(-1.0, -1.1) == pytest.approx(0.1 / 1.05)
    assert budget.linearity_error(-1.1, -1.0) == pytest.approx(0.1 / 1.05)
    with pytest.raises(ValueError):
        budget.linearity_error(0.0, 0.0)


# Noise spectra

def spectrum_text(blocks, frequency=(1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9)):
    lines = []
    for density in blocks:
        lines.append(" frequency         onoise_spectrum")
        lines += [f" {f:.10e}  {d:.10e}" for f, d in zip(frequency, density)]
    return "\n".join(lines) + "\n"


def test_read_spectra_reads_every_analysis(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(spectrum_text([[2e-12] * 7, [3e-12] * 7]))
    frequency, density = budget.read_spectra(path, 2)
    assert frequency[0] == 1e3 and frequency[-1] == 1e9
    assert density[1].tolist() == pytest.approx([3e-12] * 7)


def test_read_spectra_fails_on_a_missing_short_or_garbled_file(tmp_path):
    path = tmp_path / "noise.txt"
    with pytest.raises(ValueError):
        budget.read_spectra(path, 1)
    path.write_text(spectrum_text([[2e-12] * 7]))
    with pytest.raises(ValueError):
        budget.read_spectra(path, 2)
    path.write_text(spectrum_text([[2e-12] * 7]).replace("2.0000000000e-12", "nan", 1))
    with pytest.raises(ValueError):
        budget.read_spectra(path, 1)
    path.write_text(spectrum_text([[2e-12] * 7]).replace("2.0000000000e-12", "2.0e-12x", 1))
    with pytest.raises(ValueError):
        budget.read_spectra(path, 1)
    path.write_text(spectrum_text([[2e-12] * 7]) + spectrum_text([[2e-12] * 6], frequency=(1, 2, 3, 4, 5, 6)))
    with pytest.raises(ValueError):
        budget.read_spectra(path, 2)
    path.write_text(spectrum_text([[-2e-12] * 7]))
    with pytest.raises(ValueError):
        budget.read_spectra(path, 1)


def test_split_noise_recovers_white_and_flicker():
    frequency = np.geomspace(1e3, 4e9, 60)
    density = np.sqrt(2e-23 + 5e-17 / frequency)
    white, flicker = budget.split_noise(frequency, density)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(5e-17, rel=1e-6)


def test_split_noise_of_white_alone():
    frequency = np.geomspace(1e3, 4e9, 60)
    white, flicker = budget.split_noise(frequency, np.full(60, 3e-12))
    assert white == pytest.approx(9e-24, rel=1e-6)
    assert flicker == pytest.approx(0.0, abs=1e-30)


def test_split_noise_refuses_a_spectrum_of_another_shape():
    frequency = np.geomspace(1e3, 4e9, 60)
    peaked = np.sqrt(1e-24 * (1 + 50 * np.exp(-np.log(frequency / 1e6) ** 2)))
    with pytest.raises(ValueError):
        budget.split_noise(frequency, peaked)


# Netlist flattening

CELL = """* a cell
.subckt inv_pair in out vdd vss dv1=0 dv2=0
Np_a mid in vdd vdd pmos_rvt nfin=2 l=20n delvtrand={dv1} $ two fins
Nn_a mid in vss vss nmos_rvt nfin=2
+ l=20n delvtrand={dv2}
Cw_mid mid vss {0.15e-15*cap_scale}
Np_b out mid vdd vdd pmos_rvt nfin=4 l=20n
.ends inv_pair
"""


def test_flatten_renames_inner_nodes_and_keeps_ports():
    lines = budget.flatten(CELL, "inv_pair", "u1", {"in": "a", "out": "b", "vdd": "vdd", "vss": "0"}, {"dv2": 0.01})
    assert lines[0] == "Nu1_p_a u1_mid a vdd vdd pmos_rvt nfin=2 l=20n delvtrand={(0)}"
    assert lines[1] == "Nu1_n_a u1_mid a 0 0 nmos_rvt nfin=2 l=20n delvtrand={(0.01)}"
    assert lines[2] == "Cu1_w_mid u1_mid 0 {0.15e-15*cap_scale}"
    assert lines[3].startswith("Nu1_p_b b u1_mid vdd vdd ")


def test_flatten_fails_on_a_missing_port_cell_or_parameter():
    with pytest.raises(ValueError):
        budget.flatten(CELL, "inv_pair", "u1", {"in": "a", "vdd": "vdd", "vss": "0"})
    with pytest.raises(ValueError):
        budget.flatten(CELL, "inv_other", "u1", {})
    with pytest.raises(ValueError):
        budget.flatten(CELL, "inv_pair", "u1", {"in": "a", "out": "b", "vdd": "vdd", "vss": "0"}, {"dv9": 1})
    with pytest.raises(ValueError):
        budget.flatten(CELL.replace("Cw_mid", "Xw_mid"), "inv_pair", "u1",
                       {"in": "a", "out": "b", "vdd": "vdd", "vss": "0"})


# Phase-noise table

def test_table_round_trip(tmp_path):
    path = tmp_path / "phase_noise.txt"
    grid = np.array([1e4, 1e6, 1e9])
    budget.write_table(path, grid, {"total": [-150.0, -152.5, -155.25]}, ["a test table"])
    frequency, columns = budget.read_table(path)
    assert frequency.tolist() == pytest.approx(grid.tolist())
    assert columns["total"].tolist() == pytest.approx([-150.0, -152.5, -155.25])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "phase_noise.txt"
    path.write_text("offset_hz total\n1e4 -150\n1e5\n1e6 -151\n")
    with pytest.raises(ValueError):
        budget.read_table(path)
