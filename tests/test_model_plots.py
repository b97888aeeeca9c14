import dataclasses
import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches import model_plots
from benches.logic_bench import bench, cases, checks, jobs
from benches.logic_bench import typical as bench_figures
from model import figures, ideal
from model.clock import pack
from model.core import Case, Core, Shifted
from model.rotator_map import rotator_map
from model.transmitter import UI, Link

CENTRED = 4  # with the ideal figures, code 4 samples each bit 3.077 ps before its eye centre
EARLY = -3.077e-12
Q_1E3 = 3.090232  # Gaussian argument of a tail of 1e-3
Q_1E12 = 7.034484


def run(core, words, code=CENTRED, dl_code=128, long=1):
    sa, sb, w = (pack(part) for part in rotator_map(code))
    count = core.count
    return [core.step(np.full(count, sa), np.full(count, sb), np.full(count, w), np.full(count, dl_code),
                      np.full(count, long)) for _ in range(words)]


def noisy_cases():
    return [cases.seeded(3, "long", offset=0, ppm=300, **cases.SJ), cases.seeded(4, "short", offset=0, ppm=-300)]


def same_words(first, second):
    for a, b in zip(first, second):
        for field in dataclasses.fields(a):
            if field.name != "shifted":
                assert np.array_equal(getattr(a, field.name), getattr(b, field.name)), field.name


# MODEL CORE
def test_data_samples_shifted_by_zero_change_no_word_and_equal_the_data_samples():
    typical = bench_figures.load()
    plain = Core(typical, noisy_cases())
    shifted = Core(typical, noisy_cases())
    shifted.shift_data_samplers([-0.25 * UI, 0.0, 0.25 * UI])
    words = run(plain, 120, code=0, dl_code=typical.delayline.calibrated_code)
    again = run(shifted, 120, code=0, dl_code=typical.delayline.calibrated_code)
    same_words(words, again)
    assert all(word.shifted is None for word in words)
    for word in again:
        data = word.samples[:, :, [0, 2, 4, 6]].reshape(2, 16)
        levels = word.inputs[:, :, [0, 2, 4, 6]].reshape(2, 16) - np.tile(shifted.offset[:, [0, 2, 4, 6]], 4)
        assert np.array_equal(word.shifted.samples[:, 1], data)
        assert np.allclose(word.shifted.levels[:, 1], levels, atol=1e-15)
    # a quarter UI either way moves the decisions on some transitions of the board trace only
    late = np.concatenate([word.shifted.levels[0, 2] - word.shifted.levels[0, 1] for word in again[10:]])
    assert np.abs(late).max() > 0.05


def test_a_shift_samples_the_ideal_pulse_where_its_edges_are_known():
    # 1 1 0 0 repeated through the trapezoid: each 1 before a 0 falls from 1.5 ns after its launch over 100 ps,
    # and each 1 after a 0 rises from 1 ns; the eye centre lies 1.3 ns after the launch.
    core = Core(ideal.ideal(), [Case(link=Link(rj_rms=0.0, pattern=[1, 1, 0, 0]), supply_noise=False,
                                     sampler_offsets=False)])
    core.shift_data_samplers([-0.5 * UI, 0.5 * UI])
    words = run(core, 40)
    ones_before_zero, ones_after_zero = [], []
    for word in words[4:]:
        keep = word.valid[0] & (word.line[0] == 1)
        first = (word.bit[0] % 4 == 0) & keep
        second = (word.bit[0] % 4 == 1) & keep
        ones_after_zero.append(word.shifted.levels[0][:, first])
        ones_before_zero.append(word.shifted.levels[0][:, second])
    after, before = np.concatenate(ones_after_zero, axis=1), np.concatenate(ones_before_zero, axis=1)
    falling = -0.2 + 0.4 * (1 - (250e-12 + EARLY - 200e-12) / 100e-12)
    rising = -0.2 + 0.4 * (EARLY - 250e-12 + 300e-12) / 100e-12
    assert falling == pytest.approx(0.0123, abs=1e-4) and rising == pytest.approx(-0.0123, abs=1e-4)
    assert np.allclose(before[1], falling, atol=1e-6) and np.allclose(before[0], 0.2, atol=1e-9)
    assert np.allclose(after[0], rising, atol=1e-6) and np.allclose(after[1], 0.2, atol=1e-9)
    assert after.size > 50


