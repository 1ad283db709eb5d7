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


def overlap_text(fine0, fine_full):
    rows = "".join(f"  {code:2d} {low:8.2f} {high:8.2f}\n" for code, (low, high) in enumerate(zip(fine0, fine_full)))
    return "line bench at tt\ncoarse, delay at fine 0 and at full fine (ps):\n" + rows


def test_overlap_table_in_each_pairs_own_step(tmp_path):
    fine0 = [100 + 16 * code for code in range(32)]
    fine_full = [low + 20 for low in fine0]
    fine0[6], fine_full[6] = 198, 214
    log = tmp_path / "command.log"
    log.write_text(overlap_text(fine0, fine_full))
    table = plots.overlap_table(log)
    assert table.shape == (31, 2)
    assert table[0].tolist() == [0, 0.25]
    assert table[5, 1] == pytest.approx((200 - 198) / 18)
    assert table[6, 1] == pytest.approx((214 - 212) / 14)


def test_overlap_table_reads_a_short_overlap_below_the_limit(tmp_path):
    fine0 = [100 + 16 * code for code in range(32)]
    fine_full = [low + 20 for low in fine0]
    fine_full[10] = fine0[11] + 2
    log = tmp_path / "command.log"
    log.write_text(overlap_text(fine0, fine_full))
    overlaps = plots.overlap_table(log)[:, 1]
    assert overlaps.min() == pytest.approx(2 / 16)
    assert overlaps.argmin() == 10
    assert overlaps.min() < plots.OVERLAP_LIMIT


def test_overlap_table_of_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        plots.overlap_table(tmp_path / "command.log")


def test_overlap_table_of_a_garbled_table_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(table_text(32).replace("  17 ", "  17x"))
    with pytest.raises(ValueError):
        plots.overlap_table(log)
