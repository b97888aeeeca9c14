import re

import numpy as np
import pytest

from benches import logic, model
from benches.logic_bench import cases, checks, jobs
from benches.logic_bench import typical as bench_figures
from model import channel, figures
from model.core import Core
from model.rotator_map import CODES, UNITS, rotator_map
from model.clock import pack


def fields(**given):
    """A model line's fields: a start from reset that counted 10^7 bits, changed by GIVEN."""
    made = {"walk": -1, "state": 5, "fail": 0, "ready": 1700, "lock_words": 66, "bringup_words": 1700,
            "ctle_long": 1, "count_words": 625000, "counted_words": 625000, "bits": 10000000, "wrong": 0,
            "track_ps": 70.0, "phase_ps": 75.0, "left_ready": -1, "prbs_errors": 0, "failures": 0}
    made.update(given)
    return made


def lock_start(code, lock_words=66, **given):
    return fields(walk=code, ready=-1, state=4, lock_words=lock_words, bringup_words=-1, ctle_long=-1,
                  count_words=0, counted_words=0, bits=0, track_ps=0.0, phase_ps=0.0, **given)


def log(lines):
    names = [line.split()[1] for line in lines]
    return "\n".join([*(f"case {name} pass" for name in names), *lines,
                      f"logic_bench cases={len(names)} failures=0 words=700", checks.DONE]) + "\n"


# CASES OF THE JOB
def test_each_case_starts_from_every_place_within_a_ui_of_one_parity_and_beside_mux_switches():
    for index in range(len(cases.MODEL_CASES)):
        codes = cases.model_start_codes(index)
        assert len(codes) >= 8 and len(set(codes)) == len(codes) and all(0 <= code < CODES for code in codes)
        assert {code % 26 for code in codes} >= {(1 + 3 * index + 2 * step) % 26 for step in range(13)}
        assert any(code % UNITS == 1 for code in codes) and any(code % UNITS == UNITS - 1 for code in codes)
        assert any(code % UNITS == 0 for code in codes)
    assert {1, 12, 27, 38, 53, 64, 79, 90} <= set(cases.model_start_codes(0))
    assert {14, 25, 40, 51, 66, 77, 92, 103} <= set(cases.model_start_codes(1))
    for first, second in ((0, 1), (2, 3)):  # each channel's two cases reach every place within a UI
        both = set(cases.model_start_codes(first)) | set(cases.model_start_codes(second))
        assert {code % 26 for code in both} == set(range(26))


def test_the_lanes_are_four_starts_from_reset_and_the_lock_starts_each_with_its_own_seed():
    lanes = cases.model_lanes(1000)
    counts = [lane for lane in lanes if lane["walk"] is None]
    assert [lane["name"] for lane in counts] == ["board_plus300_bringup", "board_minus300_bringup",
                                                 "package_plus300_bringup", "package_minus300_bringup"]
    assert [(lane["channel"], lane["ppm"]) for lane in counts] == [("long", 300), ("long", -300), ("short", 300),
                                                                   ("short", -300)]
    assert all(lane["count_words"] == 1000 for lane in counts)
    assert cases.model_lanes()[0]["count_words"] == 625000  # 10^7 bits
    starts = [lane for lane in lanes if lane["walk"] is not None]
    assert len(starts) == sum(len(cases.model_start_codes(index)) for index in range(4))
    assert all(lane["count_words"] is None for lane in starts)
    assert [lane["seed"] for lane in lanes] == list(range(1, len(lanes) + 1))
    assert "package_minus300_from_103" in {lane["name"] for lane in starts}


