"""Controller bench log reading tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402
import reset  # noqa: E402

LOGIC_LOG = """DLL controller bench
case reset in tracking clears codes and flags at once
  pass
case cold start at 4.0 GHz
  search stopped at coarse 9 fine 0 after 48 updates
  FAIL no cold lock within 312 updates
  FAIL calibration done not flagged
  2 checks failed
case manual codes
  pass
2 passed, 1 failed
"""

RESET_LOG = """DLL controller reset test
  reset asserted, clock and inputs unknown: 0 unknown output bits
  reset cycle 1, inputs unknown: 32 unknown output bits
  cycle 1 after release: 0 unknown output bits
  3 samples
reset unknown outputs: 32
"""


def test_logic_log_gives_cases_and_failures():
    assert logic.parse(LOGIC_LOG) == (3, ["cold start at 4.0 GHz"])


def test_logic_log_names_every_failed_case_in_order():
    text = LOGIC_LOG.replace("case manual codes\n  pass\n", "case manual codes\n  FAIL codes not held\n  1 checks failed\n")
    text = text.replace("2 passed, 1 failed", "1 passed, 2 failed")
    assert logic.parse(text) == (3, ["cold start at 4.0 GHz", "manual codes"])


def test_logic_log_without_failures():
    text = LOGIC_LOG.replace("  FAIL no cold lock within 312 updates\n", "")
    text = text.replace("  FAIL calibration done not flagged\n  2 checks failed\n", "  pass\n")
    assert logic.parse(text.replace("2 passed, 1 failed", "3 passed, 0 failed")) == (3, [])


def test_logic_log_without_closing_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse(LOGIC_LOG.replace("2 passed, 1 failed\n", ""))


@pytest.mark.parametrize("closing", ["3 passed, 0 failed", "2 passed, 2 failed", "two passed, 1 failed",
                                     "2 passed, 1 failed, 0 skipped"])
def test_logic_log_with_garbled_count_fails(closing):
    with pytest.raises(logic.BenchError):
        logic.parse(LOGIC_LOG.replace("2 passed, 1 failed", closing))


def test_logic_log_with_wrong_check_count_fails():
    with pytest.raises(logic.BenchError):
        logic.parse(LOGIC_LOG.replace("  2 checks failed", "  1 checks failed"))


def test_logic_case_without_result_fails():
    with pytest.raises(logic.BenchError):
        logic.parse(LOGIC_LOG.replace("case manual codes\n  pass\n", "case manual codes\n"))


def test_logic_stray_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse(LOGIC_LOG.replace("case manual codes\n", "ERROR: vvp stopped\ncase manual codes\n"))


def test_logic_prints_every_figure(monkeypatch, tmp_path, capsys):
    misses = tmp_path / "misses.txt"
    misses.write_text("# none\n")
    monkeypatch.setattr(logic, "MISSES", misses)
    monkeypatch.setattr(logic, "build", lambda target: None)
    monkeypatch.setattr(logic, "simulate", lambda vvp, name: LOGIC_LOG)
    assert logic.main() == 0
    output = capsys.readouterr()
    assert output.out == "failures = 1\nlisted_misses = 0\ncases = 3\n"
    assert "logic: miss: cold start at 4.0 GHz (not listed)\n" in output.err


def test_a_listed_miss_does_not_count_as_a_failure(monkeypatch, tmp_path, capsys):
    misses = tmp_path / "misses.txt"
    misses.write_text("cold start at 4.0 GHz\tthe line's shortest delay lies past one period\n"
                      "manual codes\tan old miss\n")
    monkeypatch.setattr(logic, "MISSES", misses)
    monkeypatch.setattr(logic, "build", lambda target: None)
    monkeypatch.setattr(logic, "simulate", lambda vvp, name: LOGIC_LOG)
    assert logic.main() == 0
    output = capsys.readouterr()
    assert output.out == "failures = 0\nlisted_misses = 1\ncases = 3\n"
    assert "take it off the list: manual codes" in output.err


@pytest.mark.parametrize("text", ["cold start at 4.0 GHz\n", "cold start at 4.0 GHz\t \n",
                                  "a\treason\na\tagain\n"])
def test_a_garbled_miss_list_fails(monkeypatch, tmp_path, capsys, text):
    misses = tmp_path / "misses.txt"
    misses.write_text(text)
    monkeypatch.setattr(logic, "MISSES", misses)
    monkeypatch.setattr(logic, "build", lambda target: None)
    monkeypatch.setattr(logic, "simulate", lambda vvp, name: LOGIC_LOG)
    assert logic.main() != 0
    assert capsys.readouterr().out == ""


def test_a_missing_miss_list_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "MISSES", tmp_path / "absent.txt")
    monkeypatch.setattr(logic, "build", lambda target: None)
    monkeypatch.setattr(logic, "simulate", lambda vvp, name: LOGIC_LOG)
    assert logic.main() != 0
    assert capsys.readouterr().out == ""


def test_logic_simulator_failure_exits_non_zero(monkeypatch, tmp_path, capsys):
    (tmp_path / "dll_ctrl_tb.vvp").write_text("not a compiled design\n")
    monkeypatch.setattr(logic, "build", lambda target: None)
    monkeypatch.setattr(logic, "BUILD", tmp_path)
    assert logic.main() != 0
    assert capsys.readouterr().out == ""


def test_reset_log_gives_unknown_outputs():
    assert reset.parse(RESET_LOG) == 32
    clean = RESET_LOG.replace(": 32 unknown", ": 0 unknown").replace("outputs: 32", "outputs: 0")
    assert reset.parse(clean) == 0


def test_reset_log_without_closing_line_fails():
    with pytest.raises(logic.BenchError):
        reset.parse(RESET_LOG.replace("reset unknown outputs: 32\n", ""))


@pytest.mark.parametrize("closing", ["reset unknown outputs: 0", "reset unknown outputs: 3",
                                     "reset unknown outputs: many", "reset unknown outputs: -1"])
def test_reset_log_with_garbled_count_fails(closing):
    with pytest.raises(logic.BenchError):
        reset.parse(RESET_LOG.replace("reset unknown outputs: 32", closing))


def test_reset_log_with_wrong_sample_total_fails():
    with pytest.raises(logic.BenchError):
        reset.parse(RESET_LOG.replace("  3 samples", "  4 samples"))
