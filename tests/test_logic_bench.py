import shutil
import subprocess

import numpy as np
import pytest

from benches import logic
from benches.logic import ROOT
from benches.logic_bench import checks, curves, directed, seeds
from benches.logic_bench import typical as bench_figures
from benches.logic_bench.checks import ALL_UNITS, BenchError, LoopReference
from model import ideal
from model.clock import pack
from model.core import Case, Core
from model.rotator_map import rotator_map
from model.transmitter import Link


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
    typical = bench_figures.load().delayline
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


# PACKING BY GROUP
def test_lanes_packed_apart_join_into_the_same_vector():
    fields = {"first": [0x1234, 0xffff], "run": [1, 0], "reg_addr": [3, 15], "reg_write": [0, 1]}
    lanes = checks.pack_lanes(fields, 2)
    assert checks.join_lanes(lanes) == checks.pack_stimulus(fields, 2)
    assert int(lanes[1]) == 0xffff | (15 << 36) | (1 << 56)


# LOOP DELAY
@pytest.mark.parametrize("misses, lag", [({1: 0, 2: 5, 3: 7}, 1), ({1: 3, 2: 0, 3: 4}, 2), ({1: 9, 2: 4, 3: 0}, 3),
                                          ({1: 0, 2: 0, 3: 1}, None), ({1: 1, 2: 2, 3: 3}, None)])
def test_the_loop_delay_is_the_one_lag_without_a_miss(misses, lag):
    assert checks.explaining_lag(misses) == lag


def test_the_first_moved_edge_is_the_control_lag_period_of_the_word():
    # word 2, period 1: 9 periods after the die's origin, plus the rotator's phase
    assert checks.first_moved_edge(2, 1, 19.23e-12) == pytest.approx(9 * 2e-9 + 100e-12 + 19.23e-12)
    assert checks.first_moved_edge(2, 3, 0.0) == pytest.approx(11 * 2e-9 + 100e-12)


@pytest.mark.parametrize("code", [4, 60])
def test_the_first_moved_edge_leads_the_models_tap_1_of_that_period(code):
    # the ideal figures put tap 1 320 ps after its clk_rot edge, at any code
    core = Core(ideal.ideal(), [Case(link=Link(rj_rms=0.0), supply_noise=False)])
    sa, sb, w = state(code).values()
    for _ in range(3):
        word = core.step(sa, sb, w, np.array([128]), np.array([1]))
    edge = checks.first_moved_edge(core.word - 1, core.lag, core.last_phase)
    assert word.times[0, core.lag, 0] - edge[0] == pytest.approx(320e-12, abs=1e-15)


# BACKGROUND TRIM
@pytest.mark.parametrize("changes, expected", [
    ([], (0, 0)),
    ([(0, 88)], (0, 0)),
    ([(0, 88), (100, 89), (166, 88)], (0, 1)),  # a try of the code above, back after one window
    ([(0, 88), (100, 89)], (1, 0)),  # kept
    ([(0, 88), (100, 87)], (1, 0)),  # a step down
    ([(0, 88), (100, 89), (400, 88)], (2, 0)),  # back only after several windows: two moves
    ([(0, 88), (10, 89), (76, 90), (142, 89)], (1, 1)),  # a kept try and then one that came back
    ([(0, 88), (100, 87), (166, 88)], (2, 0)),  # down and up again is not a try
])
def test_trim_changes_split_into_moves_and_tries(changes, expected):
    assert checks.trim_steps(changes, 70) == expected


@pytest.mark.parametrize("latest, ready, expected", [
    ((2400, 90, 89), 2450, [(2399, 89), (2400, 90)]),  # a try open at the entry keeps the code it left
    ((2400, 90, 89), 2471, [(2471, 90)]),  # begun more than a window before: the code on entry
    ((2400, 88, 89), 2450, [(2450, 88)]),  # a step down is no try
    ((2400, 91, 89), 2450, [(2450, 91)]),
    ((128, 89, None), 2450, [(2450, 89)]),  # calibration's code, never changed since
])
def test_the_code_on_entering_ready_keeps_an_open_try(latest, ready, expected):
    assert checks.entry_changes(latest, ready, 70) == expected


def test_a_try_open_at_ready_that_comes_back_in_ready_is_a_try_and_not_a_move():
    changes = checks.entry_changes((2400, 90, 89), 2450, 70) + [(2466, 89)]
    assert checks.trim_steps(changes, 70) == (0, 1)
    assert checks.trim_steps([(2450, 90), (2466, 89)], 70) == (1, 0)  # as the code on entry alone read it


@pytest.mark.parametrize("end, expected", [(130, (0, 1)), (170, (0, 1)), (171, (1, 0)), (None, (1, 0))])
def test_a_try_still_open_when_the_case_ends_is_a_try(end, expected):
    # the step up at word 100 has not come back by END; within one window it is a try, not a move
    assert checks.trim_steps([(0, 88), (100, 89)], 70, end) == expected
    assert checks.trim_steps([(0, 88), (100, 87)], 70, end) == (1, 0)


def test_drift_factor_is_linear_between_its_points_and_held_beyond():
    drift = ((100, 1.0), (400, 0.994), (900, 0.994), (1300, 1.006))
    assert checks.drift_factor(drift, 0) == 1.0
    assert checks.drift_factor(drift, 250) == pytest.approx(0.997)
    assert checks.drift_factor(drift, 1100) == pytest.approx(1.0)
    assert checks.drift_factor(drift, 5000) == pytest.approx(1.006)