def test_shifts_must_rise_and_stay_within_a_ui():
    core = Core(ideal.ideal(), [Case()])
    for bad in ([], [0.1e-12, 0.0], [0.0, 0.0], [0.0, 1.2 * UI], [float("nan")]):
        with pytest.raises(ValueError):
            core.shift_data_samplers(bad)


def test_held_jitter_is_none_until_it_ramps_in_to_the_full_amplitude():
    typical = bench_figures.load()
    jittered = dict(ppm=300, sj_uipp=0.6, sj_hz=1e6)
    cores = {name: Core(typical, [Case(link=Link(rj_rms=0.0, **(jittered if name != "none" else {"ppm": 300})),
                                       supply_noise=False)]) for name in ("held", "on", "none")}
    cores["held"].hold_jitter([True])
    start, ramp = 40 * 8e-9, 20 * 8e-9
    words = {name: [] for name in cores}
    for number in range(100):
        if number == 30:
            cores["held"].start_jitter(0, start, ramp)
        for name, core in cores.items():
            words[name] += run(core, 1, code=0, dl_code=typical.delayline.calibrated_code)
    same_words(words["held"][:39], words["none"][:39])
    same_words(words["held"][61:], words["on"][61:])
    middle = words["held"][50]
    share = np.abs(middle.track - words["none"][50].track) / np.abs(words["on"][50].track - words["none"][50].track)
    assert 0.4 < np.median(share) < 0.6
    with pytest.raises(ValueError):
        Core(typical, [Case()]).start_jitter(0, 0.0, ramp)


def test_jitter_on_from_the_start_is_unchanged_when_no_case_is_held():
    typical = bench_figures.load()
    plain, held = Core(typical, noisy_cases()), Core(typical, noisy_cases())
    held.hold_jitter([False, False])
    same_words(run(plain, 60), run(held, 60))


# BATHTUB ARITHMETIC
def test_the_bench_counts_the_shifted_samples_and_sums_their_gaussian_tails():
    lanes = SimpleNamespace(shift_bits=np.zeros(1, dtype=np.int64), shift_wrong=np.zeros((1, 2), dtype=np.int64),
                            shift_tail=np.full((1, 2), -np.inf), shift_least=np.full((1, 2), np.inf))
    levels = np.zeros((1, 2, 16))
    levels[0, 0], levels[0, 1] = Q_1E3 * 1e-3, -Q_1E3 * 1e-3
    samples = np.ones((1, 2, 16), dtype=np.uint8)
    samples[0, 0, :3] = 0  # three wrong decisions at the first shift, two of them chosen
    samples[0, 1, 10:] = 0
    chosen = np.zeros((1, 16), dtype=bool)
    chosen[0, 1:11] = True
    result = SimpleNamespace(shifted=Shifted(samples, levels), sent=np.ones((1, 16), dtype=np.uint8),
                             line=np.ones((1, 16), dtype=np.uint8))
    group = SimpleNamespace(lanes=lanes)
    for _ in range(2):
        bench.Group.tally_shifted(group, result, chosen)
    assert lanes.shift_bits.tolist() == [20]
    assert lanes.shift_wrong.tolist() == [[4, 2]]
    # twenty samples at a tail of 1e-3 each, then twenty on the wrong side at 1 - 1e-3
    assert lanes.shift_tail[0, 0] / math.log(10) == pytest.approx(math.log10(20e-3), abs=1e-4)
    assert lanes.shift_tail[0, 1] / math.log(10) == pytest.approx(math.log10(20 * 0.999), abs=1e-4)
    assert lanes.shift_least[0] == pytest.approx([Q_1E3 * 1e-3, -Q_1E3 * 1e-3])

    # a zero on the line turns the same level into a wrong-side margin
    result.line = np.zeros((1, 16), dtype=np.uint8)
    bench.Group.tally_shifted(group, result, chosen)
    assert lanes.shift_least[0, 0] == pytest.approx(-Q_1E3 * 1e-3)
    bench.Group.tally_shifted(group, result, np.zeros((1, 16), dtype=bool))
    assert lanes.shift_bits.tolist() == [30]


