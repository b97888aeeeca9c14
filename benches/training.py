import dataclasses
import shutil
from pathlib import Path

import numpy as np

from benches import logic
from benches.logic_bench import checks, jobs, typical
from benches.logic_bench.cases import READY
from model import channel, clock
from model import figures as model_figures
from model.rotator_map import CODES

HANDOFF_WORDS = 4600  # a limit: bring-up takes about 1800 words, READY_WORDS more follow
LINE_WORDS = 1600  # a limit: the calibration hold, then DL_CAL's own time-out of 1250 words
READY_WORDS = 256  # words in READY over which the rotator's codes are counted
LEAST_READY_WORDS = 200


class TrainingError(ValueError):
    pass


@dataclasses.dataclass
class Trained:
    """What the real logic settled on for one channel of the model, started as the transistor lane starts."""

    channel: str
    ready: bool  # READY reached and held to the end
    fail_reason: int  # the sequencer's, 0 for none
    cal_fail_code: int  # dl_cal's, 0 for none
    dl_code: int  # delay-line code at the end
    rot_code: int  # most frequent rotator code over the words counted in READY, None if never READY
    histogram: dict  # rotator code: words in READY on it
    ctle_long: bool  # CTLE mode at READY, None if never READY
    bringup_us: float  # reset release to READY, None if never READY
    ready_words: int
    floor: int  # lowest delay-line code not known dead
    phase_mean: float  # data sampling instants less their bits' eye centres in READY, s
    phase_rms: float
    phase_low: float
    phase_high: float
    eye_centre: float  # middle of the model's eye at 0 V after a bit's launch, channel in the chosen mode, s
    taps: np.ndarray  # t1..t8 rises after ph0's rise of the same period at rot_code and dl_code, s
    aperture: float  # sampler aperture delay, which the model adds to each tap's rise, s
    remarks: list  # the logic bench's own checks that the lane missed, for reading only

    @property
    def mode(self):
        return None if self.ctle_long is None else ("long" if self.ctle_long else "short")


@dataclasses.dataclass
class LineCode:
    """The code that the logic's calibration found on the model of one line."""

    code: int  # calibration result (the delay-line code when done)
    done: bool
    fail_code: int  # dl_cal's fail code, 0 for none
    floor: int  # lowest code not known dead
    dl_code: int  # the code register when DL_CAL ended
    remarks: list


def most_frequent(histogram):
    """The code with the most words; a tie goes to the code nearest the histogram's circular mean."""
    if not histogram:
        return None
    codes = np.array(sorted(histogram))
    counts = np.array([histogram[code] for code in codes], dtype=float)
    best = codes[counts == counts.max()]
    if best.size == 1:
        return int(best[0])
    angle = np.angle(np.sum(counts * np.exp(2j * np.pi * codes / CODES)))
    mean = np.mod(angle / (2 * np.pi) * CODES, CODES)
    distance = np.abs(np.mod(best - mean + CODES / 2, CODES) - CODES / 2)
    return int(best[np.argmin(distance)])


def tap_times(figures, line, rot_code, dl_code):
    """Rises of t1..t8 after ph0's rise, s, for ROT_CODE and DL_CODE, as the model's core places them."""
    delay_line = clock.DelayLine(line)
    fixed, slope = delay_line.tap_terms()
    return figures.rotator.phase[rot_code] + fixed + delay_line.delay[dl_code] * slope


def _run(work, kind, figure_paths, lanes, ready_words, words):
    job = jobs.write(work / "job.json", kind, figure_paths, lanes, ready_words)
    try:
        text = logic.run_cases(work / "bench", "icarus", words=words, job=job)
        return checks.parse_log(text)[0], checks.parse_trained(text)
    except checks.BenchError as error:
        raise TrainingError(f"{kind}: {error}") from None


def _lanes_of(found, trained, names):
    missing = [name for name in names if name not in trained]
    if missing or set(trained) != set(names):
        raise TrainingError(f"the log gives no trained line for {', '.join(missing) or 'some lane'}")
    return {name: (trained[name][0], trained[name][1], found.get(name, [])) for name in names}


def _fresh(work):
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    return work