# DIRECTED TESTBENCHES
def test_the_watchdog_rearms_after_two_dead_trials_in_a_row(tmp_path):
    found = directed.watchdog_sweep(tmp_path)
    assert found["hung"] == 0 and found["misplaced"] == 0
    # a quarter of the runs have the crossing below the dead code and must fail, the rest calibrate
    assert found["failed"] == found["runs"] // 4 and found["done"] == found["runs"] - found["failed"]
    assert found["events"] >= 2 * found["runs"]


def test_the_watchdog_sweep_hangs_a_watchdog_armed_only_by_the_heartbeat(tmp_path):
    # the re-arm at the fall of the acknowledge taken out again, as the watchdog was first built
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    path = tmp_path / "rtl" / "watchdog.sv"
    text = path.read_text()
    rearm = "            end else if (ack_before && !ack_seen) begin\n                armed <= 1'b1;\n                quiet <= '0;\n"
    assert text.count(rearm) == 1
    path.write_text(text.replace(rearm, ""))
    assert directed.watchdog_sweep(tmp_path / "work", root=tmp_path)["hung"] > 0


def test_the_scan_walks_to_every_offset_up_to_13_without_wrapping(tmp_path):
    lanes = directed.scan_offsets(tmp_path, 13)
    assert [lane["centre"] for lane in lanes] == [-3, 3]
    for lane in lanes:
        assert lane["wrong"] == 0 and lane["widest"] == 13 and lane["checks"] > 2 * 13
        assert (lane["state"], lane["reason"]) == (6, 2)  # no eye in either mode


def test_the_lock_flag_stays_low_while_the_loop_slews(tmp_path):
    counts = directed.slew_lock(tmp_path)
    # three early votes and one late step the rotator on most words, and the vote changes sign every fourth
    assert counts["steps"] > 0.8 * counts["words"]
    assert counts["slew_locked"] == 0
    # dithering from a cleared loop locks at the end of the first 64-word window
    assert counts["dither_locked"] >= counts["words"] - 66


@pytest.mark.parametrize("text", ["", "slew_lock words=256 steps=200 slew_locked=0 dither_locked=190\n",
                                  "slew_lock words=0 steps=0 slew_locked=0 dither_locked=0\nslew_lock done\n",
                                  "slew_lock words=256 steps=x slew_locked=0 dither_locked=190\nslew_lock done\n"])
def test_a_garbled_slew_summary_fails(text):
    with pytest.raises(BenchError):
        directed.parse_slew(text)


@pytest.mark.parametrize("text", [
    "",
    "watchdog_sweep runs=4 done=1 failed=1 hung=1 misplaced=0 events=3\nwatchdog_sweep done\n",
    "watchdog_sweep runs=4 done=2 failed=1 hung=1 misplaced=0 events=3\n",
    "watchdog_sweep runs=0 done=0 failed=0 hung=0 misplaced=0 events=0\nwatchdog_sweep done\n",
    "watchdog_sweep runs=4 done=2 failed=1 hung=one misplaced=0 events=3\nwatchdog_sweep done\n",
])
def test_a_garbled_watchdog_summary_fails(text):
    with pytest.raises(BenchError):
        directed.parse_watchdog(text)


def test_the_scan_summary_needs_both_lanes():
    line = "scan_offset lane=0 centre=-3 checks=51 wrong=0 widest=13 state=6 reason=2\n"
    both = line + line.replace("lane=0 centre=-3", "lane=1 centre=3") + "scan_offset done\n"
    assert [lane["centre"] for lane in directed.parse_scan(both)] == [-3, 3]
    for broken in (line + "scan_offset done\n", both.replace("scan_offset done\n", ""), both.replace("wrong=0", "wrong=x")):
        with pytest.raises(BenchError):
            directed.parse_scan(broken)


# SEED SWEEP
SWEEP_LOG = """\
info bringup_board@3: start 5, ready 1381, fail None, end 1413, lock_words 66, cal 88, mode 0x3e90, scores short 16 long 20, ctle_long_at_ready 1, watchdog 0x0000
case bringup_board@3 pass
info bringup_package@3: start 5, ready 1105, fail None, end 1137, lock_words 66, cal 88, mode 0x1ed7, scores short 19 long 23, ctle_long_at_ready 1, watchdog 0x0000
case bringup_package@3 FAIL: READY in long mode
logic_bench cases=2 failures=1 words=1414
logic_bench done
"""


def test_the_seed_sweep_counts_wrong_modes_and_the_slowest_bringup():
    bringups = seeds.parse(SWEEP_LOG)
    wrong, failed, worst, margins = seeds.summary(bringups)
    assert [item["name"] for item in wrong] == ["bringup_package"] and len(failed) == 1
    assert worst == pytest.approx((1381 - 5) * 8e-3)
    assert margins == {"board": [4], "package": [4]}
    with pytest.raises(BenchError):
        seeds.parse(SWEEP_LOG.replace("info bringup_board@3", "info other"))


def test_the_prbs_clear_keeps_clear_of_a_planted_error_past_the_windows_margin():
    from types import SimpleNamespace
    from benches.logic_bench import bench

    def program(errors):
        return bench.Program(SimpleNamespace(control=None, core=SimpleNamespace(link=SimpleNamespace(errors=errors))))

    newest = 21600  # the newest bit decided a word before the clear
    margin = bench.ERROR_MARGIN * 16
    # 24 words ahead of the newest bit lay 23 words after the clear's step, inside the window's margin
    assert not program([newest + margin]).clear_of_errors(newest)
    assert not program([newest + margin + 16]).clear_of_errors(newest)
    assert not program([newest - margin - 16]).clear_of_errors(newest)
    assert program([newest + margin + 3 * 16, newest - margin - 3 * 16]).clear_of_errors(newest)
