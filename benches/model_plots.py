import argparse
import dataclasses
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy import special

from benches import logic, model, spice
from benches.logic_bench import bench as logic_bench
from benches.logic_bench import cases as bench_cases
from benches.logic_bench import checks, jobs
from model import figures as model_figures
from model.transmitter import UI

ROOT = Path(__file__).resolve().parents[1]
STATE_NAMES = ("RESET", "DL_CAL", "MODE", "LOCK", "PRBS_CHECK", "READY", "FAIL")
FIELDS_AFTER = bench_cases.COUNT_AFTER + len(logic_bench.FINAL_READS) + model.MARGIN_WORDS

# TRAINING TRACE
# The model bench's own start from reset on the board trace: +300 ppm with 0.3 UIpp of sinusoidal jitter at
# 1 MHz, random jitter, supply noise, sampler noise and offsets, lane seed 1.
TRACE = {"channel": "long", "ppm": 300, "seed": 1, **bench_cases.SJ}
TRACE_READY_WORDS = 300

# BATHTUB
# The same lane, its data samples taken again at 81 shifts across the UI, and 10^7 bits counted at each.
BATHTUB_SHIFTS_UI = tuple(round(-0.5 + step / 80, 6) for step in range(81))
BATHTUB_WORDS = 625000
RATES = (1e-6, 1e-9, 1e-12, 1e-15)  # error rates at which the estimate's opening is given
PLOT_FLOOR = 1e-18  # the plot's least rate; the estimate runs far below it at the eye's centre

# JITTER TOLERANCE
# Each trial starts from reset with the mode forced to its channel's and no sinusoidal jitter, which ramps in
# from READY over RAMP_WORDS; the count runs from READY through the ramp and TRIAL_WORDS at full amplitude.
FREQUENCIES = (1e5, 1e6, 3e6, 1e7)
BRACKET_UIPP = (0.05, 40.0)  # at 100 kHz the loop's slew allows about 13 UIpp, so the top lies three times higher
STEPS = 8  # a bracket of 800 to one left 2.7 % wide
RAMP_WORDS = 2500  # two periods at 100 kHz
TRIAL_WORDS = 62500  # 10^6 bits
TRIAL_NAME = re.compile(r"^(board|package)_(plus|minus)300_sj(\d+)k$")


class PlotError(ValueError):
    pass


# LANES OF THE JOBS

def lane(name, channel, ppm, seed, count_words, sj_uipp=0.0, sj_hz=1e6, ramp_words=None, shifts_ui=None,
         record=False, force_mode=False, stop_on_error=False):
    return {"name": name, "channel": channel, "delayline": None, "ppm": ppm, "seed": seed, "count_words": count_words,
            "sj_uipp": sj_uipp, "sj_hz": sj_hz, "ramp_words": ramp_words,
            "shifts_ui": None if shifts_ui is None else list(shifts_ui), "record": record, "force_mode": force_mode,
            "stop_on_error": stop_on_error}


def trace_lane():
    return lane("board_plus300_bringup", TRACE["channel"], TRACE["ppm"], TRACE["seed"], TRACE_READY_WORDS,
                TRACE["sj_uipp"], TRACE["sj_hz"], record=True)


def bathtub_lane(words=BATHTUB_WORDS):
    return lane("board_plus300_bathtub", TRACE["channel"], TRACE["ppm"], TRACE["seed"], words, TRACE["sj_uipp"],
                TRACE["sj_hz"], shifts_ui=BATHTUB_SHIFTS_UI)


def trial_name(place, ppm, frequency):
    return f"{place}_{'plus' if ppm > 0 else 'minus'}{abs(ppm)}_sj{round(frequency / 1e3)}k"


def trial_keys():
    """(name, channel, ppm, frequency) of every trial, each frequency with the model bench's four cases."""
    return [(trial_name(place, ppm, frequency), channel, ppm, frequency)
            for frequency in FREQUENCIES for place, channel, ppm in bench_cases.MODEL_CASES]


