import dataclasses

import numpy as np
import pytest

from benches import logic, training
from benches.logic_bench import checks, jobs
from benches.logic_bench import typical as bench_figures
from benches.training import TrainingError
from model import figures, ideal

CODES = np.arange(256)
FIELDS = ("ready=120 fail=0 state=5 dl_code=88 cal=88 cal_done=1 cal_fail=0 cal_fail_code=0 floor=0 ctle_long=1 "
          "bringup_words=120 ready_words=256 phase_mean_ps=1.5 phase_rms_ps=9 phase_low_ps=-30 phase_high_ps=31")


def line_crossing_at(typical, code, slope=4e-12):
    """The typical line with a straight curve through 2 ns just past CODE."""
    delays = 2e-9 + (code + 0.5 - CODES) * slope
    return dataclasses.replace(typical, curve_codes=CODES, curve_delays=delays, dead=[])


def log(*trained):
    names = [line.split()[1] for line in trained]
    cases = [f"case {name} pass" for name in names]
    return "\n".join([*cases, *trained, f"logic_bench cases={len(names)} failures=0 words=500",
                      checks.DONE]) + "\n"


# CODE CHOICE
def test_the_most_frequent_code_wins_and_a_tie_goes_to_the_middle():
    assert training.most_frequent({10: 5, 11: 90, 12: 40}) == 11
    assert training.most_frequent({12: 40, 11: 90, 10: 5}) == 11
    # 102 and 1 tie; the spread leans above 103, so 1 is nearer its middle
    assert training.most_frequent({101: 1, 102: 50, 1: 50, 2: 20}) == 1
    assert training.most_frequent({2: 1, 1: 50, 102: 50, 101: 20}) == 102
    assert training.most_frequent({}) is None


def test_taps_follow_the_rotator_phase_and_the_line():
    known = ideal.ideal()  # one period at code 128, taps T / 8 apart, t1 320 ps after clk_rot
    at_128 = training.tap_times(known, known.delayline, 0, 128)
    assert at_128[0] == pytest.approx(known.rotator.phase[0] + 320e-12, abs=1e-16)
    assert np.allclose(np.diff(at_128), 250e-12, atol=1e-16)
    later = training.tap_times(known, known.delayline, 5, 128)
    assert np.allclose(later - at_128, 5 * 2e-9 / 104, atol=1e-16)
    # 8 codes down the line is 40 ps longer: t1 5 ps later, t8 40 ps later
    slower = training.tap_times(known, known.delayline, 0, 120)
    assert slower[0] - at_128[0] == pytest.approx(5e-12, abs=1e-16)
    assert slower[7] - at_128[7] == pytest.approx(40e-12, abs=1e-16)


# LOG
def test_a_trained_line_reads_back():
    fields = dict(item.split("=") for item in FIELDS.split())
    fields = {key: float(value) if "." in value else int(value) for key, value in fields.items()}
    line = checks.trained_line("long", fields, {3: 100, 2: 156})
    assert line.endswith("codes=2:156,3:100")
    found = checks.parse_trained(log(line))
    assert found["long"][1] == {2: 156, 3: 100}
    assert found["long"][0]["dl_code"] == 88 and found["long"][0]["phase_mean_ps"] == 1.5


@pytest.mark.parametrize("line", [
    f"trained long {FIELDS} codes=2:156,2:100",  # a code twice
    f"trained long {FIELDS} codes=2:156,104:100",  # no such code
    f"trained long {FIELDS.replace('floor=0 ', '')} codes=2:156",  # a field missing
    f"trained long {FIELDS.replace('cal=88', 'cal=eighty')} codes=2:156",
    f"trained long {FIELDS.replace('phase_rms_ps=9', 'phase_rms_ps=nan')} codes=2:156",
    f"trained long {FIELDS} codes=2:156 extra",
])
def test_a_garbled_trained_line_fails(line):
    with pytest.raises(checks.BenchError):
        checks.parse_trained(log(line))


