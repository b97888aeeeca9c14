import pytest

from tools.results import BEGIN, END, section

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Energy per bit | at most 15 | 5.4 | pJ/bit | tt | 5.4 | 5.4 | met on the schematic |
"""


def test_section_keeps_rows_and_names_run():
    text = section(TABLE, "From run X.")
    assert text.startswith(BEGIN) and text.endswith(END)
    assert "From run X." in text
    assert "| Energy per bit | at most 15 | 5.4 |" in text


def test_section_rejects_garbled_table():
    with pytest.raises(ValueError):
        section("no table here", "run")
    with pytest.raises(ValueError):
        section("| a | b |\n|---|---|\n| 1 | 2 |\n", "run")