def trial_lanes(amplitudes, words=TRIAL_WORDS, ramp=RAMP_WORDS):
    """One lane a trial at AMPLITUDES {name: UIpp}, each with a seed of its own that stays from step to step."""
    made = []
    for seed, (name, channel, ppm, frequency) in enumerate(trial_keys(), start=1):
        if name not in amplitudes:
            continue
        made.append(lane(name, channel, ppm, seed, ramp + words, float(amplitudes[name]), frequency, ramp_words=ramp,
                         force_mode=True, stop_on_error=True))
    if len(made) != len(amplitudes):
        raise PlotError(f"no trial named {sorted(set(amplitudes) - {item['name'] for item in made})}")
    return made


# RUNS OF THE LOGIC ON THE MODEL

def run_job(work, paths, lanes, simulator, words):
    """One cocotb run of LANES (a job of trials) in WORK: (log text, CPU seconds)."""
    work.mkdir(parents=True, exist_ok=True)
    job = jobs.write(work / "job.json", jobs.TRIALS, paths, lanes)
    before = logic.cpu_seconds()
    text = logic.run_cases(work / "bench", simulator, words=words, job=job,
                           optimise=model.COUNT_OPTIMISE if simulator == "verilator" else logic.VERILATOR_OPTIMISE)
    (work / "logic_bench.log").write_text(text)
    return text, logic.cpu_seconds() - before


def limit(count_words):
    return model.BRINGUP_LIMIT + count_words + FIELDS_AFTER


def reached(fields, name, long_mode=None):
    """FIELDS of a model line, checked to have reached READY in the right mode and counted every word."""
    if fields["ready"] < 0:
        raise PlotError(f"{name} never reached READY (state {int(fields['state'])}, fail reason {int(fields['fail'])})")
    if long_mode is not None and fields["ctle_long"] != int(long_mode):
        raise PlotError(f"{name} reached READY in the wrong mode")
    if fields["counted_words"] != fields["count_words"] or fields["left_ready"] >= 0:
        raise PlotError(f"{name} counted {int(fields['counted_words'])} of {int(fields['count_words'])} words in "
                        f"READY")
    return fields


# RECORD

def read_record(path):
    """The record file of a traced lane as {field: array}; PlotError when it is missing, garbled or empty."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"record {path}: {error}") from None
    lines = text.splitlines()
    if not lines or lines[0].split()[1:] != list(logic_bench.RECORD_FIELDS) or lines[0].split()[0] != "#":
        raise PlotError(f"record {path}: no header of {', '.join(logic_bench.RECORD_FIELDS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        values = line.split()
        if len(values) != len(logic_bench.RECORD_FIELDS):
            raise PlotError(f"record {path} line {number}: {len(values)} values")
        try:
            rows.append([float(value) for value in values])
        except ValueError:
            raise PlotError(f"record {path} line {number}: a value that is not a number") from None
    if len(rows) < 2:
        raise PlotError(f"record {path}: fewer than two words")
    table = np.array(rows)
    words = table[:, 0]
    if np.any(np.diff(words) != 1) or words[0] != 0:
        raise PlotError(f"record {path}: words not consecutive from 0")
    states = table[:, 1]
    if np.any((states < 0) | (states >= len(STATE_NAMES)) | (states != np.round(states))):
        raise PlotError(f"record {path}: a state outside 0..{len(STATE_NAMES) - 1}")
    return {name: table[:, index] for index, name in enumerate(logic_bench.RECORD_FIELDS)}


# BATHTUB

@dataclasses.dataclass
class Bathtub:
    shifts: np.ndarray  # UI from the data samplers' own instants
    bits: np.ndarray  # counted at each shift
    wrong: np.ndarray  # wrong decisions counted
    log10_estimate: np.ndarray  # log10 of the mean tail probability over the samples


def bathtub_of(rows, shifts_ui):
    """The Bathtub of a lane's shifted lines ROWS (jobs.parse_shifted), taken at SHIFTS_UI."""
    if len(rows) != len(shifts_ui):
        raise PlotError(f"{len(rows)} shifted lines for {len(shifts_ui)} shifts")
    shifts = np.array(shifts_ui, dtype=float)
    given = np.array([row["shift_ps"] for row in rows]) * 1e-12 / UI
    if np.max(np.abs(given - shifts)) > 1e-6:
        raise PlotError("the shifted lines do not lie at the shifts asked for")
    bits = np.array([row["bits"] for row in rows])
    if np.any(bits < 1):
        raise PlotError("a shift counted no bit")
    wrong = np.array([row["wrong"] for row in rows])
    if np.any((wrong < 0) | (wrong > bits)):
        raise PlotError("a shift counted more wrong bits than bits")
    estimate = np.array([row["log10_tail"] for row in rows]) - np.log10(bits)
    return Bathtub(shifts, bits, wrong, estimate)


