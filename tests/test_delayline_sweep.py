import numpy as np
import pytest

from benches import delayline_sweep, line_deck

from fake_line import VDD, curve, fake_run


def test_parts_cover_every_code_once_from_the_top():
    parts = delayline_sweep.parts()
    assert parts[0][0] == 255 and parts[-1][1] == 0
    assert sorted(code for top, bottom in parts for code in range(bottom, top + 1)) == list(range(256))
    holds = delayline_sweep.part_holds(255, 192)
    assert [hold.code for hold in holds] == list(range(255, 191, -1))
    assert holds[0].end == pytest.approx(delayline_sweep.START_NS * 1e-9)


def test_sweep_rows_read_each_code_and_the_dead_ones():
    holds = line_deck.schedule([(40, 12)] + [(code, delayline_sweep.HOLD_NS) for code in range(39, 17, -1)])
    data, _ = fake_run(holds, dead_below=21, live=5, excess=400e-12)
    rows = delayline_sweep.sweep_rows(data, holds, VDD)
    assert [row[0] for row in rows] == list(range(40, 17, -1))
    for code, delay, alive, tap, fine, coarse in rows:
        assert alive == (code >= 21) and tap == (9 if code >= 21 else 5)
        if alive:
            assert delay == pytest.approx(curve(code), abs=0.1e-12)
            assert not fine and coarse == (curve(code) > 2.4e-9)
        else:
            assert np.isnan(delay)


def test_every_code_once_in_code_order():
    rows = [(code, 2e-9, True, 9, False, False) for code in range(255, -1, -1)]
    assert [row[0] for row in delayline_sweep.every_code(rows)] == list(range(256))
    with pytest.raises(ValueError):
        delayline_sweep.every_code(rows[:-1])
    with pytest.raises(ValueError):
        delayline_sweep.every_code(rows + rows[:1])


def test_sweep_file_holds_one_row_a_code(tmp_path):
    rows = [(0, np.nan, False, 6, False, False), (1, 2.4567e-9, True, 9, False, True)]
    delayline_sweep.write_sweep(tmp_path / "sweep.csv", rows)
    assert (tmp_path / "sweep.csv").read_text() == (
        "code,delay_ps,t9_alive,last_live_tap,pd_fine,pd_coarse\n0,,0,6,0,0\n1,2456.70,1,9,0,1\n")


def test_code_ranges_join_neighbours():
    assert delayline_sweep.code_ranges([7, 0, 1, 2, 5, 8]) == "0-2, 5, 7-8"
    assert delayline_sweep.code_ranges([38]) == "38"
