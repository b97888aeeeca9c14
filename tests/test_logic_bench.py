import shutil
import subprocess

import numpy as np
import pytest

from benches import logic
from benches.logic import ROOT
from benches.logic_bench import checks, curves
from benches.logic_bench.checks import ALL_UNITS, BenchError, LoopReference
from model import figures
from model.clock import pack
from model.rotator_map import rotator_map


def state(code):
    sa, sb, w = (np.array([pack(part)]) for part in rotator_map(code))
    return {"sa": sa, "sb": sb, "w": w}


def controls(sa, sb, w):
    return {"sa": np.array([sa]), "sb": np.array([sb]), "w": np.array([w])}


# PACKING
def test_stimulus_and_observed_fields_land_on_their_bits():
    value = checks.pack_stimulus({"first": [0x1234, 0xffff], "second": [0xabcd, 0], "run": [1, 0],
                                  "reg_addr": [3, 15], "reg_wdata": [0x8001, 0], "reg_write": [0, 1]}, 2)
    lane0, lane1 = value & ((1 << 64) - 1), value >> 64
    assert lane0 == 0x1234 | (0xabcd << 16) | (1 << 35) | (3 << 36) | (0x8001 << 40)
    assert lane1 == 0xffff | (15 << 36) | (1 << 56)

    observed = (0x5 | (0x2 << 4) | (0x1fff << 8) | (200 << 21) | (1 << 29) | (0xbeef << 32) | (2 << 54)) \
        | (0x3 << 64)
    fields = checks.unpack_observed(observed, 2)
    assert fields["sa"].tolist() == [5, 3] and fields["sb"].tolist() == [2, 0]
    assert fields["w"][0] == ALL_UNITS and fields["dl_code"][0] == 200 and fields["ctle_long"][0] == 1
    assert fields["reg_rdata"][0] == 0xbeef and fields["threshold"][0] == 2 and fields["ready"][0] == 0


def test_packing_rejects_values_that_do_not_fit():
    with pytest.raises(BenchError):
        checks.pack_stimulus({"reg_addr": [16]}, 1)
    with pytest.raises(BenchError):
        checks.pack_stimulus({"first": [-1]}, 1)
    with pytest.raises(BenchError):
        checks.unpack_observed(1 << 64, 1)


# SELECT RULE
def test_a_select_may_move_only_on_an_empty_side_without_a_weight_change():
    empty_b = controls(0b0001, 0b0001, 0)
    assert not checks.select_violations(empty_b, controls(0b0001, 0b0010, 0))[0]
    # side B carries one unit after the word
    assert checks.select_violations(empty_b, controls(0b0001, 0b0010, 1))[0]
    # side B carried a unit before the word
    assert checks.select_violations(controls(0b0001, 0b0001, 1), controls(0b0001, 0b0010, 0))[0]
    # side A is not empty with no unit on B
    assert checks.select_violations(empty_b, controls(0b0010, 0b0001, 0))[0]
    empty_a = controls(0b0001, 0b0001, ALL_UNITS)
    assert not checks.select_violations(empty_a, controls(0b0010, 0b0001, ALL_UNITS))[0]
    assert checks.select_violations(empty_a, controls(0b0010, 0b0001, ALL_UNITS >> 1))[0]


def test_steps_of_the_model_map_keep_the_select_rule():
    for code in range(104):
        here, up = state(code), state((code + 1) % 104)
        moved = here["sa"] != up["sa"] or here["sb"] != up["sb"]
        weights = here["w"] != up["w"]
        # the map changes a select and the weights together at 13n - 1 -> 13n, which the logic must split
        assert bool(checks.select_violations(here, up)[0]) == bool(moved and weights)


# VOTES
def demux_word(data, edges):
    """A demux word from eight data samples (t1, t3, t5, t7 of two periods) and the eight edge samples after them."""
    return sum(bit << (2 * k) for k, bit in enumerate(data)) | sum(bit << (2 * k + 1) for k, bit in enumerate(edges))


def test_word_vote_counts_early_and_late_edges():
    data = [0, 1] * 4
    earlier, later = data, data[1:] + [0]
    previous = np.array([demux_word([0] * 7 + [1], [0] * 7 + [1])])  # d14 = 1, d15 = 1, then d0 = 0
    early = demux_word(data, earlier)
    late = demux_word(data, later)
    assert checks.word_votes(previous, np.array([early]), np.array([early]))[0] == 1
    # the first edge still votes early, the other fifteen late
    assert checks.word_votes(previous, np.array([late]), np.array([late]))[0] == -1
    # the first edge and seven of the newer word early, eight late: a tie
    mixed = checks.word_votes(previous, np.array([late]), np.array([early]))
    assert mixed[0] == 0
    # without the first edge's transition, the older word's eight edges outvote the newer word's seven
    quiet = np.array([demux_word([0] * 8, [0] * 8)])
    assert checks.word_votes(quiet, np.array([late]), np.array([early]))[0] == -1
    assert checks.word_votes(quiet, np.array([early]), np.array([late]))[0] == 1
    assert checks.word_votes(np.array([0]), np.array([0]), np.array([0]))[0] == 0


