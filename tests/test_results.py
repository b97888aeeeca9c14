import pytest

from tools.results import BEGIN, END, replace, table_rows

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Energy per bit | at most 15 | 5.4 | pJ/bit | tt | 5.4 | 5.4 | met on the schematic |
"""


def test_table_goes_between_markers_with_its_run():
    text = replace(f"intro\n{BEGIN}\nold\n{END}\nrest", BEGIN, END, table_rows(TABLE), "From run X.")
    assert text.startswith("intro\n" + BEGIN) and text.endswith(END + "\nrest")
    assert "From run X." in text and "old" not in text
    assert "| Energy per bit | at most 15 | 5.4 |" in text


def test_later_sections_name_no_run():
    text = replace(f"{BEGIN}\nold\n{END}", BEGIN, END, "body")
    assert text == f"{BEGIN}\nbody\n{END}"


def test_garbled_table_or_missing_section_fails():
    with pytest.raises(ValueError):
        table_rows("no table here")
    with pytest.raises(ValueError):
        table_rows("| a | b |\n|---|---|\n| 1 | 2 |\n")
    with pytest.raises(ValueError):
        replace("no markers", BEGIN, END, "body", "run")


VALUES = """row,where,value,unit,netlist
ctle_boost_long,tt temp=-40,15.6,dB,schematic
ctle_boost_long,ss temp=125,15.6015,dB,schematic
sampler_offset,"tt, 3sigma of 30 samples",-23.25,mV,schematic
"""


def test_figures_by_condition():
    from tools.results import figures
    text = figures(VALUES)
    assert "| Row | Unit | tt temp=-40 | ss temp=125 | Other |" in text
    assert "| ctle_boost_long | dB | 15.6 | 15.6 |  |" in text
    assert "-23.25 (tt, 3sigma of 30 samples)" in text


def test_figures_and_power_reject_garbled_input():
    from tools.results import figures, power
    with pytest.raises(ValueError):
        figures("a,b\n1,2\n")
    with pytest.raises(ValueError):
        power("prbs_errors = 0\npower_long_mw = 10.8\n")


def test_power_sums_blocks_only():
    from tools.results import power
    text = power("power_long_mw = 10.8\npower_ctle_mw = 6.5\npower_bias_mw = 0.25\n")
    assert "| ctle | 6.500 |" in text and "| total | 6.750 |" in text
    assert "long" not in text
