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

def test_window_low_stays_inside_the_code_range():
    assert delayline.window_low(100, 5) == 84
    assert delayline.window_low(5, 5) == 0
    assert delayline.window_low(250, 5) == 224


def test_check_window_rejects_both_edges():
    delayline.check_window(85, 84, 5)
    delayline.check_window(114, 84, 5)
    for code in (84, 115, 83, 116):
        with pytest.raises(SimulationError):
            delayline.check_window(code, 84, 5)


def test_plans_halve_the_bit_each_step():
    full = delayline.full_plan()
    assert [step.bit for step in full] == [128, 64, 32, 16, 32, 16, 8, 4, 2, 1]
    assert [step.detector for step in full] == ["pd_coarse"] * 4 + ["pd_fine"] * 6
    assert [step.bit for step in delayline.window_plan(5)] == [16, 8, 4, 2, 1]


def test_window_is_wider_where_a_code_moves_the_line_less():
    assert delayline.window_bits(20) == 5
    assert delayline.window_bits(95) == 5
    assert delayline.window_bits(207) == 6
    assert delayline.window_bits(238) == 6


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


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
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


def fake_line_deck(lock, control):
    """Code sources and detectors that read long up to code LOCK, then CONTROL."""
    lines = ["* fake line"]
    for bit in range(8):
        lines += [f"vcode{bit} code{bit}_source 0 0", f"rcode{bit} code{bit}_source code{bit} 1k",
                  f"ccode{bit} code{bit} 0 10f"]
    code = " + ".join(f"{2 ** bit}*v(code{bit})/1.8" for bit in range(8))
    lines += [f"bfine pd_fine 0 v = ({code}) > {lock + 0.5} ? 1.8 : 0",
              f"bcoarse pd_coarse 0 v = ({code}) > {lock + 0.5} ? 0 : 1.8",
              "vtick tick 0 pulse(0 1 0 1p 1p 0.999n 2n)", "rtick tick 0 1meg",
              ".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("lock, low", [(92, 79), (80, 79), (109, 79), (37, None), (200, None)])
def test_search_finds_the_highest_long_code(tmp_path, lock, low):
    plan = delayline.full_plan() if low is None else delayline.window_plan(5)
    control = delayline.search_control(plan, 1.8, 8, low)
    (tmp_path / "fake.sp").write_text(fake_line_deck(lock, control))
    out = subprocess.run(["ngspice", "-b", "fake.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120).stdout
    code, fine_low, trials, end = delayline.search_log(out)
    assert code == lock
    assert len(trials) == len(plan)
    assert end / (delayline.PERIOD_NS * 1e-9) == pytest.approx(round(end / (delayline.PERIOD_NS * 1e-9)), abs=1e-6)
    if low is None:
        assert fine_low <= lock < fine_low + 2 ** delayline.FINE_BITS


def test_search_control_accepts_the_longer_line():
    lines = delayline.search_control(delayline.window_plan(5), 1.8, 12, low=76)
    assert lines[0] == "let code = 76"
    assert sum(line.startswith("tran ") for line in lines) == 1
    # one resume a later trial, one for the bracket's holds (in a loop) and one to the period's end
    assert sum(line == "resume" for line in lines) == len(delayline.window_plan(5)) + 1
    assert "if vote0 lt 0.9" in lines
    assert "let tnext = 12e-9" in lines
    full = delayline.search_control(delayline.full_plan(), 1.8, 8)
    assert "if vote0 gt 0.9" in full
    assert "if vote4 lt 0.9" in full
    assert sum(line == 'echo "fine_low = $&low"' for line in full) == 1


def test_set_code_puts_each_bit_on_its_source():
    lines = delayline.set_code("trial", 1.8)
    assert lines[0] == "let level = 1.8*(floor(trial/1) - 2*floor(trial/2))"
    assert lines[-1] == "alter vcode7 dc = $&level"
    assert len(lines) == 16


def test_search_log_reads_the_code_and_the_steps():
    text = ("search pd_coarse 128 0.0 8e-9\nsearch pd_coarse 64 1.8 2.8e-8\nfine_low = 40\n"
            "search pd_fine 72 1.8E-3 5e-8\nbracket_done = 1\ncalibrated_code = 72\nend_time = 1.2e-07\n")
    code, low, trials, end = delayline.search_log(text)
    assert code == 72 and low == 40 and end == pytest.approx(120e-9)
    assert trials == [("pd_coarse", 128, 0.0), ("pd_coarse", 64, 1.8), ("pd_fine", 72, 1.8e-3)]
    with pytest.raises(SimulationError):
        delayline.search_log("search pd_fine 72 0\ncalibrated_code = 72\n")
    with pytest.raises(SimulationError):
        delayline.search_log(text + "change_too_large = 300\n")
    with pytest.raises(SimulationError):
        delayline.search_log(text.replace("bracket_done = 1", "bracket_done = 2"))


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
    with pytest.raises(SimulationError):
        delayline.read_state(path, 1e-9)
    path.write_text(RAW.replace("\t-2e-3\n", ""))
    with pytest.raises(SimulationError):
        delayline.read_state(path, 2e-9)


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
