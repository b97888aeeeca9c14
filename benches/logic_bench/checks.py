import math
import re

import numpy as np

from model.rotator_map import CODES, UNITS, rotator_map
from model.clock import DIE_ORIGIN, PERIOD, pack
from model.core import PERIODS

ALL_UNITS = (1 << UNITS) - 1
WORD_NS = 8.0

# Stimulus and observed fields of a case: (lowest bit, width), as in logic_bench_top.sv
STIMULUS = {"first": (0, 16), "second": (16, 16), "pd_fine": (32, 1), "pd_coarse": (33, 1), "t9_div": (34, 1),
            "run": (35, 1), "reg_addr": (36, 4), "reg_wdata": (40, 16), "reg_write": (56, 1)}
OBSERVED = {"sa": (0, 4), "sb": (4, 4), "w": (8, 13), "dl_code": (21, 8), "ctle_long": (29, 1), "ready": (30, 1),
            "fail": (31, 1), "reg_rdata": (32, 16), "enable": (48, 1), "freeze": (49, 1), "freq_up": (50, 1),
            "freq_down": (51, 1), "external_up": (52, 1), "external_down": (53, 1), "threshold": (54, 2),
            "force_code": (56, 1), "vote_up": (57, 1), "vote_down": (58, 1), "phase_up": (59, 1),
            "phase_down": (60, 1), "taken": (61, 1), "request_up": (62, 1), "request_down": (63, 1)}


class BenchError(Exception):
    pass


# PACKING
def pack_lanes(fields, count):
    """Each case's 64 stimulus bits as a uint64 array of COUNT; FIELDS maps names to arrays of COUNT."""
    lanes = np.zeros(count, dtype=np.uint64)
    for name, (low, width) in STIMULUS.items():
        values = np.asarray(fields.get(name, 0), dtype=np.int64)
        if np.any(values < 0) or np.any(values >> width):
            raise BenchError(f"stimulus {name} does not fit {width} bits")
        lanes |= np.broadcast_to(values, count).astype(np.uint64) << np.uint64(low)
    return lanes


def join_lanes(lanes):
    """One integer holding every case's 64 stimulus bits, case 0 lowest."""
    return int.from_bytes(np.asarray(lanes, dtype=np.uint64).astype("<u8").tobytes(), "little")


def pack_stimulus(fields, count):
    """One integer holding every case's 64 stimulus bits, case 0 lowest; FIELDS maps names to arrays of COUNT."""
    return join_lanes(pack_lanes(fields, count))


def unpack_observed(value, count):
    """Every observed field as an int64 array of COUNT from the wrapper's observed vector."""
    if value < 0 or value >> (64 * count):
        raise BenchError(f"observed vector wider than {count} cases")
    lanes = np.frombuffer(value.to_bytes(8 * count, "little"), dtype="<u8").astype(np.int64)
    return {name: (lanes >> low) & ((1 << width) - 1) for name, (low, width) in OBSERVED.items()}


# ROTATOR SELECT RULE
def select_violations(before, after):
    """Cases where a mux select changed with its side carrying a unit before or after, or in the same word
    as a weight change. BEFORE and AFTER map sa, sb and w to arrays of the two successive words."""
    weights_moved = before["w"] != after["w"]
    a_moved = before["sa"] != after["sa"]
    b_moved = before["sb"] != after["sb"]
    a_busy = (before["w"] != ALL_UNITS) | (after["w"] != ALL_UNITS)  # side A empty when every unit is on B
    b_busy = (before["w"] != 0) | (after["w"] != 0)
    return (a_moved & (a_busy | weights_moved)) | (b_moved & (b_busy | weights_moved))


# VOTES AND LOOP REFERENCE
def word_votes(previous, older, newer):
    """Word vote (+1 early, -1 late, 0 tie) of clk125 words made of demux words OLDER then NEWER, which follow
    the demux word PREVIOUS. Arrays of N; d[8p + k - 1] is tap k of period p."""
    previous, older, newer = (np.asarray(value, dtype=np.int64) for value in (previous, older, newer))
    bits = np.concatenate([(previous[:, None] >> np.arange(14, 16)) & 1, (older[:, None] >> np.arange(16)) & 1,
                           (newer[:, None] >> np.arange(16)) & 1], axis=1)
    before, edge, after = bits[:, 0:32:2], bits[:, 1:33:2], bits[:, 2:34:2]
    transition = before != after
    early = np.sum(transition & (edge == before), axis=1)
    late = np.sum(transition & (edge == after), axis=1)
    return np.sign(early - late)


def boundary_selects():
    """For each code, the select that its empty side needs for a step up and for a step down (packed one-hot),
    and whether that side is B; -1 away from an octant's first code."""
    up, down, side_b = np.full(CODES, -1), np.full(CODES, -1), np.zeros(CODES, dtype=bool)
    for code in range(0, CODES, UNITS):
        _, _, w = rotator_map(code)
        side_b[code] = sum(w) == 0
        pick = 1 if side_b[code] else 0
        up[code] = pack(rotator_map((code + 1) % CODES)[pick])
        down[code] = pack(rotator_map((code - 1) % CODES)[pick])
    return up, down, side_b


