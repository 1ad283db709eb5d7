"""Detector mismatch generator tests"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pitch_skew import mismatch

PARAM = re.compile(r"arb(\d+)_dv(\d+)=([-+0-9.eE]+)")
ANY_PARAM = re.compile(r"(\w+)_dv(\d+)=([-+0-9.eE]+)")


def generate(tmp_path, *arguments):
    target = tmp_path / "mismatch.spice"
    done = subprocess.run([sys.executable, "-m", "pitch_skew.mismatch", *arguments, "--out", str(target)],
                          capture_output=True, text=True)
    return done, target


def values(text):
    return {(int(arbiter), int(device)): float(value) for arbiter, device, value in PARAM.findall(text)}


# File contents

def test_file_holds_every_arbiter_and_device(tmp_path):
    done, target = generate(tmp_path, "--seed", "4217")
    assert done.returncode == 0, done.stderr
    found = values(target.read_text())
    expected = {(arbiter, device) for arbiter in range(16) for device in range(1, len(mismatch.ARBITER_FINS) + 1)}
    assert set(found) == expected


def test_header_says_generated_and_by_what(tmp_path):
    generate(tmp_path, "--seed", "4217")
    first = (tmp_path / "mismatch.spice").read_text().splitlines()[0]
    assert first.startswith("*")
    assert "generated" in first.lower() and "pitch_skew.mismatch" in first and "4217" in first


def test_values_are_volts_of_the_right_size():
    offsets = np.array([row for name, row in mismatch.draw_all(4217).items() if name.startswith("arb")])
    assert offsets.shape == (17, len(mismatch.ARBITER_FINS))
    assert 0.005 < np.abs(offsets).mean() < 0.035


def test_file_holds_every_instance(tmp_path):
    text = mismatch.write(4217, tmp_path / "mismatch.spice")
    found = {(name, int(device)) for name, device, _ in ANY_PARAM.findall(text)}
    expected = {(name, device) for name, fins in mismatch.instances() for device in range(1, len(fins) + 1)}
    assert found == expected
    assert {name for name, _ in found} >= {"mux_a", "mux_b", "arb_dummy", "flop15", "smp"}


# Seeds

def test_same_seed_gives_the_same_file(tmp_path):
    first = mismatch.write(11, tmp_path / "a.spice")
    second = mismatch.write(11, tmp_path / "b.spice")
    assert first == second


def test_another_seed_gives_another_file(tmp_path):
    first = mismatch.write(11, tmp_path / "a.spice")
    second = mismatch.write(12, tmp_path / "b.spice")
    assert first != second


def test_fixed_seed_is_stable():
    assert mismatch.FIXED_SEED == 4217


# Statistics

def test_sigma_of_a_large_draw_is_twenty_millivolts_for_one_fin():
    offsets = mismatch.scaled(np.random.default_rng(5), 4000, (1, 1, 1, 1, 1))
    assert offsets.std() == pytest.approx(0.020, rel=0.02)
    assert abs(offsets.mean()) < 0.001


def test_sigma_falls_with_the_root_of_the_fin_count():
    offsets = mismatch.scaled(np.random.default_rng(5), 20000, (1, 4, 9))
    assert offsets[:, 0].std() == pytest.approx(0.020, rel=0.03)
    assert offsets[:, 1].std() == pytest.approx(0.010, rel=0.03)
    assert offsets[:, 2].std() == pytest.approx(0.020 / 3, rel=0.03)


# Bad input

@pytest.mark.parametrize("arguments", [["--seed", "many"], ["--seed", "-3"], ["--seed"], []])
def test_garbled_argument_fails(tmp_path, arguments):
    done, target = generate(tmp_path, *arguments)
    assert done.returncode != 0
    assert not target.exists()


@pytest.mark.parametrize("rows, fins", [(1, ()), (1, (1, 0)), (0, (1,))])
def test_no_devices_is_refused(rows, fins):
    with pytest.raises(ValueError):
        mismatch.scaled(np.random.default_rng(1), rows, fins)


# Earlier instances keep their values

def test_arbiters_and_muxes_keep_the_values_of_the_seed():
    generator = np.random.default_rng(4217)
    arbiters = generator.standard_normal((16, 10)) * 0.020
    muxes = generator.standard_normal((2, len(mismatch.MUX_FINS))) * 0.020 / np.sqrt(mismatch.MUX_FINS)
    found = mismatch.draw_all(4217)
    assert np.array_equal(np.array([found[f"arb{index}"] for index in range(16)]), arbiters)
    assert np.array_equal(np.array([found["mux_a"], found["mux_b"]]), muxes)


# Fin counts against the netlists

def device_fins(cell):
    """nfin of each device that takes dvN, keyed by N, read from the cell's netlist."""
    text = (Path(__file__).resolve().parent.parent / "circuits" / f"{cell}.sp").read_text()
    found = {}
    for line in text.splitlines():
        parameter = re.search(r"delvtrand=\{dv(\d+)\}", line)
        if parameter and not line.startswith("*"):
            found[int(parameter.group(1))] = int(re.search(r"nfin=(\d+)", line).group(1))
    return found