def test_the_mean_tail_of_a_constant_eye_is_its_gaussian_tail():
    assert model_plots.mean_tail(np.full(100, Q_1E12 * 1e-3), 1e-3) == pytest.approx(-12.0, abs=1e-4)
    # half the samples far from the threshold halve the rate
    mixed = np.concatenate([np.full(50, Q_1E3 * 1e-3), np.full(50, 0.3)])
    assert model_plots.mean_tail(mixed, 1e-3) == pytest.approx(math.log10(0.5e-3), abs=1e-4)
    assert model_plots.mean_tail([0.3], 1e-3) < -19000
    with pytest.raises(model_plots.PlotError):
        model_plots.mean_tail([], 1e-3)


def walls(left, right, width=0.02, shifts=model_plots.BATHTUB_SHIFTS_UI, bits=10 ** 7):
    """shifted lines of a bathtub whose Q scale falls linearly to each wall: Q = (x - left) / width on the
    left and (right - x) / width on the right."""
    rows = []
    for shift in shifts:
        scale = min(shift - left, right - shift) / width
        log10_rate = float(np.log10(0.5 * math.erfc(scale / math.sqrt(2)))) if scale < 30 else \
            -(scale ** 2 / 2 + math.log(scale * math.sqrt(2 * math.pi))) / math.log(10)
        rate = 10 ** log10_rate
        rows.append({"shift_ps": shift * UI * 1e12, "bits": bits, "wrong": round(rate * bits),
                     "log10_tail": log10_rate + math.log10(bits), "least_mv": 0.0})
    return rows


@pytest.mark.parametrize("left, right", [(-0.31, 0.27), (-0.27, 0.31)])
def test_the_opening_is_read_on_the_q_scale_at_each_wall(left, right):
    tub = model_plots.bathtub_of(walls(left, right), model_plots.BATHTUB_SHIFTS_UI)
    low, high = model_plots.opening(tub, 1e-12)
    assert low == pytest.approx(left + 0.02 * Q_1E12, abs=1e-4)
    assert high == pytest.approx(right - 0.02 * Q_1E12, abs=1e-4)
    low, high = model_plots.opening(tub, 1e-3)
    assert high - low == pytest.approx(right - left - 2 * 0.02 * Q_1E3, abs=1e-4)
    span = model_plots.clean_span(tub)
    # no error in 10^7 bits where the rate is below 5e-8, Q = 5.33
    assert span[0] - left >= 5.0 * 0.02 and right - span[1] >= 5.0 * 0.02
    assert span[0] - left < 5.33 * 0.02 + 1 / 80 and right - span[1] < 5.33 * 0.02 + 1 / 80


def test_a_bathtub_with_missing_or_garbled_shifts_fails():
    good = walls(-0.3, 0.3)
    for bad in (good[:-1], [dict(good[0], shift_ps=good[0]["shift_ps"] + 5)] + good[1:],
                [dict(good[0], bits=0)] + good[1:], [dict(good[0], wrong=2e7)] + good[1:]):
        with pytest.raises(model_plots.PlotError):
            model_plots.bathtub_of(bad, model_plots.BATHTUB_SHIFTS_UI)
    closed = model_plots.bathtub_of(walls(-0.01, 0.01), model_plots.BATHTUB_SHIFTS_UI)
    with pytest.raises(model_plots.PlotError):
        model_plots.opening(closed, 1e-12)
    wide = model_plots.bathtub_of(walls(-0.9, 0.3), model_plots.BATHTUB_SHIFTS_UI)
    with pytest.raises(model_plots.PlotError):
        model_plots.opening(wide, 1e-12)