def test_a_start_from_reset_keeps_the_defaults_and_a_lock_start_forces_its_channels_mode(monkeypatch):
    monkeypatch.setenv("LOGIC_BENCH_SEEDS", "40")  # the model bench's seeds are fixed
    lanes = {lane["name"]: lane for lane in cases.model_lanes(1000)}
    bringup = cases.model_case(lanes["package_minus300_bringup"])
    assert bringup.control is None and bringup.walk is None and bringup.until is None
    assert bringup.count_words == 1000 and bringup.ready_words == 1000 + cases.COUNT_AFTER
    assert bringup.mode_long is False
    link = bringup.core.link
    assert (link.ppm, link.sj_uipp, link.sj_hz, link.rj_rms, link.pattern) == (-300, 0.3, 1e6, 2e-12, 7)
    assert bringup.core.supply_noise and bringup.core.sampler_offsets and bringup.core.tap_mismatch
    seed = lanes["package_minus300_bringup"]["seed"]
    assert bringup.core.sampler_seed == bringup.core.noise_seed == bringup.core.supply_seed == link.jitter_seed == seed

    board = cases.model_case(lanes["board_plus300_from_38"])
    assert board.walk == 38 and board.until == "lock" and board.mode_long is True and board.count_words is None
    assert board.control == cases.MODE_FORCE | cases.MODE_LONG | cases.PRBS_FAIL
    assert board.core.channel == "long" and board.core.link.ppm == 300
    package = cases.model_case(lanes["package_plus300_from_39"])
    assert package.control == cases.MODE_FORCE | cases.PRBS_FAIL and package.mode_long is False
    assert package.core.sampler_seed == lanes["package_plus300_from_39"]["seed"]


def test_the_mode_choice_starts_each_seed_on_each_channel_from_reset_with_the_defaults():
    made = cases.choice_lanes()
    assert set(made) == {"long", "short"}
    for channel, lanes in made.items():
        assert [lane["seed"] for lane in lanes] == list(range(1, 193))
        assert all(lane["ppm"] == (300 if lane["seed"] % 2 else -300) for lane in lanes)
        assert all(lane["channel"] == channel and lane["walk"] is None for lane in lanes)
        built = cases.model_case(lanes[6])
        assert built.control is None and built.walk is None and built.mode_long is (channel == "long")
        assert built.core.sampler_seed == 7 and built.core.link.ppm == 300 and built.core.link.sj_uipp == 0.3
    names = [lane["name"] for lanes in made.values() for lane in lanes]
    assert len(set(names)) == len(names) == 384
    assert "board_choice_seed189" in names and "package_choice_seed192" in names


def test_a_model_job_checks_its_lanes(tmp_path):
    paths = {kind: tmp_path / f"{kind}.toml" for kind in figures.KINDS}
    lanes = cases.model_lanes(100)[:3]
    jobs.write(tmp_path / "job.json", jobs.MODEL, paths, lanes)
    built = jobs.build(jobs.read(tmp_path / "job.json"))
    assert [case.name for case in built] == [lane["name"] for lane in lanes]
    assert all(case.model_line and not case.trained for case in built)
    start, count = lanes[1], lanes[0]
    for bad in (dict(count, count_words=None), dict(count, count_words=0), dict(start, count_words=100),
                dict(start, walk=104), dict(start, walk=-1), dict(start, seed=0), dict(start, seed=True),
                dict(start, ppm="300"), dict(start, ppm=float("nan")), dict(start, extra=1),
                {key: value for key, value in start.items() if key != "ppm"}):
        with pytest.raises(checks.BenchError):
            jobs.write(tmp_path / "bad.json", jobs.MODEL, paths, [bad])


# LOG LINES
def test_a_model_line_reads_back():
    text = log([jobs.model_line("a_bringup", fields()), jobs.model_line("a_from_1", lock_start(1, lock_words=130))])
    found = jobs.parse_model(text, ["a_bringup", "a_from_1"])
    assert found["a_bringup"] == {key: float(value) for key, value in fields().items()}
    assert found["a_from_1"]["lock_words"] == 130 and found["a_from_1"]["walk"] == 1


@pytest.mark.parametrize("broken", [
    "model a_bringup walk=-1 state=5",
    "model a_bringup " + " ".join(f"{key}=1" for key in reversed(jobs.MODEL_FIELDS)),
    "model a_bringup " + " ".join(f"{key}={'x' if key == 'bits' else 1}" for key in jobs.MODEL_FIELDS),
    "model a_bringup " + " ".join(f"{key}={'inf' if key == 'wrong' else 1}" for key in jobs.MODEL_FIELDS),
])
def test_a_garbled_model_line_fails(broken):
    with pytest.raises(checks.BenchError):
        jobs.parse_model(log([broken]), ["a_bringup"])


