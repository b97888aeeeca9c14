import re
import shutil
import subprocess
import types

import numpy as np
import pytest

from benches import delayline
from benches.spice import SimulationError

PERIOD = 2e-9


def square(delay, width=0.5, cycles=6, step=1e-12):
    time = np.arange(0, cycles * PERIOD, step)
    phase = ((time - delay) % PERIOD) / PERIOD
    return time, np.where(phase < width, 1.8, 0.0)


# CODE RANGE

def test_code_range_of_unequal_codes_in_both_orders():
    assert delayline.code_range([92, 86, 95, 90]) == (86, 95)
    assert delayline.code_range([90, 95, 86, 92]) == (86, 95)
    assert delayline.code_range([17, 238]) == (17, 238)
    assert delayline.code_range([238, 17]) == (17, 238)


def test_code_range_of_no_codes_fails():
    with pytest.raises(ValueError):
        delayline.code_range([])


# SEARCH PLAN

# SEARCH

def line_delay(code, lock, intrinsic=0.2):
    """Eight-stage delay of a line whose starved part goes as 1/(160 + code), on T between LOCK and LOCK + 1."""
    return PERIOD * (intrinsic + (1 - intrinsic) * (160 + lock + 0.5) / (160 + code))


def test_first_jump_lands_on_a_line_without_intrinsic_delay():
    assert delayline.first_jump(128, line_delay(128, 95, 0.0)) == pytest.approx(95.5)
    assert delayline.first_jump(40, line_delay(40, 207, 0.0)) == pytest.approx(207.5)


def test_fitted_jump_lands_where_the_first_jump_misses():
    lock = 150
    first = (128, line_delay(128, lock))
    jump = delayline.first_jump(*first)
    second = (int(jump), line_delay(int(jump), lock))
    assert abs(jump - 150.5) > 2
    assert delayline.fitted_jump(first, second) == pytest.approx(150.5, abs=0.3)
    # the same from above
    first = (230, line_delay(230, 60))
    second = (int(delayline.first_jump(*first)), line_delay(int(delayline.first_jump(*first)), 60))
    assert delayline.fitted_jump(first, second) == pytest.approx(60.5, abs=0.3)


def test_fitted_jump_falls_back_on_close_reads_and_a_wrong_slope():
    second = (97, line_delay(97, 95))
    assert delayline.fitted_jump((95, line_delay(95, 95)), second) == delayline.first_jump(*second)
    assert delayline.fitted_jump((130, line_delay(80, 95)), second) == delayline.first_jump(*second)


def test_start_code_floors_and_stays_inside_the_range():
    assert delayline.start_code(95.7) == 95
    assert delayline.start_code(95.0) == 95
    assert delayline.start_code(-3.2) == 0
    assert delayline.start_code(300) == 254


def test_change_size_counts_the_bits_that_turn_on():
    units = delayline.GLITCH_UNITS
    assert delayline.change_size(95, 96) == max(1, 31 / units)
    assert delayline.change_size(96, 95) == max(1, 32 / units)
    assert delayline.change_size(100, 92) == max(8, 32 / units)
    assert delayline.change_size(92, 100) == max(8, 24 / units)
    assert delayline.change_size(0, 255) == 255
    assert delayline.change_size(255, 127) == 128
    assert delayline.change_size(127, 128) == max(1, 127 / units)
    assert delayline.change_size(93, 92) == 1
    assert delayline.change_size(92, 92) == 0


def test_settle_takes_the_next_entry_up():
    table = {1: 8, 2: 12, 4: 18}
    assert delayline.settle_ns(0, table) == 0
    assert delayline.settle_ns(1, table) == 8
    assert delayline.settle_ns(3, table) == 18
    assert delayline.settle_ns(4, table) == 18
    with pytest.raises(ValueError):
        delayline.settle_ns(5, table)