def mean_tail(margins, sigma):
    """log10 of the mean over MARGINS (V, positive on the right side of the threshold) of the Gaussian tail
    probability of noise SIGMA (V rms): the estimate's own sum, for a check of the bench's."""
    margins = np.asarray(margins, dtype=float).ravel()
    if not margins.size or sigma <= 0:
        raise PlotError("no margin or no noise")
    return float((special.logsumexp(special.log_ndtr(-margins / sigma)) - math.log(margins.size)) / math.log(10))


def q_scale(log10_rate):
    """The Gaussian argument whose tail probability is 10^LOG10_RATE."""
    return -special.ndtri_exp(np.asarray(log10_rate, dtype=float) * math.log(10))


def opening(tub, rate):
    """(left, right) shifts (UI) where the estimate crosses RATE on either side of its least value, interpolated
    on the Q scale between the shifts taken; PlotError when a side never rises to RATE within the shifts."""
    level = q_scale(math.log10(rate))
    scale = q_scale(tub.log10_estimate)
    middle = int(np.argmax(scale))
    if scale[middle] < level:
        raise PlotError(f"the estimate never falls to {rate:g}")
    ends = []
    for direction in (-1, 1):
        index = middle
        while 0 <= index + direction < scale.size and scale[index + direction] >= level:
            index += direction
        outer = index + direction
        if not 0 <= outer < scale.size:
            raise PlotError(f"the estimate stays below {rate:g} to the end of the shifts")
        inner_value, outer_value = scale[index], scale[outer]
        share = (inner_value - level) / (inner_value - outer_value)
        ends.append(tub.shifts[index] + share * (tub.shifts[outer] - tub.shifts[index]))
    return ends[0], ends[1]


def clean_span(tub):
    """(left, right) shifts (UI) of the widest run of shifts around the least estimate that counted no error."""
    middle = int(np.argmin(tub.log10_estimate))
    if tub.wrong[middle]:
        raise PlotError("errors counted at the eye's centre")
    left = right = middle
    while left > 0 and tub.wrong[left - 1] == 0:
        left -= 1
    while right < tub.shifts.size - 1 and tub.wrong[right + 1] == 0:
        right += 1
    return tub.shifts[left], tub.shifts[right]


# JITTER TOLERANCE SEARCH

@dataclasses.dataclass
class Tolerance:
    passed: float  # largest amplitude passed, UIpp, None when none did
    failed: float  # least amplitude failed, None when none did
    tried: list  # (amplitude, passed) in order


def search(trial, names, low=BRACKET_UIPP[0], high=BRACKET_UIPP[1], steps=STEPS):
    """Geometric bisection of each of NAMES between LOW and HIGH (UIpp) over STEPS calls of TRIAL, which takes
    {name: amplitude} and returns {name: passed}: {name: Tolerance}. The ends of the bracket are not tried."""
    if not 0 < low < high or steps < 1 or not names:
        raise PlotError("a search needs names, 0 < low < high and a step")
    lower, upper = dict.fromkeys(names, low), dict.fromkeys(names, high)
    found = {name: Tolerance(None, None, []) for name in names}
    for _ in range(steps):
        trying = {name: math.sqrt(lower[name] * upper[name]) for name in names}
        outcome = trial(trying)
        if set(outcome) != set(names):
            raise PlotError(f"a trial step judged {sorted(outcome)}, not {sorted(names)}")
        for name in names:
            passed = outcome[name]
            if not isinstance(passed, (bool, np.bool_)):
                raise PlotError(f"trial {name}: {passed!r} is neither pass nor fail")
            found[name].tried.append((trying[name], bool(passed)))
            if passed:
                lower[name] = trying[name]
                found[name].passed = trying[name]
            else:
                upper[name] = trying[name]
                found[name].failed = trying[name]
    return found


