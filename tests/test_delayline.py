import re
import shutil
import subprocess
import types

import numpy as np
import pytest

from benches import delayline
from benches.spice import SimulationError, check_log, read_wrdata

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


# SEARCH

def line_delay(code, lock, intrinsic=0.2, power=1):
    """Eight-stage delay of a line whose starved part goes as 1/(160 + code) to POWER, on T between LOCK and LOCK + 1."""
    return PERIOD * (intrinsic + (1 - intrinsic) * ((160 + lock + 0.5) / (160 + code)) ** power)


def run_control(tmp_path, lines):
    """Control lines run by ngspice on an empty circuit; its output."""
    deck = ["* control", "r1 a 0 1k", "v1 a 0 1", ".control"] + lines + [".endc", ".end"]
    (tmp_path / "control.sp").write_text("\n".join(deck) + "\n")
    return subprocess.run(["ngspice", "-b", "control.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60).stdout


def jumps(tmp_path, cases):
    """'jump' of jump_control for each case, a dict of the variables it reads."""
    lines = []
    for case in cases:
        values = {"seen": 1, "delay": 0, "live": -1, "dead": -1, "fits": 0, "fit_code": 0, "fit_delay": 0,
                  "fit_prev_code": 0, "fit_prev_delay": 0, **case}
        lines += [f"let {name} = {value}" for name, value in values.items()]
        lines += delayline.jump_control() + ['echo "jump = $&jump"']
    out = run_control(tmp_path, lines)
    return [float(value) for value in re.findall(r"^jump = (\S+)", out, re.MULTILINE)]


def test_first_jump_follows_one_over_base_plus_code(tmp_path):
    # 1/(160 + code) with no intrinsic delay lands on the lock code; no earlier read takes part
    cases = [{"applied": 128, "delay": line_delay(128, 118, 0.0)},
             {"applied": 100, "delay": line_delay(100, 109, 0.0)},
             {"applied": 128, "delay": line_delay(128, 72, 0.0)}]
    assert jumps(tmp_path, cases) == [118, 109, 112]


def test_fitted_jump_lands_where_one_over_base_plus_code_misses(tmp_path):
    # through two settled reads of a line with 20 % intrinsic delay
    read = {"applied": 128, "delay": line_delay(128, 119), "fits": 2, "fit_code": 128,
            "fit_delay": line_delay(128, 119), "fit_prev_code": 144, "fit_prev_delay": line_delay(144, 119)}
    below = {"applied": 100, "delay": line_delay(100, 110), "fits": 2, "fit_code": 100,
             "fit_delay": line_delay(100, 110), "fit_prev_code": 84, "fit_prev_delay": line_delay(84, 110)}
    assert jumps(tmp_path, [read, below]) == [119, 110]
    # the same reads with a single settled one take 1/(160 + code) alone, which misses
    assert jumps(tmp_path, [{**read, "fits": 1}, {**below, "fits": 1}]) == [121, 108]
    # close reads either side of T are fitted: the curve's T lies between 86 and 87
    steep = {"applied": 85, "delay": 2.05e-9, "fits": 2, "fit_code": 85, "fit_delay": 2.05e-9,
             "fit_prev_code": 89, "fit_prev_delay": 1.95e-9}
    assert jumps(tmp_path, [steep, {**steep, "fit_prev_delay": 2.01e-9}]) == [86, 91]


def test_fitted_jump_falls_back_on_close_reads_and_a_wrong_slope(tmp_path):
    close = {"applied": 97, "delay": line_delay(97, 95), "fits": 2, "fit_code": 97, "fit_delay": line_delay(97, 95),
             "fit_prev_code": 90, "fit_prev_delay": line_delay(90, 95)}
    wrong = {**close, "fit_prev_code": 130, "fit_prev_delay": line_delay(80, 95)}
    alone = {"applied": 97, "delay": line_delay(97, 95)}
    assert jumps(tmp_path, [close, wrong]) == jumps(tmp_path, [alone, alone])


def test_jump_is_capped_and_stays_inside_the_range(tmp_path):
    cases = [{"applied": 128, "delay": line_delay(128, 40, 0.0)},
             {"applied": 128, "delay": line_delay(128, 230, 0.0)},
             {"applied": 10, "delay": line_delay(10, -30, 0.0)},
             {"applied": 250, "delay": line_delay(250, 300, 0.0)}]
    assert jumps(tmp_path, cases) == [112, 144, 0, 254]


def test_jump_after_a_read_without_t9_edges_goes_back_up(tmp_path):
    cases = [{"applied": 60, "seen": 0, "live": 88, "dead": 60},
             {"applied": 60, "seen": 0, "live": 62, "dead": 60},
             {"applied": 60, "seen": 0, "dead": 60},
             # a jump from a live read never lands on or below a code read dead
             {"applied": 70, "delay": line_delay(70, 40, 0.0), "live": 70, "dead": 60}]
    assert jumps(tmp_path, cases) == [74, 61, 76, 61]


def test_wait_control_holds_a_change_as_its_size(tmp_path):
    table = {1: 8, 2: 12, 4: 18, 8: 24, 16: 30, 32: 36, 64: 42, 128: 48, 256: 54}
    # (new, old, ns) in both directions; a carry of the binary part is a step of one code
    pairs = [(95, 96, 8), (96, 95, 8), (100, 92, 24), (92, 100, 24), (93, 92, 8), (92, 92, 0), (0, 255, 54),
             (255, 0, 54), (127, 128, 8), (64, 63, 8), (91, 88, 18), (88, 91, 18), (120, 100, 36)]
    lines = []
    for new, old, _ in pairs:
        lines += [f"let new = {new}", f"let old = {old}"] + delayline.wait_control("new", "old", table)
        lines.append('echo "wait = $&wait"')
    lines += ["let new = 300", "let old = 0"] + delayline.wait_control("new", "old", table)
    out = run_control(tmp_path, lines)
    waits = [float(value) for value in re.findall(r"^wait = (\S+)", out, re.MULTILINE)]
    assert waits == pytest.approx([ns * 1e-9 for _, _, ns in pairs])
    assert "change_too_large = 300" in out


def fake_line_deck(lock, control, power=1, detector=None, dead=None, intrinsic=0.2, kink=None, live=8, taps=(1, 9),
                   settle=None, phase=0.0, threshold=0.5):
    """Code sources behind 1 kohm and 10 fF, with SETTLE (s) a code that the line follows with that
    time constant, taps t1..t9 (those in TAPS) whose eight-stage delay
    follows line_delay (its starved part to POWER) and reaches T between LOCK and LOCK + 1, tap k
    rising (k - 1)/8 of it after t1, a detector that reads long up to code DETECTOR (LOCK), with DEAD
    no edge past tap LIVE at that code and below, and with KINK (code, ps) that much more delay a
    code below that code."""
    detector = lock if detector is None else detector
    lines = ["* fake line"]
    for bit in range(8):
        lines += [f"vcode{bit} code{bit}_source 0 0", f"rcode{bit} code{bit}_source code{bit} 1k",
                  f"ccode{bit} code{bit} 0 10f"]
    code = "(" + " + ".join(f"{2 ** bit}*v(code{bit})/1.8" for bit in range(8)) + ")"
    delay = f"({intrinsic} + {1 - intrinsic}*pow({160 + lock + 0.5}/(160 + v(linecode)), {power}))"
    if kink is not None:
        delay = f"({delay} + max(0, {kink[0]} - v(linecode))*{kink[1] * 1e-12 / PERIOD})"
    if settle is None:
        lines.append(f"bcode linecode 0 v = {code}")
    else:
        lines += [f"bcode setcode 0 v = {code}", "rsettle setcode linecode 1k", f"csettle linecode 0 {settle * 1e-3:g}"]
    lines.append(f"bdelay linedelay 0 v = {delay}")
    for tap in taps:
        wave = f"0.9 + 0.9*tanh(8*sin(2*pi*((time - {phase})/{PERIOD} - {(tap - 1) / 8}*v(linedelay))))"
        if dead is not None and tap > live:
            wave = f"v(linecode) > {dead + 0.5} ? {wave} : 0"
        lines.append(f"bt{tap} t{tap} 0 v = {wave}")
    lines += [f"bfine pd_fine 0 v = v(linecode) > {detector + threshold} ? 1.8 : 0", "vcoarse pd_coarse 0 0",
              "vtick tick 0 pulse(0 1 0 1p 1p 0.999n 2n)", "rtick tick 0 1meg",
              ".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_fake(tmp_path, lock, start, first_read_ns=16, power=1, detector=None, dead=None, intrinsic=0.2, kink=None,
             phase=0.0):
    """The log of a search on a fake line, which must hold no line that fails a bench."""
    control = delayline.search_control(1.8, start, first_read_ns, t9="v(t9)")
    (tmp_path / "fake.sp").write_text(fake_line_deck(lock, control, power, detector, dead, intrinsic, kink,
                                                     phase=phase))
    out = subprocess.run(["ngspice", "-b", "fake.sp"], cwd=tmp_path, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, timeout=120)
    check_log(out.stdout, out.returncode, tmp_path / "fake.log")
    return out.stdout


@pytest.mark.parametrize("lock, start", [(95, 128), (207, 128), (37, 128), (200, 128), (92, 95), (101, 90), (70, 83)])
def test_search_finds_the_highest_long_code(tmp_path, lock, start):
    out = run_fake(tmp_path, lock, start)
    code, reads, bracket_start, end = delayline.search_log(out)
    assert code == lock
    assert reads[0][0] == start
    assert reads[0][1] == pytest.approx(line_delay(start, lock), abs=2e-12)
    assert reads[1][1] == pytest.approx(line_delay(reads[1][0], lock), abs=2e-12)
    assert all(abs(after[0] - before[0]) <= delayline.MAX_JUMP for before, after in zip(reads, reads[1:]))
    assert abs(bracket_start - lock) <= 1
    assert end / PERIOD == pytest.approx(round(end / PERIOD), abs=1e-6)


@pytest.mark.parametrize("phase", [1.0e-9, 0.9995e-9, 1.0005e-9])
def test_reads_take_t1_rising_at_their_window_start(tmp_path, phase):
    # the first read's window starts 5 ns before 16 ns, where t1 now rises
    code, reads, _, _ = delayline.search_log(run_fake(tmp_path, 95, 128, phase=phase))
    assert code == 95
    assert reads[0][1] == pytest.approx(line_delay(128, 95), abs=2e-12)


def test_first_read_jumps_as_one_over_base_plus_code(tmp_path):
    # a fit through a read at code -1000 and 0 ps once sent this one to 113
    _, reads, _, _ = delayline.search_log(run_fake(tmp_path, 118, 128, intrinsic=0.0))
    assert reads[1][0] == 118


@pytest.mark.parametrize("lock", [208, 60])
def test_search_reads_again_where_the_fit_misses(tmp_path, lock):
    code, reads, bracket_start, _ = delayline.search_log(run_fake(tmp_path, lock, 128, power=1.5))
    assert code == lock
    assert len(reads) >= 3
    assert abs(bracket_start - lock) <= 1


def test_search_steps_back_out_of_a_dead_region(tmp_path):
    # A weak line down to code 92 and 16 ps a code below it, with no t9 edge at code 80 and below:
    # the fit through two reads on the weak part sends the search into the dead region, from
    # where it must come back, fit no read without t9 edges and end on the detector's code 81.
    out = run_fake(tmp_path, 40, 128, dead=80, kink=(92, 16.0), detector=81, intrinsic=0.6)
    code, reads, _, _ = delayline.search_log(out)
    assert code == 81
    dead = [index for index, (read_code, delay) in enumerate(reads) if delay is None]
    assert dead == [3] and reads[3][0] == 80
    assert all(read_code > 80 for read_code, delay in reads if delay is not None)
    assert reads[4][0] > 80
    assert all(abs(after[0] - before[0]) <= delayline.MAX_JUMP for before, after in zip(reads, reads[1:]))
    # two reads either side of T end the reads
    assert len(reads) <= 7


@pytest.mark.parametrize("detector", [107, 84, 96, 94])
def test_bracket_follows_the_detector_away_from_the_reads(tmp_path, detector):
    out = run_fake(tmp_path, 95, 128, detector=detector)
    code, _, bracket_start, _ = delayline.search_log(out)
    assert code == detector
    steps = out.count("\nbracket ")
    # one code a read near the start, then the strides
    assert steps <= abs(detector - bracket_start) + 2 or steps < abs(detector - bracket_start)


def test_bracket_ends_below_a_code_that_reads_short_from_above_and_long_from_below(tmp_path):
    # The reads aim at 99 and the detector follows the code with 10 ns and reads short above 95.2, so
    # the bracket walks down from 100 and reads 95 short coming from 97, and long coming from 94
    control = delayline.search_control(1.8, 103, 16, t9="v(t9)")
    (tmp_path / "fake.sp").write_text(fake_line_deck(99, control, detector=95, threshold=0.2, settle=10e-9))
    out = subprocess.run(["ngspice", "-b", "fake.sp"], cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True, timeout=120).stdout
    votes = [(int(float(code)), float(vote) > 0.9) for code, vote in re.findall(r"^bracket (\S+) (\S+) \S+$", out, re.MULTILINE)]
    assert (95, True) in votes and (95, False) in votes
    code, _, _, _ = delayline.search_log(out)
    assert code == 94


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
    assert f"if abs(fit_code - fit_prev_code) ge {delayline.FIT_MIN_CODES}" in lines
    assert f"if reads ge {delayline.MAX_READS}" in lines
    assert sum(line.startswith("let target = slope/") for line in lines) == 1
    # no fit before the first settled read
    assert lines.index("let fits = 0") < lines.index("let fits = fits + 1")


def test_set_code_puts_each_bit_on_its_source():
    lines = delayline.set_code("trial", 1.8)
    assert lines[0] == "let level = 1.8*(floor(trial/1) - 2*floor(trial/2))"
    assert lines[-1] == "alter vcode7 dc = $&level"
    assert len(lines) == 16


def test_search_log_reads_the_code_and_the_reads():
    text = ("read 0 128 1.52e-09 1 1.6e-08\nread 1 112 0 0 5.2e-08\nread 2 95 1.99e-09 1 8.8e-08\n"
            "bracket_start = 95\nbracket 96 1.8 7.4e-08\nbracket 95 0 9.6e-08\nbracket_done = 1\n"
            "calibrated_code = 95\nend_time = 9.8e-08\n")
    code, reads, start, end = delayline.search_log(text)
    assert code == 95 and start == 95 and end == pytest.approx(98e-9)
    assert reads == [(128, pytest.approx(1.52e-9)), (112, None), (95, pytest.approx(1.99e-9))]
    with pytest.raises(SimulationError):
        delayline.search_log(text.replace("read 0 128 1.52e-09 1 1.6e-08\n", ""))
    with pytest.raises(SimulationError, match="no t1 edge"):
        delayline.search_log(text.replace("bracket_done = 1", "bracket_done = 4"))
    with pytest.raises(SimulationError):
        delayline.search_log(text.replace("1.99e-09", "3.5e-09"))
    with pytest.raises(SimulationError):
        delayline.search_log(text.replace("112 0 0", "112 0 0.5"))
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


# STEPS AND SWEEP IN THE CONTROL LINES

CODE_SAVES = " ".join(f"v(code{bit})" for bit in range(8))


def run_walk(tmp_path, lock, settle=None, dead=None, live=8):
    saves = " ".join(f"v(t{tap})" for tap in range(1, 10))
    control = (delayline.search_control(1.8, 128, 16, t9="v(t9)") + delayline.walk_control()
               + delayline.floor_control() + [f"wrdata walk.txt {saves} v(pd_fine) v(pd_coarse) {CODE_SAVES}"])
    (tmp_path / "fake.sp").write_text(fake_line_deck(lock, control, taps=range(1, 10), settle=settle, dead=dead,
                                                     live=live))
    out = subprocess.run(["ngspice", "-b", "fake.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300).stdout
    data = read_wrdata(tmp_path / "walk.txt", delayline.TAPS + ["t9", "pd_fine", "pd_coarse"] + delayline.CODE_INPUTS)
    return delayline.search_log(out), data


def test_walk_follows_the_search_to_the_nearest_carry_on_whole_periods(tmp_path):
    # the fake line's delay follows the code with a time constant of 1 ns
    (code, _, _, end), data = run_walk(tmp_path, 90, settle=1e-9)
    changes = delayline.code_changes(data, 1.8, after=end - 2e-9)
    # one up, back, one down, then the carry at 96 and the code below it
    assert code == 90
    assert [each for each, _ in changes] == [90, 91, 90, 89, 96, 95, 0]
    assert delayline.walk_codes(90) == [90, 91, 90, 89, 96, 95]
    times = [time for _, time in changes[1:]]
    assert times[0] == pytest.approx(end, abs=0.05e-9)
    assert all(time - round(time / PERIOD) * PERIOD < 0.05e-9 for time in times)
    steps = delayline.walk_figures(data, 1.8, code, end)
    assert sorted(steps.delays) == [89, 90, 91, 95, 96]
    for each, delay in steps.delays.items():
        assert delay == pytest.approx(line_delay(each, 90), abs=0.5e-12)
    assert delayline.settled_steps(steps.delays) == pytest.approx(
        [line_delay(each, 90) - line_delay(each + 1, 90) for each in (89, 90, 95)], abs=1e-12)
    assert [(old, new) for old, new, _ in steps.errors] == [(90, 91), (91, 90), (90, 89), (89, 96), (96, 95)]
    # code 0 passes edges, with the fake's half-period high time
    assert steps.floor.code == 0 and steps.floor.alive
    assert steps.floor.delay == pytest.approx(line_delay(0, 90), abs=1e-12)
    assert steps.floor_high == pytest.approx(1e-9, abs=10e-12)
    # the fake's taps follow the filtered code at once, so no tap strays beyond its crossings' grain
    assert steps.calibrated_error < 1e-12
    # a t9 rise shows the code half its delay after the time the read is taken at: 1 ns + 1 ns
    assert steps.settle == pytest.approx(2e-9, abs=0.5e-9)


def test_walk_skips_a_carry_inside_its_steps(tmp_path):
    (code, _, _, end), data = run_walk(tmp_path, 95)
    assert [each for each, _ in delayline.code_changes(data, 1.8, after=end - 2e-9)] == [95, 96, 95, 94, 0]
    steps = delayline.walk_figures(data, 1.8, code, end)
    assert sorted(steps.delays) == [94, 95, 96]
    # another code than the search's fails
    with pytest.raises(ValueError):
        delayline.walk_figures(data, 1.8, 94, end)


def test_walk_one_above_the_carry_steps_below_it(tmp_path):
    (code, _, _, end), data = run_walk(tmp_path, 97)
    assert [each for each, _ in delayline.code_changes(data, 1.8, after=end - 2e-9)] == [97, 98, 97, 96, 95, 0]
    steps = delayline.walk_figures(data, 1.8, code, end)
    assert sorted(steps.delays) == [95, 96, 97, 98]


def test_walk_finds_a_line_dead_at_code_0(tmp_path):
    (code, _, _, end), data = run_walk(tmp_path, 40, dead=3, live=6)
    steps = delayline.walk_figures(data, 1.8, code, end)
    assert code == 40
    assert not steps.floor.alive and steps.floor.last_tap == 6 and steps.floor_high is None
    # a walk cut short, or followed by another code than 0, fails
    cut = {key: value[data["time"] < end + 30e-9] for key, value in data.items()}
    with pytest.raises(ValueError):
        delayline.walk_figures(cut, 1.8, code, end)


def test_walk_codes_follow_walk_control():
    assert delayline.walk_codes(90) == [90, 91, 90, 89, 96, 95]
    assert delayline.walk_codes(101) == [101, 102, 101, 100, 96, 95]
    # a carry at the code or one above it is inside the steps
    assert delayline.walk_codes(96) == [96, 97, 96, 95]
    assert delayline.walk_codes(95) == [95, 96, 95, 94]
    # one above the carry: the step down holds it, and the walk goes on below it
    assert delayline.walk_codes(97) == [97, 98, 97, 96, 95]
    assert delayline.walk_codes(49) == [49, 50, 49, 48, 47]
    # the ends of the range
    assert delayline.walk_codes(1) == [1, 2, 1, 0, 16, 15]
    assert delayline.walk_codes(0) == [0, 1, 0, 16, 15]
    assert delayline.walk_codes(255) == [255, 254, 240, 239]


def test_least_high_takes_the_shortest_whole_pulse():
    time = np.arange(0, 10e-9, 1e-12)
    wave = np.zeros_like(time)
    for start, width in ((0.5e-9, 0.9e-9), (2.5e-9, 0.7e-9), (4.5e-9, 1.1e-9), (6.5e-9, 0.6e-9), (9.6e-9, 0.5e-9)):
        wave[(time >= start) & (time < start + width)] = 1.8
    assert delayline.least_high(time, wave, 1.8, 0, 6e-9) == pytest.approx(0.7e-9, abs=2e-12)
    assert delayline.least_high(time, wave, 1.8, 2e-9, 10e-9) == pytest.approx(0.6e-9, abs=2e-12)
    # a pulse cut by the window's end does not count
    assert delayline.least_high(time, wave, 1.8, 4e-9, 6.8e-9) == pytest.approx(1.1e-9, abs=2e-12)
    with pytest.raises(ValueError):
        delayline.least_high(time, np.zeros_like(time), 1.8, 0, 10e-9)


def test_sweep_runs_at_the_ends_of_the_range_or_on_request():
    def here(corner, temp, value=None):
        env = {} if value is None else {"DELAYLINE_SWEEP": value}
        return delayline.sweeps_here(types.SimpleNamespace(corner=corner, temp=temp), env)
    assert here("ff", -40.0) and here("ss", 125.0) and here("ff_high_rc", 125.0) and here("ff_high_rc", -40.0)
    assert not here("ff", 125.0) and not here("ss", -40.0) and not here("tt", -40.0)
    assert here("tt", 125.0, "every") and not here("tt", 125.0, "")
    with pytest.raises(ValueError):
        here("ff", -40.0, "all")


def test_sweep_reads_every_code_and_its_dead_ones(tmp_path, monkeypatch):
    # holds of 4 ns and 1 ns more, so an edge launched in the hold reaches t9 inside it
    monkeypatch.setattr(delayline, "SETTLE_NS", {256: 4})
    monkeypatch.setattr(delayline, "SWEEP_START_NS", 10)
    # the fake's edges read 1.2 ps off at the sweep's 40 ps step, too coarse for a 1 ps answer
    monkeypatch.setattr(delayline, "SWEEP_STEP_PS", 20)
    saves = " ".join(f"v(t{tap})" for tap in range(1, 10))
    control = delayline.sweep_control(1.8, 255, 0) + [f"wrdata sweep.txt {saves} v(pd_fine) v(pd_coarse) {CODE_SAVES}"]
    (tmp_path / "fake.sp").write_text(fake_line_deck(95, control, taps=range(1, 10), dead=20, live=5))
    subprocess.run(["ngspice", "-b", "fake.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    data = read_wrdata(tmp_path / "sweep.txt", delayline.TAPS + ["t9", "pd_fine", "pd_coarse"] + delayline.CODE_INPUTS)
    changes = delayline.code_changes(data, 1.8)
    assert [each for each, _ in changes] == list(range(255, -1, -1))
    rows = delayline.every_code(delayline.sweep_rows(data, 1.8, delayline.holds(changes, data["time"][-1])))
    assert [row.code for row in rows] == list(range(256))
    assert [row.code for row in rows if not row.alive] == list(range(21))
    assert {row.last_tap for row in rows[:21]} == {5} and {row.last_tap for row in rows[21:]} == {9}
    for row in rows[21:]:
        assert row.delay == pytest.approx(line_delay(row.code, 95), abs=1e-12)
        assert row.short == (row.code > 95)
    assert all(np.isnan(row.delay) for row in rows[:21])


# STEP AND SWEEP FIGURES

def grid_rises(offsets, change=10e-9, first=0.5e-9, before=5):
    """Rises of a tap on the 2 ns grid from FIRST: BEFORE periods up to CHANGE, then one a period with OFFSETS."""
    settled = [first + k * PERIOD for k in range(before)]
    return np.array(settled + [change + first + k * PERIOD + offset for k, offset in enumerate(offsets)])


def test_step_error_is_the_largest_stray_outside_the_settled_span():
    # A dips 20 ps below its old time before settling 10 ps later; B overshoots its new time by 22 ps
    tap_a = grid_rises([-20e-12, -5e-12, 12e-12, 10e-12])
    tap_b = grid_rises([3e-12, 30e-12, 8e-12])
    end = 10e-9 + 4 * PERIOD
    assert delayline.step_error([tap_a], 10e-9, end) == pytest.approx(20e-12, abs=1e-15)
    assert delayline.step_error([tap_b], 10e-9, end) == pytest.approx(22e-12, abs=1e-15)
    assert delayline.step_error([tap_a, tap_b], 10e-9, end) == pytest.approx(22e-12, abs=1e-15)
    assert delayline.step_error([tap_b, tap_a], 10e-9, end) == pytest.approx(22e-12, abs=1e-15)
    # a step that goes straight from one time to the other strays nowhere
    assert delayline.step_error([grid_rises([4e-12, 9e-12, 10e-12])], 10e-9, end) == pytest.approx(0, abs=1e-15)
    with pytest.raises(ValueError):
        delayline.step_error([tap_a, grid_rises([])], 10e-9, end)


def exponential_edges(tau, before=2.05e-9, after=2.0e-9, change=10e-9, count=12, dip=0.0):
    """Launches and delays of edges every period after CHANGE whose delay, at launch plus half of
    it, goes from BEFORE to AFTER with time constant TAU, less DIP times exp(-t/1 ns)."""
    launches = change + 0.3e-9 + PERIOD * np.arange(count)
    delays = np.full(count, before)
    for _ in range(50):
        time = launches + delays / 2 - change
        delays = after + (before - after) * np.exp(-time / tau) - dip * np.exp(-time / 1e-9)
    return launches, delays


def test_settling_time_of_an_exponential():
    for tau in (3e-9, 6e-9):
        launches, delays = exponential_edges(tau)
        end = launches[-1] + 3e-9
        assert delayline.settling_time(launches, delays, 10e-9, end, 2.05e-9, 2.0e-9) == pytest.approx(tau, rel=0.03)
        # the same going the other way
        launches, delays = exponential_edges(tau, before=2.0e-9, after=2.05e-9)
        assert delayline.settling_time(launches, delays, 10e-9, end, 2.0e-9, 2.05e-9) == pytest.approx(tau, rel=0.03)


def test_settling_time_takes_the_last_crossing_after_a_dip():
    # a 30 ps throw the wrong way first, as a DAC weight that turns on gives
    launches, delays = exponential_edges(3e-9, dip=-0.08e-9)
    assert delays[0] > 2.05e-9
    end = launches[-1] + 3e-9
    assert delayline.settling_time(launches, delays, 10e-9, end, 2.05e-9, 2.0e-9) > 3.5e-9


def test_settling_time_needs_a_step_and_a_settled_end():
    launches, delays = exponential_edges(3e-9)
    with pytest.raises(ValueError):
        delayline.settling_time(launches, delays, 10e-9, launches[-1] + 3e-9, 2.0e-9, 2.0e-9)
    with pytest.raises(ValueError):
        delayline.settling_time(launches, delays, 10e-9, launches[1] + 3e-9, 2.05e-9, 1.95e-9)


def test_settled_steps_are_one_code_up_and_keep_their_sign():
    window = {95: 2003e-12, 96: 1996e-12, 97: 1990.5e-12, 98: 1992e-12}
    assert delayline.settled_steps(window) == pytest.approx([7e-12, 5.5e-12, -1.5e-12])
    assert delayline.settled_steps(dict(reversed(list(window.items())))) == pytest.approx([7e-12, 5.5e-12, -1.5e-12])
    with pytest.raises(ValueError):
        delayline.settled_steps({95: 2003e-12, 97: 1990e-12})


def test_step_figures_take_the_worst_over_the_samples_in_either_order():
    first = delayline.Steps({95: 2003e-12, 96: 1996e-12, 97: 1990.5e-12}, [], 4.5e-12, 3.9e-9)
    second = delayline.Steps({80: 2010e-12, 81: 2001e-12, 82: 2002e-12}, [], 2.1e-12, 5.2e-9)
    figures = (4.5e-12, 9e-12, -1e-12, 5.2e-9)
    assert delayline.step_figures([first, second]) == pytest.approx(figures)
    assert delayline.step_figures([second, first]) == pytest.approx(figures)
    with pytest.raises(ValueError):
        delayline.step_figures([])
    with pytest.raises(ValueError):
        delayline.step_figures([first, delayline.Steps({80: 2010e-12, 82: 2002e-12}, [], 1e-12, 4e-9)])


def test_hold_delay_takes_the_last_edge_whose_t9_falls_inside_the_hold():
    launches = np.array([0.4e-9, 2.4e-9, 4.4e-9, 6.4e-9])
    delays = np.array([2.05e-9, 2.02e-9, 2.01e-9, np.nan])
    # 0.2 ns before the hold's end at the latest
    assert delayline.hold_delay(launches, delays, 0, 6.7e-9) == pytest.approx(2.01e-9)
    assert delayline.hold_delay(launches, delays, 0, 6.5e-9) == pytest.approx(2.02e-9)
    with pytest.raises(ValueError):
        delayline.hold_delay(launches, delays, 4.0e-9, 6.0e-9)


def test_edge_delays_pair_each_t1_rise_with_its_own_t9_rise():
    time, t1 = square(0.3e-9)
    _, t9 = square(0.3e-9 + 2.03e-9)
    launches, delays = delayline.edge_delays(time, t1, t9, 1.8)
    assert launches[:3] == pytest.approx([0.3e-9, 2.3e-9, 4.3e-9], abs=2e-12)
    # the last t1 rise has no t9 rise within the run
    assert delays[:-1] == pytest.approx([2.03e-9] * (delays.size - 1), abs=2e-12)
    assert np.isnan(delays[-1])


def code_data(schedule, step=10e-12, end=20e-9):
    """Code inputs code0..code7 at 1.8 V holding each (time, code) of SCHEDULE from its time."""
    time = np.arange(0, end, step)
    codes = np.zeros(time.size, dtype=int)
    for start, code in schedule:
        codes[time >= start] = code
    return {"time": time, **{f"code{bit}": 1.8 * ((codes >> bit) & 1) for bit in range(8)}}


def test_code_changes_read_the_code_inputs():
    data = code_data([(0, 95), (4e-9, 96), (8e-9, 103), (12e-9, 102)])
    assert delayline.code_changes(data, 1.8) == [(95, 0.0), (96, pytest.approx(4e-9, abs=20e-12)), (103, pytest.approx(8e-9, abs=20e-12)),
                                                 (102, pytest.approx(12e-9, abs=20e-12))]
    assert delayline.code_changes(data, 1.8, after=5e-9)[:2] == [(96, 5e-9), (103, pytest.approx(8e-9, abs=20e-12))]
    assert delayline.holds(delayline.code_changes(data, 1.8), 20e-9)[-1] == (102, pytest.approx(12e-9, abs=20e-12), 20e-9)
    # bits that pass vdd/2 a step apart show a code for 10 ps, which is not a hold
    data = code_data([(0, 95), (4e-9, 111), (4.01e-9, 96)])
    assert [code for code, _ in delayline.code_changes(data, 1.8)] == [95, 96]
    del data["code3"]
    with pytest.raises(ValueError):
        delayline.code_changes(data, 1.8)


def test_sweep_rows_follow_an_edge_longer_than_one_and_a_half_periods():
    # eight stages of 412.5 ps: t9 rises 3.3 ns after the t1 rise that launched it
    data = {}
    for index, tap in enumerate(delayline.TAPS + ["t9"]):
        time, wave = square(0.3e-9 + index * 412.5e-12, cycles=10)
        data[tap] = wave
    data["time"] = time
    data["pd_fine"] = data["pd_coarse"] = np.zeros_like(time)
    row = delayline.sweep_rows(data, 1.8, [(0, 2e-9, 19e-9)])[0]
    assert row.alive and row.delay == pytest.approx(3.3e-9, abs=2e-12)
    # a chain that stops at a tap follows nothing
    taps = [np.array([1e-9, 3e-9]), np.array([1.4e-9]), np.array([])]
    assert delayline.follow(taps, 1e-9) is None
    assert delayline.follow(taps[:2], 3e-9) is None
    assert delayline.follow(taps[:2], 1e-9) == pytest.approx(1.4e-9)


def test_sweep_needs_every_code_once():
    rows = [delayline.SweepRow(code, 2e-9, True, 9, False, False) for code in range(255, -1, -1)]
    assert [row.code for row in delayline.every_code(rows)] == list(range(256))
    with pytest.raises(ValueError):
        delayline.every_code(rows[:-1])
    with pytest.raises(ValueError):
        delayline.every_code(rows + rows[:1])


def test_sweep_parts_cover_the_codes_once():
    parts = delayline.sweep_parts()
    assert parts[0][0] == 255 and parts[-1][1] == 0
    assert sorted(code for top, bottom in parts for code in range(bottom, top + 1)) == list(range(256))


def test_sweep_file_holds_one_row_a_code(tmp_path):
    rows = [delayline.SweepRow(0, np.nan, False, 6, False, False), delayline.SweepRow(1, 2.4567e-9, True, 9, False, True)]
    delayline.write_sweep(tmp_path / "sweep.csv", rows)
    assert (tmp_path / "sweep.csv").read_text() == (
        "code,delay_ps,t9_alive,last_live_tap,pd_fine,pd_coarse\n0,,0,6,0,0\n1,2456.70,1,9,0,1\n")


def test_code_ranges_join_neighbours():
    assert delayline.code_ranges([7, 0, 1, 2, 5, 8]) == "0-2, 5, 7-8"
    assert delayline.code_ranges([38]) == "38"


def test_divider_errors_count_spans_without_eight_rises():
    time, t9 = square(0.3e-9, cycles=40)
    # t9_div changes half a period after every eighth rise of t9
    phase = np.floor((time - 1.3e-9) / PERIOD) // 8
    t9_div = np.where((time >= 1.3e-9) & (phase % 2 == 1), 1.8, 0.0)
    assert delayline.divider_errors({"time": time, "t9": t9, "t9_div": t9_div}, 1.8) == (3, 0)
    # a divider by 4 errs in every span, and one rise lost in one span errs there only
    quarter = np.where((time >= 1.3e-9) & ((np.floor((time - 1.3e-9) / PERIOD) // 4) % 2 == 1), 1.8, 0.0)
    assert delayline.divider_errors({"time": time, "t9": t9, "t9_div": quarter}, 1.8) == (8, 8)
    runt = t9.copy()
    runt[(time > 20e-9) & (time < 21.5e-9)] = 0.0
    assert delayline.divider_errors({"time": time, "t9": runt, "t9_div": t9_div}, 1.8) == (3, 1)
    # a divider that stands still, or a missing column, fails
    with pytest.raises(ValueError):
        delayline.divider_errors({"time": time, "t9": t9, "t9_div": np.zeros_like(time)}, 1.8)
    with pytest.raises(KeyError):
        delayline.divider_errors({"time": time, "t9": t9}, 1.8)


# PORTS

def test_line_ports_follow_the_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends other\n.subckt delayline clk_rot t1 t2 t3 t4 t5 t6 t7 t8 code0 code1 code2"
                       " code3 code4 code5 code6 code7 pd_fine pd_coarse\n+ t9_div vdd vss w=1\nx1 a b c\n.ends delayline\n")
    ports = delayline.line_ports(types.SimpleNamespace(netlist=netlist))
    assert ports == delayline.PORTS
    text = delayline.delay_line(ports=ports)
    assert "+ pd_fine pd_coarse t9_div vdd 0 delayline" in text
    assert "ct9_div t9_div 0 5f" in text and "cpd_fine pd_fine 0 5f" in text
    assert "cvdd" not in text and "ccode0" not in text
    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(SimulationError):
        delayline.line_ports(types.SimpleNamespace(netlist=netlist))


def test_delay_line_has_the_block_ports_by_default():
    text = delayline.delay_line(5, high="vdd")
    assert ("xdl clk_rot t1 t2 t3 t4 t5 t6 t7 t8 code0 code1 code2 code3 code4 code5 code6 code7\n"
            "+ pd_fine pd_coarse t9_div vdd 0 delayline") in text
    assert "rcode0 vdd code0 1k" in text and "rcode1 0 code1 1k" in text


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text, re.IGNORECASE | re.MULTILINE)
    return [port for port in match.group(1).replace("\n+", " ").split() if "=" not in port]


def test_every_instance_of_the_line_has_its_ports():
    from benches import lane
    line = subckt_ports((delayline.ROOT / "circuits/delayline.spice").read_text(), "delayline")
    assert line == delayline.PORTS
    top = (delayline.ROOT / "circuits/lane.spice").read_text()
    instance = re.search(r"^xdl\s+(.*(?:\n\+.*)*)", top, re.MULTILINE).group(1).replace("\n+", " ").split()
    assert instance[:-1] == line
    assert instance[-1] == "delayline"
    assert list(lane.LANE_PORTS) == subckt_ports(top, "lane")
    assert "t9_div" in lane.LANE_PORTS
