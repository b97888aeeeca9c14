import os
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from benches.logic_bench import cases as bench_cases
from benches.logic_bench import checks
from benches.logic_bench.cases import (CAL, CODES, COMMAND, CONTROL, ELAPSED, FAIL, FLOOR, FREQUENCY, LOCK, MODE,
                                       PRBS_CHECK, PRBS_ERRORS, READY, START, STATUS, WALK, WALK_ON, WATCHDOG)
from model import figures as model_figures
from model.core import DATA_TAPS, Core

FINAL_READS = (STATUS, CAL, MODE, PRBS_ERRORS, WATCHDOG, FLOOR, CODES, FREQUENCY, ELAPSED)
# The lane's clk125 registers leave reset at the second rising clk125 edge, so writes begin after it
SETUP_STEP = 2
WALK_LIMIT = 400  # words allowed for a walk over half the codes at one step every four words
WALK_HOLD = 8  # words on the walked code before start
READY_WORDS = int(os.environ.get("LOGIC_BENCH_READY_WORDS", 400))  # words in READY before the final reads, three periods of the 1 MHz jitter
PLANTED_WORDS = 800  # the same for planted errors, about 13 of them
AFTER_FAIL = 4  # words after FAIL before the final reads
MIN_COUNTED = 6  # planted errors that must land in the counting window
ERROR_MARGIN = 24  # words kept clear of wrong bits either side of the counting window's ends
STOP_RESYNC = 8  # words of running clock before the loop reference restarts after a stop


class Program:
    """Register traffic of one case: set-up writes, STATUS every word, a clear of the PRBS count for planted
    errors, and the final reads, after which the case's clock stops."""

    def __init__(self, case):
        self.case = case
        self.start_step = 0 if case.control is None else None
        self.walk_since = None
        self.clear_step = None
        self.end = None  # first word of the final reads
        self.final = {}

    @property
    def finished(self):
        return len(self.final) == len(set(FINAL_READS))

    def finish(self, step):
        if self.end is None:
            self.end = step

    def next(self, step, code, ready_step, bit, failures):
        """(addr, wdata, write) for the word after STEP."""
        case = self.case
        if self.end is not None:
            index = step - self.end
            return (FINAL_READS[index], 0, 0) if 0 <= index < len(FINAL_READS) else (STATUS, 0, 0)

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

        # PRBS CLEAR AWAY FROM ANY PLANTED ERROR
        if case.planted and self.clear_step is None and ready_step is not None and step >= ready_step + 16 \
                and self.clear_of_errors(bit):
            self.clear_step = step + 1
            return COMMAND, 1, 1
        return STATUS, 0, 0

    def clear_of_errors(self, bit):
        """No planted error within ERROR_MARGIN words of the bit now sampled."""
        return not np.any(np.abs(np.asarray(self.case.core.link.errors) - bit) < ERROR_MARGIN * 16)


class Lanes:
    """Per-word bookkeeping of every case."""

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
        self.ctle_at_ready = [None] * count
        self.checked = [False] * count  # PRBS_CHECK seen
        self.prbs_claims = [0] * count
        self.tracking = np.zeros(count)
        self.phase_low, self.phase_high = np.zeros(count), np.zeros(count)
        self.phase_sum, self.phase_squares, self.phase_count = np.zeros(count), np.zeros(count), np.zeros(count)
        self.wrong = [[] for _ in range(count)]  # (step, wrong bits) of the model's decisions
        self.reference_ok = np.ones(count, dtype=bool)
        self.since_stop = np.full(count, 1 << 30)
        self.loop_misses = np.zeros(count, dtype=np.int64)
        self.select_misses = np.zeros(count, dtype=np.int64)

    def fail(self, index, kind, text):
        """Record TEXT once for each KIND of failure of case INDEX."""
        if kind not in self.noted[index]:
            self.noted[index].add(kind)
            self.failures[index].append(text)

    def status(self, index, step, value):
        state = value & 7
        self.states[index].append((step, state))
        if state == READY and self.ready_step[index] is None:
            self.ready_step[index] = step
        if state == FAIL and self.fail_step[index] is None:
            self.fail_step[index] = step
            self.fail_reason[index] = (value >> 3) & 7
        if state == PRBS_CHECK:
            self.checked[index] = True
        if (value >> 9) & 1 and self.checked[index]:
            self.prbs_claims[index] += 1

    def plan_end(self, index, step, bit):
        """Start the final reads once the case has shown its outcome and, in READY, its tracking; with planted
        errors, where none is near the read of the count (BIT is the bit sampled now)."""
        case, program = self.cases[index], self.programs[index]
        ready, failed = self.ready_step[index], self.fail_step[index]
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
            elif step >= ready + READY_WORDS:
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