def least_by_frequency(found):
    """{frequency: (least amplitude passed, the trial that gave it)} over the cases of each frequency, from
    {trial name: Tolerance}; a case that passed no step gives 0."""
    table = {}
    for name, tolerance in found.items():
        match = TRIAL_NAME.match(name)
        if not match:
            raise PlotError(f"trial name {name!r}")
        frequency = int(match.group(3)) * 1e3
        value = tolerance.passed if tolerance.passed is not None else 0.0
        if frequency not in table or value < table[frequency][0]:
            table[frequency] = (value, name)
    return dict(sorted(table.items()))


def judge_trials(text, names):
    """({name: passed}, {name: model line fields}, {name: the bench's own failures}) from a step's log. A trial
    passes with no wrong bit over every word planned, in READY throughout; the bench's other checks, such as the
    lock flag's, are given beside it and decide nothing. PlotError when a trial never reached READY, which no
    jitter reaches."""
    lines = jobs.parse_model(text, names)
    reasons = checks.parse_log(text)[0]
    outcome = {}
    for name, fields in lines.items():
        if fields["ready"] < 0:
            raise PlotError(f"trial {name} never reached READY, before its jitter ramped in")
        outcome[name] = bool(fields["wrong"] == 0 and fields["counted_words"] == fields["count_words"]
                             and fields["left_ready"] < 0)
    return outcome, lines, {name: reasons.get(name, []) for name in names}


# BENCHES

def measure(ctx):
    from benches import blocks

    figures, cpu, notes = blocks.measure_parts(ctx)
    for line in blocks.summary(figures, cpu, notes):
        print(line)
    run = figures.pulse.run
    return figures, {"corner": ctx.corner, "temperature": ctx.temp, "commit": run.commit, "netlist": run.netlist}


def write_json(path, data):
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def trace_bench(ctx, figures, run):
    work = ctx.dir / "trace"
    paths = model_figures.dump_all(figures, work / "figures")
    chosen = trace_lane()
    text, cpu = run_job(work, paths, [chosen], model.LOCK_SIMULATOR, limit(TRACE_READY_WORDS))
    fields = reached(jobs.parse_model(text, [chosen["name"]])[chosen["name"]], chosen["name"], True)
    record = read_record(work / "bench" / f"record_{chosen['name']}.txt")
    (ctx.dir / "record.txt").write_text((work / "bench" / f"record_{chosen['name']}.txt").read_text())
    write_json(ctx.dir / "trace.json", {"run": run, "lane": chosen, "fields": fields, "cpu_logic_s": cpu})
    print(f"bringup_us = {fields['bringup_words'] * checks.WORD_NS / 1000:.3f}")
    print(f"record_words = {record['word'].size}")
    print(f"cpu_logic_s = {cpu:.1f}")


def bathtub_bench(ctx, figures, run, words):
    work = ctx.dir / "bathtub"
    paths = model_figures.dump_all(figures, work / "figures")
    chosen = bathtub_lane(words)
    text, cpu = run_job(work, paths, [chosen], model.COUNT_SIMULATOR, limit(words))
    name = chosen["name"]
    fields = reached(jobs.parse_model(text, [name])[name], name, True)
    tub = bathtub_of(jobs.parse_shifted(text, [name])[name], BATHTUB_SHIFTS_UI)
    left, right = clean_span(tub)
    print(f"bits_per_shift = {int(tub.bits.min())}")
    print(f"clean_span_ui = {right - left:.4f}")
    openings = {}
    for rate in RATES:
        low, high = opening(tub, rate)
        openings[f"{rate:g}"] = [low, high]
        print(f"opening_{-round(math.log10(rate))}_ui = {high - low:.4f}")
    print(f"wrong_at_centre = {int(tub.wrong[np.argmin(tub.log10_estimate)])}")
    print(f"cpu_logic_s = {cpu:.1f}")
    write_json(ctx.dir / "bathtub.json", {
        "run": run, "lane": chosen, "fields": fields, "cpu_logic_s": cpu, "shifts_ui": tub.shifts.tolist(),
        "bits": tub.bits.tolist(), "wrong": tub.wrong.tolist(), "log10_estimate": tub.log10_estimate.tolist(),
        "clean_span_ui": [left, right], "openings_ui": openings})