def test_word_vote_takes_the_first_edge_from_the_word_before():
    # the previous word ends with d14 = 0 and d15 = 0; the older word starts with d0 = 1: one early edge
    ones = checks.word_votes(np.array([0]), np.array([0xffff]), np.array([0xffff]))
    assert ones[0] == 1
    # d15 = 1 of the word before votes late instead
    assert checks.word_votes(np.array([1 << 15]), np.array([0xffff]), np.array([0xffff]))[0] == -1


# LOOP REFERENCE
def reference_step(reference, vote, code, active=1, k=2, freq=0, external=0, sa=None, sb=None):
    here = state(code)
    return reference.step(np.array([vote]), np.array([active]), np.array([k]), np.array([int(freq > 0)]),
                          np.array([int(freq < 0)]), np.array([int(external > 0)]), np.array([int(external < 0)]),
                          np.array([code]), here["sa"] if sa is None else np.array([sa]),
                          here["sb"] if sb is None else np.array([sb]))[0]


def test_threshold_two_steps_on_the_second_vote_and_down_on_late_votes():
    reference = LoopReference(1)
    assert reference_step(reference, 1, 50) == 50
    assert reference_step(reference, 1, 50) == 51
    assert reference_step(reference, -1, 51) == 51
    assert reference_step(reference, -1, 51) == 50
    # K = 1 steps on every vote, and a frozen path not at all
    assert reference_step(reference, -1, 50, k=1) == 49
    assert reference_step(reference, 1, 49, active=0, k=1) == 49


def test_frequency_steps_add_and_a_blocked_step_stays_pending():
    reference = LoopReference(1)
    assert reference_step(reference, 0, 20, freq=1) == 21
    # code 26 with side B empty: its select points at phase 3's pair for a step up, not at phase 1's for down
    up_select = state(26)["sb"][0]
    assert reference_step(reference, 0, 26, freq=-1, sb=up_select) == 26
    assert reference.pending[0] == -1
    down_select = state(25)["sb"][0]
    assert reference_step(reference, 0, 26, sb=down_select) == 25
    assert reference.pending[0] == 0


def test_external_steps_replace_the_pending_count():
    reference = LoopReference(1)
    reference.pending[:] = 2
    assert reference_step(reference, 0, 60, external=1) == 61
    assert reference.pending[0] == 2 - 2 + 0  # pending is not part of the base with an external step


# TRACKING AND TIMES
def test_peak_tracking_takes_the_largest_valid_magnitude_in_both_orders():
    phase = np.array([[10e-12, -40e-12] + [0.0] * 14, [-30e-12, 20e-12] + [0.0] * 14])
    valid = np.ones((2, 16), dtype=bool)
    assert checks.peak_tracking(phase, valid, [True, True]).tolist() == pytest.approx([40e-12, 30e-12])
    assert checks.peak_tracking(phase[::-1], valid, [True, True]).tolist() == pytest.approx([30e-12, 40e-12])
    valid[0, 1] = False
    assert checks.peak_tracking(phase, valid, [True, False]).tolist() == pytest.approx([10e-12, 0.0])


def test_duration_is_from_the_first_entry_to_the_next_entry_after_it():
    states = [(1, 0), (3, 1), (186, 2), (700, 3), (766, 4), (1017, 5)]
    assert checks.duration(states, 3, 4) == 66
    assert checks.duration(states, 1, 5) == 1014
    assert checks.duration(states, 4, 3) is None
    assert checks.duration(states, 6, 3) is None
    assert checks.worst([66, None, 130]) == 130 and checks.worst([130, 66]) == 130 and checks.worst([None]) is None


# LOG
LOG = """\
info bringup_board: start 0, ready 1017
case bringup_board pass
case cal_model_tt FAIL: calibrated to code 80, the curve crosses 2 ns at 88; FAIL with reason 1 at word 186
figure bringup_us = 8.136
figure lock_us = 0.528
logic_bench cases=2 failures=1 words=2900
logic_bench done
"""


def test_log_parser_reads_cases_figures_and_words():
    cases, figures_read, words = checks.parse_log(LOG)
    assert cases["bringup_board"] == []
    assert cases["cal_model_tt"] == ["calibrated to code 80, the curve crosses 2 ns at 88",
                                     "FAIL with reason 1 at word 186"]
    assert figures_read == {"bringup_us": 8.136, "lock_us": 0.528}
    assert words == 2900