class LoopReference:
    """The phase path's vote, threshold accumulator and pending count, and the rotator taking one step a word,
    for N cases. The frequency and external steps and the loop's enable and freeze are read from the logic.
    The bench feeds each reference the votes of its own loop delay, so the reference knows no delay of the
    implementation.
    """

    def __init__(self, count):
        self.count = count
        self.accumulator = np.zeros(count, dtype=np.int64)
        self.pending = np.zeros(count, dtype=np.int64)
        self.up_select, self.down_select, self.side_b = boundary_selects()

    def reset(self, cases):
        self.accumulator[cases] = 0
        self.pending[cases] = 0

    def step(self, vote, active, threshold, freq_up, freq_down, external_up, external_down, code, sa, sb):
        """Code expected after the next rising clk125 edge, for a word with this VOTE (the one registered in
        it), the loop's state read in it, and rotator CODE and selects SA, SB."""
        active = np.asarray(active).astype(bool)
        limit = np.where(threshold == 0, 1, threshold)
        phase_up = active & (vote > 0) & (self.accumulator + 1 >= limit)
        phase_down = active & (vote < 0) & (self.accumulator - 1 <= -limit)
        phase = phase_up.astype(np.int64) - phase_down

        frequency = freq_up.astype(np.int64) - freq_down
        base = np.where(external_up == 1, frequency + 1,
                        np.where(external_down == 1, frequency - 1, self.pending + frequency))
        total = base + phase
        request = np.sign(total)

        boundary = code % UNITS == 0
        empty = np.where(self.side_b[code], sb, sa)
        needed = np.where(request > 0, self.up_select[code], self.down_select[code])
        taken = (request != 0) & (~boundary | (empty == needed))

        self.pending = np.clip(np.where(taken, total - request, total), -3, 3)
        cleared = phase_up | phase_down | ~active
        self.accumulator = np.where(cleared, 0, self.accumulator + np.where(vote > 0, 1, np.where(vote < 0, -1, 0)))
        return (code + np.where(taken, request, 0)) % CODES


def first_moved_edge(word, lag, phase):
    """Time (s) of clk_rot's edge in period LAG of the model's word WORD at rotator phase PHASE (s), the first
    edge that runs on the controls given for that word."""
    return (np.asarray(word) * PERIODS + lag) * PERIOD + DIE_ORIGIN + np.asarray(phase)


def explaining_lag(misses):
    """The one loop delay (words) whose reference missed no word, from {lag: misses}; None when none or more
    than one did."""
    clean = [lag for lag, count in misses.items() if count == 0]
    return clean[0] if len(clean) == 1 else None


# BACKGROUND TRIM
def trim_steps(changes, window, end=None):
    """(moves, tries) of the delay-line code from its changes [(word, code)] in order: a try is a step up by one
    and back within WINDOW words, or one still open at word END, every other change is a move."""
    moves = tries = 0
    index = 0
    while index < len(changes):
        word, code = changes[index]
        before = changes[index - 1][1] if index else None
        if before is not None and code == before + 1 and index + 1 < len(changes):
            back_word, back_code = changes[index + 1]
            if back_code == before and back_word - word <= window:
                tries += 1
                index += 2
                continue
        elif before is not None and code == before + 1 and end is not None and end - word <= window:
            tries += 1
            index += 1
            continue
        if index:
            moves += 1
        index += 1
    return moves, tries


def entry_changes(latest, step, window):
    """The first changes of the delay-line code judged in READY, entered at word STEP, from LATEST (word, code,
    code before or None), the code's latest change. A try of the code above that began within WINDOW words before
    the entry is still open, so it is kept with the code that it left, for trim_steps to read as a try."""
    word, code, previous = latest
    if previous is not None and code == previous + 1 and step - word <= window:
        return [(word - 1, previous), (word, code)]
    return [(step, code)]


def drift_factor(drift, words):
    """Factor on the line's delay WORDS after READY, linear between the (words, factor) points of DRIFT and held
    beyond them."""
    points = np.array(drift, dtype=float)
    return float(np.interp(words, points[:, 0], points[:, 1]))


def ramp_factor(tau, words):
    """Factor on the line's delay WORDS after reset release while its starve current rises as 1 - exp(-t / TAU):
    the stage delay goes as one over the current."""
    return 1.0 / -math.expm1(-words * WORD_NS * 1e-9 / tau)


# TRACKING AND TIMES
def peak_tracking(phase, valid, mask):
    """Largest |PHASE| (s) over VALID samples of the cases in MASK: (N, 16) arrays and (N,); 0 with none."""
    chosen = np.asarray(valid, dtype=bool) & np.asarray(mask, dtype=bool)[:, None]
    if not chosen.any():
        return np.zeros(len(mask))
    return np.where(chosen, np.abs(phase), 0.0).max(axis=1)


