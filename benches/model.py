import argparse
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from benches import logic, spice
from benches.logic_bench import bench as logic_bench
from benches.logic_bench import cases as bench_cases
from benches.logic_bench import checks, jobs
from model import channel
from model import figures as model_figures

WORD_US = checks.WORD_NS / 1000
# The count runs four lanes for about 630000 words, where the simulator's own share of a word decides its cost,
# and the lock starts run 80 lanes for about 520 words, where a build of every lane decides it (design note,
# Model bench: the simulators).
COUNT_SIMULATOR, COUNT_OPTIMISE = "verilator", "-O2"
LOCK_SIMULATOR = "icarus"
# Limits in words, with every state of a start ending at its time-out
BIAS_WORDS, PRBS_WORDS = 125, 250
MARGIN_WORDS = 64
BRINGUP_LIMIT = BIAS_WORDS + bench_cases.CAL_TIMEOUT + bench_cases.MODE_TIMEOUT + bench_cases.LOCK_TIMEOUT \
    + PRBS_WORDS
LOCK_RUN_WORDS = logic_bench.WALK_LIMIT + logic_bench.WALK_HOLD + BIAS_WORDS + bench_cases.CAL_TIMEOUT \
    + bench_cases.LOCK_TIMEOUT + MARGIN_WORDS
CHOICE_RUN_WORDS = BRINGUP_LIMIT + bench_cases.CHOICE_COUNT_WORDS + bench_cases.COUNT_AFTER \
    + len(logic_bench.FINAL_READS) + MARGIN_WORDS
CHOICE_RUN_LANES = 96
# A start whose LOCK never ended, or a start from reset that never reached READY, is given the longest time that
# its time-outs allow plus one word, so that it cannot pass a row.
NEVER_LOCKED_WORDS = bench_cases.LOCK_TIMEOUT + 1
NEVER_READY_WORDS = BRINGUP_LIMIT + 1
LOOP_FIGURES = ("loop_newest_ns", "loop_oldest_ns")
# Shortened counts are for work on the bench only. CI runs the full 625000 words a case (10^7 bits).
COUNT_VARIABLE = "MODEL_BENCH_COUNT_WORDS"


class ModelError(ValueError):
    pass


# FIGURES FROM THE LANES' LINES

def reduce(lines):
    """The bench's figures from {lane: fields} of jobs.parse_model: the worst lock and bring-up, the errors of
    every count, the fewest bits counted, the peak tracking and combined phase errors."""
    if not lines:
        raise ModelError("no lane to judge")
    counts = {name: fields for name, fields in lines.items() if fields["walk"] < 0}
    if not counts:
        raise ModelError("no start from reset among the lanes")
    lock = {name: fields["lock_words"] if fields["lock_words"] >= 0 else NEVER_LOCKED_WORDS
            for name, fields in lines.items()}
    bringup = {name: fields["bringup_words"] if fields["ready"] >= 0 else NEVER_READY_WORDS
               for name, fields in counts.items()}
    worst_lock = max(lock, key=lambda name: lock[name])
    worst_bringup = max(bringup, key=lambda name: bringup[name])
    fewest = min(counts, key=lambda name: counts[name]["bits"])
    track = max(counts, key=lambda name: counts[name]["track_ps"])
    phase = max(counts, key=lambda name: counts[name]["phase_ps"])
    return {
        "lock_us": (lock[worst_lock] * WORD_US, worst_lock),
        "bringup_us": (bringup[worst_bringup] * WORD_US, worst_bringup),
        "errors": (int(sum(fields["wrong"] for fields in counts.values())), None),
        "bits": (int(counts[fewest]["bits"]), fewest),
        "track_error_ps": (counts[track]["track_ps"], track),
        "phase_error_ps": (counts[phase]["phase_ps"], phase),
        "failed_starts": (sum(1 for fields in lines.values() if fields["failures"] > 0), None),
    }


def choices(lines, channels):
    """Starts from reset of the mode choice that end in FAIL, never reach READY or reach it in the other channel's
    mode, from {lane: fields} of jobs.parse_model and {lane: channel}: (count, [names], worst bring-up in words of
    those that reached READY, or None)."""
    if not lines or set(lines) != set(channels):
        raise ModelError("the mode choice's lines and lanes differ")
    missed = [name for name, fields in lines.items()
              if fields["fail"] > 0 or fields["ready"] < 0 or fields["ctle_long"] != int(channels[name] == "long")]
    ready = [fields["bringup_words"] for fields in lines.values() if fields["ready"] >= 0]
    return len(missed), sorted(missed), max(ready) if ready else None


def eyes(figures):
    """Height (V) and width (UI) of each channel's eye in its own mode, from the model's pulse responses."""
    found = {}
    for name in model_figures.CHANNELS:
        _, eye = channel.eye_of(figures.pulse.pulses[(name, name)], figures.pulse.ui)
        found[name] = (eye.height, eye.width)
    return found


# RUNS

def run_job(work, simulator, words, job, optimise):
    """One cocotb run of a job file in a worker: (log text, CPU seconds of the worker and its simulations)."""
    before = logic.cpu_seconds()
    text = logic.run_cases(work, simulator, words=words, job=job, optimise=optimise)
    return text, logic.cpu_seconds() - before


def count_words(argument=None):
    value = argument if argument is not None else os.environ.get(COUNT_VARIABLE)
    if value is None:
        return bench_cases.MODEL_COUNT_WORDS
    try:
        words = int(value)
    except ValueError:
        raise ModelError(f"words to count {value!r}") from None
    if words < 1:
        raise ModelError(f"{words} words to count")
    return words


