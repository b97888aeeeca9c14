import json
import re
from pathlib import Path

from benches.logic_bench import cases as bench_cases
from benches.logic_bench.checks import BenchError
from model import figures as model_figures
from model.core import Case
from model.transmitter import Link

HANDOFF, LINE_CODES = "handoff", "line_codes"
KINDS = (HANDOFF, LINE_CODES)
NAME = re.compile(r"^[A-Za-z0-9_.+-]+$")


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
    if job["kind"] == HANDOFF and job.get("ready_words", 0) < 1:
        raise BenchError("a hand-off needs words in READY")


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
    when DL_CAL does.
    """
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