def test_a_missing_repeated_or_unasked_lane_or_an_unfinished_log_fails():
    good = jobs.model_line("a_bringup", fields())
    with pytest.raises(checks.BenchError):
        jobs.parse_model(log([good]), ["a_bringup", "a_from_1"])
    with pytest.raises(checks.BenchError):
        jobs.parse_model(log([good, good]), ["a_bringup"])
    with pytest.raises(checks.BenchError):
        jobs.parse_model(log([good]), [])
    with pytest.raises(checks.BenchError):
        jobs.parse_model(log([good]).replace(checks.DONE, ""), ["a_bringup"])
    with pytest.raises(checks.BenchError):
        jobs.model_line("a_bringup", {key: 0 for key in jobs.MODEL_FIELDS[1:]})


# FIGURES
def test_the_figures_take_the_worst_start_the_fewest_bits_and_the_sum_of_errors():
    lines = {"a_bringup": fields(lock_words=66, bringup_words=1700, bits=10000000, wrong=2, track_ps=71.5,
                                 phase_ps=79.0),
             "b_bringup": fields(lock_words=130, bringup_words=1900, bits=10000016, wrong=3, track_ps=76.25,
                                 phase_ps=77.0),
             "a_from_1": lock_start(1, lock_words=194),
             "a_from_12": lock_start(12, lock_words=66)}
    for order in (list(lines), list(reversed(lines))):
        found = model.reduce({name: lines[name] for name in order})
        assert found["lock_us"] == (pytest.approx(194 * 0.008), "a_from_1")
        assert found["bringup_us"] == (pytest.approx(1900 * 0.008), "b_bringup")
        assert found["errors"] == (5, None)
        assert found["bits"] == (10000000, "a_bringup")
        assert found["track_error_ps"] == (76.25, "b_bringup")
        assert found["phase_error_ps"] == (79.0, "a_bringup")
        assert found["failed_starts"] == (0, None)


def test_a_start_that_never_locks_or_never_reaches_ready_cannot_pass():
    lines = {"a_bringup": fields(ready=-1, state=6, fail=4, lock_words=-1, bringup_words=-1, counted_words=0,
                                 bits=0, track_ps=0.0, phase_ps=0.0, failures=1),
             "b_bringup": fields(),
             "a_from_1": lock_start(1, lock_words=-1, failures=1)}
    found = model.reduce(lines)
    assert found["lock_us"][0] > 20.0 and found["lock_us"][0] == pytest.approx((2500 + 1) * 0.008)
    assert found["bits"] == (0, "a_bringup")
    assert found["bringup_us"][1] == "a_bringup" and found["bringup_us"][0] > 20.0
    assert found["failed_starts"] == (2, None)
    with pytest.raises(model.ModelError):
        model.reduce({"a_from_1": lock_start(1)})
    with pytest.raises(model.ModelError):
        model.reduce({})


def choice(ready=1700, fail=0, ctle_long=1, bringup_words=None):
    return fields(ready=ready, fail=fail, ctle_long=ctle_long, state=6 if fail else 5, count_words=64,
                  counted_words=64 if ready >= 0 else 0, bits=1024 if ready >= 0 else 0,
                  bringup_words=(ready if bringup_words is None else bringup_words) if ready >= 0 else -1)