def test_wait_control_matches_settle_ns(tmp_path):
    pairs = [(95, 96), (96, 95), (100, 92), (92, 100), (93, 92), (92, 92), (0, 255), (255, 0), (127, 128), (64, 63)]
    lines = ["* wait", "r1 a 0 1k", "v1 a 0 1", ".control"]
    for new, old in pairs:
        lines += [f"let new = {new}", f"let old = {old}"] + delayline.wait_control("new", "old", delayline.SETTLE_NS)
        lines.append('echo "wait = $&wait"')
    lines += [".endc", ".end"]
    (tmp_path / "wait.sp").write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", "wait.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60).stdout
    waits = [float(value) for value in re.findall(r"^wait = (\S+)", out, re.MULTILINE)]
    assert waits == pytest.approx([delayline.settle_ns(delayline.change_size(new, old)) * 1e-9 for new, old in pairs])


def fake_line_deck(lock, control, power=1, detector=None):
    """Code sources, a t1 and a t9 whose delay follows line_delay (its starved part to POWER) and
    reaches T between LOCK and LOCK + 1, and a detector that reads long up to code DETECTOR (LOCK)."""
    detector = lock if detector is None else detector
    lines = ["* fake line"]
    for bit in range(8):
        lines += [f"vcode{bit} code{bit}_source 0 0", f"rcode{bit} code{bit}_source code{bit} 1k",
                  f"ccode{bit} code{bit} 0 10f"]
    code = "(" + " + ".join(f"{2 ** bit}*v(code{bit})/1.8" for bit in range(8)) + ")"
    delay = f"({PERIOD}*(0.2 + 0.8*pow({160 + lock + 0.5}/(160 + {code}), {power})))"
    lines += [f"bt1 t1 0 v = 0.9 + 0.9*tanh(20*sin(2*pi*time/{PERIOD}))",
              f"bt9 t9 0 v = 0.9 + 0.9*tanh(20*sin(2*pi*(time - {delay})/{PERIOD}))",
              f"bfine pd_fine 0 v = {code} > {detector + 0.5} ? 1.8 : 0",
              "vtick tick 0 pulse(0 1 0 1p 1p 0.999n 2n)", "rtick tick 0 1meg",
              ".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_fake(tmp_path, lock, start, first_read_ns=16, power=1, detector=None):
    control = delayline.search_control(1.8, start, first_read_ns, t9="v(t9)")
    (tmp_path / "fake.sp").write_text(fake_line_deck(lock, control, power, detector))
    return subprocess.run(["ngspice", "-b", "fake.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120).stdout


@pytest.mark.parametrize("lock, start", [(95, 128), (207, 128), (37, 128), (200, 128), (92, 95), (101, 90), (70, 83)])
def test_search_finds_the_highest_long_code(tmp_path, lock, start):
    out = run_fake(tmp_path, lock, start)
    code, reads, bracket_start, end = delayline.search_log(out)
    assert code == lock
    assert reads[0][0] == start
    assert reads[0][1] == pytest.approx(line_delay(start, lock), abs=2e-12)
    assert reads[1][1] == pytest.approx(line_delay(reads[1][0], lock), abs=2e-12)
    assert abs(bracket_start - lock) <= 1
    assert end / PERIOD == pytest.approx(round(end / PERIOD), abs=1e-6)


@pytest.mark.parametrize("lock", [208, 60])
def test_search_reads_again_where_the_fit_misses(tmp_path, lock):
    code, reads, bracket_start, _ = delayline.search_log(run_fake(tmp_path, lock, 128, power=1.5))
    assert code == lock
    assert len(reads) >= 3
    assert abs(bracket_start - lock) <= 1


@pytest.mark.parametrize("detector", [107, 84, 96, 94])
def test_bracket_follows_the_detector_away_from_the_reads(tmp_path, detector):
    out = run_fake(tmp_path, 95, 128, detector=detector)
    code, _, bracket_start, _ = delayline.search_log(out)
    assert code == detector
    steps = out.count("\nbracket ")
    # one code a read near the start, then the strides
    assert steps <= abs(detector - bracket_start) + 2 or steps < abs(detector - bracket_start)


def test_search_out_of_the_code_range_fails(tmp_path):
    with pytest.raises(SimulationError, match="code range"):
        delayline.search_log(run_fake(tmp_path, 262, 128))


def test_search_control_holds_each_change():
    lines = delayline.search_control(1.8, 76, 24)
    assert "let code = 76" in lines
    assert "let tnext = 24e-9" in lines
    assert sum(line.startswith("tran ") for line in lines) == 1
    # one resume for the jump, one for the bracket's holds (in a loop) and one to the period's end
    assert sum(line == "resume" for line in lines) == 3
    assert sum(line.startswith("meas tran early") for line in lines) == 2
    assert f"if abs(last_code - prev_code) ge {delayline.FIT_MIN_CODES}" in lines
    assert f"if reads ge {delayline.MAX_READS}" in lines
    assert sum(line.startswith("let target = slope/") for line in lines) == 1


def test_set_code_puts_each_bit_on_its_source():
    lines = delayline.set_code("trial", 1.8)
    assert lines[0] == "let level = 1.8*(floor(trial/1) - 2*floor(trial/2))"
    assert lines[-1] == "alter vcode7 dc = $&level"
    assert len(lines) == 16


def test_search_log_reads_the_code_and_the_reads():
    text = ("read 0 128 1.52e-09 1.6e-08\nread 1 95 1.99e-09 5.2e-08\nbracket_start = 95\n"
            "bracket 96 1.8 7.4e-08\nbracket 95 0 9.6e-08\nbracket_done = 1\ncalibrated_code = 95\n"
            "end_time = 9.8e-08\n")
    code, reads, start, end = delayline.search_log(text)
    assert code == 95 and start == 95 and end == pytest.approx(98e-9)
    assert reads == [(128, pytest.approx(1.52e-9)), (95, pytest.approx(1.99e-9))]
    with pytest.raises(SimulationError):
        delayline.search_log(text.replace("read 0 128 1.52e-09 1.6e-08\n", ""))
    with pytest.raises(SimulationError, match="no t1 or t9 edge"):
        delayline.search_log(text.replace("bracket_done = 1", "bracket_done = 4"))
    with pytest.raises(SimulationError):
        delayline.search_log(text.replace("1.99e-09", "3.5e-09"))
    with pytest.raises(SimulationError):
        delayline.search_log(text + "change_too_large = 300\n")
    with pytest.raises(SimulationError):
        delayline.search_log(text.replace("bracket_done = 1", "bracket_done = 2"))
    with pytest.raises(SimulationError):
        delayline.search_log(text.replace("bracket_start = 95\n", ""))


# HEADER AND STATE

def test_mismatch_context_keeps_the_seed_line_options(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 klu\n.temp -40\n")
    ctx = types.SimpleNamespace(header=header, dir=tmp_path)
    seeded = delayline.mismatch_context(ctx, 103)
    text = seeded.header.read_text()
    assert ".option seed=103 klu" in text.splitlines()
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ctx.header == header
    header.write_text(".param MC_MM_SWITCH=0\n.temp -40\n")
    with pytest.raises(SimulationError):
        delayline.mismatch_context(ctx, 103)


RAW = """Title: * x
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xdl.vbp)\tvoltage
\t2\tv(t1)\tvoltage
\t3\ti(vdl)\tcurrent
Values:
 0\t0
\t0.5
\t0.1
\t-1e-3
 1\t2e-9
\t0.6
\t1.7
\t-2e-3
"""


def test_read_state_takes_the_last_point(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert delayline.read_state(path, 2e-9) == {"xdl.vbp": 0.6, "t1": 1.7}
    assert delayline.read_state(path, 0.0) == {"xdl.vbp": 0.5, "t1": 0.1}
    assert delayline.read_state(path) == {"xdl.vbp": 0.6, "t1": 1.7}
    with pytest.raises(SimulationError):
        delayline.read_state(path, 1e-9)
    path.write_text(RAW.replace("\t-2e-3\n", ""))
    with pytest.raises(SimulationError):
        delayline.read_state(path, 2e-9)


def test_cell_nodes_are_those_the_calibration_lacks():
    measured = {"t1": 1.7, "xdl.vbp": 0.6, "xdemux.clock4": 1.8, "xs1.x": 0.3, "inp": 1.2, "tick": 1.0}
    calibrated = {"t1": 1.6, "xdl.vbp": 0.59, "tick": 0.0}
    assert delayline.cell_nodes(measured, calibrated) == {"xdemux.clock4": 1.8, "xs1.x": 0.3}
    with pytest.raises(SimulationError):
        delayline.cell_nodes({"t1": 1.7, "xs1.x": 0.3}, calibrated)


def test_handover_leaves_out_sources_and_on_request_the_bias():
    state = {"xdl.vbp": 0.6, "xdl.xstage1.xfirst.sp": 1.7, "t1": 1.8, "code3": 1.8, "vsys": 1.8,
             "xbias.vn": 0.7, "ph0": 0.0, "xrot.mixp": 1.4, "load1": 0.0}
    assert delayline.handover(state, with_bias=True) == {
        "xdl.vbp": 0.6, "xdl.xstage1.xfirst.sp": 1.7, "t1": 1.8, "xbias.vn": 0.7, "xrot.mixp": 1.4}
    assert delayline.handover(state, with_bias=False) == {"xdl.xstage1.xfirst.sp": 1.7, "t1": 1.8, "xrot.mixp": 1.4}
    with pytest.raises(SimulationError):
        delayline.handover({"t1": 1.8}, with_bias=True)


# TAP MEASUREMENT

def test_measure_taps_gives_spacings_edges_and_duties():
    delays = [0.3e-9 + k * 250e-12 for k in range(7)] + [0.3e-9 + 7 * 250e-12 + 20e-12]
    waves = []
    for delay in delays:
        time, wave = square(delay)
        waves.append(wave)
    rows, spacings, duties = delayline.measure_taps(time, waves, 1.8, 2e-9)
    assert rows.shape == (2, 9)
    assert rows[0, 0] == pytest.approx(2.3e-9, abs=2e-12)
    assert rows[1, 0] == pytest.approx(4.3e-9, abs=2e-12)
    assert rows[0, 7] == pytest.approx(2.3e-9 + 1770e-12, abs=2e-12)
    assert spacings[:6] == pytest.approx([250e-12] * 6, abs=2e-12)
    assert spacings[6] == pytest.approx(270e-12, abs=2e-12)
    assert spacings[7] == pytest.approx(230e-12, abs=2e-12)
    assert duties == pytest.approx([0.5] * 8, abs=0.002)
    waves[4] = np.zeros_like(waves[4])
    with pytest.raises(ValueError):
        delayline.measure_taps(time, waves, 1.8, 2e-9)


def test_eight_stage_delay_follows_t1_to_t9():
    time, t1 = square(0.3e-9)
    _, t9 = square(0.3e-9 + 2.03e-9)
    assert delayline.eight_stage_delay(time, t1, t9, 1.8, 1e-9) == pytest.approx(2.03e-9, abs=2e-12)
    _, early = square(0.3e-9 + 1.95e-9)
    assert delayline.eight_stage_delay(time, t1, early, 1.8, 1e-9) == pytest.approx(1.95e-9, abs=2e-12)
    with pytest.raises(SimulationError):
        delayline.eight_stage_delay(time, t1, np.zeros_like(t1), 1.8, 1e-9)


def test_workers_from_the_environment(monkeypatch):
    monkeypatch.setenv("BENCH_WORKERS", "3")
    assert delayline.workers() == 3
    monkeypatch.setenv("BENCH_WORKERS", "0")
    with pytest.raises(ValueError):
        delayline.workers()
    monkeypatch.delenv("BENCH_WORKERS")
    assert delayline.workers() >= 1
