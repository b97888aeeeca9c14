import dataclasses
import json
import math
import re
from pathlib import Path

from benches.logic_bench import cases as bench_cases
from benches.logic_bench import checks
from benches.logic_bench.checks import BenchError
from model import figures as model_figures
from model.core import Case
from model.rotator_map import CODES as ROTATOR_CODES
from model.transmitter import UI, Link

HANDOFF, LINE_CODES, MODEL, TRIALS = "handoff", "line_codes", "model", "trials"
KINDS = (HANDOFF, LINE_CODES, MODEL, TRIALS)
NAME = re.compile(r"^[A-Za-z0-9_.+-]+$")
MODEL_KEYS = {"name", "channel", "delayline", "ppm", "walk", "seed", "count_words"}
TRIAL_KEYS = {"name", "channel", "delayline", "ppm", "seed", "count_words", "sj_uipp", "sj_hz", "ramp_words",
              "shifts_ui", "record", "force_mode", "stop_on_error"}


def write(path, kind, figure_paths, lanes, ready_words=0):
    """A job file for the bench: KIND, the data path's figure files {kind: path}, and LANES, each
    {"name", "channel", "delayline": a delay-line figure file or None}."""
    job = {"kind": kind, "figures": {key: str(value) for key, value in figure_paths.items()},
           "lanes": [dict(lane, delayline=None if lane.get("delayline") is None else str(lane["delayline"]))
                     for lane in lanes],
           "ready_words": int(ready_words)}
    check(job)
    Path(path).write_text(json.dumps(job, indent=1) + "\n")
    return Path(path)


def check(job):
    if not isinstance(job, dict) or job.get("kind") not in KINDS:
        raise BenchError(f"a job must be one of {', '.join(KINDS)}")
    if set(job.get("figures", {})) != set(model_figures.KINDS):
        raise BenchError("a job names one figure file of each kind")
    lanes = job.get("lanes")
    if not isinstance(lanes, list) or not lanes:
        raise BenchError("a job needs one lane or more")
    names = [lane.get("name") for lane in lanes]
    if any(not isinstance(name, str) or not NAME.match(name) for name in names) or len(set(names)) != len(names):
        raise BenchError(f"lane names must be distinct words: {names}")
    for lane in lanes:
        if lane.get("channel") not in model_figures.CHANNELS:
            raise BenchError(f"lane {lane['name']}: no channel {lane.get('channel')!r}")
        if job["kind"] == MODEL:
            check_model_lane(lane)
        if job["kind"] == TRIALS:
            check_trial_lane(lane)
    if job["kind"] == TRIALS and len({json.dumps(lane["shifts_ui"]) for lane in lanes
                                      if lane["shifts_ui"] is not None}) > 1:
        raise BenchError("the lanes of a job of trials take their data samples at one set of shifts")
    if job["kind"] == HANDOFF and job.get("ready_words", 0) < 1:
        raise BenchError("a hand-off needs words in READY")


def check_model_lane(lane):
    """A model bench lane: a start from reset (walk None) with words to count, or a lock start from a walked
    rotator code with none, each at a frequency offset and with a seed of its own."""
    name = lane["name"]
    if set(lane) != MODEL_KEYS:
        raise BenchError(f"lane {name}: a model lane holds {', '.join(sorted(MODEL_KEYS))}")
    if lane["delayline"] is not None:
        raise BenchError(f"lane {name}: a model lane runs on the job's own delay line")
    ppm, walk, seed, count = lane["ppm"], lane["walk"], lane["seed"], lane["count_words"]
    if isinstance(ppm, bool) or not isinstance(ppm, (int, float)) or not math.isfinite(ppm) or abs(ppm) > 1000:
        raise BenchError(f"lane {name}: frequency offset {ppm!r} ppm")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise BenchError(f"lane {name}: seed {seed!r}")
    if walk is None:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise BenchError(f"lane {name}: a start from reset needs words to count, not {count!r}")
    elif isinstance(walk, bool) or not isinstance(walk, int) or not 0 <= walk < ROTATOR_CODES or count is not None:
        raise BenchError(f"lane {name}: a lock start walks to a rotator code and counts no words")


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _count(value):
    return not isinstance(value, bool) and isinstance(value, int) and value >= 1