def jitter_bench(ctx, figures, run, words):
    work = ctx.dir / "jitter"
    paths = model_figures.dump_all(figures, work / "figures")
    names = [name for name, *_ in trial_keys()]
    steps, cpu = [], []

    def trial(amplitudes):
        number = len(steps) + 1
        lanes = trial_lanes(amplitudes, words)
        text, seconds = run_job(work / f"step{number}", paths, lanes, model.COUNT_SIMULATOR,
                                limit(RAMP_WORDS + words))
        outcome, lines, reasons = judge_trials(text, names)
        cpu.append(seconds)
        steps.append({name: {"uipp": amplitudes[name], "passed": outcome[name], "wrong": int(lines[name]["wrong"]),
                             "bits": int(lines[name]["bits"]), "reasons": reasons[name]} for name in names})
        print(f"step {number}: {sum(outcome.values())} of {len(names)} trials passed, {seconds:.1f} CPU s",
              file=sys.stderr)
        for name in names:
            if outcome[name] and reasons[name]:
                print(f"step {number}, {name} passed at {amplitudes[name]:.4g} UIpp with the bench's own check "
                      f"failing: {'; '.join(reasons[name])}", file=sys.stderr)
        return outcome

    found = search(trial, names)
    table = least_by_frequency(found)
    for name, tolerance in found.items():
        print(f"{name}_uipp = {tolerance.passed if tolerance.passed is not None else 0:.4g}")
    for frequency, (value, name) in table.items():
        print(f"tolerance_{round(frequency / 1e3)}k_uipp = {value:.4g}")
        print(f"tolerance_{round(frequency / 1e3)}k: least in {name}", file=sys.stderr)
    remarks = sum(1 for step in steps for trial in step.values() if trial["passed"] and trial["reasons"])
    print(f"passed_with_remarks = {remarks}")
    print(f"cpu_logic_s = {sum(cpu):.1f}")
    write_json(ctx.dir / "jitter.json", {
        "run": run, "bracket_uipp": list(BRACKET_UIPP), "steps": steps, "ramp_words": RAMP_WORDS,
        "trial_words": words, "cpu_logic_s": cpu,
        "found": {name: dataclasses.asdict(tolerance) for name, tolerance in found.items()}})


# DOCUMENTS

def caption(run, command):
    return (f"Model, on block figures measured at {run['corner']} {run['temperature']:g} °C ({run['netlist']}), "
            f"commit {run['commit']}\n{command}")


def load_json(folder, name):
    path = Path(folder) / name
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("run"), dict):
        raise PlotError(f"{path}: no run record")
    return data


def plot_trace(folder, command, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    record = read_record(Path(folder) / "record.txt")
    data = load_json(folder, "trace.json")
    time_us = record["word"] * checks.WORD_NS / 1000
    figure, axes = pyplot.subplots(4, 1, sharex=True, figsize=(7.5, 7.2), dpi=80,
                                   gridspec_kw={"height_ratios": [1, 1, 1, 1.6]})
    axes[0].step(time_us, record["state"], where="post", color="black", linewidth=1)
    axes[0].set_yticks(range(6))
    axes[0].set_yticklabels(STATE_NAMES[:6], fontsize=7)
    axes[0].set_ylabel("state")
    axes[1].step(time_us, record["dl_code"], where="post", color="tab:blue", linewidth=1)
    axes[1].set_ylabel("delay-line\ncode")
    axes[2].plot(time_us, record["rotator_code"], ".", color="tab:green", markersize=1)
    axes[2].set_ylim(-4, 107)
    axes[2].set_ylabel("rotator\ncode")
    shown = record["samples"] > 0
    axes[3].fill_between(time_us[shown], record["phase_low_ps"][shown], record["phase_high_ps"][shown],
                         color="tab:orange", alpha=0.6, linewidth=0, label="combined (Word.phase), word's extremes")
    axes[3].plot(time_us[shown], record["track_mean_ps"][shown], color="black", linewidth=0.4,
                 label="CDR's own (Word.track), word's mean")
    for budget in (-logic_bench.TRACKING_BUDGET_PS, logic_bench.TRACKING_BUDGET_PS):
        axes[3].axhline(budget, color="tab:blue", linewidth=0.6, linestyle="--")
    axes[3].set_ylim(-260, 260)
    axes[3].set_ylabel("phase error (ps)")
    axes[3].set_xlabel("time from reset release (µs)")
    axes[3].legend(loc="lower right", fontsize=7, title="dashed: the 80 ps tracking budget", title_fontsize=7)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    fields = data["fields"]
    lane = data["lane"]
    figure.suptitle(f"Bring-up of the board trace on the model, {lane['ppm']:+g} ppm, {lane['sj_uipp']:g} UIpp at "
                    f"{lane['sj_hz'] / 1e6:g} MHz, READY at {fields['bringup_words'] * checks.WORD_NS / 1000:.2f} µs",
                    fontsize=9)
    figure.text(0.01, 0.005, caption(data["run"], command), fontsize=6.5, va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 0.97))
    figure.savefig(path)
    pyplot.close(figure)


