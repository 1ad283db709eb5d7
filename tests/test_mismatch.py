"""Mismatch generator tests"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pitch_skew import mismatch

ROOT = Path(__file__).resolve().parent.parent
PARAM = re.compile(r"(\w+)_dv(\d+)=([-+0-9.eE]+)")


def generate(tmp_path, *arguments):
    target = tmp_path / "mismatch.spice"
    done = subprocess.run([sys.executable, "-m", "pitch_skew.mismatch", *arguments, "--out", str(target)],
                          capture_output=True, text=True, cwd=ROOT)
    return done, target


def values(text):
    return {(name, int(device)): float(value) for name, device, value in PARAM.findall(text)}


def copy_circuits(tmp_path):
    folder = tmp_path / "circuits"
    shutil.copytree(ROOT / "circuits", folder)
    return folder


def add_device(path, cell_count):
    """Append one 1-fin transistor to a leaf cell and declare its default."""
    text = path.read_text()
    added = cell_count + 1
    text = text.replace(f"dv{cell_count}=0", f"dv{cell_count}=0 dv{added}=0", 1)
    device = f"Nn_extra vss vss vss vss nmos_rvt nfin=1 l=20n delvtrand={{dv{added}}}\n.ends"
    head, _, tail = text.rpartition(".ends")
    path.write_text(head + device + tail)


def fins_by_path(cells):
    return dict(mismatch.instances(cells))


# Named seeds

def test_named_seeds_are_the_given_ones_in_order():
    assert list(mismatch.NAMED_SEEDS.items()) == [("anchor", 4217), ("birch", 1103), ("cobalt", 2291), ("dune", 3307),
                                                 ("ember", 5519), ("flint", 6421), ("garnet", 7717), ("harbor", 8803)]
    assert mismatch.FIXED_NAME == "anchor" and mismatch.FIXED_SEED == 4217


def test_header_names_the_seed_and_its_number(tmp_path):
    done, target = generate(tmp_path, "cobalt")
    assert done.returncode == 0, done.stderr
    first = target.read_text().splitlines()[0]
    assert first.startswith("*") and "pitch_skew.mismatch" in first
    assert "cobalt" in first and "2291" in first
    assert mismatch.label() == "anchor (4217)"


@pytest.mark.parametrize("arguments", [["nosuch"], ["4217"], ["Anchor"], []])
def test_unknown_or_missing_seed_name_fails(tmp_path, arguments):
    done, target = generate(tmp_path, *arguments)
    assert done.returncode != 0
    assert not target.exists()


def test_unknown_seed_name_is_refused_in_code(tmp_path):
    with pytest.raises(KeyError):
        mismatch.write("nosuch", tmp_path / "m.spice")
    assert not (tmp_path / "m.spice").exists()


# Statistics

def test_sigma_and_fin_scaling_of_a_large_draw():
    offsets = mismatch.scaled(np.random.default_rng(5), 40000, (1, 2, 4, 9))
    expected = [0.020, 0.020 / np.sqrt(2), 0.010, 0.020 / 3]
    assert offsets.std(axis=0) == pytest.approx(expected, rel=0.02)
    assert np.all(np.abs(offsets.mean(axis=0)) < 0.0005)


def test_every_written_value_has_the_sigma_of_its_fins(tmp_path):
    fins = fins_by_path(mismatch.read_cells())
    found = values(mismatch.write("anchor", tmp_path / "m.spice"))
    normal = np.array([value * np.sqrt(fins[name][device - 1]) / 0.020 for (name, device), value in found.items()])
    wide = np.array([value * np.sqrt(fins[name][device - 1]) / 0.020 for (name, device), value in found.items()
                     if fins[name][device - 1] >= 4])
    assert normal.std() == pytest.approx(1.0, abs=0.08)
    assert len(wide) > 100
    assert 0.8 < wide.std() < 1.25


def test_instances_outside_the_detector_are_not_drawn_alike():
    drawn = mismatch.draw_all(4217)
    assert not np.array_equal(drawn["line_seg0_a"], drawn["line_seg0_b"])
    assert not np.array_equal(drawn["line_buf0"], drawn["line_buf1"])


# Seeds

def test_same_seed_gives_the_same_file(tmp_path):
    assert mismatch.write("birch", tmp_path / "a.spice") == mismatch.write("birch", tmp_path / "b.spice")


def test_another_seed_gives_other_values_on_every_instance(tmp_path):
    first = mismatch.draw_all(mismatch.NAMED_SEEDS["birch"])
    second = mismatch.draw_all(mismatch.NAMED_SEEDS["dune"])
    assert first.keys() == second.keys()
    for name in first:
        assert np.all(first[name] != second[name]), name


@pytest.mark.parametrize("seed", [-1, 1.5, "4217", True])
def test_a_bad_seed_is_refused(seed):
    with pytest.raises(ValueError):
        mismatch.draw_all(seed)


def test_arbiters_and_muxes_keep_the_values_of_the_seed():
    mux_fins = fins_by_path(mismatch.read_cells())["mux_a"]
    generator = np.random.default_rng(4217)
    arbiters = generator.standard_normal((16, 10)) * 0.020
    muxes = generator.standard_normal((2, len(mux_fins))) * 0.020 / np.sqrt(mux_fins)
    found = mismatch.draw_all(4217)
    assert np.array_equal(np.array([found[f"arb{index}"] for index in range(16)]), arbiters)
    assert np.array_equal(np.array([found["mux_a"], found["mux_b"]]), muxes)


def test_detector_instances_come_first_in_their_order():
    names = [name for name, _ in mismatch.instances()]
    assert names[:len(mismatch.detector_order())] == mismatch.detector_order()


# Stability when a cell changes

def test_a_device_added_outside_the_detector_moves_no_other_value(tmp_path):
    before = mismatch.draw_all(4217)
    folder = copy_circuits(tmp_path)
    add_device(folder / "dll_phase_buf.sp", 8)
    after = mismatch.draw_all(4217, mismatch.read_cells(folder))
    assert after.keys() == before.keys()
    for name in before:
        if name.startswith("line_buf"):
            assert len(after[name]) == 9
            assert np.array_equal(after[name][:8], before[name]), name
        else:
            assert np.array_equal(after[name], before[name]), name


def test_a_device_added_to_the_mux_keeps_the_arbiters_and_every_block_outside_the_detector(tmp_path):
    before = mismatch.draw_all(4217)
    folder = copy_circuits(tmp_path)
    count = len(fins_by_path(mismatch.read_cells())["mux_a"])
    add_device(folder / "dll_pd_mux.sp", count)
    after = mismatch.draw_all(4217, mismatch.read_cells(folder))
    arbiters = [f"arb{index}" for index in range(16)]
    outside = [name for name in before if name not in mismatch.detector_order() and not name.startswith("line_mux")]
    for name in arbiters + outside:
        assert np.array_equal(after[name], before[name]), name
    for name in ("line_mux1", "line_mux2", "line_mux3"):
        assert np.array_equal(after[name][:count], before[name]), name


# Netlist convention

GARBLED = {
    "no delvtrand": (r" delvtrand=\{dv2\}", ""),
    "misnumbered": (r"delvtrand=\{dv2\}", "delvtrand={dv3}"),
    "expression": (r"delvtrand=\{dv2\}", "delvtrand={2*dv2}"),
    "no default": (r" dv4=0", ""),
    "nonzero default": (r"dv4=0", "dv4=1m"),
    "extra default": (r"dv8=0", "dv8=0 dv9=0"),
    "no nfin": (r"(Nn_out\s.*?) nfin=84", r"\1"),
    "zero fins": (r"nfin=96", "nfin=0"),
    "no ends": (r"\.ends dll_phase_buf", ""),
}


@pytest.mark.parametrize("fault", GARBLED)
def test_a_garbled_cell_fails(tmp_path, fault):
    folder = copy_circuits(tmp_path)
    path = folder / "dll_phase_buf.sp"
    pattern, replacement = GARBLED[fault]
    text, count = re.subn(pattern, replacement, path.read_text(), count=1)
    assert count == 1, fault
    path.write_text(text)
    with pytest.raises(mismatch.NetlistError):
        mismatch.draw_all(4217, mismatch.read_cells(folder))


def test_an_undefined_subcircuit_fails(tmp_path):
    folder = copy_circuits(tmp_path)
    path = folder / "dll_top.sp"
    path.write_text(path.read_text().replace(" dll_div8\n", " dll_div9\n", 1))
    with pytest.raises(mismatch.NetlistError):
        mismatch.instances(mismatch.read_cells(folder))


def test_the_command_fails_on_a_garbled_cell(tmp_path):
    folder = copy_circuits(tmp_path)
    path = folder / "dll_inbuf.sp"
    path.write_text(path.read_text().replace("delvtrand={dv7}", "delvtrand={dv8}", 1))
    done = subprocess.run([sys.executable, "-c", "import sys; from pitch_skew import mismatch;"
                           f" mismatch.CIRCUITS = __import__('pathlib').Path(r'{folder}');"
                           " sys.exit(mismatch.main(sys.argv[1:]))", "anchor", "--out", str(tmp_path / "m.spice")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "dll_inbuf" in done.stderr
    assert not (tmp_path / "m.spice").exists()


# Counts against the netlists

def subcircuit_lines():
    """Statements of each subcircuit, read with a parser of the test's own."""
    cells = {}
    for path in (ROOT / "circuits").glob("*.sp"):
        statements = []
        for line in path.read_text().splitlines():
            if line.startswith("+"):
                statements[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                statements.append(line.split("$")[0])
        for statement in statements:
            words = statement.split()
            if words[0].lower() == ".subckt":
                body = cells.setdefault(words[1].lower(), [])
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None:
                body.append(words)
    return cells


def transistor_count(cell, cells):
    count = 0
    for words in cells[cell]:
        if words[0][0] in "Nn":
            count += 1
        elif words[0][0] in "Xx":
            count += transistor_count([word for word in words if "=" not in word][-1].lower(), cells)
    return count


def test_parameter_count_equals_the_transistors_under_the_top(tmp_path):
    found = values(mismatch.write("anchor", tmp_path / "m.spice"))
    assert len(found) == transistor_count("dll_top", subcircuit_lines())
    assert len(found) > 1000


def test_every_device_under_the_top_takes_its_own_parameter(tmp_path):
    reached = mismatch.global_names()
    written = values(mismatch.write("anchor", tmp_path / "m.spice"))
    assert {(path, device): f"{path}_dv{device}" for path, device in reached} == reached
    assert set(reached) == set(written)


def test_no_circuit_or_bench_keeps_random_functions():
    for folder in ("circuits", "benches"):
        for path in (ROOT / folder).glob("*.sp"):
            text = path.read_text().lower()
            assert "agauss" not in text and "mm_line" not in text, path.name


# Benches carry the top level's values

BENCH_INSTANCES = {
    "arbiter.sp": {"xdrv": "drv", "xinbuf_ref": "inbuf", "xlead_ref": "line_lead", "xnext_ref": "line_seg0_a",
                   "xbuf_ref": "line_buf0", "xinbuf_tap4": "inbuf", "xlead_tap4": "line_seg3_b",
                   "xdiv_tap4": "div", "xnext_tap4": "line_dummy", "xbuf_tap4": "line_buf4", "xdiv": "div"},
    "line.sp": {"xinbuf": "inbuf", "xdrv": "drv", "xmux_a": "mux_a", "xmux_b": "mux_b"},
}


def bench_instances(name):
    found = {}
    for line in mismatch.logical_lines((ROOT / "benches" / name).read_text()):
        words = line.split()
        if words[0].lower().startswith("x"):
            found[words[0].lower()] = (words, mismatch.assignments(words[1:]))
    return found


@pytest.mark.parametrize("bench", BENCH_INSTANCES)
def test_bench_instances_take_the_values_of_the_top(bench):
    fins = fins_by_path(mismatch.read_cells())
    found = bench_instances(bench)
    for instance, path in BENCH_INSTANCES[bench].items():
        _, passed = found[instance]
        assert passed == {f"dv{device}": f"{{{path}_dv{device}}}" for device in range(1, len(fins[path]) + 1)}, instance


def test_line_bench_passes_the_whole_line_of_the_top():
    cells = mismatch.read_cells()
    top_passed = {instance: passed for instance, _, passed in cells["dll_top"].instances}["xline"]
    _, passed = bench_instances("line.sp")["xline"]
    assert passed == top_passed
    assert len(passed) == len(cells["dll_line"].parameters)


@pytest.mark.parametrize("bench", ["line.sp", "arbiter.sp", "loop.sp"])
def test_benches_include_the_generated_file(bench):
    text = (ROOT / "benches" / bench).read_text()
    assert re.search(r"^\.include (mismatch\.spice|MISMATCH_FILE)$", text, flags=re.M)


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


def test_seed_lines_of_a_named_seed_match_its_param_lines():
    assert mismatch.seed_lines(4217, "seed anchor (4217)") == mismatch.param_lines("anchor")


def test_seed_lines_of_other_seeds_differ_and_repeat():
    first = values("\n".join(mismatch.seed_lines(1201, "seed 1201")))
    again = values("\n".join(mismatch.seed_lines(1201, "seed 1201")))
    other = values("\n".join(mismatch.seed_lines(1409, "seed 1409")))
    assert first == again
    assert first.keys() == other.keys()
    assert first != other


def test_zero_lines_name_every_device_at_zero():
    zero = values("\n".join(mismatch.zero_lines()))
    drawn = values("\n".join(mismatch.param_lines("anchor")))
    assert zero.keys() == drawn.keys()
    assert set(zero.values()) == {0.0}