# JITTER SEARCH
def test_the_search_finds_each_threshold_within_one_step():
    thresholds = {"a": 0.31, "b": 13.7, "c": 100.0, "d": 0.01}
    calls = []

    def trial(amplitudes):
        calls.append(dict(amplitudes))
        return {name: amplitude <= thresholds[name] for name, amplitude in amplitudes.items()}

    found = model_plots.search(trial, list(thresholds))
    assert len(calls) == model_plots.STEPS
    step = (model_plots.BRACKET_UIPP[1] / model_plots.BRACKET_UIPP[0]) ** (1 / 2 ** model_plots.STEPS)
    assert step == pytest.approx(1.0265, abs=1e-3)
    for name in ("a", "b"):
        assert found[name].passed <= thresholds[name] < found[name].failed
        assert found[name].failed / found[name].passed == pytest.approx(step)
    assert found["c"].failed is None and found["c"].passed == pytest.approx(model_plots.BRACKET_UIPP[1] / step)
    assert found["d"].passed is None and found["d"].failed == pytest.approx(model_plots.BRACKET_UIPP[0] * step)
    assert calls[0]["a"] == pytest.approx(math.sqrt(0.05 * 40))


def test_a_trial_step_that_judges_other_trials_or_no_outcome_fails():
    with pytest.raises(model_plots.PlotError):
        model_plots.search(lambda amplitudes: {"a": True}, ["a", "b"])
    with pytest.raises(model_plots.PlotError):
        model_plots.search(lambda amplitudes: {"a": None}, ["a"])
    with pytest.raises(model_plots.PlotError):
        model_plots.search(lambda amplitudes: {}, [])


@pytest.mark.parametrize("flip", [False, True])
def test_the_least_tolerance_of_each_frequency_is_its_worst_case(flip):
    found = {"board_plus300_sj1000k": model_plots.Tolerance(1.2, 1.25, []),
             "package_minus300_sj1000k": model_plots.Tolerance(0.9, 0.95, []),
             "board_plus300_sj100k": model_plots.Tolerance(None, 0.05, []),
             "board_minus300_sj100k": model_plots.Tolerance(12.0, None, [])}
    if flip:
        found = dict(reversed(found.items()))
    table = model_plots.least_by_frequency(found)
    assert table == {1e5: (0.0, "board_plus300_sj100k"), 1e6: (0.9, "package_minus300_sj1000k")}
    with pytest.raises(model_plots.PlotError):
        model_plots.least_by_frequency({"board_sj1000k": model_plots.Tolerance(1.0, None, [])})


def test_every_trial_keeps_its_seed_from_step_to_step_and_counts_after_a_ramp():
    names = [name for name, *_ in model_plots.trial_keys()]
    assert len(names) == 16 and len(set(names)) == 16
    first = model_plots.trial_lanes(dict.fromkeys(names, 1.0))
    second = model_plots.trial_lanes(dict(zip(names, np.linspace(0.1, 30, 16))))
    assert [lane["seed"] for lane in first] == [lane["seed"] for lane in second] == list(range(1, 17))
    assert all(lane["count_words"] == model_plots.RAMP_WORDS + 62500 and lane["force_mode"]
               and lane["stop_on_error"] and lane["ramp_words"] == model_plots.RAMP_WORDS for lane in first)
    assert {lane["sj_hz"] for lane in first} == {1e5, 1e6, 3e6, 1e7}
    with pytest.raises(model_plots.PlotError):
        model_plots.trial_lanes({"board_plus300_sj7k": 1.0})


def model_fields(**given):
    made = {"walk": -1, "state": 5, "fail": 0, "ready": 700, "lock_words": 66, "bringup_words": 695,
            "ctle_long": 1, "count_words": 65000, "counted_words": 65000, "bits": 1040000, "wrong": 0,
            "track_ps": 70.0, "phase_ps": 75.0, "left_ready": -1, "prbs_errors": 0, "failures": 0}
    made.update(given)
    return made


def log(lines):
    names = [line.split()[1] for line in lines if line.startswith("model ")]
    return "\n".join([*(f"case {name} pass" for name in names), *lines,
                      f"logic_bench cases={len(names)} failures=0 words=700", checks.DONE]) + "\n"