def plot_bathtub(folder, command, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    data = load_json(folder, "bathtub.json")
    tub = Bathtub(np.array(data["shifts_ui"]), np.array(data["bits"]), np.array(data["wrong"]),
                  np.array(data["log10_estimate"]))
    figure, axis = pyplot.subplots(figsize=(7.5, 4.8), dpi=90)
    shown = np.maximum(tub.log10_estimate, math.log10(PLOT_FLOOR) - 1)
    axis.plot(tub.shifts, 10.0 ** shown, color="tab:blue", linewidth=1,
              label="estimate: mean Gaussian tail of 1 mV rms sampler noise over the samples")
    counted = tub.wrong > 0
    axis.plot(tub.shifts[counted], tub.wrong[counted] / tub.bits[counted], "o", color="tab:red", markersize=3,
              label="counted errors")
    axis.plot(tub.shifts[~counted], 1 / tub.bits[~counted], "v", color="tab:gray", markersize=3,
              label=f"no error counted in {int(tub.bits.min()):.0e} bits (one error's rate)")
    axis.set_yscale("log")
    axis.set_ylim(PLOT_FLOOR, 1)
    axis.set_xlim(-0.5, 0.5)
    axis.axhline(1e-12, color="black", linewidth=0.5, linestyle=":")
    axis.set_xlabel("data samplers' instants shifted from where the CDR puts them (UI)")
    axis.set_ylabel("bit error rate")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower center", bbox_to_anchor=(0.5, 0.1), fontsize=7)
    low, high = data["openings_ui"]["1e-12"]
    lane = data["lane"]
    axis.set_title(f"Bathtub of the board trace in long mode on the model, {lane['ppm']:+g} ppm, {lane['sj_uipp']:g} "
                   f"UIpp at {lane['sj_hz'] / 1e6:g} MHz\n{high - low:.3f} UI open at 1e-12 (estimate), "
                   f"{data['clean_span_ui'][1] - data['clean_span_ui'][0]:.3f} UI of shifts with no error counted",
                   fontsize=8.5)
    figure.text(0.01, 0.005, caption(data["run"], command), fontsize=6.5, va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


def tolerances(data):
    found = data.get("found")
    if not isinstance(found, dict) or set(found) != {name for name, *_ in trial_keys()}:
        raise PlotError("the jitter run does not give every trial")
    return {name: Tolerance(value["passed"], value["failed"], [tuple(item) for item in value["tried"]])
            for name, value in found.items()}


def plot_jitter(folder, command, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    data = load_json(folder, "jitter.json")
    found = tolerances(data)
    figure, axis = pyplot.subplots(figsize=(7.0, 4.6), dpi=90)
    for number, (place, _, ppm) in enumerate(bench_cases.MODEL_CASES):
        for frequency in FREQUENCIES:
            tolerance = found[trial_name(place, ppm, frequency)]
            if tolerance.passed is None:
                continue
            above = (tolerance.failed if tolerance.failed is not None else BRACKET_UIPP[1]) - tolerance.passed
            axis.errorbar(frequency * (1 + 0.05 * number), tolerance.passed, yerr=[[0], [above]], fmt="osv^"[number],
                          markersize=4, capsize=2, color=f"C{number}",
                          label=f"{place} {ppm:+d} ppm" if frequency == FREQUENCIES[0] else None)
    axis.plot([1e6], [0.3], "*", color="black", markersize=8, label="specification's case, 0.3 UIpp at 1 MHz")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("sinusoidal jitter frequency (Hz)")
    axis.set_ylabel("largest amplitude with no error (UIpp)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Jitter tolerance on the model: the largest amplitude passed, bar to the least failed, "
                   f"{data['trial_words'] * 16:.0e} bits a trial", fontsize=8.5)
    figure.text(0.01, 0.005, caption(data["run"], command), fontsize=6.5, va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


JITTER_BEGIN, JITTER_END = "<!-- jitter: written by benches/model_plots.py from make jitter-tolerance -->", \
    "<!-- jitter end -->"


def jitter_table(data, command):
    """The datasheet's table of the jitter run, between its markers."""
    found = tolerances(data)
    run = data["run"]
    places = [f"{place} {'+' if ppm > 0 else '−'}300 ppm" for place, _, ppm in bench_cases.MODEL_CASES]
    lines = [JITTER_BEGIN,
             f"From `{command}` (model, on block figures measured at {run['corner']} {run['temperature']:g} °C, "
             f"{run['netlist']}, commit {run['commit']}). Each entry is the largest amplitude in UIpp that passed "
             f"with no error in 10^{round(math.log10(data['trial_words'] * 16))} bits at full amplitude, and the "
             f"search's top is {data['bracket_uipp'][1]:g} UIpp.", "",
             "| Frequency | " + " | ".join(places) + " | Least |", "|---" * (len(places) + 2) + "|"]
    for frequency in FREQUENCIES:
        row, least = [], None
        for place, channel, ppm in bench_cases.MODEL_CASES:
            tolerance = found[trial_name(place, ppm, frequency)]
            value = tolerance.passed
            text = "below the bracket" if value is None else f"{value:.3g}"
            if value is not None and tolerance.failed is None:
                text = f"at least {value:.3g}"
            row.append(text)
            least = 0.0 if value is None else value if least is None else min(least, value)
        label = f"{frequency / 1e6:g} MHz" if frequency >= 1e6 else f"{frequency / 1e3:g} kHz"
        lines.append(f"| {label} | " + " | ".join(row) + f" | {least:.3g} |")
    lines.append(JITTER_END)
    return "\n".join(lines)


def write_table(datasheet, table):
    text = Path(datasheet).read_text()
    if text.count(JITTER_BEGIN) != 1 or text.count(JITTER_END) != 1:
        raise PlotError(f"{datasheet}: the jitter table's markers must each appear once")
    before, rest = text.split(JITTER_BEGIN)
    _, after = rest.split(JITTER_END)
    Path(datasheet).write_text(before + table + after)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.model_plots")
    parser.add_argument("what", choices=("trace", "bathtub", "jitter", "doc-trace", "doc-bathtub", "doc-jitter"))
    parser.add_argument("folder", nargs="?", help="the run's folder, for a document")
    parser.add_argument("--command", help="the command of the run, for a document")
    parser.add_argument("--words", type=int, help="words counted a shift or a trial; fewer only while working")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    options = parser.parse_args(argv)
    began = time.monotonic()
    if options.what.startswith("doc-"):
        if not options.folder or not options.command:
            raise PlotError(f"{options.what} needs the run's folder and its command")
        doc = Path(options.doc)
        if options.what == "doc-trace":
            plot_trace(options.folder, options.command, doc / "training_trace.png")
        elif options.what == "doc-bathtub":
            plot_bathtub(options.folder, options.command, doc / "bathtub_ss.png")
        else:
            plot_jitter(options.folder, options.command, doc / "jitter_tolerance.png")
            write_table(doc / "datasheet.md", jitter_table(load_json(options.folder, "jitter.json"), options.command))
        return
    if options.folder:
        raise PlotError(f"{options.what} runs under signoff and takes no folder")
    if options.words is not None and options.words < 1:
        raise PlotError(f"{options.words} words to count")
    ctx = spice.Context()
    ctx.urgent = True
    figures, run = measure(ctx)
    if options.what == "trace":
        trace_bench(ctx, figures, run)
    elif options.what == "bathtub":
        bathtub_bench(ctx, figures, run, options.words or BATHTUB_WORDS)
    else:
        jitter_bench(ctx, figures, run, options.words or TRIAL_WORDS)
    print(f"wall_s = {time.monotonic() - began:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, checks.BenchError, PlotError, model.ModelError, ValueError) as error:
        print(f"model_plots: {error}", file=sys.stderr)
        sys.exit(1)
