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


# ENABLED REGISTERS
SDC = Path(__file__).parents[1] / "flow" / "estimate" / "lane_logic.sdc"
RTL = sorted((Path(__file__).parents[1] / "rtl").glob("*.sv"))


def test_every_enabled_register_holds_while_its_enable_is_false(tmp_path):
    named, registers = timing_estimate.check_enabled_registers(SDC.read_text(), RTL, tmp_path)
    assert {"u_deser2.newer_early", "u_deser2.older_halves"} <= named["vote"]
    assert {"u_cdr_filter.accumulator", "u_rotator_map.sa", "u_dl_cal.u_fine.stage", "heartbeat_count",
            "u_deser2.word", "u_deser2.early"} <= named["word"]
    assert named["tick"] == {"u_watchdog.u_beat.stage", "u_watchdog.u_beat.q", "u_watchdog.u_ack.stage",
                             "u_watchdog.u_ack.q", "u_watchdog.beat_before", "u_watchdog.ack_before",
                             "u_watchdog.armed", "u_watchdog.quiet", "u_watchdog.force_code"}
    single_cycle = {"u_deser2.phase", "u_deser2.strobe", "u_deser2.older", "u_deser2.incoming_early",
                    "u_deser2.incoming_late", "u_reset250.stage", "u_reset_word.rst_out_n", "u_watchdog.tick",
                    "u_watchdog.force_tick", "u_watchdog.u_tick_reset.rst_out_n"}
    assert single_cycle <= registers
    assert not single_cycle & (named["vote"] | named["word"] | named["tick"])


@pytest.mark.parametrize("group, pattern, register", [
    ("word", "u_deser2.older*", "u_deser2.older"),
    ("vote", "u_deser2.incoming*", "u_deser2.incoming_early"),
    ("word", "u_deser2.*", "u_deser2.phase"),
    ("word", "u_reset250.*", "u_reset250.stage"),
    ("tick", "u_watchdog.divider*", "u_watchdog.divider"),
    ("tick", "u_watchdog.force_tick*", "u_watchdog.force_tick"),
])
def test_a_single_cycle_register_among_the_multicycle_ones_fails(tmp_path, group, pattern, register):
    text = SDC.read_text().replace(f"set {group}_registers {{", f"set {group}_registers {{{pattern} ", 1)
    with pytest.raises(EstimateError, match=re.escape(register)):
        timing_estimate.check_enabled_registers(text, RTL, tmp_path)


def test_a_pattern_that_names_no_register_fails(tmp_path):
    text = SDC.read_text().replace("set tick_registers {", "set tick_registers {u_watchdog.missing* ", 1)
    with pytest.raises(EstimateError, match="names no register"):
        timing_estimate.check_enabled_registers(text, RTL, tmp_path)


def test_constraints_without_a_group_fail(tmp_path):
    text = re.sub(r"^set tick_registers \{[^}]*\}", "", SDC.read_text(), flags=re.M)
    with pytest.raises(EstimateError, match="no tick registers"):
        timing_estimate.check_enabled_registers(text, RTL, tmp_path)


# FLOP NAMES
def test_flops_take_their_register_names():
    registers = {"u_rotator_map.octant", "u_rotator_map.code", "heartbeat_count"}
    timing_estimate.check_flop_names(["u_rotator_map.octant[2]$_DFFE_PN0P_", "u_rotator_map.code[0]$_DFFE_PN0P_",
                                      "heartbeat_count[1]$_DFFE_PN0P_"], registers)
    with pytest.raises(EstimateError, match="after no register"):
        timing_estimate.check_flop_names(["u_rotator_map.after_idle[4]$_DFFE_PN0P_"], registers)
    with pytest.raises(EstimateError, match="without a flop"):
        timing_estimate.check_flop_names(["u_rotator_map.octant[2]$_DFFE_PN0P_"], registers)
    timing_estimate.check_flop_names(["u_rotator_map.octant[2]$_DFFE_PN0P_"], registers,
                                     {"u_rotator_map.code", "heartbeat_count"})


def netlist(cells, netnames):
    return {"modules": {"deser2$lane_logic.u_deser2": {"cells": cells, "netnames": netnames}}}


def test_a_bit_flop_is_named_after_the_register_among_its_names():
    cells = {"$auto$slice$1": {"type": "$_DFFE_PN0P_", "connections": {"Q": [7]}}}
    names = {"word": {"bits": [5, 6, 7]}, "view": {"bits": [7]}}
    commands, merged = timing_estimate.flop_renames(netlist(cells, names), {"deser2$lane_logic.u_deser2": {"word"}})
    assert commands.splitlines() == ["cd deser2$lane_logic.u_deser2", "rename $auto$slice$1 \\word[2]$_DFFE_PN0P_",
                                     "cd .."]
    assert merged == {}


def test_two_registers_on_one_flop_keep_the_first_name_in_either_order():
    cells = {"$auto$slice$1": {"type": "$_DFFE_PN0N_", "connections": {"Q": [9]}}}
    for names in ({"word": {"bits": [1, 9]}, "newer_tail": {"bits": [9, 2]}},
                  {"newer_tail": {"bits": [9, 2]}, "word": {"bits": [1, 9]}}):
        commands, merged = timing_estimate.flop_renames(
            netlist(cells, names), {"deser2$lane_logic.u_deser2": {"word", "newer_tail"}})
        assert "rename $auto$slice$1 \\newer_tail[0]$_DFFE_PN0N_" in commands
        assert merged == {"deser2$lane_logic.u_deser2": {"word": "newer_tail"}}


def test_a_flop_of_no_register_fails():
    cells = {"$auto$slice$1": {"type": "$_DFF_P_", "connections": {"Q": [3]}}}
    with pytest.raises(EstimateError, match="drives no register"):
        timing_estimate.flop_renames(netlist(cells, {"view": {"bits": [3]}}), {"deser2$lane_logic.u_deser2": {"word"}})


def test_instance_paths_of_the_front_end_modules():
    assert timing_estimate.instance_path("sync2$lane_logic.u_dl_cal.u_fine") == "u_dl_cal.u_fine"
    assert timing_estimate.instance_path("deser2$lane_logic.u_deser2") == "u_deser2"
    assert timing_estimate.instance_path("lane_logic") == ""
