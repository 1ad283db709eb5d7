"""Datasheet plot input tests"""

import pytest

from pitch_skew import plots


def table_text(codes):
    rows = "".join(f"  {code:2d} {100 + 10 * code:8.2f} {120 + 10 * code:8.2f}\n" for code in range(codes))
    return "line bench at tt\ncoarse, delay at fine 0 and at full fine (ps):\n" + rows + "delay_min_ps = 100\n"


def test_line_table_reads_every_code(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(table_text(32))
    table = plots.line_table(log)
    assert table.shape == (32, 3)
    assert table[31].tolist() == [31, 410, 430]


def test_line_table_short_of_codes_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(table_text(31))
    with pytest.raises(ValueError):
        plots.line_table(log)


RESPONSE_LOG = """the calibrated ZERO of 12.0000 is met +0.03 ps from one period
update  transistors  model  (phase error in ps, model fine code)
     0       +4.210  +4.290   22
     1       +4.210  +4.290   22
     2       +2.800  +4.290   22
     3       +1.380  +2.860   21
response area: transistors 6.00, model 8.00 ps x updates
"""


def test_response_table_reads_both_responses(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(RESPONSE_LOG)
    table = plots.response_table(log)
    assert table.shape == (4, 3)
    assert table[2].tolist() == [2, 2.8, 4.29]
    assert table[3].tolist() == [3, 1.38, 2.86]


def test_response_table_without_a_table_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("loop bench failed\n")
    with pytest.raises(ValueError):
        plots.response_table(log)


def test_response_table_out_of_order_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(RESPONSE_LOG.replace("     2       +2.800", "     5       +2.800"))
    with pytest.raises(ValueError):
        plots.response_table(log)


def test_spacing_spread_draws_from_a_table(tmp_path):
    from pitch_skew import spacing
    rows = [(seed, str(seed), [0.1 * k, -0.1 * k, 0.2, -0.2]) for k, seed in enumerate((11, 12, 13))]
    spacing.write_table(tmp_path / "spacing_seeds.txt", rows)
    out = tmp_path / "spacing.png"
    plots.spacing_spread(tmp_path, "tt", out)
    assert out.stat().st_size > 1000


def test_spacing_spread_without_a_table_fails(tmp_path):
    with pytest.raises(OSError):
        plots.spacing_spread(tmp_path, "tt", tmp_path / "spacing.png")