def handoff(work, figures, channels=("long", "short"), words=HANDOFF_WORDS):
    """The real logic on the model of FIGURES, one lane a channel in one Icarus run in WORK, from reset release
    to READY_WORDS into READY: {channel: Trained}. TrainingError when the run or its log fails."""
    if not channels or len(set(channels)) != len(channels) or any(c not in model_figures.CHANNELS for c in channels):
        raise TrainingError(f"channels must be distinct ones of {', '.join(model_figures.CHANNELS)}")
    work = _fresh(work)
    paths = model_figures.dump_all(figures, work / "figures")
    lanes = [{"name": name, "channel": name, "delayline": None} for name in channels]
    found, trained = _run(work, jobs.HANDOFF, paths, lanes, READY_WORDS, words)

    # CODES AND THE MODEL'S SAMPLING
    responses = {}
    result = {}
    for name, (fields, histogram, remarks) in _lanes_of(found, trained, list(channels)).items():
        ready = fields["ready"] >= 0 and int(fields["state"]) == READY
        counted = sum(histogram.values())
        if ready and counted < LEAST_READY_WORDS:
            raise TrainingError(f"{name}: {counted} words counted in READY, at least {LEAST_READY_WORDS} needed")
        rot_code = most_frequent(histogram) if ready else None
        ctle_long = bool(fields["ctle_long"]) if fields["ctle_long"] >= 0 else None
        dl_code = int(fields["dl_code"])
        key = (name, "long" if ctle_long is None or ctle_long else "short")
        if key not in responses:
            responses[key] = float(channel.eye_of(figures.pulse.pulses[key], figures.pulse.ui)[0])
        taps = tap_times(figures, figures.delayline, rot_code, dl_code) if rot_code is not None else \
            np.full(clock.TAPS, np.nan)
        result[name] = Trained(
            channel=name, ready=ready, fail_reason=int(fields["fail"]), cal_fail_code=int(fields["cal_fail_code"]),
            dl_code=dl_code, rot_code=rot_code, histogram=dict(histogram), ctle_long=ctle_long,
            bringup_us=fields["bringup_words"] * checks.WORD_NS / 1000 if fields["ready"] >= 0 else None,
            ready_words=int(fields["ready_words"]), floor=int(fields["floor"]),
            phase_mean=fields["phase_mean_ps"] * 1e-12, phase_rms=fields["phase_rms_ps"] * 1e-12,
            phase_low=fields["phase_low_ps"] * 1e-12, phase_high=fields["phase_high_ps"] * 1e-12,
            eye_centre=responses[key], taps=taps, aperture=figures.sampler.aperture, remarks=list(remarks))
    return result


def line_codes(work, lines, figures=None, words=LINE_WORDS):
    """The logic's DL_CAL on the model of each line of LINES {name: DelayLineFigures}, one lane a line in one
    Icarus run in WORK, each ending when DL_CAL ends: {name: LineCode}. TrainingError when the run or its log
    fails.

    The lanes' data path runs on FIGURES (the logic bench's typical figures by default), each lane's clock on its
    own line. That is sound because DL_CAL reads only pd_fine, pd_coarse and t9_div, which the model makes from
    the lane's own delay-line figures, and the lane's clk250, which stops only where that line passes no edge to
    t8: the demux words, and so the channel, the rotator and the samplers, reach no part of the calibration,
    and the rotator holds its reset code until MODE.
    """
    if not lines:
        raise TrainingError("no line to calibrate")
    work = _fresh(work)
    figures = figures or typical.load()
    paths = model_figures.dump_all(figures, work / "figures")
    lanes = []
    for name, line in lines.items():
        path = work / "lines" / f"{name}.toml"
        try:
            model_figures.dump(line, path)
        except model_figures.FigureError as error:
            raise TrainingError(f"line {name}: {error}") from None
        lanes.append({"name": name, "channel": "long", "delayline": path})
    try:
        jobs.check({"kind": jobs.LINE_CODES, "figures": paths, "lanes": lanes})
    except checks.BenchError as error:
        raise TrainingError(str(error)) from None
    found, trained = _run(work, jobs.LINE_CODES, paths, lanes, 0, words)
    result = {}
    for name, (fields, _, remarks) in _lanes_of(found, trained, list(lines)).items():
        result[name] = LineCode(code=int(fields["cal"]), done=bool(fields["cal_done"]),
                                fail_code=int(fields["cal_fail_code"]), floor=int(fields["floor"]),
                                dl_code=int(fields["dl_code"]), remarks=list(remarks))
    return result