@cocotb.test()
async def logic_bench(dut):
    log_path = Path(os.environ["LOGIC_BENCH_LOG"])
    words = int(os.environ.get("LOGIC_BENCH_WORDS", "3000"))
    begun = time.process_time()
    typical = model_figures.load()
    chosen = selected(bench_cases.build(typical.delayline))
    count = len(chosen)
    if len(dut.observed) != 64 * count:
        raise checks.BenchError(f"the top holds {len(dut.observed) // 64} lanes for {count} cases")
    core = Core(typical, [case.core for case in chosen])
    lanes = Lanes(chosen)
    reference = checks.LoopReference(count)
    by_key = core.rotator.by_key
    stuck = np.array([-1 if case.pd_fine is None else case.pd_fine for case in chosen])
    expected_k = np.array([-1 if case.k is None else case.k for case in chosen])

    trace_name = os.environ.get("LOGIC_BENCH_TRACE")
    traced = next((index for index, case in enumerate(chosen) if case.name == trace_name), None)
    trace = open(log_path.with_name(f"trace_{trace_name}.txt"), "w") if traced is not None else None

    addresses = np.full(count, STATUS)
    dut.stimulus.value = checks.pack_stimulus({"run": np.ones(count, dtype=np.int64), "reg_addr": addresses}, count)
    previous_pair = (np.zeros(count, dtype=np.int64), np.zeros(count, dtype=np.int64))
    votes = []
    last = None
    before = None
    predicted = None
    bit_now = np.zeros(count, dtype=np.int64)

    # Icarus starts clk125 unknown, and its fall to 0 in reset is an edge too
    await RisingEdge(dut.clk125)
    step = 0
    while step < words and not all(program.finished for program in lanes.programs):
        await FallingEdge(dut.clk125)
        raw = dut.observed.value
        try:
            seen = checks.unpack_observed(raw.to_unsigned(), count)
        except ValueError:
            raise checks.BenchError(f"word {step}: an observed bit is unknown ({str(raw)[:80]}...)") from None
        running = np.array([not program.finished for program in lanes.programs])

        # ROTATOR STATE
        # A state that equals no code is a failure, and the model keeps the last good one.
        code = by_key[(seen["sa"] << 17) | (seen["sb"] << 13) | seen["w"]].astype(np.int64)
        for index in np.flatnonzero((code < 0) & running):
            lanes.fail(index, "state", f"word {step}: rotator state sa {seen['sa'][index]:#x} sb {seen['sb'][index]:#x} "
                                       f"w {seen['w'][index]:#06x} equals no code")
        if last is None:
            last = {"sa": seen["sa"], "sb": seen["sb"], "w": seen["w"], "code": np.maximum(code, 0)}
        good = code >= 0
        last = {key: np.where(good, seen[key] if key != "code" else code, last[key]) for key in last}
        code = last["code"]

        # SELECT RULE
        if before is not None:
            for index in np.flatnonzero(checks.select_violations(before, seen) & running):
                lanes.select_misses[index] += 1
                lanes.fail(index, "select", f"word {step}: a mux select changed on a side carrying a unit or with "
                                            f"the weights (sa {before['sa'][index]:#x}->{seen['sa'][index]:#x}, "
                                            f"sb {before['sb'][index]:#x}->{seen['sb'][index]:#x}, "
                                            f"w {before['w'][index]:#06x}->{seen['w'][index]:#06x})")
        before = seen

        # LOOP DELAY
        # The reference predicts the code of this word from the last; after a stopped clock it restarts
        # once the loop is off.
        if predicted is not None:
            for index in np.flatnonzero(lanes.reference_ok & running & (predicted != code)):
                lanes.loop_misses[index] += 1
                lanes.fail(index, "loop", f"word {step}: rotator code {code[index]} where the votes two words after "
                                          f"their capture ask for {predicted[index]}")
                reference.reset([index])
        restart = ~lanes.reference_ok & (lanes.since_stop >= STOP_RESYNC) & (seen["enable"] == 0)
        reference.reset(np.flatnonzero(restart))
        lanes.reference_ok |= restart
        vote = votes[step - 2] if step >= 2 else np.zeros(count, dtype=np.int64)
        active = (seen["enable"] == 1) & (seen["freeze"] == 0)
        if trace:
            write_trace(trace, traced, step, seen, code, predicted, vote, active, reference, addresses)
        predicted = reference.step(vote, active, seen["threshold"], seen["freq_up"], seen["freq_down"],
                                   seen["external_up"], seen["external_down"], code, last["sa"], last["sb"])

        # REGISTERS
        for index in np.flatnonzero(running):
            read = int(seen["reg_rdata"][index])
            address = int(addresses[index])
            program = lanes.programs[index]
            if program.end is not None and step > program.end:
                program.final[address] = read
            elif step > 0 and address == STATUS:
                lanes.status(index, step, read)
            if expected_k[index] >= 0 and program.start_step is not None and step > program.start_step + 2 \
                    and seen["threshold"][index] != expected_k[index]:
                lanes.fail(index, "k", f"word {step}: K in use is {seen['threshold'][index]}, forced {expected_k[index]}")
            if lanes.ready_step[index] == step:
                lanes.ctle_at_ready[index] = int(seen["ctle_long"][index])
            lanes.plan_end(index, step, bit_now[index])
        if step + len(FINAL_READS) + 1 >= words:
            for program in lanes.programs:
                program.finish(step)
        writes = [program.next(step, code[index], lanes.ready_step[index], bit_now[index], lanes.failures[index])
                  for index, program in enumerate(lanes.programs)]
        addresses = np.array([write[0] for write in writes])

        # MODEL
        result = core.step(last["sa"], last["sb"], last["w"], seen["dl_code"], seen["ctle_long"])
        first, second = result.d250[:, 0], result.d250[:, 1]
        votes.append(checks.word_votes(previous_pair[0], previous_pair[1], first))
        previous_pair = (first, second)
        finished = np.array([program.finished for program in lanes.programs])
        run = (result.clk250 & ~finished).astype(np.int64)
        lanes.since_stop = np.where(run == 0, 0, lanes.since_stop + 1)
        lanes.reference_ok &= run == 1
        fine = np.where(stuck >= 0, stuck, result.pd_fine.astype(np.int64))

        valid = result.valid
        bit_now = np.where(valid.any(axis=1), np.where(valid, result.bit, -1).max(axis=1), bit_now)
        decided = result.samples[:, :, list(DATA_TAPS)].reshape(count, 16)
        wrong = (valid & (decided != result.sent)).sum(axis=1)
        for index in np.flatnonzero(wrong):
            lanes.wrong[index].append((step, int(wrong[index])))
        in_ready = np.array([ready is not None and step > ready and program.end is None
                             for ready, program in zip(lanes.ready_step, lanes.programs)])
        lanes.tracking = np.maximum(lanes.tracking, checks.peak_tracking(result.phase, valid, in_ready))
        chosen_samples = valid & in_ready[:, None]
        lanes.phase_low = np.minimum(lanes.phase_low, np.where(chosen_samples, result.phase, 0).min(axis=1))
        lanes.phase_high = np.maximum(lanes.phase_high, np.where(chosen_samples, result.phase, 0).max(axis=1))
        lanes.phase_sum += np.where(chosen_samples, result.phase, 0).sum(axis=1)
        lanes.phase_squares += np.where(chosen_samples, result.phase ** 2, 0).sum(axis=1)
        lanes.phase_count += chosen_samples.sum(axis=1)

        dut.stimulus.value = checks.pack_stimulus(
            {"first": first, "second": second, "pd_fine": fine, "pd_coarse": result.pd_coarse.astype(np.int64),
             "t9_div": result.t9_div.astype(np.int64), "run": run, "reg_addr": addresses,
             "reg_wdata": np.array([write[1] for write in writes]),
             "reg_write": np.array([write[2] for write in writes])}, count)
        step += 1

    await Timer(1, "ns")
    if trace:
        trace.close()
    report(lanes, log_path, step, time.process_time() - begun)


