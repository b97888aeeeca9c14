import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from benches.delayline import workers
from benches.edges import MeasurementError, crossings
from benches.spice import Context, SimulationError, read_wrdata, run

PERIOD_NS = 2.0
PERIODS = 6
FIRST_RISE_NS = 0.5
NOMINAL_WIDTH_NS = PERIOD_NS / 2

# TAP
# The starved node's stand-in of the sampler bench: ramps that give the tap buffer's inner node the
# line's edges at tt -40 C, behind 200 ohm. Below 0.32 ns of width, or of gap, both ramps shrink
# together, so that a tenth of the width or gap stays flat.
STARVED_RISE_NS = 0.183
STARVED_FALL_NS = 0.390
TAP_SOURCE_OHMS = 200

# SAMPLER INPUT
# 0.8 V lies above the largest eye height in the CI run of 53308d4 (738 mV). Each input changes
# half a UI before its sampling edge, as data centred on the edge does, and only then, so a short
# low phase sees the input move while the previous decision is still held.
VCM = 1.1
SMALL_V = 0.01
LARGE_V = 0.8
INPUT_LEAD_NS = 0.25
INPUT_EDGE_NS = 0.05
INPUT_OHMS = 1000
# Signed inputs of the decisions, every one opposite to the one before. Decisions 1 and 4 take 10
# mV right after a large one, 2 and 5 after 10 mV.
DECISIONS = [LARGE_V, -SMALL_V, SMALL_V, -LARGE_V, SMALL_V, -SMALL_V]

# FLOP DATA
# Alternating data changes 0.5 ns after the tap source's rise, inside the high phase from 25 %
# duty up, so a long high phase leaves only the low phase for the first stage to follow a falling d.
DATA_DELAY_NS = 0.5
DATA_EDGE_NS = 0.06
DATA_OHMS = 1000

# PASS RULES
# An output counts as settled within a tenth of vdd of its rail. A decision or capture may come at
# most 25 ps later than at the nominal width, so that the demux's capture timing, measured at 50 %,
# still holds.
RAIL_SHARE = 0.1
SLOWDOWN_NS = 0.025
# source widths searched, ns, and the search's resolution
NARROWEST_NS = 0.05
WIDEST_NS = PERIOD_NS - 0.05
RESOLUTION_NS = 0.01
# 10 ps against 5 ps (tt -40 C, nominal width): every decision and capture within 0.5 ps, CPU 6.3
# against 9.1 s; 20 ps moved a decision by 8 ps
MAX_STEP_PS = 10

# MARGIN
# Taken on each of the high and low needs before they become a duty. Random jitter (14 ps peak),
# the neighbours' supply noise (20 ps) and the ripple's change of an edge within one period (under
# 10 ps) take 44 ps; the rest covers the layout's wire loads and the stand-in's edges, which were
# matched to the line's at tt -40 C only.
MARGIN_NS = 0.1

FLOPS = ["fast_q", "slow_q", "divided"]


def source_ramps(width, period=PERIOD_NS):
    """Rise and fall of the tap source for a WIDTH between ramp midpoints, shrunk where the width or gap is short."""
    if not 0 < width < period:
        raise ValueError(f"source width {width} ns outside 0 to {period} ns")
    full = (STARVED_RISE_NS + STARVED_FALL_NS) / 2
    scale = min(1.0, 0.9 * width / full, 0.9 * (period - width) / full)
    return STARVED_RISE_NS * scale, STARVED_FALL_NS * scale


def tap_source(width, vdd, periods=PERIODS, period=PERIOD_NS):
    """PWL points (ns, V) of the tap source, rising at rise_ns(k) and falling WIDTH later, ramp midpoints.

    PWL, not pulse: a pulse width that rounds to zero makes ngspice hold the level for the whole run.
    """
    rise, fall = source_ramps(width, period)
    points = [(0.0, 0.0)]
    for k in range(periods + 1):
        start = rise_ns(k)
        points += [(start - rise / 2, 0.0), (start + rise / 2, vdd),
                   (start + width - fall / 2, vdd), (start + width + fall / 2, 0.0)]
    return " ".join(f"{t:.5f}n {v:.5g}" for t, v in points)


def rise_ns(period_index):
    return FIRST_RISE_NS + period_index * PERIOD_NS