def test_an_unfinished_log_fails():
    text = log(f"trained long {FIELDS} codes=2:156").replace(checks.DONE, "")
    with pytest.raises(checks.BenchError):
        checks.parse_trained(text)


@pytest.mark.parametrize("text", [
    "",
    log(f"trained short {FIELDS} codes=2:156"),  # the other lane's line only
    log(f"trained long {FIELDS} codes=2:156").replace("dl_code=88", "dl_code=8.8.8"),
])
def test_a_missing_or_garbled_log_raises_a_training_error(tmp_path, monkeypatch, text):
    monkeypatch.setattr(logic, "run_cases", lambda *args, **options: text)
    typical = bench_figures.load()
    with pytest.raises(TrainingError):
        training.line_codes(tmp_path / "work", {"long": typical.delayline})


def test_a_failed_simulation_raises_a_training_error(tmp_path, monkeypatch):
    def failing(*args, **options):
        raise checks.BenchError("icarus: exited with 1")

    monkeypatch.setattr(logic, "run_cases", failing)
    with pytest.raises(TrainingError):
        training.handoff(tmp_path / "work", bench_figures.load(), ("short",))
    with pytest.raises(TrainingError):
        training.handoff(tmp_path / "work", bench_figures.load(), ("short", "short"))


def test_a_job_names_every_figure_kind_and_distinct_lanes(tmp_path):
    paths = {kind: tmp_path / f"{kind}.toml" for kind in figures.KINDS}
    lane = {"name": "a", "channel": "long", "delayline": None}
    jobs.write(tmp_path / "job.json", jobs.LINE_CODES, paths, [lane])
    assert jobs.read(tmp_path / "job.json")["lanes"][0]["name"] == "a"
    for kind, figure_paths, lanes in ((jobs.LINE_CODES, dict(list(paths.items())[:4]), [lane]),
                                      (jobs.LINE_CODES, paths, [lane, lane]),
                                      (jobs.LINE_CODES, paths, [dict(lane, name="a b")]),
                                      (jobs.LINE_CODES, paths, [dict(lane, channel="medium")]),
                                      (jobs.HANDOFF, paths, [lane]),  # no words in READY
                                      ("search", paths, [lane])):
        with pytest.raises(checks.BenchError):
            jobs.write(tmp_path / "bad.json", kind, figure_paths, lanes)
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(checks.BenchError):
        jobs.read(tmp_path / "garbled.json")


# ON THE RTL
def test_lines_crossing_2_ns_at_known_codes_calibrate_there(tmp_path):
    typical = bench_figures.load()
    lines = {f"at_{code}": line_crossing_at(typical.delayline, code) for code in (40, 150, 215)}
    lines["dead_past_crossing"] = dataclasses.replace(line_crossing_at(typical.delayline, 88), dead=[(0, 90, 8)])
    found = training.line_codes(tmp_path, lines)
    for code in (40, 150, 215):
        assert found[f"at_{code}"].done and abs(found[f"at_{code}"].code - code) <= 1, found[f"at_{code}"]
        assert found[f"at_{code}"].fail_code == 0
    dead = found["dead_past_crossing"]
    assert not dead.done and dead.fail_code == 4 and dead.floor == 91


def test_the_handoff_reaches_ready_on_the_typical_figures(tmp_path):
    typical = bench_figures.load()
    trained = training.handoff(tmp_path, typical, ("short",))["short"]
    assert trained.ready and trained.fail_reason == 0 and trained.mode == "short"
    assert sum(trained.histogram.values()) >= training.LEAST_READY_WORDS
    assert trained.histogram[trained.rot_code] == max(trained.histogram.values())
    assert abs(trained.dl_code - typical.delayline.calibrated_code) <= 2
    assert abs(trained.phase_mean) < 20e-12
    assert 0 < trained.bringup_us < 20
