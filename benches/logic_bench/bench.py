import collections
import dataclasses
import os
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from scipy import special

from benches.logic_bench import cases as bench_cases
from benches.logic_bench import checks, jobs
from benches.logic_bench import typical as typical_figures
from benches.logic_bench.cases import (CAL, CODES, COMMAND, CONTROL, DL_CAL, ELAPSED, FAIL, FLOOR, FREQUENCY, LOCK,
                                       LOOPBACK, MODE, PRBS_CHECK, PRBS_ERRORS, READY, START, STATUS, WALK, WALK_ON,
                                       WATCHDOG)
from benches.logic_bench.curves import crossing
from model import sampler
from model.clock import DIE_ORIGIN
from model.core import DATA_TAPS, Core
from model.rotator_map import CODES as ROTATOR_CODES

FINAL_READS = (STATUS, CAL, MODE, PRBS_ERRORS, WATCHDOG, FLOOR, CODES, FREQUENCY, ELAPSED)
# The lane's clk125 registers leave reset at the second rising clk125 edge, so writes begin after it
SETUP_STEP = 2
WALK_LIMIT = 400  # words allowed for a walk over half the codes at one step every four words
WALK_HOLD = 8  # words on the walked code before start
READY_WORDS = int(os.environ.get("LOGIC_BENCH_READY_WORDS", 400))  # words in READY before the final reads, three periods of the 1 MHz jitter
TRACKING_WORDS = int(os.environ.get("LOGIC_BENCH_TRACKING_WORDS", 2400))  # the same for the cases that feed the tracking figure
TRACKING_BUDGET_PS = 80.0  # peak of the CDR's own tracking error allowed in READY
PLANTED_WORDS = 800  # the same for planted errors, about 13 of them
LOCK_SLEW_WORDS = 8  # the rotator may not have stepped the same way on each of this many words when lock rises
AFTER_FAIL = 4  # words after FAIL before the final reads
MIN_COUNTED = 6  # planted errors that must land in the counting window
ERROR_MARGIN = 24  # words kept clear of wrong bits either side of the counting window's ends
# The bench places the clear and the final reads by the newest bit decided a word earlier, and the
# window's ends lie a word or two past it, so it keeps this many more words clear: with none, a clear
# 23 words ahead of a planted error put it one word inside the window's margin.
CLEAR_SLACK = 2
STOP_RESYNC = 8  # words of running clock before the loop reference restarts after a stop
LEAN_AFTER = 16  # words in READY on the full path before the lean count may take over
LEAN = os.environ.get("LOGIC_BENCH_LEAN", "1") != "0"  # 0 keeps the counts on the full path, for a comparison

# LOOP DELAY
# Each candidate is the number of words from the one whose stimulus holds a pair's newer demux word to the one
# before the word whose code the pair's vote moves; the bench measures which one the logic has.
LOOP_LAGS = (1, 2, 3)
LOOP_BUDGET_NS = 16.0  # two words from the newest edge sample of a word to the first clk_rot edge that it moves

# HOST ACTIONS IN READY
RESTART_AFTER = 16  # words in READY before a restart
FRESH_CAL_WORDS = 150  # least words of the DL_CAL after a restart
BURST_AT, BURST_WORDS, BURST_MASK = 100, 8, 0x5555  # data bits of both demux words inverted for BURST_WORDS words
LOOPBACK_AT, CLEAR_AT, INJECT_AT, INJECT_SPACING = 16, 48, 64, 16  # words after READY
TRIM_WINDOW_WORDS = 66  # words of one background decision, SETTLE_WORDS + TRIM_WINDOW
TRIM_PROBE_WORDS = 32 * TRIM_WINDOW_WORDS  # words between tries of the code above, TRIM_PROBE windows


class Program:
    """Register traffic of one case: set-up writes, STATUS every word, host actions in READY, a clear of the PRBS
    count for planted errors, and the final reads, after which the case's clock stops."""

    def __init__(self, case):
        self.case = case
        self.start_step = 0 if case.control is None else None
        self.walk_since = None
        self.clear_step = None
        self.restart_step = None  # word of the start = 0 write's edge
        self.restarted_step = None  # word of the start = 1 write's edge
        self.injected = 0
        self.end = None  # first word of the final reads
        self.final = {}

    @property
    def finished(self):
        return len(self.final) == len(set(FINAL_READS))

    def finish(self, step):
        if self.end is None:
            self.end = step

    def next(self, step, code, lanes, index, bit):
        """(addr, wdata, write) for the word after STEP."""
        case = self.case
        failures = lanes.failures[index]
        ready_step = lanes.ready_step[index]
        if self.end is not None:
            offset = step - self.end
            return (FINAL_READS[offset], 0, 0) if 0 <= offset < len(FINAL_READS) else (STATUS, 0, 0)

        # SET-UP
        if case.control is not None and self.start_step is None:
            if step < SETUP_STEP:
                return STATUS, 0, 0
            if step == SETUP_STEP:
                return CONTROL, (case.control & ~START) | (WALK_ON if case.walk is not None else 0), 1
            if case.walk is None:
                if step == SETUP_STEP + 2:
                    self.start_step = step + 1
                    return CONTROL, case.control | START, 1
                return STATUS, 0, 0
            if step == SETUP_STEP + 1:
                return WALK, case.walk, 1
            self.walk_since = (self.walk_since or step) if code == case.walk else None
            late = step >= WALK_LIMIT
            if late:
                failures.append(f"the walk did not reach code {case.walk} in {WALK_LIMIT} words")
            if late or (self.walk_since is not None and step - self.walk_since >= WALK_HOLD):
                self.start_step = step + 1
                return CONTROL, case.control | START, 1
            return STATUS, 0, 0

        # RESTART: START = 0 FOR A NUMBER OF WORDS, THEN START = 1
        if case.restart is not None and self.restarted_step is None:
            trigger, hold = case.restart
            if self.restart_step is None:
                failed = lanes.fail_step[index]
                due = (failed is not None and step >= failed + AFTER_FAIL) if trigger == "fail" else \
                    (ready_step is not None and step >= ready_step + RESTART_AFTER)
                if due:
                    self.restart_step = step + 1
                    lanes.restart(index)
                    return CONTROL, case.control & ~START, 1
            elif step + 1 >= self.restart_step + hold:
                self.restarted_step = step + 1
                return CONTROL, case.control | START, 1
            return STATUS, 0, 0

        # LOOPBACK AND INJECTED ERRORS
        if case.loopback and ready_step is not None:
            since = step + 1 - ready_step
            if since == LOOPBACK_AT:
                return CONTROL, case.control | START | LOOPBACK, 1
            if since == CLEAR_AT:
                self.clear_step = step + 1
                return COMMAND, 1, 1
            if self.injected < case.loopback and since == INJECT_AT + INJECT_SPACING * self.injected:
                self.injected += 1
                return COMMAND, 2, 1

        # PRBS CLEAR AWAY FROM ANY PLANTED ERROR
        if case.planted and self.clear_step is None and ready_step is not None and step >= ready_step + 16 \
                and self.clear_of_errors(bit):
            self.clear_step = step + 1
            return COMMAND, 1, 1
        return STATUS, 0, 0

    def clear_of_errors(self, bit):
        """No planted error within ERROR_MARGIN words of the bit now sampled."""
        return not np.any(np.abs(np.asarray(self.case.core.link.errors) - bit) < (ERROR_MARGIN + CLEAR_SLACK) * 16)