@pytest.mark.parametrize("cell, fins", [("dll_arbiter", mismatch.ARBITER_FINS), ("dll_pd_mux", mismatch.MUX_FINS),
                                        ("dll_pd_flop", mismatch.FLOP_FINS), ("dll_smp_clk", mismatch.SAMPLING_FINS)])
def test_fins_match_the_netlist(cell, fins):
    assert device_fins(cell) == {device: fin for device, fin in enumerate(fins, start=1)}


def test_every_detector_parameter_is_written(tmp_path):
    text = (Path(__file__).resolve().parent.parent / "circuits" / "dll_detector.sp").read_text()
    used = set(re.findall(r"\{(\w+_dv\d+)\}", text))
    written = {f"{name}_dv{device}" for name, device, _ in ANY_PARAM.findall(mismatch.write(4217, tmp_path / "m.spice"))}
    assert used == written


# Spread over named seeds

def test_named_seeds_start_with_the_fixed_instance():
    assert list(mismatch.NAMED_SEEDS.values())[0] == mismatch.FIXED_SEED
    assert len(set(mismatch.NAMED_SEEDS.values())) == 8


def test_spread_is_mean_plus_three_sigma():
    found = mismatch.seed_spread({"a": 0.1, "b": 0.3, "c": 0.2})
    assert found.mean == pytest.approx(0.2)
    assert found.sigma == pytest.approx(0.1)
    assert found.figure == pytest.approx(0.5)


def test_spread_doubles_with_the_figures():
    single = mismatch.seed_spread({"a": 0.1, "b": 0.3, "c": 0.2})
    double = mismatch.seed_spread({"a": 0.2, "b": 0.6, "c": 0.4})
    assert double.figure == pytest.approx(2 * single.figure)


def test_negative_mean_counts_as_its_size():
    found = mismatch.seed_spread({"a": -0.1, "b": -0.3, "c": -0.2})
    assert found.mean == pytest.approx(-0.2)
    assert found.figure == pytest.approx(0.5)


@pytest.mark.parametrize("values", [{"a": 0.1, "b": -0.4, "c": 0.3}, {"c": 0.3, "b": -0.4, "a": 0.1}])
def test_worst_seed_is_the_farthest_from_zero_in_either_order(values):
    found = mismatch.seed_spread(values)
    assert found.worst_name == "b"
    assert found.worst_value == pytest.approx(-0.4)


@pytest.mark.parametrize("values", [{}, {"a": 0.1}, {"a": 0.1, "b": float("nan")}, {"a": 0.1, "b": "x"},
                                    {"a": 0.1, "b": None}, [0.1, 0.2]])
def test_garbled_spread_input_is_refused(values):
    with pytest.raises(ValueError):
        mismatch.seed_spread(values)