@pytest.mark.parametrize("broken", [
    "",
    LOG.replace("logic_bench done\n", ""),
    LOG.replace("failures=1", "failures=0"),
    LOG.replace("cases=2", "cases=3"),
    LOG.replace("lock_us = 0.528", "lock_us = fast"),
    LOG.replace("lock_us = 0.528", "lock_us = nan"),
    LOG.replace("case bringup_board pass", "case bringup_board maybe"),
    LOG.replace("case bringup_board pass", "case bringup_board FAIL"),
    LOG + LOG,
    LOG.replace("case cal_model_tt", "case bringup_board"),
    LOG.replace("logic_bench cases=2 failures=1 words=2900\n", ""),
])
def test_log_parser_rejects_a_garbled_or_unfinished_log(broken):
    with pytest.raises(BenchError):
        checks.parse_log(broken)


# CURVES
def write_curve(path, rows, header="# run: a named run"):
    path.write_text(header + "\ncode,delay_ps,t9_alive\n" + "".join(f"{a},{b},{c}\n" for a, b, c in rows))
    return path


def test_curve_crossing_is_the_highest_live_code_at_one_period_or_more(tmp_path):
    typical = figures.load().delayline
    curve = curves.read(write_curve(tmp_path / "delay_curve_x.csv",
                                    [(0, 2600.0, 0), (20, 2500.0, 0), (40, 2400.0, 1), (240, 1400.0, 1)]))
    assert curve.dead == [(0, 20, 8)] and curve.name == "x" and not curve.stand_in
    line = curves.line_figures(typical, curve)
    # 5 ps a code from 2400 ps at code 40: 2000 ps at code 120
    assert curves.crossing(line) == 120
    reversed_line = curves.line_figures(typical, curves.read(write_curve(
        tmp_path / "delay_curve_y.csv", [(0, 2600.0, 1), (40, 2400.0, 1), (240, 1400.0, 1)])))
    assert curves.crossing(reversed_line) == 120
    dead_above = curves.line_figures(typical, curves.read(write_curve(
        tmp_path / "delay_curve_z.csv", [(0, 2600.0, 1), (100, 2100.0, 0), (140, 1900.0, 1), (240, 1400.0, 1)])))
    # codes 100 and up to 140 are not both dead, so only 100 is, and 101..120 stay live
    assert curves.crossing(dead_above) == 120


@pytest.mark.parametrize("text", [
    "code,delay_ps,t9_alive\n0,2000,1\n1,1990,1\n",  # no header
    "# run\ncode,delay,alive\n0,2000,1\n1,1990,1\n",  # wrong columns
    "# run\ncode,delay_ps,t9_alive\n0,2000,1\n",  # one code
    "# run\ncode,delay_ps,t9_alive\n1,2000,1\n0,1990,1\n",  # codes falling
    "# run\ncode,delay_ps,t9_alive\n0,2000,2\n1,1990,1\n",  # bad flag
    "# run\ncode,delay_ps,t9_alive\n0,-5,1\n1,1990,1\n",  # negative delay
    "# run\ncode,delay_ps,t9_alive\n0,fast,1\n1,1990,1\n",
    "# run\ncode,delay_ps,t9_alive\n0,2000,1\n256,1990,1\n",
])
def test_a_garbled_curve_fails(tmp_path, text):
    path = tmp_path / "delay_curve_bad.csv"
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.read(path)


def test_the_curves_in_the_cases_folder_read():
    found = curves.found()
    assert found and all(curve.header for curve in found)


# THE BENCH ON THE RTL
def test_a_short_run_judges_its_cases(tmp_path):
    text = logic.run_cases(tmp_path, "icarus", ["cal_pd_fine_stuck_low", "timeout_cal"], words=400)
    cases, _, words = checks.parse_log(text)
    assert cases == {"cal_pd_fine_stuck_low": [], "timeout_cal": []}
    assert words < 400


def test_the_logic_fault_breaks_the_select_rule(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "logic_select_with_step.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    text = logic.run_cases(tmp_path / "work", "icarus", ["lock_from_53"], words=40, root=tmp_path)
    cases, _, _ = checks.parse_log(text)
    assert any("mux select changed" in reason for reason in cases["lock_from_53"])


def test_a_compile_error_raises(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    (tmp_path / "rtl" / "prbs.sv").write_text("module prbs (\n")
    with pytest.raises(BenchError):
        logic.run_cases(tmp_path / "work", "icarus", ["timeout_cal"], words=40, root=tmp_path)