class Lanes:
    """Per-word bookkeeping of the cases of one group."""

    def __init__(self, chosen):
        self.cases = chosen
        self.count = count = len(chosen)
        self.failures = [[] for _ in range(count)]
        self.noted = [set() for _ in range(count)]
        self.programs = [Program(case) for case in chosen]
        self.states = [[] for _ in range(count)]
        self.ready_step = [None] * count
        self.fail_step = [None] * count
        self.fail_reason = [None] * count
        self.first_fail = [None] * count  # (word, reason) of a FAIL before a restart
        self.ctle_at_ready = [None] * count
        self.checked = [False] * count  # PRBS_CHECK seen
        self.prbs_claims = [0] * count
        self.prbs_lock_seen = [[] for _ in range(count)]  # (word, lock) read in READY
        self.tracking = np.zeros(count)  # peak of the CDR's own error in READY, s
        self.combined = np.zeros(count)  # the same with random jitter, supply shift and tap mismatch, s
        self.phase_low, self.phase_high = np.zeros(count), np.zeros(count)
        self.phase_sum, self.phase_squares, self.phase_count = np.zeros(count), np.zeros(count), np.zeros(count)
        self.wrong = [[] for _ in range(count)]  # (step, wrong bits) of the model's decisions
        self.reference_ok = np.ones(count, dtype=bool)
        self.since_stop = np.full(count, 1 << 30)
        self.loop_misses = {lag: np.zeros(count, dtype=np.int64) for lag in LOOP_LAGS}
        self.loop_first_miss = {lag: [None] * count for lag in LOOP_LAGS}
        self.loop_newest = {lag: np.zeros(count) for lag in LOOP_LAGS}
        self.loop_oldest = {lag: np.zeros(count) for lag in LOOP_LAGS}
        self.phase_steps = np.zeros(count, dtype=np.int64)
        self.select_misses = np.zeros(count, dtype=np.int64)
        self.dl_changes = [[] for _ in range(count)]  # (word, code) in READY, the first the code on entry
        self.dl_latest = [None] * count  # (word, code, code before) of the latest change of the delay-line code
        self.ready_codes = np.zeros((count, ROTATOR_CODES), dtype=np.int64)  # words in READY on each rotator code
        self.recent_codes = [collections.deque(maxlen=LOCK_SLEW_WORDS + 1) for _ in range(count)]
        self.lock_seen = [0] * count  # the CDR's lock flag in the last STATUS read
        self.slew_at_lock = [0] * count  # largest run of the rotator's net steps before a rise of the lock flag
        self.count_limit = np.array([case.count_words or 0 for case in chosen], dtype=np.int64)
        self.counted_words = np.zeros(count, dtype=np.int64)  # words of the count after READY
        self.count_bits = np.zeros(count, dtype=np.int64)  # data bits compared in them
        self.count_wrong = np.zeros(count, dtype=np.int64)  # and those decided wrong
        self.left_ready = [None] * count  # first word of the count out of READY

        # COUNTS OF THE SHIFTED DATA SAMPLES, (N, K)
        shifts = {case.shifts for case in chosen if case.shifts is not None}
        if len(shifts) > 1:
            raise checks.BenchError("the cases of a group take their data samples at one set of shifts")
        self.shifts = np.array(shifts.pop()) if shifts else None
        if self.shifts is not None:
            kept = self.shifts.size
            self.shift_bits = np.zeros(count, dtype=np.int64)
            self.shift_wrong = np.zeros((count, kept), dtype=np.int64)
            self.shift_tail = np.full((count, kept), -np.inf)  # log of the summed tail probabilities
            self.shift_least = np.full((count, kept), np.inf)  # least margin to the threshold, V

    def fail(self, index, kind, text):
        """Record TEXT once for each KIND of failure of case INDEX."""
        if kind not in self.noted[index]:
            self.noted[index].add(kind)
            self.failures[index].append(text)

    def restart(self, index):
        """Forget the outcome of the run before a restart by the host; the stuck detector is mended."""
        if self.fail_step[index] is not None:
            self.first_fail[index] = (self.fail_step[index], self.fail_reason[index])
        self.ready_step[index] = self.fail_step[index] = self.fail_reason[index] = None
        self.ctle_at_ready[index] = None
        self.checked[index] = False
        self.prbs_lock_seen[index] = []
        self.dl_changes[index] = []
        self.ready_codes[index] = 0

    def status(self, index, step, value):
        state = value & 7
        self.states[index].append((step, state))
        restarted = self.programs[index].restarted_step
        if self.cases[index].restart is not None and self.programs[index].restart_step is not None \
                and (restarted is None or step <= restarted):
            return
        if state == READY and self.ready_step[index] is None:
            self.ready_step[index] = step
        if state != READY and self.ready_step[index] is not None and self.left_ready[index] is None \
                and self.cases[index].count_words is not None:
            self.left_ready[index] = step
        if state == FAIL and self.fail_step[index] is None:
            self.fail_step[index] = step
            self.fail_reason[index] = (value >> 3) & 7
        if state == PRBS_CHECK:
            self.checked[index] = True
        if (value >> 9) & 1 and self.checked[index]:
            self.prbs_claims[index] += 1
        if state == READY:
            self.prbs_lock_seen[index].append((step, (value >> 9) & 1))

    def lock_rise(self, index, step, locked):
        """Note the rotator's net steps over the words before a rise of the CDR's lock flag; a flag that rises while
        the rotator still steps one way every word is a failure."""
        if locked and not self.lock_seen[index]:
            codes = np.array(self.recent_codes[index])
            net = int(np.sum((np.diff(codes) + ROTATOR_CODES // 2) % ROTATOR_CODES - ROTATOR_CODES // 2)) \
                if codes.size > 1 else 0
            self.slew_at_lock[index] = max(self.slew_at_lock[index], abs(net))
            if abs(net) >= LOCK_SLEW_WORDS:
                self.fail(index, "slew", f"word {step}: the lock flag rose with the rotator {net:+d} steps over the "
                                         f"last {LOCK_SLEW_WORDS} words")
        self.lock_seen[index] = locked

    def ready_words(self, index):
        case = self.cases[index]
        if case.ready_words is not None:
            return case.ready_words
        return TRACKING_WORDS if "tracking" in case.groups else READY_WORDS

    def plan_end(self, index, step, bit):
        """Start the final reads once the case has shown its outcome and, in READY, its tracking; with planted
        errors, where none is near the read of the count (BIT is the bit sampled now)."""
        case, program = self.cases[index], self.programs[index]
        ready, failed = self.ready_step[index], self.fail_step[index]
        if case.restart is not None and program.restarted_step is None:
            return
        if case.stop_on_error and self.count_wrong[index]:
            program.finish(step)
            return
        if case.until == "cal":
            seen = [state for _, state in self.states[index]]
            if DL_CAL in seen and seen[-1] != DL_CAL:
                program.finish(step)
            return
        if case.until == "lock":
            seen = [state for _, state in self.states[index]]
            if failed is not None or (LOCK in seen and seen[-1] != LOCK):
                program.finish(step)
            return
        if failed is not None:
            if step >= failed + AFTER_FAIL:
                program.finish(step)
        elif ready is not None:
            if case.outcome != "ready":
                program.finish(step)
            elif case.planted:
                ahead = (FINAL_READS.index(PRBS_ERRORS) + 1) * 16
                if step >= ready + PLANTED_WORDS and program.clear_of_errors(bit + ahead):
                    program.finish(step)
            elif step >= ready + self.ready_words(index):
                program.finish(step)


def register_fields(value):
    return {"state": value & 7, "reason": (value >> 3) & 7, "prbs_lock": (value >> 9) & 1}


def selected(all_cases):
    names = os.environ.get("LOGIC_BENCH_CASES")
    if not names:
        return all_cases
    wanted = names.split(",")
    chosen = [case for case in all_cases if case.name in wanted]
    if len(chosen) != len(wanted):
        raise checks.BenchError(f"unknown cases in {names}")
    return chosen


def chosen_cases(typical=None):
    """The bench's cases: a job's lanes when LOGIC_BENCH_JOB names a job file, the sweep's when LOGIC_BENCH_SWEEP
    gives seed offsets (first:count), else every case or those named in LOGIC_BENCH_CASES."""
    job = os.environ.get("LOGIC_BENCH_JOB")
    if job:
        return jobs.build(jobs.read(job))
    sweep = os.environ.get("LOGIC_BENCH_SWEEP")
    if sweep:
        first, count = (int(value) for value in sweep.split(":"))
        return bench_cases.sweep(range(first, first + count))
    return selected(bench_cases.build(typical))


class Group:
    """The cases stepped together by one model core: the usual pairing at the falling clk125 edge, or the other
    pairing 1 ns after the rising edge, whose clk125 edges fall in the middle of the model's words."""

    def __init__(self, typical, indices, chosen, other):
        self.indices = np.asarray(indices, dtype=np.int64)
        self.cases = [chosen[index] for index in indices]
        self.other = other
        count = self.count = len(self.cases)
        # The other pairing's clk125 rises on t8 of a word's second period, so its controls reach the rotator from
        # the word's fourth period.
        self.core = Core(typical, [case.core for case in self.cases], control_lag=3 if other else 1)
        self.base_delay = self.core.delay_table.copy()
        self.lanes = Lanes(self.cases)
        self.references = {lag: checks.LoopReference(count) for lag in LOOP_LAGS}
        self.stuck = np.array([-1 if case.pd_fine is None else case.pd_fine for case in self.cases])
        self.expected_k = np.array([-1 if case.k is None else case.k for case in self.cases])
        self.addresses = np.full(count, STATUS)
        self.previous_pair = (np.zeros(count, dtype=np.int64), np.zeros(count, dtype=np.int64))
        self.votes = {}  # word vote of each recent word
        self.sample_times = []  # (newest and oldest edge sample, first clk_rot edge on this word's controls), s
        self.last = None
        self.before = None
        self.predicted = None
        self.active = None
        self.bit_now = np.zeros(count, dtype=np.int64)
        self.trace = None
        self.traced = None
        self.rows = np.arange(count)
        self.data_taps = np.array(DATA_TAPS)
        self.counting = any(case.count_words is not None for case in self.cases)
        self.state_codes = None
        self.records = {}  # case index: open record file
        self.stopping = np.array([case.stop_on_error for case in self.cases], dtype=bool)
        if self.lanes.shifts is not None:
            self.core.shift_data_samplers(self.lanes.shifts)
        ramped = np.array([case.jitter_ramp is not None for case in self.cases], dtype=bool)
        if ramped.any():
            self.core.hold_jitter(ramped)
        self.jitter_started = ~ramped

    @property
    def finished(self):
        return all(program.finished for program in self.lanes.programs)

    def word(self, step, seen_all, stimulus, words):
        """Check the controls read in word STEP, step the model and put its demux words into STIMULUS."""
        lanes, count = self.lanes, self.count
        seen = {name: values[self.indices] for name, values in seen_all.items()}
        running = np.array([not program.finished for program in lanes.programs])

        # ROTATOR STATE
        # A state that equals no code is a failure, and the model keeps the last good one.
        code = self.core.rotator.by_key[(seen["sa"] << 17) | (seen["sb"] << 13) | seen["w"]].astype(np.int64)
        for index in np.flatnonzero((code < 0) & running):
            lanes.fail(index, "state", f"word {step}: rotator state sa {seen['sa'][index]:#x} sb {seen['sb'][index]:#x} "
                                       f"w {seen['w'][index]:#06x} equals no code")
        if self.last is None:
            self.last = {"sa": seen["sa"], "sb": seen["sb"], "w": seen["w"], "code": np.maximum(code, 0)}
        good = code >= 0
        last = self.last = {key: np.where(good, seen[key] if key != "code" else code, self.last[key])
                            for key in self.last}
        code = last["code"]

        # SELECT RULE
        if self.before is not None:
            for index in np.flatnonzero(checks.select_violations(self.before, seen) & running):
                lanes.select_misses[index] += 1
                lanes.fail(index, "select", f"word {step}: a mux select changed on a side carrying a unit or with "
                                            f"the weights (sa {self.before['sa'][index]:#x}->{seen['sa'][index]:#x}, "
                                            f"sb {self.before['sb'][index]:#x}->{seen['sb'][index]:#x}, "
                                            f"w {self.before['w'][index]:#06x}->{seen['w'][index]:#06x})")
        self.before = seen

        # LOOP DELAY
        # One reference for each candidate delay predicts the code of this word from the last; the logic's delay
        # is the one that never misses. After a stopped clock each restarts once the loop is off.
        measured = np.zeros(count, dtype=bool)
        if self.predicted is not None:
            checked = lanes.reference_ok & running
            measured = checked & self.active
            for lag, predicted in self.predicted.items():
                for index in np.flatnonzero(checked & (predicted != code)):
                    lanes.loop_misses[lag][index] += 1
                    if lanes.loop_first_miss[lag][index] is None:
                        lanes.loop_first_miss[lag][index] = f"word {step}: rotator code {code[index]} where the " \
                                                            f"votes {lag} words on ask for {predicted[index]}"
                    self.references[lag].reset([index])
        restart = ~lanes.reference_ok & (lanes.since_stop >= STOP_RESYNC) & (seen["enable"] == 0)
        for reference in self.references.values():
            reference.reset(np.flatnonzero(restart))
        lanes.reference_ok |= restart
        self.active = (seen["enable"] == 1) & (seen["freeze"] == 0)
        lanes.phase_steps += (seen["phase_up"] | seen["phase_down"]).astype(np.int64)
        if self.trace is not None:
            vote = self.votes.get(step - 1, np.zeros(count, dtype=np.int64))
            write_trace(self.trace, self.traced, step, seen, code, self.predicted, vote, self.active,
                        self.references[1], self.addresses)
        self.predicted = {}
        for lag, reference in self.references.items():
            vote = self.votes.get(step - lag, np.zeros(count, dtype=np.int64))
            self.predicted[lag] = reference.step(vote, self.active, seen["threshold"], seen["freq_up"],
                                                 seen["freq_down"], seen["external_up"], seen["external_down"], code,
                                                 last["sa"], last["sb"])

        # REGISTERS
        for index in np.flatnonzero(running):
            read = int(seen["reg_rdata"][index])
            address = int(self.addresses[index])
            program = lanes.programs[index]
            lanes.recent_codes[index].append(int(code[index]))
            if program.end is None and step > 0 and address == STATUS:
                lanes.lock_rise(index, step, (read >> 8) & 1)
            if program.end is not None and step > program.end:
                program.final[address] = read
            elif step > 0 and address == STATUS:
                lanes.status(index, step, read)
            if self.expected_k[index] >= 0 and program.start_step is not None and step > program.start_step + 2 \
                    and seen["threshold"][index] != self.expected_k[index]:
                lanes.fail(index, "k", f"word {step}: K in use is {seen['threshold'][index]}, forced "
                                       f"{self.expected_k[index]}")
            ready = lanes.ready_step[index]
            if ready == step:
                lanes.ctle_at_ready[index] = int(seen["ctle_long"][index])
            line_code, latest = int(seen["dl_code"][index]), lanes.dl_latest[index]
            if latest is None or latest[1] != line_code:
                latest = lanes.dl_latest[index] = (step, line_code, None if latest is None else latest[1])
            if ready is not None and step >= ready and program.end is None:
                changes = lanes.dl_changes[index]
                if not changes:
                    changes.extend(checks.entry_changes(latest, step, TRIM_WINDOW_WORDS + 4))
                elif changes[-1][1] != line_code:
                    changes.append((step, line_code))
            lanes.plan_end(index, step, self.bit_now[index])
        if step + len(FINAL_READS) + 1 >= words:
            for program in lanes.programs:
                program.finish(step)
        writes = [program.next(step, code[index], lanes, index, self.bit_now[index])
                  for index, program in enumerate(lanes.programs)]
        for index, program in enumerate(lanes.programs):
            if program.restart_step == step + 1:
                self.stuck[index] = -1
        self.addresses = np.array([write[0] for write in writes])

        # SINUSOIDAL JITTER RAMPED IN FROM READY
        for index in np.flatnonzero(~self.jitter_started):
            if lanes.ready_step[index] is not None:
                start = lanes.ready_step[index] * checks.WORD_NS * 1e-9 + DIE_ORIGIN
                self.core.start_jitter(index, start, self.cases[index].jitter_ramp * checks.WORD_NS * 1e-9)
                self.jitter_started[index] = True

        # LINE DRIFT AND STARVE RAMP
        for index, case in enumerate(self.cases):
            if case.drift is not None and lanes.ready_step[index] is not None:
                factor = checks.drift_factor(case.drift, step - lanes.ready_step[index])
                self.core.delay_table[index] = self.base_delay[index] * factor
            if case.ramp is not None:
                self.core.delay_table[index] = self.base_delay[index] * checks.ramp_factor(case.ramp, step + 1)

        # MODEL
        result = self.core.step(last["sa"], last["sb"], last["w"], seen["dl_code"], seen["ctle_long"])
        first, second = result.d250[:, 0], result.d250[:, 1]
        for index, case in enumerate(self.cases):
            ready = lanes.ready_step[index]
            if case.burst and ready is not None and BURST_AT <= step - ready < BURST_AT + BURST_WORDS:
                first[index] ^= BURST_MASK
                second[index] ^= BURST_MASK
        core = self.core
        moved = checks.first_moved_edge(core.word - 1, core.lag, core.last_phase)
        if self.other:
            self.votes[step] = checks.word_votes(self.previous_pair[1], first, second)
            self.sample_times.append((result.times[:, 3, 5], result.times[:, 3, 7], moved))
        else:
            self.votes[step] = checks.word_votes(self.previous_pair[0], self.previous_pair[1], first)
            self.sample_times.append((result.times[:, 1, 5], result.times[:, 1, 7], moved))
        self.votes.pop(step - max(LOOP_LAGS) - 1, None)
        del self.sample_times[:-(max(LOOP_LAGS) + 3)]

        # The code read in this word was predicted in the last from the votes of the word LAG before it, and
        # reaches clk_rot from the model's control lag on: the word's second period, or its fourth with the
        # other pairing.
        if len(self.sample_times) >= max(LOOP_LAGS) + 3:
            edge = self.sample_times[-1][2]
            for lag in LOOP_LAGS:
                newest = edge - self.sample_times[-2 - lag][0]
                oldest = edge - self.sample_times[-3 - lag][1]
                lanes.loop_newest[lag] = np.maximum(lanes.loop_newest[lag], np.where(measured, newest, 0.0))
                lanes.loop_oldest[lag] = np.maximum(lanes.loop_oldest[lag], np.where(measured, oldest, 0.0))
        self.previous_pair = (first, second)
        finished = np.array([program.finished for program in lanes.programs])
        run = (result.clk250 & ~finished).astype(np.int64)
        lanes.since_stop = np.where(run == 0, 0, lanes.since_stop + 1)
        lanes.reference_ok &= run == 1
        fine = np.where(self.stuck >= 0, self.stuck, result.pd_fine.astype(np.int64))

        in_ready = np.array([ready is not None and step > ready and program.end is None
                             for ready, program in zip(lanes.ready_step, lanes.programs)])
        self.tally(step, result, code, in_ready, running)
        for index, record in self.records.items():
            write_record(record, step, lanes, index, seen, code, result)

        stimulus[self.indices] = checks.pack_lanes(
            {"first": first, "second": second, "pd_fine": fine, "pd_coarse": result.pd_coarse.astype(np.int64),
             "t9_div": result.t9_div.astype(np.int64), "run": run, "reg_addr": self.addresses,
             "reg_wdata": np.array([write[1] for write in writes]),
             "reg_write": np.array([write[2] for write in writes])}, count)

    def tally(self, step, result, code, in_ready, running, ready=None):
        """Add word STEP's data samples to the bench's sums: wrong bits, the phase errors and rotator codes in
        READY (IN_READY, of the RUNNING cases), and the counts of the cases that count, READY being the words of
        their READY as an array where known."""
        lanes = self.lanes
        valid = result.valid
        self.bit_now = np.where(valid.any(axis=1), np.where(valid, result.bit, -1).max(axis=1), self.bit_now)
        wrong = (valid & (result.samples[:, :, self.data_taps].reshape(self.count, 16) != result.sent)).sum(axis=1)
        for index in np.flatnonzero(wrong):
            lanes.wrong[index].append((step, int(wrong[index])))
        lanes.ready_codes[self.rows, code] += in_ready & running
        chosen = valid & in_ready[:, None]
        phase = np.where(chosen, result.phase, 0.0)
        lanes.tracking = np.maximum(lanes.tracking, np.abs(np.where(chosen, result.track, 0.0)).max(axis=1))
        lanes.combined = np.maximum(lanes.combined, np.abs(phase).max(axis=1))
        lanes.phase_low = np.minimum(lanes.phase_low, phase.min(axis=1))
        lanes.phase_high = np.maximum(lanes.phase_high, phase.max(axis=1))
        lanes.phase_sum += phase.sum(axis=1)
        lanes.phase_squares += (phase * phase).sum(axis=1)
        lanes.phase_count += chosen.sum(axis=1)

        # COUNT AFTER READY
        if self.counting:
            if ready is None:
                ready = np.array([-1 if ready is None else ready for ready in lanes.ready_step])
            counted = (ready >= 0) & (step > ready) & (step <= ready + lanes.count_limit)
            if self.stopping.any():
                counted &= np.asarray(running, dtype=bool) | ~self.stopping
            lanes.counted_words += counted
            lanes.count_bits += np.where(counted, valid.sum(axis=1), 0)
            lanes.count_wrong += np.where(counted, wrong, 0)
            if lanes.shifts is not None:
                self.tally_shifted(result, valid & counted[:, None])

    def tally_shifted(self, result, chosen):
        """Add the shifted data samples of the CHOSEN (N, 16) samples to their counts: wrong decisions, and the
        probability that the sampler noise puts each on the wrong side of its threshold."""
        if not chosen.any():
            return
        lanes, shifted = self.lanes, result.shifted
        mask = chosen[:, None, :]
        lanes.shift_bits += chosen.sum(axis=1)
        lanes.shift_wrong += ((shifted.samples != result.sent[:, None, :]) & mask).sum(axis=2)
        margin = shifted.levels * (2.0 * result.line[:, None, :] - 1.0)
        with np.errstate(divide="ignore"):
            tail = special.logsumexp(np.where(mask, special.log_ndtr(-margin / sampler.NOISE), -np.inf), axis=2)
        lanes.shift_tail = np.logaddexp(lanes.shift_tail, tail)
        lanes.shift_least = np.minimum(lanes.shift_least, np.where(mask, margin, np.inf).min(axis=2))

    # LEAN COUNT
    # Once every running case of a group that counts is in READY, the bench steps the model a word at a time with
    # the controls read, writes the stimulus and adds up the samples, and reads no register and checks no loop
    # step, until the counts are complete. A case that leaves READY or shows a rotator state of no code hands the
    # word back to the full path.
    def lean_ready(self, step):
        """The lean count may take over from word STEP."""
        if not LEAN or not self.counting or self.other or self.trace is not None or self.records:
            return False
        lanes = self.lanes
        active = [index for index, program in enumerate(lanes.programs) if not program.finished]
        if not active:
            return False
        for index in active:
            ready = lanes.ready_step[index]
            if self.cases[index].count_words is None or ready is None or lanes.fail_step[index] is not None \
                    or lanes.programs[index].end is not None or step <= ready + LEAN_AFTER:
                return False
        return any(step <= lanes.ready_step[index] + lanes.count_limit[index] for index in active)

    async def lean(self, dut, step, words, stimulus, total):
        """Run the lean count from word STEP: (the next word, whether its falling clk125 edge has passed)."""
        lanes, core = self.lanes, self.core
        finished = np.array([program.finished for program in lanes.programs])
        running = ~finished
        ready = np.array([-1 if ready is None else ready for ready in lanes.ready_step])
        end = int(np.max((ready + lanes.count_limit)[running]))
        # a case is judged in READY up to its planned final reads, as on the full path
        judged = ready + np.array([lanes.ready_words(index) for index in range(self.count)])
        if self.state_codes is None:
            # rotator code of each value of an observed lane's low 21 bits (sa, sb, w), -1 for none
            state = np.arange(1 << 21, dtype=np.int64)
            self.state_codes = core.rotator.by_key[((state & 15) << 17) | (((state >> 4) & 15) << 13) | (state >> 8)]
        read_only = np.uint64(STATUS << 36)
        running_read = np.uint64((STATUS << 36) | (1 << 35))
        taken = False
        seen_dl = np.array([changes[-1][1] if changes else -1 for changes in lanes.dl_changes])
        processed = None
        while step <= end and step + len(FINAL_READS) + 2 < words:
            await FallingEdge(dut.clk125)
            raw = dut.observed.value
            try:
                every = np.frombuffer(raw.to_unsigned().to_bytes(8 * total, "little"), dtype="<u8")
            except ValueError:
                taken = True
                break
            observed = every[self.indices].astype(np.int64)
            code = self.state_codes[observed & 0x1fffff].astype(np.int64)
            out = ((code < 0) | (((observed >> 30) & 3) != 1)) & running
            if out.any():
                taken = True
                break
            dl_code = (observed >> 21) & 0xff
            for index in np.flatnonzero((dl_code != seen_dl) & running):
                lanes.dl_changes[index].append((step, int(dl_code[index])))
                seen_dl[index] = dl_code[index]
            result = core.step_code(code, dl_code, (observed >> 29) & 1)
            first, second = result.d250[:, 0], result.d250[:, 1]
            self.tally(step, result, code, running & (step < judged), running, ready)
            processed = (observed, code)
            self.previous_pair = (first, second)
            run = result.clk250 & running
            fine = np.where(self.stuck >= 0, self.stuck, result.pd_fine)
            packed = first.astype(np.uint64) | (second.astype(np.uint64) << np.uint64(16)) \
                | (fine.astype(np.uint64) << np.uint64(32)) | (result.pd_coarse.astype(np.uint64) << np.uint64(33)) \
                | (result.t9_div.astype(np.uint64) << np.uint64(34))
            stimulus[self.indices] = packed | np.where(run, running_read, read_only)
            dut.stimulus.value = checks.join_lanes(stimulus)
            step += 1
            # a case that stops at its first wrong bit goes back to the full path for its final reads
            if self.stopping.any() and (self.stopping & running & (lanes.count_wrong > 0)).any():
                break

        # BACK TO THE FULL PATH
        # The loop references missed the words of the lean count, so they stop for these cases. The lock flag's
        # check forgets the rotator's codes from before the lean count, which would read as one long slew.
        for codes in lanes.recent_codes:
            codes.clear()
        if processed is not None:
            observed, code = processed
            self.last = {"sa": observed & 15, "sb": (observed >> 4) & 15, "w": (observed >> 8) & 0x1fff, "code": code}
        self.before = None
        self.predicted = None
        lanes.reference_ok[:] = False
        return step, taken


@cocotb.test()
async def logic_bench(dut):
    log_path = Path(os.environ["LOGIC_BENCH_LOG"])
    words = int(os.environ.get("LOGIC_BENCH_WORDS", "3000"))
    begun = time.process_time()
    job = os.environ.get("LOGIC_BENCH_JOB")
    typical = jobs.figures(jobs.read(job)) if job else typical_figures.load()
    chosen = chosen_cases(typical.delayline)
    count = len(chosen)
    if len(dut.observed) != 64 * count:
        raise checks.BenchError(f"the top holds {len(dut.observed) // 64} lanes for {count} cases")
    other = [index for index, case in enumerate(chosen) if case.other_pairing]
    usual = [index for index, case in enumerate(chosen) if not case.other_pairing]
    if len(other) > 1:
        raise checks.BenchError("the wrapper pairs demux words the other way in one lane only")
    groups = [Group(typical, indices, chosen, indices is other) for indices in (usual, other) if indices]

    trace_name = os.environ.get("LOGIC_BENCH_TRACE")
    for group in groups:
        traced = next((index for index, case in enumerate(group.cases) if case.name == trace_name), None)
        if traced is not None:
            group.traced = traced
            group.trace = open(log_path.with_name(f"trace_{trace_name}.txt"), "w")
        for index, case in enumerate(group.cases):
            if case.record:
                group.records[index] = open(log_path.with_name(f"record_{case.name}.txt"), "w")
                group.records[index].write("# " + " ".join(RECORD_FIELDS) + "\n")

    stimulus = checks.pack_lanes({"run": np.ones(count, dtype=np.int64), "reg_addr": np.full(count, STATUS)}, count)
    dut.stimulus.value = checks.join_lanes(stimulus)

    def observed():
        raw = dut.observed.value
        try:
            return checks.unpack_observed(raw.to_unsigned(), count)
        except ValueError:
            raise checks.BenchError(f"word {step}: an observed bit is unknown ({str(raw)[:80]}...)") from None

    # Icarus starts clk125 unknown, and its fall to 0 in reset is an edge too
    await RisingEdge(dut.clk125)
    step = 0
    taken = False  # the lean count has passed this word's falling clk125 edge
    while step < words and not all(group.finished for group in groups):
        if not taken:
            await FallingEdge(dut.clk125)
        taken = False
        for group in groups:
            if group.other:
                await RisingEdge(dut.clk125)
                await Timer(1, "ns")
            group.word(step, observed(), stimulus, words)
            dut.stimulus.value = checks.join_lanes(stimulus)
        step += 1
        if len(groups) == 1 and groups[0].lean_ready(step):
            step, taken = await groups[0].lean(dut, step, words, stimulus, count)

    await Timer(1, "ns")
    for group in groups:
        if group.trace is not None:
            group.trace.close()
        for record in group.records.values():
            record.close()
    report(groups, chosen, typical.delayline, log_path, step, time.process_time() - begun)


def write_trace(trace, i, step, seen, code, predicted, vote, active, reference, addresses):
    expected = predicted[1][i] if predicted else '-'
    trace.write(f"{step} code {code[i]} predicted {expected} vote {vote[i]} "
                f"rtl_vote {seen['vote_up'][i] - seen['vote_down'][i]} active {int(active[i])} k {seen['threshold'][i]} "
                f"acc {reference.accumulator[i]} pending {reference.pending[i]} "
                f"phase {seen['phase_up'][i] - seen['phase_down'][i]} f {seen['freq_up'][i] - seen['freq_down'][i]} "
                f"ext {seen['external_up'][i] - seen['external_down'][i]} "
                f"request {seen['request_up'][i] - seen['request_down'][i]} taken {seen['taken'][i]} "
                f"sa {seen['sa'][i]:x} sb {seen['sb'][i]:x} w {seen['w'][i]:04x} dl {seen['dl_code'][i]} "
                f"read {seen['reg_rdata'][i]:04x}@{addresses[i]}\n")


# RECORD OF A CASE, A LINE A WORD
# The state is the one in the last STATUS read, so it lags the sequencer by a word. The phase errors are over the
# word's valid data samples, in ps: the CDR's own (Word.track) and the combined (Word.phase).
RECORD_FIELDS = ("word", "state", "dl_code", "rotator_code", "ctle_long", "samples", "track_mean_ps",
                 "track_low_ps", "track_high_ps", "phase_mean_ps", "phase_low_ps", "phase_high_ps")


def write_record(record, step, lanes, index, seen, code, result):
    states = lanes.states[index]
    keep = result.valid[index]
    values = [step, states[-1][1] if states else bench_cases.RESET_STATE, int(seen["dl_code"][index]),
              int(code[index]), int(seen["ctle_long"][index]), int(keep.sum())]
    for errors in (result.track[index][keep], result.phase[index][keep]):
        values += [f"{value * 1e12:.3f}" for value in (errors.mean(), errors.min(), errors.max())] if errors.size \
            else ["nan"] * 3
    record.write(" ".join(str(value) for value in values) + "\n")


def report(groups, chosen, typical, log_path, words, cpu):
    """Judge each case and write the log, cases in the bench's order."""
    judged, figures = {}, {"bringup": [], "lock": [], "tracking": [], "combined": [], "newest": [], "oldest": []}
    for group in groups:
        for index, case in enumerate(group.cases):
            judged[case.name] = judge(group.lanes, index, typical, figures)
    lines = []
    for case in chosen:
        lines.extend(judged[case.name])
    failed_cases = sum(1 for group in groups for reasons in group.lanes.failures if reasons)
    for name, key in (("bringup_us", "bringup"), ("lock_us", "lock"), ("track_error_ps", "tracking"),
                      ("phase_error_ps", "combined"),
                      ("loop_newest_ns", "newest"), ("loop_oldest_ns", "oldest")):
        if figures[key]:
            lines.append(checks.figure_line(name, max(figures[key])))
    lines.append(checks.figure_line("tracking_words", TRACKING_WORDS))
    lines.append(checks.figure_line("python_cpu_s", cpu))
    lines.append(f"logic_bench cases={len(chosen)} failures={failed_cases} words={words}")
    lines.append(checks.DONE)
    log_path.write_text("\n".join(lines) + "\n")


def judge(lanes, index, typical, figures):
    """The info and case lines of case INDEX of a group, with its share of the figures."""
    case = lanes.cases[index]
    failures = lanes.failures[index]
    program = lanes.programs[index]
    final = program.final
    missing = [address for address in FINAL_READS if address not in final]
    if missing:
        failures.append(f"final reads of registers {missing} missing")
        return [checks.case_line(case.name, failures)]
    status = register_fields(final[STATUS])
    start = program.start_step if program.start_step is not None else 0
    entered = checks.entries(lanes.states[index])
    ready, failed = lanes.ready_step[index], lanes.fail_step[index]

    # OUTCOME
    if case.until == "cal":
        pass
    elif case.until == "lock":
        if failed is not None:
            failures.append(f"FAIL with reason {lanes.fail_reason[index]} at word {failed}")
        elif checks.duration(lanes.states[index], LOCK, PRBS_CHECK) is None:
            failures.append(f"LOCK did not end (state {status['state']} at the end)")
    elif case.outcome == "ready":
        if failed is not None:
            failures.append(f"FAIL with reason {lanes.fail_reason[index]} at word {failed}")
        elif ready is None:
            failures.append(f"never READY (state {status['state']} at the end)")
        elif status["state"] != READY:
            failures.append(f"left READY for state {status['state']}")
        if case.timeout is not None:
            state, limit = case.timeout
            lasted = checks.duration(lanes.states[index], state, state + 1)
            if lasted is None or abs(lasted - limit) > 4:
                failures.append(f"state {state} lasted {lasted} words, time-out {limit}")
    elif failed is None:
        failures.append(f"no FAIL (state {status['state']} at the end)")
    else:
        if lanes.fail_reason[index] != case.fail_reason:
            failures.append(f"FAIL reason {lanes.fail_reason[index]}, expected {case.fail_reason}")
        if case.cal_reason and ((final[CAL] >> 10) & 7) != case.cal_reason:
            failures.append(f"calibration fail code {(final[CAL] >> 10) & 7}, expected {case.cal_reason}")
        if case.timeout is not None:
            state, limit = case.timeout
            since = checks.duration(lanes.states[index], state, FAIL)
            exact = case.short is not None or case.fail_reason in (bench_cases.LOCK_TIME, bench_cases.MODE_TIME)
            if since is None or since > limit + 4 or (exact and since < limit - 4):
                failures.append(f"FAIL {since} words after entering state {state}, time-out {limit}")

    # RESTART
    fresh = None
    if case.restart is not None:
        trigger = case.restart[0]
        if program.restarted_step is None:
            failures.append(f"the host never restarted the lane (no {trigger} before the restart)")
        else:
            if trigger == "fail" and lanes.first_fail[index] is None:
                failures.append("no FAIL before the restart")
            after = [(word, state) for word, state in lanes.states[index] if word > program.restart_step]
            found = checks.entries(after)
            if DL_CAL not in found:
                failures.append("no DL_CAL after the restart")
            else:
                begin = found[DL_CAL][0]
                leave = [word for word, state in after if word > begin and state != DL_CAL]
                fresh = leave[0] - begin if leave else None
                if fresh is None or fresh < FRESH_CAL_WORDS:
                    failures.append(f"the DL_CAL after the restart lasted {fresh} words, at least {FRESH_CAL_WORDS} "
                                    f"expected")

    # MODE, CALIBRATION, WATCHDOG
    if case.mode_long is not None and lanes.ctle_at_ready[index] is not None \
            and lanes.ctle_at_ready[index] != int(case.mode_long):
        failures.append(f"READY in {'long' if lanes.ctle_at_ready[index] else 'short'} mode")
    if case.both_locked and (final[MODE] >> 10) & 3 != 3:
        failures.append(f"not both modes locked (MODE {final[MODE]:#06x})")
    result = final[CAL] & 0xff
    if case.cal_code is not None:
        if not (final[CAL] >> 8) & 1:
            failures.append(f"calibration not done (CAL {final[CAL]:#06x})")
        elif abs(result - case.cal_code) > 1:
            failures.append(f"calibrated to code {result}, the curve crosses 2 ns at {case.cal_code}")
    if case.above is not None and result <= case.above and case.outcome == "ready":
        failures.append(f"calibrated to code {result}, at or below the dead code {case.above}")
    if case.above is not None and not 1 <= final[FLOOR] <= case.above + 1:
        failures.append(f"floor {final[FLOOR]}, expected past a dead trial and at most {case.above + 1}")
    events = final[WATCHDOG] & 0xf
    if case.watchdog and events < case.watchdog_events:
        failures.append(f"the watchdog fired {events} times, at least {case.watchdog_events} expected")

    # BACKGROUND TRIM IN READY
    changes = lanes.dl_changes[index]
    moves, tries = checks.trim_steps(changes, TRIM_WINDOW_WORDS + 4, program.end)
    ready_span = (program.end - ready) if ready is not None and program.end is not None else 0
    line_code = final[CODES] >> 8
    if case.drift is not None:
        line = case.core.delayline or typical
        target = crossing(dataclasses.replace(line, curve_delays=line.curve_delays * case.drift[-1][1]))
        if target is None or abs(line_code - target) > 1:
            failures.append(f"delay-line code {line_code} at the end, the drifted curve crosses 2 ns at {target}")
    elif ready is not None:
        if moves:
            failures.append(f"the background trim moved the code {moves} times in {ready_span} words of READY")
        if tries > ready_span // TRIM_PROBE_WORDS + 1:
            failures.append(f"the background trim tried the code above {tries} times in {ready_span} words of READY")

    # PRBS
    errors = final[PRBS_ERRORS]
    if case.outcome == "ready" and case.until is None and not case.planted and case.prbs_lock:
        if case.loopback:
            if errors != case.loopback:
                failures.append(f"{errors} PRBS errors after {case.loopback} bits flipped in loopback")
        elif case.burst:
            if not errors:
                failures.append("no PRBS error counted from the burst")
        elif errors:
            failures.append(f"{errors} PRBS errors at the end")
        if not status["prbs_lock"]:
            failures.append("PRBS checker not locked at the end")
    if case.burst:
        seen = [lock for _, lock in lanes.prbs_lock_seen[index]]
        held = seen.index(1) if 1 in seen else None
        if held is None or 0 not in seen[held:]:
            failures.append("the PRBS checker never lost its lock to the burst")
    if not case.prbs_lock and lanes.prbs_claims[index]:
        failures.append(f"PRBS checker claimed a lock in {lanes.prbs_claims[index]} STATUS reads")
    if case.planted:
        failures.extend(planted_check(lanes, index, program, errors))

    # LOOP DELAY
    misses = {lag: int(lanes.loop_misses[lag][index]) for lag in LOOP_LAGS}
    lag = checks.explaining_lag(misses)
    if lag is None and all(misses.values()):
        first = lanes.loop_first_miss[1][index]
        failures.append(f"no loop delay of {LOOP_LAGS[0]} to {LOOP_LAGS[-1]} words explains the rotator's code "
                        f"({first})")
    newest = oldest = None
    if lag is not None and lanes.phase_steps[index]:
        newest, oldest = lanes.loop_newest[lag][index] * 1e9, lanes.loop_oldest[lag][index] * 1e9
        figures["newest"].append(newest)
        figures["oldest"].append(oldest)
        if newest > LOOP_BUDGET_NS:
            failures.append(f"{newest:.2f} ns from the newest edge sample of a word to the first clk_rot edge that it "
                            f"moves, budget {LOOP_BUDGET_NS:.0f} ns")

    # TRACKING
    peak = lanes.tracking[index] * 1e12
    if "tracking" in case.groups and ready is not None and peak > TRACKING_BUDGET_PS:
        failures.append(f"peak tracking error {peak:.1f} ps in READY, budget {TRACKING_BUDGET_PS:.0f} ps")
    if case.outcome == "ready" and ready is not None and not case.planted and ready_span < lanes.ready_words(index):
        failures.append(f"READY judged over {ready_span} words, {lanes.ready_words(index)} planned")

    # COUNT AFTER READY
    if case.count_words is not None and ready is not None:
        if lanes.left_ready[index] is not None:
            failures.append(f"out of READY at word {lanes.left_ready[index]} in the count")
        if lanes.counted_words[index] < case.count_words:
            failures.append(f"{lanes.counted_words[index]} words counted, {case.count_words} planned")
        if lanes.count_wrong[index]:
            first = ", ".join(f"{word}:{bits}" for word, bits in lanes.wrong[index][:8])
            failures.append(f"{lanes.count_wrong[index]} wrong bits of {lanes.count_bits[index]} counted "
                            f"(word:bits {first})")

    # FIGURES
    lock_words = checks.duration(lanes.states[index], LOCK, PRBS_CHECK)
    if "bringup" in case.groups and ready is not None:
        figures["bringup"].append((ready - start) * checks.WORD_NS / 1000)
    if "lock" in case.groups and lock_words is not None:
        figures["lock"].append(lock_words * checks.WORD_NS / 1000)
    if "tracking" in case.groups and ready is not None:
        figures["tracking"].append(peak)
        figures["combined"].append(lanes.combined[index] * 1e12)
    mode = final[MODE]
    details = [f"start {start}", f"ready {ready}", f"fail {failed}", f"end {program.end}", f"lock_words {lock_words}",
               f"cal {result}", f"cal_fail_code {(final[CAL] >> 10) & 7}", f"floor {final[FLOOR]}", f"mode {mode:#06x}",
               f"scores short {mode & 31} long {(mode >> 5) & 31}", f"ctle_long_at_ready {lanes.ctle_at_ready[index]}",
               f"watchdog {final[WATCHDOG]:#06x}",
               f"prbs_errors {errors}", f"elapsed {final[ELAPSED]}", f"ready_words {ready_span}",
               f"tracking_ps {lanes.tracking[index] * 1e12:.1f} combined {lanes.combined[index] * 1e12:.1f}",
               f"phase_ps {lanes.phase_low[index] * 1e12:.1f}..{lanes.phase_high[index] * 1e12:.1f} mean "
               f"{lanes.phase_sum[index] / max(lanes.phase_count[index], 1) * 1e12:.1f} rms "
               f"{np.sqrt(lanes.phase_squares[index] / max(lanes.phase_count[index], 1)) * 1e12:.1f}",
               f"loop_lag {lag}", f"loop_misses {'/'.join(str(misses[lag]) for lag in LOOP_LAGS)}",
               f"loop_ns {newest if newest is None else round(newest, 2)}..{oldest if oldest is None else round(oldest, 2)}",
               f"trim moves {moves} tries {tries}", f"line_code {line_code}",
               f"select_misses {lanes.select_misses[index]}", f"slew_at_lock {lanes.slew_at_lock[index]}"]
    if fresh is not None:
        details.append(f"fresh_cal_words {fresh}")
    if lanes.first_fail[index] is not None:
        details.append(f"first_fail {lanes.first_fail[index][0]} reason {lanes.first_fail[index][1]}")
    if case.count_words is not None:
        details.append(f"counted_words {lanes.counted_words[index]} bits {lanes.count_bits[index]} "
                       f"wrong {lanes.count_wrong[index]}")
    states = " ".join(f"{state}@{steps[0]}" for state, steps in sorted(entered.items(), key=lambda item: item[1][0]))
    lines = [f"info {case.name}: " + ", ".join(details) + f"; states {states}"
             + (f"; curve {case.curve_note}" if case.curve_note else ""), checks.case_line(case.name, failures)]
    if case.trained:
        count = max(lanes.phase_count[index], 1)
        fields = {"ready": -1 if ready is None else ready, "fail": lanes.fail_reason[index] or 0,
                  "state": status["state"], "dl_code": line_code, "cal": result, "cal_done": (final[CAL] >> 8) & 1,
                  "cal_fail": (final[CAL] >> 9) & 1, "cal_fail_code": (final[CAL] >> 10) & 7, "floor": final[FLOOR],
                  "ctle_long": -1 if lanes.ctle_at_ready[index] is None else lanes.ctle_at_ready[index],
                  "bringup_words": -1 if ready is None else ready - start, "ready_words": ready_span,
                  "phase_mean_ps": lanes.phase_sum[index] / count * 1e12,
                  "phase_rms_ps": np.sqrt(lanes.phase_squares[index] / count) * 1e12,
                  "phase_low_ps": lanes.phase_low[index] * 1e12, "phase_high_ps": lanes.phase_high[index] * 1e12}
        codes = {int(code): int(words) for code, words in enumerate(lanes.ready_codes[index]) if words}
        lines.append(checks.trained_line(case.name, fields, codes))
    if case.model_line:
        fields = {"walk": -1 if case.walk is None else case.walk, "state": status["state"],
                  "fail": lanes.fail_reason[index] or 0, "ready": -1 if ready is None else ready,
                  "lock_words": -1 if lock_words is None else lock_words,
                  "bringup_words": -1 if ready is None else ready - start,
                  "ctle_long": -1 if lanes.ctle_at_ready[index] is None else lanes.ctle_at_ready[index],
                  "count_words": case.count_words or 0, "counted_words": lanes.counted_words[index],
                  "bits": lanes.count_bits[index], "wrong": lanes.count_wrong[index],
                  "track_ps": float(lanes.tracking[index] * 1e12), "phase_ps": float(lanes.combined[index] * 1e12),
                  "left_ready": -1 if lanes.left_ready[index] is None else lanes.left_ready[index],
                  "prbs_errors": errors, "failures": len(failures)}
        lines.append(jobs.model_line(case.name, fields))
    if case.shifts is not None:
        for number, shift in enumerate(case.shifts):
            lines.append(jobs.shifted_line(case.name, number, {
                "shift_ps": shift * 1e12, "bits": lanes.shift_bits[index], "wrong": lanes.shift_wrong[index, number],
                "log10_tail": float(lanes.shift_tail[index, number] / np.log(10)),
                "least_mv": float(lanes.shift_least[index, number] * 1e3)}))
    return lines


def planted_check(lanes, index, program, errors):
    """The logic's PRBS count against the model's wrong bits between the bench's clear and the final read."""
    if program.clear_step is None:
        return ["the PRBS count was never cleared in READY"]
    read_step = program.end + FINAL_READS.index(PRBS_ERRORS)
    low, high = program.clear_step + ERROR_MARGIN, read_step - ERROR_MARGIN
    counted = sum(wrong for step, wrong in lanes.wrong[index] if low <= step <= high)
    near = sum(wrong for step, wrong in lanes.wrong[index]
               if program.clear_step - ERROR_MARGIN <= step < low or high < step <= read_step + ERROR_MARGIN)
    failures = []
    if near:
        failures.append(f"{near} wrong bits within {ERROR_MARGIN} words of the counting window's ends")
    if counted < MIN_COUNTED:
        failures.append(f"only {counted} wrong bits in the counting window")
    if errors != counted:
        failures.append(f"PRBS count {errors}, the model sent {counted} wrong bits in the window")
    return failures