def test_a_trial_passes_only_with_no_wrong_bit_over_every_word_planned():
    text = log([jobs.model_line("a", model_fields()), jobs.model_line("b", model_fields(wrong=1, failures=1)),
                jobs.model_line("c", model_fields(counted_words=9000, failures=1)),
                jobs.model_line("d", model_fields(failures=1)), jobs.model_line("e", model_fields(left_ready=900))])
    text = text.replace("case d pass", "case d FAIL: word 900: the lock flag rose")
    text = text.replace("failures=0 words", "failures=1 words")
    outcome, _, reasons = model_plots.judge_trials(text, ["a", "b", "c", "d", "e"])
    assert outcome == {"a": True, "b": False, "c": False, "d": True, "e": False}
    assert reasons["d"] == ["word 900: the lock flag rose"] and reasons["a"] == []
    with pytest.raises(model_plots.PlotError):
        model_plots.judge_trials(log([jobs.model_line("a", model_fields(ready=-1, state=6))]), ["a"])
    with pytest.raises(checks.BenchError):
        model_plots.judge_trials(log([jobs.model_line("a", model_fields())]), ["a", "b"])


# JOBS AND LOG LINES
def test_a_job_of_trials_checks_its_lanes(tmp_path):
    paths = {kind: tmp_path / f"{kind}.toml" for kind in figures.KINDS}
    good = model_plots.bathtub_lane(100)
    jobs.write(tmp_path / "job.json", jobs.TRIALS, paths, [good, model_plots.trace_lane()])
    built = jobs.build(jobs.read(tmp_path / "job.json"))
    assert built[0].shifts[0] == pytest.approx(-0.5 * UI) and len(built[0].shifts) == 81
    assert built[0].control is None and built[0].mode_long and built[0].count_words == 100
    assert built[1].record and built[1].shifts is None and built[1].core.link.sj_uipp == 0.3
    forced = jobs.trial_case(model_plots.trial_lanes({"package_minus300_sj3000k": 0.2})[0])
    assert forced.control == cases.MODE_FORCE | cases.PRBS_FAIL and forced.jitter_ramp == model_plots.RAMP_WORDS
    assert forced.core.link.sj_hz == 3e6 and forced.core.link.ppm == -300 and forced.stop_on_error
    for bad in (dict(good, shifts_ui=[0.1, 0.0]), dict(good, shifts_ui=[0.0, 1.5]), dict(good, shifts_ui=[]),
                dict(good, ramp_words=0), dict(good, sj_uipp=-1.0), dict(good, sj_hz=0), dict(good, record=1),
                dict(good, count_words=0), dict(good, extra=1), dict(good, delayline="x.toml")):
        with pytest.raises(checks.BenchError):
            jobs.write(tmp_path / "bad.json", jobs.TRIALS, paths, [bad])
    with pytest.raises(checks.BenchError):
        jobs.write(tmp_path / "bad.json", jobs.TRIALS, paths,
                   [good, dict(good, name="other", shifts_ui=[0.0])])


def test_a_shifted_line_reads_back_and_a_garbled_one_fails():
    rows = [{"shift_ps": -250.0, "bits": 100, "wrong": 30, "log10_tail": 1.5, "least_mv": -300.0},
            {"shift_ps": 0.0, "bits": 100, "wrong": 0, "log10_tail": -2000.25, "least_mv": 290.5}]
    lines = [jobs.shifted_line("a", number, row) for number, row in enumerate(rows)]
    text = log([jobs.model_line("a", model_fields()), *lines])
    assert jobs.parse_shifted(text, ["a"]) == {"a": [{key: float(value) for key, value in row.items()}
                                                     for row in rows]}
    for broken in ([lines[1], lines[0]], [lines[0], lines[0]], [lines[0].replace("wrong", "errors")],
                   [lines[0], lines[1].replace("-2000.25", "inf")], [lines[0].replace("bits=100", "bits=x")], []):
        with pytest.raises(checks.BenchError):
            jobs.parse_shifted(log([jobs.model_line("a", model_fields()), *broken]), ["a"])
    with pytest.raises(checks.BenchError):
        jobs.parse_shifted(text, ["a", "b"])
    with pytest.raises(checks.BenchError):
        jobs.shifted_line("a", 0, {"bits": 1})


