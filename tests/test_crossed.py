import pytest

from tools.crossed import RUNS, command, section, table_rows

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTLE boost | at least 12 | 13.17 | dB | ss_low_rc temp=125 | 13.17 | 14.11 | met on the schematic |
| Sampler decision time | at most 1 | 1.2 | ns | ss_cold temp=-40 | 1.2 | 1.2 | missed on the schematic |
"""


def test_table_rows_keep_every_row_and_status():
    rows = table_rows(TABLE)
    assert len(rows) == 2
    assert rows[0].startswith("| CTLE boost |") and rows[1].endswith("| missed on the schematic |")


def test_table_rows_reject_garbled_table():
    with pytest.raises(ValueError):
        table_rows("no table here\n")
    with pytest.raises(ValueError):
        table_rows("| Name | Value |\n|---|---|\n| a | 1 |\n")


def test_section_names_its_command_and_a_missing_run(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(TABLE)
    for bench in ("ctle", "sampler"):
        (tmp_path / "spec" / bench).mkdir()
    text = section("ss_cold", tmp_path)
    assert "Benches in this run: ctle, sampler. Not run: demux, rotator, delayline, startup." in text
    assert "`signoff sim signoff/crossed/lane.toml ctle" in text and "--corner ss_cold --at temp=-40`" in text
    assert "| missed on the schematic |" in text
    missing = section("ff_hot_low", tmp_path / "nothing")
    assert "left no results table" in missing


def test_every_run_has_a_corner_of_the_crossed_configuration():
    from pathlib import Path
    config = (Path(__file__).resolve().parent.parent / "signoff" / "crossed" / "lane.toml").read_text()
    for name in RUNS:
        assert f'name = "{RUNS[name][1]}"' in config
        assert command(name)[:3] == ["signoff", "sim", "signoff/crossed/lane.toml"]
