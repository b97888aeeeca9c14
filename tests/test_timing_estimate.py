import re
import shutil
from pathlib import Path

import pytest

from tools import timing_estimate
from tools.timing_estimate import LIBRARIES, EstimateError, TimingPath

# A report of the estimate at ff -40 C 1.95 V on the RTL with the divided clk125, cut to two path groups
CASE = Path(__file__).parent / "cases" / "timing_estimate" / "report_ff_n40C_1v95.txt"


def report():
    return CASE.read_text()


def blocks(text, section):
    """The path blocks of SECTION in TEXT, and the text around them."""
    start = text.index(f"estimate section {section}\n") + len(f"estimate section {section}\n")
    end = text.index("estimate section", start)
    body = text[start:end]
    return text[:start], re.split(r"\n(?=Startpoint:)", body.strip("\n")), text[end:]


def test_known_report():
    result = timing_estimate.parse_report(report(), "case")
    setup, hold = result["setup"], result["hold"]
    assert set(setup) == set(hold) == {"clk125", "clk250"}
    assert setup["clk125"] == TimingPath("clk125", "d250[12]", "u_deser2.newer_early[7]$_DFF_PN0_", 1.603)
    assert setup["clk250"].slack == 1.674
    assert setup["clk250"].start == "d250[6]"
    assert hold["clk125"].slack == 0.079
    assert hold["clk250"] == TimingPath("clk250", "u_deser2.divider$_DFF_PN0_/Q", "u_deser2.divider$_DFF_PN0_", -0.826)


def test_path_order_does_not_matter():
    for section in ("setup", "hold"):
        before, paths, after = blocks(report(), section)
        swapped = before + "\n" + "\n\n\n".join(reversed(paths)) + "\n\n\n" + after
        assert timing_estimate.parse_report(swapped, "case") == timing_estimate.parse_report(report(), "case")


def results(first, second):
    return {"ss_n40C_1v60": {"setup": {"word": TimingPath("word", "a", "b", first)}, "hold": {}},
            "ff_n40C_1v95": {"setup": {"word": TimingPath("word", "c", "d", second)}, "hold": {}}}


def test_worst_in_either_order():
    name, path = timing_estimate.worst(results(-0.5, 0.25), "setup")
    assert (name, path.slack, path.start) == ("ss_n40C_1v60", -0.5, "a")
    name, path = timing_estimate.worst(results(0.25, -0.5), "setup")
    assert (name, path.slack, path.start) == ("ff_n40C_1v95", -0.5, "c")


def test_table_rows():
    text = timing_estimate.table({"ff_n40C_1v95": timing_estimate.parse_report(report(), "case")})
    rows = text.splitlines()[2:]
    assert rows == [
        "| ff -40 C 1.95 V | clk125 | +1.603 | d250[12] to u_deser2.newer_early[7]$_DFF_PN0_ | +0.079 | "
        "reg_wdata[12] to u_regs.scratch[12]$_DFFE_PN0P_ |",
        "| ff -40 C 1.95 V | clk250 | +1.674 | d250[6] to u_deser2.older[6]$_DFFE_PN0P_ | -0.826 | "
        "u_deser2.divider$_DFF_PN0_/Q to u_deser2.divider$_DFF_PN0_ |",
    ]


@pytest.mark.parametrize("old, new, message", [
    ("            1.603   slack (MET)", "            1.603   slak (MET)", "not understood"),
    ("            1.603   slack (MET)", "", "has no slack"),
    ("            1.603   slack (MET)", "           -1.603   slack (MET)", "marked MET"),
    ("Path Group: clk125\nPath Type: max", "Path Type: max", "has no group"),
    ("Path Type: max", "Path Type: min", "a min path among the max paths"),
    ("worst slack max 1.603", "worst slack max 1.674", "not the least"),
    ("worst slack min -0.826", "", "expected one 'worst slack min' line"),
    ("estimate section hold\n", "", "missing section hold"),
    ("estimate section clocks\n", "estimate section clocks\nWarning: There are 4 unclocked register/latch pins.\n",
     "clock checks"),
    ("estimate section end", "estimate section end\nslack 0", "after the end"),
    ("   0.167    6.250 ^ _5774_/Y", "   0.1b7    6.250 ^ _5774_/Y", "not understood"),
    ("Startpoint: d250[12] (input port clocked by clk250)", "Startpoint:", "line outside a path"),
])
def test_garbled_report_fails(old, new, message):
    text = report()
    assert old in text
    garbled = text.replace(old, new, 1)
    with pytest.raises(EstimateError, match=re.escape(message)):
        timing_estimate.parse_report(garbled, "case")


def test_missing_report_fails(tmp_path):
    for library in LIBRARIES[:2]:
        shutil.copy(CASE, tmp_path / f"report_{library.name}.txt")
    with pytest.raises(EstimateError, match="no report for ff -40 C 1.95 V"):
        timing_estimate.read_reports(tmp_path)


def test_empty_report_fails(tmp_path):
    for library in LIBRARIES:
        (tmp_path / f"report_{library.name}.txt").write_text("")
    with pytest.raises(EstimateError, match="missing section"):
        timing_estimate.read_reports(tmp_path)


def test_negative_slack_fails_the_command(tmp_path, capsys):
    for library in LIBRARIES:
        shutil.copy(CASE, tmp_path / f"report_{library.name}.txt")
    assert timing_estimate.main(["--out", str(tmp_path), "--reports-only"]) == 1
    output = capsys.readouterr()
    assert "worst_setup_ns = 1.603" in output.out
    assert "worst_hold_ns = -0.826" in output.out
    assert "negative slack" in output.err
    assert (tmp_path / "table.md").read_text().count("| clk250 |") == 3


def test_met_slack_passes_the_command(tmp_path, capsys):
    met = report().replace("-0.826   slack (VIOLATED)", "0.826   slack (MET)").replace(
        "worst slack min -0.826", "worst slack min 0.079")
    for library in LIBRARIES:
        (tmp_path / f"report_{library.name}.txt").write_text(met)
    assert timing_estimate.main(["--out", str(tmp_path), "--reports-only"]) == 0
    assert "worst_hold_ns = 0.079" in capsys.readouterr().out