def pwl(changes, initial, edge):
    """PWL points (ns, V) for levels that change at the given midpoints."""
    points = [(0.0, initial)]
    level = initial
    for time, new in changes:
        if new == level:
            continue
        points += [(time - edge / 2, level), (time + edge / 2, new)]
        level = new
    return " ".join(f"{t:.4f}n {v:.5g}" for t, v in points)


def deck(vdd, width, data_file):
    positive = [(rise_ns(k) - INPUT_LEAD_NS, VCM + value / 2) for k, value in enumerate(DECISIONS)]
    negative = [(rise_ns(k) - INPUT_LEAD_NS, VCM - value / 2) for k, value in enumerate(DECISIONS)]
    data = [(rise_ns(k) + DATA_DELAY_NS, vdd * (k % 2)) for k in range(PERIODS + 1)]
    stop = rise_ns(PERIODS) + 0.5
    lines = [
        "* SUPPLY",
        f"vdd vdd 0 {vdd}",
        "",
        "* TAP",
        "* starved node stand-in with the next stage's switches, then a stage's sense inverter and tap driver",
        f"vtap tap_source 0 pwl({tap_source(width, vdd)})",
        f"rtap tap_source tap {TAP_SOURCE_OHMS}",
        "xnext tap vdd 0 delayline_gate",
        "xsense tap tapb vdd 0 delayline_sense",
        "xdriver tapb t vdd 0 delayline_driver",
        "* two arbiter inputs and a capture-delay input, as every tap carries, and the tap wire",
        "xpad t vdd 0 delayline_pad",
        "cw_t t 0 8f",
        "",
        "* SAMPLER",
        f"vinp inp_source 0 pwl({pwl(positive[1:], positive[0][1], INPUT_EDGE_NS)})",
        f"vinn inn_source 0 pwl({pwl(negative[1:], negative[0][1], INPUT_EDGE_NS)})",
        f"rinp inp_source inp {INPUT_OHMS}",
        f"rinn inn_source inn {INPUT_OHMS}",
        "xsampler inp inn t q qb vdd 0 sampler",
        "* demux input inverter, delay inverter and rank 1 flop input on q, with the route",
        "cw_q q 0 5f",
        "xq_input q q_bar vdd 0 demux_inverter_small",
        "xq_delay q_bar q_delayed vdd 0 demux_inverter_delay",
        "xq_flop q_delayed 0 q_flop vdd 0 demux_flop",
        "",
        "* DEMUX CLOCK",
        "* tap input and clock driver; the spine carries eight flops and the divider, more than",
        "* either spine of the demux",
        "xtap_input t tap_bar vdd 0 demux_inverter_small",
        "xclock_driver tap_bar clock vdd 0 demux_inverter_large",
        "cw_clock clock 0 5f",
        "",
        "* FLOP DATA",
        "* a sampler output stand-in and the demux's input and delay inverters",
        f"vdata data_source 0 pwl({pwl(data, 0.0, DATA_EDGE_NS)})",
        f"rdata data_source sample {DATA_OHMS}",
        "cw_sample sample 0 10f",
        "xdata_input sample sample_bar vdd 0 demux_inverter_small",
        "xdata_delay sample_bar data vdd 0 demux_inverter_delay",
        "",
        "* FLOPS",
        "xfast data clock fast_q vdd 0 demux_flop",
        "xslow data clock slow_q vdd 0 demux_flop_slow",
        "xdivider clock divided vdd 0 demux_divider",
        "xdivided divided divided_bar vdd 0 demux_inverter_small",
        "* the rest of the spine's flops, their data held",
    ]
    for index in range(1, 4):
        lines += [f"xload_fast{index} {'vdd' if index % 2 else 0} clock load_fast{index} vdd 0 demux_flop",
                  f"xload_slow{index} {0 if index % 2 else 'vdd'} clock load_slow{index} vdd 0 demux_flop_slow"]
    vectors = ["t", "q", "qb", "clock", "data"] + FLOPS
    lines += [
        "",
        f".tran 5p {stop:.3f}n 0 {MAX_STEP_PS}p",
        ".control",
        "run",
        f"wrdata {data_file} " + " ".join(f"v({node})" for node in vectors),
        ".endc",
    ]
    return "\n".join(lines) + "\n", vectors


# CHECKS

