"""Crossing document tests"""

import pytest

from pitch_skew import crossings

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Line delay at the minimum code | at most 250 | 231.5 | ps | ss | 231.5 | 231.5 | met on the schematic |
| Least overlap of adjacent coarse codes | at least 0.25 | 0.2 | step | ss | 0.2 | 0.2 | missed on the schematic |
| Cold lock with calibration at 2.5 GHz (model) | at most 1000 |  | ns |  |  |  | not measured |
"""


def test_rows_are_read_with_their_status(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = crossings.read_table(path)
    assert rows[0] == ("Line delay at the minimum code", "at most 250", "231.5", "ps", "met on the schematic")
    assert rows[1][4] == "missed on the schematic"


def test_an_escaped_bar_stays_in_its_cell(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| Offset, \\|mean\\| plus 3 sigma | at most 0.5 | 0.45 | ps | ss | 0.25 | 0.45 | met on the schematic |\n")
    rows = crossings.read_table(path)
    assert rows[-1] == ("Offset, |mean| plus 3 sigma", "at most 0.5", "0.45", "ps", "met on the schematic")


def test_rows_not_measured_are_left_out(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    assert [row[0] for row in crossings.measured(crossings.read_table(path))] == [
        "Line delay at the minimum code", "Least overlap of adjacent coarse codes"]


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Worst |\n|---|---|\n| a | 1 |\n")
    with pytest.raises(ValueError):
        crossings.read_table(path)
    path.write_text(TABLE.replace("| 231.5 | ps | ss |", "| 231.5 |"))
    with pytest.raises(ValueError):
        crossings.read_table(path)


def test_a_point_not_run_is_written_down(tmp_path):
    text = crossings.write_rst(tmp_path, "the runs of a test")
    assert text.count("Not run.") == len(crossings.POINTS)


def test_a_point_without_figures_is_written_down(tmp_path):
    folder = tmp_path / "ss_cold" / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(TABLE.replace("| 231.5 | ps | ss | 231.5 | 231.5 | met on the schematic |",
                                                   "|  | ps |  |  |  | not measured |")
                                     .replace("| 0.2 | step | ss | 0.2 | 0.2 | missed on the schematic |",
                                              "|  | step |  |  |  | not measured |"))
    text = crossings.write_rst(tmp_path, "the runs of a test")
    assert "No row was measured" in text and text.count("Not run.") == len(crossings.POINTS) - 1


def test_rows_not_measured_are_named(tmp_path):
    folder = tmp_path / "ss_cold" / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(TABLE)
    text = crossings.write_rst(tmp_path, "the runs of a test")
    assert "Not measured at this point" in text and "Cold lock with calibration at 2.5 GHz (model)." in text


def test_a_garbled_run_table_fails(tmp_path):
    folder = tmp_path / "ss_cold" / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text("garbled\n")
    with pytest.raises(ValueError):
        crossings.write_rst(tmp_path, "the runs of a test")


def test_every_point_has_its_settings():
    commands = {point[0]: crossings.command(point, "out") for point in crossings.POINTS}
    assert commands["ss_cold"][-8:] == ["--corner", "ss", "--at", "temp=-40", "--at", "arb_wire_scale=1", "--out",
                                        "out/ss_cold"]
    assert all("arb_wire_scale=1" in command for command in commands.values())
    assert "vdd=0.665" in commands["ff_hot_low"] and "temp=125" in commands["ff_hot_low"]
    assert "cap_scale=0.9" in commands["ss_low_passives"] and "res_scale=1.1" in commands["ff_high_passives"]