def simulate(work, figures, words):
    """The lock starts, the starts from reset with their counts and those of the mode choice, side by side:
    ({lane: fields} of the first two, {lane: fields} of the mode choice, CPU seconds of the count run, the loop
    delay's figures of every run {name: worst})."""
    paths = model_figures.dump_all(figures, work / "figures")
    lanes = bench_cases.model_lanes(words)
    parts = {"count": ([lane for lane in lanes if lane["walk"] is None], COUNT_SIMULATOR,
                       BRINGUP_LIMIT + words + bench_cases.COUNT_AFTER + len(logic_bench.FINAL_READS) + MARGIN_WORDS,
                       COUNT_OPTIMISE),
             "lock": ([lane for lane in lanes if lane["walk"] is not None], LOCK_SIMULATOR, LOCK_RUN_WORDS,
                      logic.VERILATOR_OPTIMISE)}
    # the mode choice's starts run in Icarus, as the lock starts do, CHOICE_RUN_LANES to a simulation side by side
    for channel, chosen in bench_cases.choice_lanes().items():
        for first in range(0, len(chosen), CHOICE_RUN_LANES):
            parts[f"choice_{channel}_{first // CHOICE_RUN_LANES}"] = (chosen[first:first + CHOICE_RUN_LANES],
                                                                       LOCK_SIMULATOR, CHOICE_RUN_WORDS,
                                                                       logic.VERILATOR_OPTIMISE)
    with ProcessPoolExecutor(max_workers=len(parts), mp_context=multiprocessing.get_context("spawn")) as pool:
        futures = {}
        for part, (chosen, simulator, limit, optimise) in parts.items():
            (work / part).mkdir(parents=True, exist_ok=True)
            job = jobs.write(work / part / "job.json", jobs.MODEL, paths, chosen)
            futures[part] = pool.submit(run_job, work / part / "bench", simulator, limit, job, optimise)
        results = {part: future.result() for part, future in futures.items()}
    lines, chosen_lines, loop = {}, {}, {}
    for part, (chosen, *_) in parts.items():
        text = results[part][0]
        for line in text.splitlines():
            if line.startswith(("info ", "case ")):
                print(line, file=sys.stderr)
        found = jobs.parse_model(text, [lane["name"] for lane in chosen])
        (chosen_lines if part.startswith("choice_") else lines).update(found)
        for name, value in checks.parse_log(text)[1].items():
            if name in LOOP_FIGURES:
                loop[name] = max(loop.get(name, value), value)
    return lines, chosen_lines, results["count"][1], loop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.model")
    parser.add_argument("--count-words", help=f"words counted a case, {bench_cases.MODEL_COUNT_WORDS} by default "
                                              f"or {COUNT_VARIABLE}; fewer only while working on the bench")
    options = parser.parse_args(argv)
    words = count_words(options.count_words)
    began = time.monotonic()
    ctx = spice.Context()
    # its block figures start a chain of several minutes of logic simulation, second only to the lane's
    ctx.urgent = True
    from benches import blocks

    # BLOCKS AT THIS CORNER
    figures, cpu, notes = blocks.measure_parts(ctx)
    for line in blocks.summary(figures, cpu, notes):
        print(line)

    # THE LOGIC ON THE MODEL
    lines, chosen_lines, count_cpu, loop = simulate(ctx.dir / "model", figures, words)
    found = reduce(lines)
    for name, fields in lines.items():
        print(f"{name}: " + ", ".join(f"{key} {value:g}" for key, value in fields.items()), file=sys.stderr)
    for name, (value, where) in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
        if where is not None:
            print(f"{name}: worst in {where}", file=sys.stderr)
    # the loop delay sets the tracking error more than K does
    for name in LOOP_FIGURES:
        if name in loop:
            print(f"{name} = {loop[name]:.3f}")
    print("errors: an estimate from the model over the bits counted, with 2 ps rms random jitter, 1 mV rms sampler "
          "noise, sampler offsets drawn at sigma 12 mV, the neighbours' supply noise, +-300 ppm and 0.3 UIpp of "
          "sinusoidal jitter at 1 MHz", file=sys.stderr)

    # MODE CHOICE
    channels = {lane["name"]: lane["channel"] for chosen in bench_cases.choice_lanes().values() for lane in chosen}
    for name, fields in chosen_lines.items():
        print(f"{name}: " + ", ".join(f"{key} {value:g}" for key, value in fields.items()), file=sys.stderr)
    missed, names, slowest = choices(chosen_lines, channels)
    print(f"mode_misses = {missed}")
    print(f"mode_starts = {len(chosen_lines)}")
    if names:
        print("mode choice missed in " + ", ".join(names), file=sys.stderr)
    if slowest is not None:
        print(f"choice_bringup_us = {slowest * WORD_US:.3f}")

    bits = sum(fields["bits"] for fields in lines.values())
    print(f"count_words = {words}")
    print(f"starts = {len(lines)}")
    print(f"cpu_count_s = {count_cpu:.1f}")
    if bits:
        print(f"cpu_s_per_mbit = {count_cpu / (bits / 1e6):.3f}")
    else:
        print("cpu_s_per_mbit: no bit counted", file=sys.stderr)

    # EYE
    # The eye at the sampler inputs of PRBS7 through each channel in its own mode, by superposition of the pulse
    # response measured at this corner, taken as the eye bench takes it on transistors: noise, jitter and
    # offsets are left out, and the worse channel is printed.
    opened = eyes(figures)
    for name, (height, width) in opened.items():
        print(f"eye_height_{name}_mv = {height * 1e3:.2f}")
        print(f"eye_width_{name}_ui = {width:.4f}")
    print(f"eye_height_mv = {min(height for height, _ in opened.values()) * 1e3:.2f}")
    print(f"eye_width_ui = {min(width for _, width in opened.values()):.4f}")
    print(f"wall time {time.monotonic() - began:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, checks.BenchError, ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