def check_trial_lane(lane):
    """A trial: a start from reset counting words after READY, at a frequency offset and a sinusoidal jitter of
    its own, held off until READY and ramped in over RAMP_WORDS or on from reset when None, with its data samples
    also taken at SHIFTS_UI (rising, within a UI either way) or not when None."""
    name = lane["name"]
    if set(lane) != TRIAL_KEYS:
        raise BenchError(f"lane {name}: a trial holds {', '.join(sorted(TRIAL_KEYS))}")
    if lane["delayline"] is not None:
        raise BenchError(f"lane {name}: a trial runs on the job's own delay line")
    if not _number(lane["ppm"]) or abs(lane["ppm"]) > 1000:
        raise BenchError(f"lane {name}: frequency offset {lane['ppm']!r} ppm")
    if not _count(lane["seed"]) or not _count(lane["count_words"]):
        raise BenchError(f"lane {name}: seed {lane['seed']!r} or words to count {lane['count_words']!r}")
    if not _number(lane["sj_uipp"]) or lane["sj_uipp"] < 0 or not _number(lane["sj_hz"]) or lane["sj_hz"] <= 0:
        raise BenchError(f"lane {name}: sinusoidal jitter {lane['sj_uipp']!r} UIpp at {lane['sj_hz']!r} Hz")
    if lane["ramp_words"] is not None and not _count(lane["ramp_words"]):
        raise BenchError(f"lane {name}: jitter ramp of {lane['ramp_words']!r} words")
    shifts = lane["shifts_ui"]
    if shifts is not None and (not isinstance(shifts, list) or not shifts or not all(map(_number, shifts))
                               or any(b <= a for a, b in zip(shifts, shifts[1:])) or max(map(abs, shifts)) > 1):
        raise BenchError(f"lane {name}: shifts {shifts!r} must rise and lie within a UI either way")
    if any(not isinstance(lane[key], bool) for key in ("record", "force_mode", "stop_on_error")):
        raise BenchError(f"lane {name}: record, force_mode and stop_on_error are true or false")


def trial_case(lane):
    """The BenchCase of a trial lane: the lane's noise, the channel's mode chosen by the sequencer or forced."""
    long_mode = lane["channel"] == "long"
    core = bench_cases.seeded(lane["seed"], lane["channel"], offset=0, ppm=lane["ppm"], sj_uipp=lane["sj_uipp"],
                              sj_hz=lane["sj_hz"])
    control = None
    if lane["force_mode"]:
        control = bench_cases.MODE_FORCE | (bench_cases.MODE_LONG if long_mode else 0) | bench_cases.PRBS_FAIL
    shifts = None if lane["shifts_ui"] is None else tuple(shift * UI for shift in lane["shifts_ui"])
    return bench_cases.BenchCase(lane["name"], core, control=control, mode_long=long_mode,
                                 count_words=lane["count_words"],
                                 ready_words=lane["count_words"] + bench_cases.COUNT_AFTER,
                                 model_line=True, record=lane["record"], shifts=shifts,
                                 jitter_ramp=lane["ramp_words"], stop_on_error=lane["stop_on_error"])


def read(path):
    try:
        job = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"job file {path}: {error}") from None
    check(job)
    return job


def figures(job):
    """The data path's figures of JOB."""
    try:
        return model_figures.load(job["figures"])
    except model_figures.FigureError as error:
        raise BenchError(str(error)) from None


def build(job):
    """One bench case a lane of JOB, each marked to write its trained line.

    A hand-off lane runs as the transistor lane does: 0 ppm, no sinusoidal or random jitter, no supply
    noise, every sampler without offset and no tap mismatch. It starts from reset with the registers'
    defaults, so the sequencer chooses the mode, and it ends READY_WORDS into READY. A line-code lane ends
    when DL_CAL does. A model lane carries the lane's noise and jitter (benches.logic_bench.cases.model_case).
    """
    if job["kind"] == MODEL:
        return [dataclasses.replace(bench_cases.model_case(lane), model_line=True) for lane in job["lanes"]]
    if job["kind"] == TRIALS:
        return [trial_case(lane) for lane in job["lanes"]]
    made = []
    for number, lane in enumerate(job["lanes"], start=1):
        core = Case(channel=lane["channel"], sampler_seed=number, mismatch_seed=number, noise_seed=number,
                    supply_seed=number, supply_noise=False, sampler_offsets=False, tap_mismatch=False,
                    link=Link(rj_rms=0.0, jitter_seed=number))
        if lane.get("delayline") is not None:
            try:
                core.delayline = model_figures.load_delayline(lane["delayline"])
            except model_figures.FigureError as error:
                raise BenchError(str(error)) from None
        if job["kind"] == HANDOFF:
            made.append(bench_cases.BenchCase(lane["name"], core, ready_words=job["ready_words"], trained=True))
        else:
            made.append(bench_cases.BenchCase(lane["name"], core, until="cal", trained=True))
    return made