def test_a_record_reads_back_and_a_missing_or_garbled_one_fails(tmp_path):
    header = "# " + " ".join(bench.RECORD_FIELDS)
    rows = ["0 0 128 0 0 13 -157.0 -204.5 -102.3 -156.2 -206.9 -99.8", "1 1 128 0 0 16 -150 -200 -100 -150 -201 -99",
            "2 5 89 17 1 16 1.1 -4.8 15.1 0.9 -7.4 14.9"]
    path = tmp_path / "record.txt"
    path.write_text("\n".join([header, *rows]) + "\n")
    record = model_plots.read_record(path)
    assert record["state"].tolist() == [0, 1, 5] and record["dl_code"].tolist() == [128, 128, 89]
    assert record["phase_high_ps"][2] == pytest.approx(14.9)
    for bad in ([header, rows[0], rows[2]], [header, rows[0], rows[1] + " 7"], [header, rows[0],
                rows[1].replace("-150", "x", 1)], [rows[0], rows[1]], [header, rows[0]],
                [header, rows[0], rows[1].replace("1 1 128", "1 9 128")]):
        path.write_text("\n".join(bad) + "\n")
        with pytest.raises(model_plots.PlotError):
            model_plots.read_record(path)
    with pytest.raises(model_plots.PlotError):
        model_plots.read_record(tmp_path / "none.txt")


def test_a_lane_that_missed_ready_its_mode_or_its_count_cannot_be_plotted():
    assert model_plots.reached(model_fields(), "a", True)["ready"] == 700
    for bad in (model_fields(ready=-1), model_fields(ctle_long=0), model_fields(counted_words=10),
                model_fields(left_ready=9000)):
        with pytest.raises(model_plots.PlotError):
            model_plots.reached(bad, "a", True)


# DATASHEET TABLE
def jitter_run():
    found = {}
    for number, (name, *_) in enumerate(model_plots.trial_keys()):
        found[name] = {"passed": 0.1 * (number + 1), "failed": 0.1 * (number + 1) * 1.03, "tried": []}
    found["board_plus300_sj100k"] = {"passed": 39.0, "failed": None, "tried": []}
    found["package_minus300_sj10000k"] = {"passed": None, "failed": 0.05, "tried": []}
    return {"run": {"corner": "ss", "temperature": 125.0, "netlist": "schematic", "commit": "abc1234"},
            "found": found, "trial_words": 62500, "bracket_uipp": [0.05, 40.0]}


def test_the_datasheet_table_gives_each_case_and_the_least(tmp_path):
    table = model_plots.jitter_table(jitter_run(), "make jitter-tolerance")
    lines = table.splitlines()
    assert lines[0] == model_plots.JITTER_BEGIN and lines[-1] == model_plots.JITTER_END
    rows = {line.split(" | ")[0]: line for line in lines if line.startswith("| ") and "Hz" in line.split(" | ")[0]}
    assert rows["| 100 kHz"].split(" | ")[1] == "at least 39" and rows["| 100 kHz"].endswith("| 0.2 |")
    assert rows["| 10 MHz"].split(" | ")[4] == "below the bracket" and rows["| 10 MHz"].endswith("| 0 |")
    assert rows["| 1 MHz"].endswith("| 0.5 |")
    assert "model" in lines[1] and "ss 125 °C" in lines[1] and "10^6 bits" in lines[1]
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Sheet\n\n{model_plots.JITTER_BEGIN}\nold\n{model_plots.JITTER_END}\n\nafter\n")
    model_plots.write_table(sheet, table)
    assert sheet.read_text() == f"# Sheet\n\n{table}\n\nafter\n"
    sheet.write_text("# Sheet\n")
    with pytest.raises(model_plots.PlotError):
        model_plots.write_table(sheet, table)
    broken = jitter_run()
    del broken["found"]["board_plus300_sj100k"]
    with pytest.raises(model_plots.PlotError):
        model_plots.jitter_table(broken, "make jitter-tolerance")