def tap_duty(time, wave, vdd, skip=1, period=PERIOD_NS):
    """Mean high and low time at the tap over whole periods after the first SKIP rises."""
    rises = crossings(time, wave, vdd / 2, rising=True)
    falls = crossings(time, wave, vdd / 2, rising=False)
    if rises.size < skip + 2:
        raise MeasurementError(f"{rises.size} rises at the tap, need {skip + 2}")
    highs = []
    for first, second in zip(rises[skip:-1], rises[skip + 1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasurementError("a tap period without exactly one fall")
        if abs(second - first - period) > 0.01 * period:
            raise MeasurementError(f"a tap period of {second - first:.3f} ns")
        highs.append(inside[0] - first)
    high = float(np.mean(highs))
    return high, period - high


def level_at(time, wave, at):
    return np.interp(at, time, wave)


def settled(value, bit, vdd):
    return value > (1 - RAIL_SHARE) * vdd if bit else value < RAIL_SHARE * vdd


def decision_delays(time, waves, clock, expected, vdd, first=1):
    """Delay from each clock rise to the outputs' change, for outputs that must take EXPECTED after it.

    EXPECTED[k] maps an output to the bit it must take after clock rise k. Each output must cross
    vdd/2 towards its bit before rise k + 1, or already hold it, and sit within RAIL_SHARE of its
    rail at rise k + 1. Returns, for every rise from FIRST on, the latest crossing after the rise
    over the outputs, inf where an output fails or the clock has stopped.
    """
    rises = crossings(time, clock, vdd / 2, rising=True)
    delays = []
    for k in range(first, len(expected)):
        if k + 1 >= rises.size:
            delays.append(np.inf)
            continue
        start, end = rises[k], rises[k + 1]
        worst = 0.0
        for name, bit in expected[k].items():
            wave = waves[name]
            edges = crossings(time, wave, vdd / 2, rising=bool(bit))
            inside = edges[(edges > start) & (edges < end)]
            held = settled(level_at(time, wave, start), bit, vdd)
            if not settled(level_at(time, wave, end), bit, vdd) or (inside.size == 0 and not held):
                worst = np.inf
            elif inside.size:
                worst = max(worst, inside[0] - start)
        delays.append(worst)
    if not delays:
        raise MeasurementError("no decision to check")
    return np.array(delays)


def sampler_expected():
    return [{"q": int(value > 0), "qb": int(value < 0)} for value in DECISIONS]


def flop_expected(time, waves, vdd, periods=PERIODS):
    """Bits the flops must take after each clock rise: d at the rise, and the divider's complement.

    Rises that never came get the last period's bits; decision_delays fails them anyway.
    """
    rises = crossings(time, waves["clock"], vdd / 2, rising=True)
    if rises.size == 0:
        rises = np.array([time[-1]])
    expected = []
    for rise in rises[:periods]:
        bit = int(level_at(time, waves["data"], rise) > vdd / 2)
        expected.append({"fast_q": bit, "slow_q": bit,
                         "divided": int(level_at(time, waves["divided"], rise) < vdd / 2)})
    return expected + [expected[-1]] * (periods - len(expected))


@dataclass
class Trial:
    width: float
    high: float  # at the tap, ns
    low: float
    sampler: np.ndarray  # decision delays, ns
    flops: np.ndarray  # capture delays, ns


def trial(ctx, width):
    name = f"duty_{width * 1000:.1f}ps".replace(".", "p")
    body, vectors = deck(ctx.vdd, width, f"{name}.dat")
    run(ctx, name, body)
    waves = read_wrdata(ctx.dir / f"{name}.dat", vectors)
    time = waves["time"] * 1e9
    try:
        high, low = tap_duty(time, waves["t"], ctx.vdd)
    except MeasurementError:
        # a tap that no longer pulses once a period fails its cells below
        high, low = np.nan, np.nan
    sampler = decision_delays(time, waves, waves["t"], sampler_expected(), ctx.vdd)
    flops = decision_delays(time, waves, waves["clock"], flop_expected(time, waves, ctx.vdd), ctx.vdd)
    return Trial(width, high, low, sampler, flops)


def passes(delays, reference, slowdown=SLOWDOWN_NS):
    """Every decision settled, none more than SLOWDOWN later than in the reference run."""
    delays = np.asarray(delays, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if delays.shape != reference.shape or delays.size == 0:
        raise MeasurementError(f"{delays.size} delays against {reference.size} in the reference")
    if not np.all(np.isfinite(reference)):
        raise MeasurementError("the reference run fails its own decisions")
    return bool(np.all(delays <= reference + slowdown))


def boundary(check, good, bad, resolution=RESOLUTION_NS):
    """The passing value nearest BAD, within RESOLUTION of the first failing one, by bisection.

    CHECK(GOOD) must pass. Returns BAD when BAD itself passes. Assumes one boundary between them.
    """
    if not check(good):
        raise MeasurementError(f"the search's start {good} fails")
    if check(bad):
        return bad
    while abs(bad - good) > resolution:
        middle = (good + bad) / 2
        if check(middle):
            good = middle
        else:
            bad = middle
    return good


def duty_window(high_need, low_need, margin=MARGIN_NS, period=PERIOD_NS):
    """Least and greatest duty, in %, that leave MARGIN on both needs."""
    if min(high_need, low_need, margin) < 0 or not np.isfinite(high_need + low_need + margin):
        raise MeasurementError("needs and margin must be finite and not negative")
    floor = (high_need + margin) / period
    ceiling = 1 - (low_need + margin) / period
    if floor >= ceiling:
        raise MeasurementError(f"no duty meets both needs: {100 * floor:.1f} to {100 * ceiling:.1f} %")
    return 100 * floor, 100 * ceiling


class Trials:
    """Runs by source width, each width run once however many searches ask for it."""

    def __init__(self, ctx):
        self.ctx = ctx
        self.runs = {}
        self.lock = threading.Lock()

    def __call__(self, width):
        key = round(width, 5)
        with self.lock:
            owner = key not in self.runs
            if owner:
                self.runs[key] = Future()
        future = self.runs[key]
        if owner:
            try:
                future.set_result(trial(self.ctx, key))
            except Exception as error:
                future.set_exception(error)
        return future.result()


def main():
    try:
        ctx = Context()
        trials = Trials(ctx)
        reference = trials(NOMINAL_WIDTH_NS)
        if not (np.all(np.isfinite(reference.sampler)) and np.all(np.isfinite(reference.flops))):
            raise MeasurementError("a decision or capture fails at the nominal width")
        checks = {
            "sampler": lambda width: passes(trials(width).sampler, reference.sampler),
            "flop": lambda width: passes(trials(width).flops, reference.flops),
        }
        searches = {(cell, side): (check, NARROWEST_NS if side == "high" else WIDEST_NS)
                    for cell, check in checks.items() for side in ("high", "low")}
        with ThreadPoolExecutor(max_workers=min(workers(), len(searches))) as pool:
            jobs = {key: pool.submit(boundary, check, NOMINAL_WIDTH_NS, bad)
                    for key, (check, bad) in searches.items()}
            widths = {key: job.result() for key, job in jobs.items()}
        needs = {}
        for (cell, side), width in widths.items():
            found = trials(width)
            needs[cell, side] = found.high if side == "high" else found.low
            if not np.isfinite(needs[cell, side]):
                raise MeasurementError(f"{cell} passes at {width:.4f} ns where the tap does not pulse")
        high_need = max(needs["sampler", "high"], needs["flop", "high"])
        low_need = max(needs["sampler", "low"], needs["flop", "low"])
        floor, ceiling = duty_window(high_need, low_need)
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        return 1
    for width, future in sorted(trials.runs.items()):
        each = future.result()
        print(f"source width {width:.4f} ns: tap high {each.high:.4f} ns, low {each.low:.4f} ns, sampler "
              f"{'passes' if passes(each.sampler, reference.sampler) else 'fails'}, flops "
              f"{'pass' if passes(each.flops, reference.flops) else 'fail'}", file=sys.stderr)
    for (cell, side), width in sorted(widths.items()):
        print(f"{cell} {side} side: source width {width:.4f} ns", file=sys.stderr)
    print(f"nominal_high_ns = {reference.high:.4f}")
    print(f"sampler_decision_ns = {reference.sampler.max():.4f}")
    print(f"flop_capture_ns = {reference.flops.max():.4f}")
    for (cell, side), value in sorted(needs.items()):
        print(f"{cell}_{side}_ns = {value:.4f}")
    print(f"high_need_ns = {high_need:.4f}")
    print(f"low_need_ns = {low_need:.4f}")
    print(f"duty_floor_pct = {floor:.2f}")
    print(f"duty_ceiling_pct = {ceiling:.2f}")
    print(f"trials = {len(trials.runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