def entries(states):
    """First word of each entry into a state from a list of (word, state) reads, as {state: [words]}."""
    found, last = {}, None
    for word, state in states:
        if state != last:
            found.setdefault(state, []).append(word)
            last = state
    return found


def duration(states, begin, end):
    """Words from the first entry into state BEGIN to the first entry into END after it; None if either is missing."""
    found = entries(states)
    if begin not in found:
        return None
    start = found[begin][0]
    after = [word for word in found.get(end, []) if word > start]
    return after[0] - start if after else None


def worst(values):
    """Largest of VALUES that are not None; None when none is left."""
    values = [value for value in values if value is not None]
    return max(values) if values else None


# LOG
CASE_LINE = re.compile(r"^case (\S+) (pass|FAIL)(?:: (.+))?$")
FIGURE_LINE = re.compile(r"^figure (\w+) = (\S+)$")
SUMMARY_LINE = re.compile(r"^logic_bench cases=(\d+) failures=(\d+) words=(\d+)$")
TRAINED_LINE = re.compile(r"^trained (\S+)((?: \w+=-?[0-9.e+-]+)+) codes=((?:\d+:\d+(?:,\d+:\d+)*)?)$")
TRAINED_FIELDS = ("ready", "fail", "state", "dl_code", "cal", "cal_done", "cal_fail", "cal_fail_code", "floor",
                  "ctle_long", "bringup_words", "ready_words", "phase_mean_ps", "phase_rms_ps", "phase_low_ps",
                  "phase_high_ps")
DONE = "logic_bench done"


def case_line(name, reasons):
    return f"case {name} pass" if not reasons else f"case {name} FAIL: " + "; ".join(reasons)


def figure_line(name, value):
    return f"figure {name} = {value:.6g}"


def trained_line(name, fields, codes):
    """The codes and figures that case NAME settled on: FIELDS {name: number} and the words in READY on each
    rotator code, CODES {code: words}."""
    missing = [key for key in TRAINED_FIELDS if key not in fields]
    if missing:
        raise BenchError(f"trained line of {name} lacks {', '.join(missing)}")
    values = " ".join(f"{key}={fields[key]:.6g}" if isinstance(fields[key], float) else f"{key}={int(fields[key])}"
                      for key in TRAINED_FIELDS)
    return f"trained {name} {values} codes=" + ",".join(f"{code}:{count}" for code, count in sorted(codes.items()))


def parse_trained(text):
    """{name: (fields, codes)} from the trained lines of a finished log; BenchError when a line is garbled,
    repeated or lacks a field."""
    parse_log(text)
    found = {}
    for line in (line.strip() for line in text.splitlines()):
        if not line.startswith("trained "):
            continue
        match = TRAINED_LINE.match(line)
        if not match or match.group(1) in found:
            raise BenchError(f"garbled or repeated trained line: {line!r}")
        pairs = [item.split("=") for item in match.group(2).split()]
        keys = [key for key, _ in pairs]
        if keys != list(TRAINED_FIELDS):
            raise BenchError(f"trained line of {match.group(1)} holds {keys}")
        try:
            fields = {key: float(value) for key, value in pairs}
        except ValueError:
            raise BenchError(f"trained line with a value that is not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in fields.values()):
            raise BenchError(f"trained line with a value that is not finite: {line!r}")
        codes = {}
        for item in filter(None, match.group(3).split(",")):
            code, count = (int(value) for value in item.split(":"))
            if code in codes or not 0 <= code < CODES or count <= 0:
                raise BenchError(f"trained line with a wrong code count {item!r}")
            codes[code] = count
        found[match.group(1)] = (fields, codes)
    return found


def parse_log(text):
    """(cases {name: reasons or []}, figures {name: value}, words) from the bench's log; BenchError when the
    log is unfinished, garbled, or its summary disagrees with its case lines."""
    lines = [line.strip() for line in text.splitlines()]
    if DONE not in lines:
        raise BenchError("the logic bench did not finish")
    cases, figures, summaries = {}, {}, []
    for line in lines:
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match or match.group(1) in cases or (match.group(2) == "FAIL") != bool(match.group(3)):
                raise BenchError(f"garbled or repeated case line: {line!r}")
            cases[match.group(1)] = [] if match.group(2) == "pass" else match.group(3).split("; ")
        elif line.startswith("figure "):
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) in figures:
                raise BenchError(f"garbled or repeated figure line: {line!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"figure {match.group(1)} is not finite")
            figures[match.group(1)] = value
        elif line.startswith("logic_bench cases"):
            summaries.append(SUMMARY_LINE.match(line))
    if len(summaries) != 1 or summaries[0] is None:
        raise BenchError(f"expected one summary line, found {len(summaries)} or a garbled one")
    total, failed, words = (int(value) for value in summaries[0].groups())
    if total == 0 or total != len(cases):
        raise BenchError(f"the summary counts {total} cases and the log lists {len(cases)}")
    if failed != sum(1 for reasons in cases.values() if reasons):
        raise BenchError("the summary's failure count disagrees with the case lines")
    return cases, figures, words