def write_trace(trace, i, step, seen, code, predicted, vote, active, reference, addresses):
    trace.write(f"{step} code {code[i]} predicted {predicted[i] if predicted is not None else '-'} vote {vote[i]} "
                f"rtl_vote {seen['vote_up'][i] - seen['vote_down'][i]} active {int(active[i])} k {seen['threshold'][i]} "
                f"acc {reference.accumulator[i]} pending {reference.pending[i]} "
                f"phase {seen['phase_up'][i] - seen['phase_down'][i]} f {seen['freq_up'][i] - seen['freq_down'][i]} "
                f"ext {seen['external_up'][i] - seen['external_down'][i]} "
                f"request {seen['request_up'][i] - seen['request_down'][i]} taken {seen['taken'][i]} "
                f"sa {seen['sa'][i]:x} sb {seen['sb'][i]:x} w {seen['w'][i]:04x} dl {seen['dl_code'][i]} "
                f"read {seen['reg_rdata'][i]:04x}@{addresses[i]}\n")


def report(lanes, log_path, words, cpu):
    """Judge each case and write the log."""
    lines, bringup, lock, tracking = [], [], [], []
    for index, case in enumerate(lanes.cases):
        failures = lanes.failures[index]
        program = lanes.programs[index]
        final = program.final
        missing = [address for address in FINAL_READS if address not in final]
        if missing:
            failures.append(f"final reads of registers {missing} missing")
            lines.append(checks.case_line(case.name, failures))
            continue
        status = register_fields(final[STATUS])
        start = program.start_step if program.start_step is not None else 0
        entered = checks.entries(lanes.states[index])
        ready, failed = lanes.ready_step[index], lanes.fail_step[index]

        # OUTCOME
        if case.outcome == "ready":
            if failed is not None:
                failures.append(f"FAIL with reason {lanes.fail_reason[index]} at word {failed}")
            elif ready is None:
                failures.append(f"never READY (state {status['state']} at the end)")
            elif status["state"] != READY:
                failures.append(f"left READY for state {status['state']}")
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

        # MODE, CALIBRATION, WATCHDOG
        if case.mode_long is not None and lanes.ctle_at_ready[index] is not None \
                and lanes.ctle_at_ready[index] != int(case.mode_long):
            failures.append(f"READY in {'long' if lanes.ctle_at_ready[index] else 'short'} mode")
        result = final[CAL] & 0xff
        if case.cal_code is not None:
            if not (final[CAL] >> 8) & 1:
                failures.append(f"calibration not done (CAL {final[CAL]:#06x})")
            elif abs(result - case.cal_code) > 1:
                failures.append(f"calibrated to code {result}, the curve crosses 2 ns at {case.cal_code}")
        if case.above is not None and result <= case.above:
            failures.append(f"calibrated to code {result}, at or below the dead code {case.above}")
        if case.watchdog and (final[WATCHDOG] & 0xf) == 0:
            failures.append("the watchdog never fired")

        # PRBS
        errors = final[PRBS_ERRORS]
        if case.outcome == "ready" and not case.planted and case.prbs_lock:
            if errors:
                failures.append(f"{errors} PRBS errors at the end")
            if not status["prbs_lock"]:
                failures.append("PRBS checker not locked at the end")
        if not case.prbs_lock and lanes.prbs_claims[index]:
            failures.append(f"PRBS checker claimed a lock in {lanes.prbs_claims[index]} STATUS reads")
        if case.planted:
            failures.extend(planted_check(lanes, index, program, errors))

        # FIGURES
        lock_words = checks.duration(lanes.states[index], LOCK, PRBS_CHECK)
        if "bringup" in case.groups and ready is not None:
            bringup.append((ready - start) * checks.WORD_NS / 1000)
        if "lock" in case.groups and lock_words is not None:
            lock.append(lock_words * checks.WORD_NS / 1000)
        if "tracking" in case.groups and ready is not None:
            tracking.append(lanes.tracking[index] * 1e12)
        details = [f"start {start}", f"ready {ready}", f"fail {failed}", f"end {program.end}", f"lock_words {lock_words}",
                   f"cal {result}", f"cal_fail_code {(final[CAL] >> 10) & 7}", f"floor {final[FLOOR]}", f"mode {final[MODE]:#06x}",
                   f"watchdog {final[WATCHDOG]:#06x}", f"prbs_errors {errors}", f"elapsed {final[ELAPSED]}",
                   f"tracking_ps {lanes.tracking[index] * 1e12:.1f}",
                   f"phase_ps {lanes.phase_low[index] * 1e12:.1f}..{lanes.phase_high[index] * 1e12:.1f} mean "
                   f"{lanes.phase_sum[index] / max(lanes.phase_count[index], 1) * 1e12:.1f} rms "
                   f"{np.sqrt(lanes.phase_squares[index] / max(lanes.phase_count[index], 1)) * 1e12:.1f}", f"loop_misses {lanes.loop_misses[index]}",
                   f"select_misses {lanes.select_misses[index]}"]
        states = " ".join(f"{state}@{steps[0]}" for state, steps in sorted(entered.items(), key=lambda item: item[1][0]))
        lines.append(f"info {case.name}: " + ", ".join(details) + f"; states {states}"
                     + (f"; curve {case.curve_note}" if case.curve_note else ""))
        lines.append(checks.case_line(case.name, failures))

    failed_cases = sum(1 for reasons in lanes.failures if reasons)
    for name, values in (("bringup_us", bringup), ("lock_us", lock), ("track_error_ps", tracking)):
        if values:
            lines.append(checks.figure_line(name, max(values)))
    lines.append(checks.figure_line("python_cpu_s", cpu))
    lines.append(f"logic_bench cases={len(lanes.cases)} failures={failed_cases} words={words}")
    lines.append(checks.DONE)
    log_path.write_text("\n".join(lines) + "\n")


def planted_check(lanes, index, program, logic_count):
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
    if logic_count != counted:
        failures.append(f"PRBS count {logic_count}, the model sent {counted} wrong bits in the window")
    return failures
