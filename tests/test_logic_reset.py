import re
import shutil

import pytest

from benches.logic_reset import CHECK_CYCLES, ROOT, ResetTestError, parse_log, reset_unknowns

CANNED = """\
unknown t=3000 ps outputs=000000000000000000000000000000000000000010001000000000000010000000x00
unknown t=7000 ps outputs=000000000000000000000000000000000000000010001000000000000010000000x00
reset_test checks=439 clk125_edges=215 unknown_bits=14
reset_test done
"""


def test_parse_reads_the_unknown_count():
    assert parse_log(CANNED) == 14
    assert parse_log(CANNED.replace("unknown_bits=14", "unknown_bits=0")) == 0


def test_parse_rejects_an_empty_or_garbled_log():
    for text in ("", "reset_test done\n", CANNED.replace("unknown_bits=14", "unknown_bits=fourteen"),
                 CANNED.replace("checks=439", "checks=")):
        with pytest.raises(ResetTestError):
            parse_log(text)


def test_parse_rejects_an_unfinished_short_or_doubled_run():
    with pytest.raises(ResetTestError):
        parse_log(CANNED.replace("reset_test done\n", ""))
    with pytest.raises(ResetTestError):
        parse_log(CANNED.replace("clk125_edges=215", "clk125_edges=214"))
    with pytest.raises(ResetTestError):
        parse_log(CANNED.replace("checks=439", "checks=0"))
    with pytest.raises(ResetTestError):
        parse_log(CANNED + CANNED)


def test_check_covers_the_bias_hold_and_the_first_calibration_steps():
    assert CHECK_CYCLES >= 125 + 3 * 18


def test_lane_logic_has_no_unknown_output_after_reset(tmp_path):
    assert reset_unknowns(tmp_path) == 0


def test_an_undriven_output_is_counted_at_every_check(tmp_path):
    # A copy of the RTL with sa left unconnected, so four output bits are unknown at every check.
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    top = tmp_path / "rtl" / "lane_logic.sv"
    text = top.read_text()
    assert text.count(".sa(sa)") == 1
    top.write_text(text.replace(".sa(sa)", ".sa()"))
    unknown = reset_unknowns(tmp_path / "work", root=tmp_path)
    checks = int(re.search(r"checks=(\d+)", (tmp_path / "work" / "vvp.log").read_text()).group(1))
    assert unknown == 4 * checks


def test_a_compile_error_raises(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    (tmp_path / "rtl" / "deser2.sv").write_text("module deser2 (\n")
    with pytest.raises(ResetTestError):
        reset_unknowns(tmp_path / "work", root=tmp_path)
