"""Fit file of the model and loop benches"""

import importlib.util
import sys
from pathlib import Path

import pytest

from pitch_skew import model

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

# Load the bench as a module, since benches/ is not a package
spec = importlib.util.spec_from_file_location("loop_bench", BENCHES / "loop.py")
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)

# A line of 190 + 10 coarse + 0.8 fine ps, which holds 250 ps at (5, 12) and 400 ps at (20, 12)
LINE = {"lock_coarse": 5, "lock_fine": 12, "fine_codes": [0, 12, 13, 32], "fine_ps": [240.0, 249.6, 250.4, 265.6]}
TABLE = {"coarse_ps": [190.0 + 10.0 * code for code in range(32)], "fine_range_ps": [25.6] * 32,
         "relock_coarse": 20, "relock_fine": 12, "drift_temps_c": [-15.0, 65.0], "drift_ps": [-9.5, 11.25]}
THRESHOLDS = [0.25 * index - 1.875 for index in range(16)]


class Benches:
    """Stand-ins for the line and arbiter benches that record how they were called."""

    def __init__(self, counts):
        self.counts = counts
        self.calls = {}

    def line_fit(self, folder, level, vdd, full=True):
        self.calls["line"] = full
        return dict(LINE, **TABLE) if full else dict(LINE)

    def thresholds_at(self, folder, vdd, wire_scale, coarse, fine, unit_ps):
        self.calls["thresholds"] = (coarse, fine, unit_ps)
        return THRESHOLDS, 7.25

    def detector_fit_at(self, folder, vdd, wire_scale, codes, unit_ps):
        self.calls["thresholds"] = (*codes[4.0], unit_ps)
        self.calls["counts"] = dict(codes)
        return THRESHOLDS, 7.25, {rate: self.counts[rate] for rate in codes}


@pytest.fixture
def benches(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    fake = Benches({2.5: 4.0, 3.2: 6.5, 4.0: 9.0})
    monkeypatch.setattr(loop_bench.line_bench, "line_fit", fake.line_fit)
    monkeypatch.setattr(loop_bench.arbiter_bench, "thresholds_at", fake.thresholds_at)
    monkeypatch.setattr(loop_bench.arbiter_bench, "detector_fit_at", fake.detector_fit_at)
    return fake


def test_model_bench_writes_a_full_fit(benches, tmp_path):
    fit, zero = loop_bench.measure(tmp_path, 0.7, "1", full=True)
    assert model.read_fit(tmp_path / "fit.txt") == fit
    assert fit.kind == "full" and fit.corner == "tt" and zero == 7.25 and fit.cal_count == 7.25
    assert benches.calls["line"] is True
    assert benches.calls["thresholds"] == (5, 12, pytest.approx(0.8))
    # Each rate's count at its own code, in rate order
    assert benches.calls["counts"][2.5] == (20, 12) and benches.calls["counts"][4.0] == (5, 12)
    assert benches.calls["counts"][3.2] == model.period_code(fit, 312.5)
    assert fit.cal_counts == (4.0, 6.5, 9.0)
    assert fit.drift_ps == (-9.5, 11.25) and fit.drift_temps_c == (-15.0, 65.0)
    assert model.line_delay(fit, 20, 12) == pytest.approx(399.6)


def test_counts_follow_their_rates_in_either_order(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    fake = Benches({2.5: 9.0, 3.2: 6.5, 4.0: 4.0})
    monkeypatch.setattr(loop_bench.line_bench, "line_fit", fake.line_fit)
    monkeypatch.setattr(loop_bench.arbiter_bench, "thresholds_at", fake.thresholds_at)
    monkeypatch.setattr(loop_bench.arbiter_bench, "detector_fit_at", fake.detector_fit_at)
    fit, _ = loop_bench.measure(tmp_path, 0.7, "1", full=True)
    assert fit.cal_counts == (9.0, 6.5, 4.0)


def test_loop_bench_writes_a_local_fit(benches, tmp_path):
    fit, _ = loop_bench.measure(tmp_path, 0.7, "1", full=False)
    assert fit.kind == "local" and fit.coarse_ps is None and fit.drift_ps is None
    assert benches.calls["line"] is False and "counts" not in benches.calls
    text = (tmp_path / "fit.txt").read_text()
    assert "coarse_ps" not in text and "cal_counts" not in text and "drift_ps" not in text


def test_a_line_bench_that_drops_a_key_fails(benches, monkeypatch, tmp_path):
    def short(folder, level, vdd, full=True):
        line = dict(LINE, **TABLE)
        del line["drift_ps"]
        return line

    monkeypatch.setattr(loop_bench.line_bench, "line_fit", short)
    with pytest.raises(KeyError):
        loop_bench.measure(tmp_path, 0.7, "1", full=True)


def test_a_zero_drift_fails(benches, monkeypatch, tmp_path):
    def flat(folder, level, vdd, full=True):
        return dict(LINE, **dict(TABLE, drift_ps=[0.0, 11.25]))

    monkeypatch.setattr(loop_bench.line_bench, "line_fit", flat)
    with pytest.raises(ValueError):
        loop_bench.measure(tmp_path, 0.7, "1", full=True)