def test_the_mode_choice_counts_a_fail_a_start_never_ready_and_the_other_channels_mode():
    channels = {"board_1": "long", "board_2": "long", "package_1": "short", "package_2": "short",
                "board_3": "long"}
    lines = {"board_1": choice(ready=1800), "board_2": choice(ctle_long=0, ready=2100),
             "package_1": choice(ctle_long=0, ready=1200), "package_2": choice(ctle_long=1, ready=1300),
             "board_3": choice(ready=-1, fail=3, ctle_long=-1)}
    for order in (list(lines), list(reversed(lines))):
        missed, names, slowest = model.choices({name: lines[name] for name in order}, channels)
        assert (missed, names, slowest) == (3, ["board_2", "board_3", "package_2"], 2100)
    good = {"board_1": choice(ready=1800), "package_1": choice(ctle_long=0, ready=2400)}
    assert model.choices(good, {"board_1": "long", "package_1": "short"}) == (0, [], 2400)
    never = {"board_1": choice(ready=-1, ctle_long=-1)}  # no FAIL, never READY
    assert model.choices(never, {"board_1": "long"}) == (1, ["board_1"], None)
    with pytest.raises(model.ModelError):
        model.choices({"board_1": choice()}, {"board_1": "long", "board_2": "long"})
    with pytest.raises(model.ModelError):
        model.choices({}, {})


def test_the_words_to_count_come_from_the_option_or_the_environment(monkeypatch):
    monkeypatch.delenv(model.COUNT_VARIABLE, raising=False)
    assert model.count_words() == 625000
    monkeypatch.setenv(model.COUNT_VARIABLE, "3000")
    assert model.count_words() == 3000 and model.count_words("500") == 500
    for bad in ("0", "-5", "many"):
        with pytest.raises(model.ModelError):
            model.count_words(bad)


def test_each_channels_eye_is_taken_in_its_own_mode():
    typical = bench_figures.load()
    found = model.eyes(typical)
    for name in figures.CHANNELS:
        eye = channel.eye_of(typical.pulse.pulses[(name, name)], typical.pulse.ui)[1]
        assert found[name] == (eye.height, eye.width)
    other = channel.eye_of(typical.pulse.pulses[("long", "short")], typical.pulse.ui)[1]
    assert found["long"][0] > other.height + 0.1


# MODEL CORE
def test_a_step_by_code_gives_the_same_words_as_a_step_by_controls():
    typical = bench_figures.load()
    chosen = [lane for lane in cases.model_lanes(10) if lane["walk"] is None][1:3]
    by_controls = Core(typical, [cases.model_case(lane).core for lane in chosen])
    by_code = Core(typical, [cases.model_case(lane).core for lane in chosen])
    rng = np.random.default_rng(5)
    code = np.array([5, 60])
    for _ in range(300):
        code = (code + rng.integers(-1, 2, size=2)) % CODES
        controls = [np.array([pack(rotator_map(int(each))[part]) for each in code]) for part in range(3)]
        first = by_controls.step(*controls, np.array([89, 90]), np.array([1, 0]))
        second = by_code.step_code(code, np.array([89, 90]), np.array([1, 0]))
        for name in ("d250", "pd_fine", "pd_coarse", "samples", "times", "sent", "phase", "track", "valid"):
            assert np.array_equal(getattr(first, name), getattr(second, name)), name


# ON THE RTL
def test_the_lean_count_gives_the_lines_of_the_full_path(tmp_path, monkeypatch):
    paths = figures.dump_all(bench_figures.load(), tmp_path / "figures")
    # two lanes that reach READY about 280 words apart, so that one waits in READY for the other's count
    chosen = [lane for lane in cases.model_lanes(400) if lane["walk"] is None][::3]
    job = jobs.write(tmp_path / "job.json", jobs.MODEL, paths, chosen)
    found = {}
    for lean in ("1", "0"):
        monkeypatch.setenv("LOGIC_BENCH_LEAN", lean)
        text = logic.run_cases(tmp_path / f"lean_{lean}", "icarus", words=2800, job=job)
        found[lean] = jobs.parse_model(text, [lane["name"] for lane in chosen])
        # the phase error's spread over the words judged in READY, from the info lines
        found[lean + "spread"] = re.findall(r"phase_ps [^,]+", text)
    assert found["1"] == found["0"] and found["1spread"] == found["0spread"] and len(found["1spread"]) == 2
    assert abs(found["1"]["board_plus300_bringup"]["ready"] - found["1"]["package_minus300_bringup"]["ready"]) > 100
    for fields in found["1"].values():
        assert fields["counted_words"] == 400 and fields["bits"] == 6400 and fields["failures"] == 0
