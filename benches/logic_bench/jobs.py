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
from model.transmitter import Link

HANDOFF, LINE_CODES, MODEL = "handoff", "line_codes", "model"
KINDS = (HANDOFF, LINE_CODES, MODEL)
NAME = re.compile(r"^[A-Za-z0-9_.+-]+$")
MODEL_KEYS = {"name", "channel", "delayline", "ppm", "walk", "seed", "count_words"}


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