# MODEL LINES
MODEL_FIELDS = ("walk", "state", "fail", "ready", "lock_words", "bringup_words", "ctle_long", "count_words",
                "counted_words", "bits", "wrong", "track_ps", "phase_ps", "left_ready", "prbs_errors", "failures")
MODEL_LINE = re.compile(r"^model (\S+)((?: \w+=-?[0-9.e+-]+)+)$")


def model_line(name, fields):
    """What model lane NAME gave: FIELDS {name: number}, -1 for a start, word or mode that never came."""
    missing = [key for key in MODEL_FIELDS if key not in fields]
    if missing:
        raise BenchError(f"model line of {name} lacks {', '.join(missing)}")
    return f"model {name} " + " ".join(f"{key}={fields[key]:.6g}" if isinstance(fields[key], float)
                                       else f"{key}={int(fields[key])}" for key in MODEL_FIELDS)


def parse_model(text, names):
    """{name: fields} from the model lines of a finished log, one for each of NAMES; BenchError when a line is
    garbled, repeated, lacks a field or a lane, or names a lane not asked for."""
    checks.parse_log(text)
    found = {}
    for line in (line.strip() for line in text.splitlines()):
        if not line.startswith("model "):
            continue
        match = MODEL_LINE.match(line)
        if not match or match.group(1) in found:
            raise BenchError(f"garbled or repeated model line: {line!r}")
        pairs = [item.split("=") for item in match.group(2).split()]
        if [key for key, _ in pairs] != list(MODEL_FIELDS):
            raise BenchError(f"model line of {match.group(1)} holds {[key for key, _ in pairs]}")
        try:
            fields = {key: float(value) for key, value in pairs}
        except ValueError:
            raise BenchError(f"model line with a value that is not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in fields.values()):
            raise BenchError(f"model line with a value that is not finite: {line!r}")
        found[match.group(1)] = fields
    missing = [name for name in names if name not in found]
    extra = sorted(set(found) - set(names))
    if missing or extra:
        raise BenchError(f"model lines missing for {', '.join(missing) or 'no lane'}, not asked for "
                         f"{', '.join(extra) or 'none'}")
    return found


# SHIFTED LINES
SHIFTED_FIELDS = ("shift_ps", "bits", "wrong", "log10_tail", "least_mv")
SHIFTED_LINE = re.compile(r"^shifted (\S+) (\d+)((?: \w+=-?[0-9.e+-]+)+)$")


def shifted_line(name, number, fields):
    """The count of lane NAME's data samples at its shift NUMBER: FIELDS {name: number}, log10_tail being the
    log of the summed tail probabilities."""
    missing = [key for key in SHIFTED_FIELDS if key not in fields]
    if missing:
        raise BenchError(f"shifted line of {name} lacks {', '.join(missing)}")
    return f"shifted {name} {int(number)} " + " ".join(
        f"{key}={fields[key]:.9g}" if isinstance(fields[key], float) else f"{key}={int(fields[key])}"
        for key in SHIFTED_FIELDS)


def parse_shifted(text, names):
    """{name: [fields of each shift, in order]} from the shifted lines of a finished log, for each of NAMES;
    BenchError when a line is garbled, repeated, out of order or not finite, or a lane is missing or not asked
    for."""
    checks.parse_log(text)
    found = {}
    for line in (line.strip() for line in text.splitlines()):
        if not line.startswith("shifted "):
            continue
        match = SHIFTED_LINE.match(line)
        if not match:
            raise BenchError(f"garbled shifted line: {line!r}")
        name, number = match.group(1), int(match.group(2))
        pairs = [item.split("=") for item in match.group(3).split()]
        if [key for key, _ in pairs] != list(SHIFTED_FIELDS):
            raise BenchError(f"shifted line of {name} holds {[key for key, _ in pairs]}")
        try:
            fields = {key: float(value) for key, value in pairs}
        except ValueError:
            raise BenchError(f"shifted line with a value that is not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in fields.values()):
            raise BenchError(f"shifted line with a value that is not finite: {line!r}")
        rows = found.setdefault(name, [])
        if number != len(rows):
            raise BenchError(f"shifted line {number} of {name} out of order or repeated")
        rows.append(fields)
    missing = [name for name in names if name not in found]
    extra = sorted(set(found) - set(names))
    if missing or extra:
        raise BenchError(f"shifted lines missing for {', '.join(missing) or 'no lane'}, not asked for "
                         f"{', '.join(extra) or 'none'}")
    return found
