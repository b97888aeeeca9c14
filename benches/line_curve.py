import subprocess
from dataclasses import dataclass, field

import numpy as np

from benches import line_deck, spacing
from benches.edges import crossings
from benches.line_deck import CODES, PERIOD_NS, TAPS
from benches.spice import ROOT, SimulationError, read_wrdata, run
from model.figures import DelayLineFigures, Run

PERIOD = PERIOD_NS * 1e-9

# COARSE HOLDS
# One transient from the operating point down the whole range, so that the logic's first two trials
# (128, then 64 or 192) land on held codes. After a step of 32 codes the eight-stage delay closes on
# its new value by a ratio near 0.45 a period (tt -40 C, nominal, holds of 30 ns), so the edges of a
# hold of 8 ns and their geometric tail put it within 3 ps of the end of a 30 ns hold (2.6 ps at
# code 0 after 12 ns). Between held codes the model interpolates, at most about 10 ps above the
# curve at these spacings, and the fine holds replace the codes near the crossing. Code 0 is held
# longest: the bench reads there whether the line still passes edges to t9. A pulse that dies along
# the line narrows over many periods as the bias settles: at ss -40 C seed 105's t9 was high for 773,
# 651, 513 and 252 ps over the last periods of a hold of 12 ns, where the line dies.
COARSE = [(255, 8), (192, 8), (128, 8), (96, 8), (64, 8), (32, 8), (0, 30)]
# t9 counts as alive at code 0 only where its last two pulses differ by less than this
LOWEST_SHRINK_PS = 20

# FINE HOLDS
# From the state at the end of the coarse hold nearest below, up one code at a time through the
# codes about the coarse curve's crossing of one period, as the logic's bracket check goes from the
# code that reads long to the next one up. The first hold, after a step of up to 32 codes, passes six
# edges. A step of one code closes on its new delay by about 1.2,
# 0.6 and 0.2 ps over the first edges (tt -40 C, codes 103 to 88), and near a tie pd_fine keeps the
# side it read before: a code approached from below read long 0.6 ps under one period, where the same
# code approached from above read short (tt -40 C, seed 101). Each hold passes five edges, so that
# pd_fine is read close to the code's own delay. Going down through the codes with two or three
# edges a hold, the model's code came one below the detectors' at three of seven samples (tt -40 C).
# The first hold follows a step of up to 63 codes from the coarse hold below, and at ss 125 C the
# line closes on it by a ratio near 0.5 a period: after a step from 192 to 236 the delay was still
# 1.5 ps long at the fifth edge, so it passes ten edges.
FINE_ABOVE = 2
FINE_BELOW = 2
FIRST_FINE_NS = 20
FINE_NS = 12
# The detectors' offset can put their flip a few codes from the crossing (seed 102 at ss -40 C read
# long 7.5 ps under one period), so where the fine holds' own reads do not flip between two
# neighbouring codes, further runs hold the codes beyond, MORE_CODES at a time up to FLIP_LIMIT
# codes from the crossing.
MORE_CODES = 4
FLIP_LIMIT = 16
# A delay going as 1/(DAC_BASE_UNITS + code) between two held codes places the crossing (160 base
# units always on)
DAC_BASE_UNITS = 160

# An edge counts for a hold when t1 launches it after the change and it reaches t9 this long before the next
EDGE_MARGIN_NS = 0.2
# A geometric tail is fitted only where the last two changes are this large and shrink by this ratio
# or less. From the operating point the line closes on its switching state faster than that (code
# 255, tt -40 C: 8.5, 6.8, 2.3 and 0.7 ps), so its first hold takes the run's ratio.
TAIL_LEAST_PS = 1.0
TAIL_RATIO_MAX = 0.65
# the ratio used where no hold of a run gives one
TAIL_RATIO = 0.45

# DETECTOR READS
# A detector's output is read this share of a period after the t1 rise that captured it, just
# before the next capture, and only when it lies this close to a rail: a flop that took a near tie
# can still be moving a nanosecond after its capture (pd_coarse at 0.70 V, tt -40 C).
READ_SHARE = 0.9
RAIL_SHARE = 0.2
# Reads of pd_fine count for its offset while t9 lands this close to the next t1, where the
# detector's window is well away
OFFSET_WINDOW = PERIOD / 4
# A hold's own read of pd_fine is the share of long reads over the races of its last edges, after
# the first ones, which still carry the change
SETTLE_EDGES = 2
READ_RACES = 2
# An offset bounded by a short code alone lies this far inside, since the model reads short only above it
NEAREST_SHORT = 0.1e-12
# the least coarse excess that the model's figures hold
LEAST_EXCESS = 0.1e-12
# ngspice's devices are silent in transient, so the bench's detectors read every period alike and the
# model copies them with no noise
DETECTOR_NOISE = 0.0


@dataclass(eq=False)
class HoldRead:
    code: int
    start: float
    end: float
    delays: np.ndarray  # eight-stage delays of the edges that count for the hold, s
    delay: float  # settled delay from those edges and their tail, s; nan on a dead line
    live_tap: int  # taps t1..t9 that rose, in order, in the hold's last one and a half periods (9: t9 alive)

    @property
    def alive(self):
        return self.live_tap == len(TAPS) + 1


@dataclass
class Curve:
    """One sample's line measured in short holds, with what the bench takes further."""

    name: str
    ctx: object  # the sample's context, its mismatch seed in its header
    figures: DelayLineFigures
    coarse: list  # HoldRead of each coarse hold
    fine: list  # HoldRead of each fine hold
    ratio: float  # geometric tail of the delay a period after a change
    offset_misreads: int  # pd_fine reads on the wrong side of the detector offset
    excess_remark: str  # where pd_coarse's reads do not bound its excess from both sides, how
    lowest: HoldRead  # the hold at code 0
    lowest_high: float  # t9's least high time in the hold at code 0, s; nan without t9 edges
    lowest_settled: bool  # t9's last two pulses at code 0 alike
    divider: list = field(default_factory=list)  # (spans, errors) of t9_div in each run
    runs: list = field(default_factory=list)  # FineRun of each fine run in order

    @property
    def state(self):
        """Every node at the end of the fine holds."""
        return line_deck.read_state(self.runs[-1].state)

    def start_state(self, code):
        """Every node at the end of the fine hold from which a run at CODE starts (hold_start)."""
        origin = hold_start([hold for run in self.runs for hold in run.holds], code)
        run = next(run for run in self.runs if any(hold is origin for hold in run.holds))
        return line_deck.read_state(run.state, origin.end)


@dataclass
class FineRun:
    data: dict
    holds: list
    reads: list  # HoldRead of each hold
    shares: dict  # code: share of pd_fine's reads at the hold's last edges that were long
    margins: dict  # code: mean margin of t9 ahead of the next t1 in those reads
    state: object  # the run's state file

# EDGES

def tap_rises(data, vdd):
    """Rises of t1..t9 at half supply."""
    return [crossings(data["time"], data[tap], vdd / 2) for tap in TAPS + ["t9"]]


def follow(rises, edge):
    """The time at which the edge that rose at the first of RISES (rise times, tap by tap) at EDGE
    rises at the last, taking at each tap the first rise after the one before: a stage takes well
    under a period at every code (0.43 ns at ss -40 C, code 0), so this cannot skip to the next
    edge, as a window of whole periods on t9 alone can once the eight stages take more than 1.5
    periods. None where a tap has no such rise."""
    time = edge
    for each in rises[1:]:
        later = each[each > time]
        if later.size == 0:
            return None
        time = later[0]
    return float(time)


def edge_delays(rises):
    """Each t1 rise, and the eight-stage delay of its edge to t9 (nan where it does not arrive)."""
    launches = rises[0]
    delays = np.full(launches.size, np.nan)
    for index, launch in enumerate(launches):
        arrival = follow(rises, launch)
        if arrival is not None:
            delays[index] = arrival - launch
    return launches, delays


def hold_delays(launches, delays, hold, margin=EDGE_MARGIN_NS * 1e-9):
    """Delays of the edges that t1 launches after HOLD's change and that reach t9 MARGIN before its end."""
    arrivals = launches + np.nan_to_num(delays, nan=np.inf)
    keep = (launches >= hold.start) & (arrivals <= hold.end - margin)
    return delays[keep]


def live_taps(rises, end, span=1.5 * PERIOD):
    """Taps t1..t9 that rise, in order, within SPAN before END."""
    live = 0
    for each in rises:
        if not np.any((each > end - span) & (each <= end)):
            break
        live += 1
    return live


# SETTLING

def tail_ratio(series):
    """The geometric ratio of the last three values of each series in SERIES whose last two
    changes are large enough and shrink, their median; None where no series gives one."""
    ratios = []
    for delays in series:
        if len(delays) < 3:
            continue
        first, second = delays[-2] - delays[-3], delays[-1] - delays[-2]
        if abs(first) >= TAIL_LEAST_PS * 1e-12 and 0 < second / first <= TAIL_RATIO_MAX:
            ratios.append(second / first)
    return float(np.median(ratios)) if ratios else None


def settled(delays, ratio):
    """The value that DELAYS close on: their last value and the rest of a geometric tail, the tail's
    ratio from their last three values where those fit one, else RATIO."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0:
        raise ValueError("no delay to settle")
    if delays.size == 1:
        return float(delays[-1])
    own = tail_ratio([delays]) if delays.size >= 3 else None
    step = delays[-1] - delays[-2]
    ratio = ratio if own is None else own
    if not 0 <= ratio < 1:
        raise ValueError(f"tail ratio {ratio} lies outside 0 to 1")
    return float(delays[-1] + step * ratio / (1 - ratio))


def read_holds(data, holds, vdd, ratio=None):
    """A HoldRead for each of HOLDS, and the run's tail ratio (RATIO when given, else from its own holds)."""
    rises = tap_rises(data, vdd)
    launches, delays = edge_delays(rises)
    series = [hold_delays(launches, delays, hold) for hold in holds]
    if ratio is None:
        ratio = tail_ratio(series)
        ratio = TAIL_RATIO if ratio is None else ratio
    reads = []
    for hold, each in zip(holds, series):
        live = live_taps(rises, hold.end)
        alive = live == len(rises)
        if alive and each.size == 0:
            raise ValueError(f"code {hold.code}: t9 is alive but no whole edge lies in the hold")
        delay = settled(each, ratio) if alive else np.nan
        reads.append(HoldRead(hold.code, hold.start, hold.end, each, delay, live))
    return reads, ratio


# PLACING THE FINE HOLDS

def crossing_estimate(reads, period=PERIOD):
    """The code at which the delays of the live READS cross PERIOD, with the delay going as
    a + b/(DAC_BASE_UNITS + code) between the two held codes either side; the code nearest the
    crossing's side at the ends of the range."""
    live = sorted((read.code, read.delay) for read in reads if read.alive)
    if not live:
        raise ValueError("no held code passed edges to t9")
    codes = np.array([code for code, _ in live], dtype=float)
    delays = np.array([delay for _, delay in live])
    if delays[0] < period:
        return float(codes[0])
    if delays[-1] >= period:
        return float(codes[-1])
    # the highest pair that brackets one period, where a line shortens with code
    index = np.flatnonzero((delays[:-1] >= period) & (delays[1:] < period))[-1]
    low, high = codes[index], codes[index + 1]
    slope = (delays[index] - delays[index + 1]) / (1 / (DAC_BASE_UNITS + low) - 1 / (DAC_BASE_UNITS + high))
    fixed = delays[index] - slope / (DAC_BASE_UNITS + low)
    return float(np.clip(slope / (period - fixed) - DAC_BASE_UNITS, low, high))


def fine_codes(estimate):
    """Codes of the fine holds in their order, from FINE_BELOW below the ESTIMATE up to FINE_ABOVE
    above it, shifted to stay inside the range."""
    bottom = int(round(estimate)) - FINE_BELOW
    bottom = max(min(bottom, CODES - 1 - FINE_ABOVE - FINE_BELOW), 0)
    return list(range(bottom, bottom + FINE_ABOVE + FINE_BELOW + 1))


def hold_start(holds, code):
    """The fine hold whose end state a run at CODE starts from: the code nearest below it, as the
    logic's bracket check comes to it, or the lowest held where none lies below."""
    below = [hold for hold in holds if hold.code < code]
    return max(below, key=lambda hold: hold.code) if below else min(holds, key=lambda hold: hold.code)


def flip(shares):
    """The highest code that reads long (half its reads or more) with the next code short, nearest
    the middle of the codes read where there are several; else None."""
    found = [code for code in shares if shares[code] >= 0.5 and shares.get(code + 1, 1.0) < 0.5]
    if not found:
        return None
    middle = np.mean(list(shares))
    return min(found, key=lambda code: (abs(code - middle), -code))


def next_codes(shares, code, count=MORE_CODES, limit=FLIP_LIMIT):
    """The codes to hold next, one code at a time from the codes read towards the flip, at most
    COUNT of them and within LIMIT of CODE; [] where the reads already flip or the limit is reached."""
    if flip(shares) is not None:
        return []
    longs = [each for each in shares if shares[each] >= 0.5]
    shorts = [each for each in shares if shares[each] < 0.5]
    if not shorts:
        codes = range(max(longs) + 1, max(longs) + 1 + count)
    elif not longs:
        codes = range(min(shorts) - 1, min(shorts) - 1 - count, -1)
    else:
        gaps = [(max(below), short) for short in sorted(shorts)
                if (below := [each for each in longs if each < short])]
        if not gaps:
            raise ValueError("pd_fine reads short below every code that reads long")
        low, high = gaps[0]
        codes = range(low + 1, min(high, low + 1 + count))
    return [each for each in codes if abs(each - code) <= limit and 0 <= each < CODES]


def fine_start(reads, codes):
    """The coarse read whose end state the fine holds start from: the held code nearest below the
    first fine code, or nearest above where there is none."""
    below = [read for read in reads if read.code <= codes[0]]
    if below:
        return max(below, key=lambda read: read.code)
    return min(reads, key=lambda read: read.code)


# DETECTORS

@dataclass
class Race:
    """A t1 rise racing the edge that t1 launched a period before, and the detectors' reads after it."""

    launch: float  # t1 rise that launched the edge, s
    arrival: float  # that edge's rise at t9, s
    margin: float  # by which t9 led the next t1 rise, s
    fine: bool  # pd_fine high (short), None where it lay away from the rails
    coarse: bool  # pd_coarse high (long), None where it lay away from the rails

    @property
    def delay(self):
        return self.arrival - self.launch


def detector_reads(data, rises, vdd):
    """A Race for each t1 rise that follows a whole edge, its detectors read after the capture."""
    launches, delays = edge_delays(rises)
    time = data["time"]
    races = []
    for index in range(launches.size - 1):
        if np.isnan(delays[index]):
            continue
        race = launches[index + 1]
        sample = race + READ_SHARE * (race - launches[index])
        if sample > time[-1]:
            continue
        levels = []
        for name in ("pd_fine", "pd_coarse"):
            level = float(np.interp(sample, time, data[name]))
            levels.append(level > vdd / 2 if abs(level - vdd / 2) >= (0.5 - RAIL_SHARE) * vdd else None)
        arrival = launches[index] + delays[index]
        races.append(Race(launches[index], arrival, race - arrival, levels[0], levels[1]))
    return races


def split(values, above):
    """The point that parts VALUES (where ABOVE) from the others with fewest exceptions, and the
    count of exceptions; None without both kinds. A cut lies midway between two neighbouring values,
    and where several cuts give the fewest, the point lies midway between the outermost of them."""
    values = np.asarray(values, dtype=float)
    above = np.asarray(above, dtype=bool)
    if not above.any() or above.all():
        return None, 0
    order = np.argsort(values)
    values, above = values[order], above[order]
    # exceptions when the cut lies after index i: above values below it and below values above it
    below_cut = np.concatenate(([0], np.cumsum(above)))
    above_cut = np.concatenate((np.cumsum((~above)[::-1])[::-1], [0]))
    wrong = (below_cut + above_cut)[1:-1]
    cuts = (values[:-1] + values[1:]) / 2
    best = np.flatnonzero(wrong == wrong.min())
    return float((cuts[best[0]] + cuts[best[-1]]) / 2), int(wrong.min())


def hold_races(races, hold, skip=SETTLE_EDGES, count=READ_RACES, detector="fine"):
    """The last COUNT of the RACES whose edges HOLD launched after its first SKIP and which end
    inside it, those with a settled output of pd_fine (or pd_coarse, DETECTOR "coarse")."""
    inside = [race for race in races if hold.start <= race.launch and race.arrival + race.margin <= hold.end][skip:]
    kept = [race for race in inside[-count:] if getattr(race, detector) is not None]
    if len(inside) < count or not kept:
        raise ValueError(f"code {hold.code}: fewer than {count} settled reads of pd_{detector} in the hold")
    return kept


def long_share(races, hold, skip=SETTLE_EDGES, count=READ_RACES, detector="fine"):
    """Share of long reads of pd_fine (or pd_coarse) over the races of hold_races."""
    kept = hold_races(races, hold, skip, count, detector)
    reads = [not race.fine for race in kept] if detector == "fine" else [race.coarse for race in kept]
    return float(np.mean(reads))


def read_margin(races, hold, skip=SETTLE_EDGES, count=READ_RACES):
    """Mean margin of t9 ahead of the next t1 over the races whose pd_fine reads long_share counts.

    A hold bounds the detectors' offset by the delays that its reads saw, not its settled delay,
    which a read taken while the bias still moved can miss by more than a code (1.5 ps at ss 125 C).
    """
    return float(np.mean([race.margin for race in hold_races(races, hold, skip, count)]))


def detector_offset(races, codes=(), window=OFFSET_WINDOW):
    """pd_fine reads short where t9 leads the next t1 by more than this, and the reads on the wrong
    side of it.

    Each of the RACES within WINDOW of a tie bounds it; so does each of CODES, (margin, share) of a
    held code: the mean margin of t9 ahead of the next t1 over its reads, long where half of them or
    more were long. The offset lies midway in what both leave open. Where the codes' bounds cross the
    races', the codes' own decide, since the detectors' choice of code is what the model must copy.
    """
    kept = [(race.margin, race.fine) for race in races if race.fine is not None and abs(race.margin) < window]
    if not kept:
        raise ValueError("no pd_fine read near a tie of t9 and t1")
    margins = np.array([margin for margin, _ in kept])
    shorts = np.array([short for _, short in kept])
    offset, misreads = split(margins, shorts)
    if offset is None:
        raise ValueError("pd_fine read only one way near a tie")
    low, high = (margins[~shorts].max(), margins[shorts].min()) if misreads == 0 else (offset, offset)
    held_long = [margin for margin, share in codes if share >= 0.5]
    held_short = [margin for margin, share in codes if share < 0.5]
    floor = max(held_long, default=-np.inf)
    ceiling = min(held_short, default=np.inf)
    if floor >= ceiling:
        return offset, misreads
    if max(low, floor) < min(high, ceiling):
        return float((max(low, floor) + min(high, ceiling)) / 2), misreads
    if np.isfinite(floor) and np.isfinite(ceiling):
        return float((floor + ceiling) / 2), misreads
    return float(min(max(offset, floor), ceiling - NEAREST_SHORT)), misreads


def coarse_excess(races, period=PERIOD):
    """How far over one period the eight-stage delay must be for pd_coarse to read long, and a
    remark where the reads do not bound it from both sides.

    The reads count from half a period to two periods. Without a long read the excess is the
    longest delay read over one period, which the model then reads short as the circuit did.
    pd_coarse follows t5's high time, which mismatch moves by a hundred picoseconds or more, and
    where it reads long below one period the model, which reads long only above, takes the least
    excess it holds.
    """
    kept = [(race.delay, race.coarse) for race in races if race.coarse is not None and period / 2 < race.delay < 2 * period]
    if not kept:
        raise ValueError("no pd_coarse read between half a period and two periods")
    delays = np.array([delay for delay, _ in kept])
    long = np.array([each for _, each in kept])
    threshold, _ = split(delays, long)
    if threshold is None and not long.any():
        return max(float(delays.max()) - period, LEAST_EXCESS), "no long read, the longest delay read"
    if threshold is None:
        return LEAST_EXCESS, "long at every delay read"
    if threshold - period < LEAST_EXCESS:
        return LEAST_EXCESS, f"long from {(threshold - period) * 1e12:.1f} ps over one period"
    return threshold - period, ""


def capture_delay(data, rises, vdd, after, before):
    """Mean delay from each t1 rise between AFTER and BEFORE to the detectors' capture clock's next rise."""
    clock = crossings(data["time"], data["capture"], vdd / 2)
    delays = []
    for launch in rises[0][(rises[0] >= after) & (rises[0] < before)]:
        later = clock[clock > launch]
        if later.size and later[0] - launch < PERIOD / 2:
            delays.append(later[0] - launch)
    if not delays:
        raise ValueError("no capture clock rise follows t1")
    return float(np.mean(delays))


# TAPS

def measure_taps(time, waves, vdd, start, periods=2):
    """Tap times of PERIODS successive periods from START (rows of t1..t8 and the next t1), their
    mean spacings, and each tap's duty over those periods. The demux's divide-by-two loads the taps
    differently on alternate periods (about 0.8 ps on t1 to t2), so two periods are averaged."""
    level = vdd / 2
    edges = [crossings(time, wave, level) for wave in waves]
    rows, after = [], start
    for _ in range(periods):
        row = spacing.tap_times(edges, after)
        rows.append(row)
        after = row[-1]
    rows = np.array(rows)
    margin = (rows[0, -1] - rows[0, 0]) / 4
    window = (time >= rows[0, 0] - margin) & (time <= rows[-1, -1] + margin)
    duties = [spacing.duty(time[window], wave[window], level) for wave in waves]
    return rows, np.diff(rows, axis=1).mean(axis=0), duties


def last_periods_start(data, hold, vdd, periods=2):
    """The t1 rise from which PERIODS whole periods end inside HOLD, the latest such."""
    rises = crossings(data["time"], data["t1"], vdd / 2)
    inside = rises[(rises >= hold.start) & (rises <= hold.end - EDGE_MARGIN_NS * 1e-9)]
    if inside.size < periods + 1:
        raise ValueError(f"code {hold.code}: fewer than {periods} whole periods of t1 in the hold")
    return float(inside[-periods - 1])


def first_tap(data, start, vdd):
    """clk_rot's rise to the t1 rise it launches, for the t1 rise at START."""
    rotator = crossings(data["time"], data["clk_rot"], vdd / 2)
    before = rotator[rotator < start]
    if before.size == 0:
        raise ValueError("no clk_rot rise before t1")
    return start - float(before[-1])


# CURVE AND DEAD CODES

def curve_points(coarse, fine):
    """Codes and settled delays of the live holds in code order, a fine hold in place of a coarse one at the same code."""
    points = {read.code: read.delay for read in coarse if read.alive}
    points.update({read.code: read.delay for read in fine if read.alive})
    codes = np.array(sorted(points))
    return codes, np.array([points[code] for code in codes])


def dead_ranges(reads):
    """(lowest, highest, last live tap) of each run of held codes that passed no edge to t9. A range
    reaches to the nearest held codes that did, or to the end of the range, since the codes between
    were not held."""
    reads = sorted(reads, key=lambda read: read.code)
    ranges = []
    index = 0
    while index < len(reads):
        if reads[index].alive:
            index += 1
            continue
        first = index
        while index < len(reads) and not reads[index].alive:
            index += 1
        low = reads[first - 1].code + 1 if first > 0 else 0
        high = reads[index].code - 1 if index < len(reads) else CODES - 1
        ranges.append((low, high, min(read.live_tap for read in reads[first:index])))
    return ranges


def steady_pulses(highs):
    """Whether the last two of the high times HIGHS differ by less than LOWEST_SHRINK_PS."""
    return len(highs) >= 2 and abs(highs[-1] - highs[-2]) < LOWEST_SHRINK_PS * 1e-12


def high_times(time, wave, vdd, start, end):
    """High times of WAVE's pulses that rise and fall between START and END, in order."""
    rises = crossings(time, wave, vdd / 2)
    falls = crossings(time, wave, vdd / 2, rising=False)
    highs = [float(falls[falls > rise][0] - rise) for rise in rises[(rises >= start) & (rises < end)]
             if np.any((falls > rise) & (falls <= end))]
    if not highs:
        raise ValueError(f"no whole high pulse between {start:.4g} and {end:.4g} s")
    return highs


# t9_div changes every eighth rise of t9
DIVIDER_RISES = 8


def divider_errors(data, vdd):
    """Spans between two successive changes of t9_div, and those spans that do not hold exactly
    DIVIDER_RISES rises of t9."""
    level = vdd / 2
    changes = np.sort(np.concatenate([crossings(data["time"], data["t9_div"], level),
                                      crossings(data["time"], data["t9_div"], level, rising=False)]))
    if changes.size < 2:
        raise ValueError("t9_div changes less than twice")
    rises = crossings(data["time"], data["t9"], level)
    counts = [np.count_nonzero((rises > low) & (rises <= high)) for low, high in zip(changes, changes[1:])]
    return len(counts), sum(count != DIVIDER_RISES for count in counts)


# RUNS

def run_holds(ctx, name, holds, loads, state=None):
    """One transient of the line through HOLDS from the operating point, or from STATE (nodes by
    name); its waves, and the path of its state file."""
    flags = line_deck.flags(ctx)
    start = line_deck.initial_conditions(line_deck.handover(state)) if state is not None else ""
    body = line_deck.circuit(ctx, holds, loads) + start + line_deck.control(name, holds, flags)
    run(ctx, name, body)
    data = read_wrdata(ctx.dir / f"{name}.txt", line_deck.wave_columns(flags))
    if data["time"][-1] < holds[-1].end - 1e-12:
        raise SimulationError(f"{name}: the run ends at {data['time'][-1]:.4g} s, before {holds[-1].end:.4g} s")
    return data, ctx.dir / f"{name}{line_deck.STATE_SUFFIX}"


def divider_count(ctx, data, name):
    try:
        return divider_errors(data, ctx.vdd) if line_deck.flags(ctx) else None
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None


def describe(ctx, name):
    """The Run of a sample's figures: the bench that made them, its condition and the commit."""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        commit = ""
    bench = ctx.dir.parent.name
    return Run(command=f"{bench} bench at {ctx.corner} {ctx.temp:g} C, line {name} measured by benches.line_curve",
               corner=ctx.corner, temperature=float(ctx.temp), commit=commit or "unknown", netlist="schematic")


def line_curve(ctx, name, seed=None, loads=True):
    """One sample's eight-stage delay against code, measured in short holds, its detectors and its taps.

    The rotator at code 0 drives the line, with the samplers and the demux on the taps (LOADS) or
    their gates. A coarse run from the operating point holds codes down the whole range; a fine run
    from the state of the coarse hold nearest below the coarse curve's crossing of one period steps
    one code at a time up through the codes about it, and further fine runs hold the codes beyond
    until pd_fine's own reads at two neighbouring codes flip. Each run reads the detectors every period.
    """
    sample_ctx = ctx if seed is None else line_deck.mismatch_context(ctx, seed)
    vdd = ctx.vdd

    # COARSE
    coarse_holds = line_deck.schedule(COARSE)
    coarse_name = f"{name}_coarse"
    coarse_data, coarse_state = run_holds(sample_ctx, coarse_name, coarse_holds, loads)
    try:
        coarse, ratio = read_holds(coarse_data, coarse_holds, vdd)
        codes = fine_codes(crossing_estimate(coarse))
    except ValueError as error:
        raise SimulationError(f"{coarse_name}: {error}") from None
    origin = fine_start(coarse, codes)

    # FINE
    runs, part = [], 0
    pieces = [(codes[0], FIRST_FINE_NS)] + [(code, FINE_NS) for code in codes[1:]]
    state = line_deck.read_state(coarse_state, origin.end)
    centre = codes[FINE_BELOW]
    while pieces:
        run_name = f"{name}_fine" + (f"{part}" if part else "")
        holds = line_deck.schedule(pieces)
        data, state_path = run_holds(sample_ctx, run_name, holds, loads, state)
        try:
            reads, _ = read_holds(data, holds, vdd, ratio)
            races = detector_reads(data, tap_rises(data, vdd), vdd)
            alive = [hold for hold, read in zip(holds, reads) if read.alive]
            shares = {hold.code: long_share(races, hold) for hold in alive}
            margins = {hold.code: read_margin(races, hold) for hold in alive}
        except ValueError as error:
            raise SimulationError(f"{run_name}: {error}") from None
        runs.append(FineRun(data, holds, reads, shares, margins, state_path))

        # FURTHER CODES UNTIL PD_FINE FLIPS
        more = next_codes({code: share for run in runs for code, share in run.shares.items()}, centre)
        if not more:
            break
        part += 1
        pieces = [(more[0], FIRST_FINE_NS if abs(more[0] - holds[-1].code) > 1 else FINE_NS)]
        pieces += [(code, FINE_NS) for code in more[1:]]
        state = line_deck.read_state(state_path)

    try:
        figures, misreads, remark = line_figures(coarse_data, coarse, runs, ratio, vdd, describe(ctx, name))
        lowest = next(read for read in coarse if read.code == 0)
        highs = high_times(coarse_data["time"], coarse_data["t9"], vdd, lowest.end - 2.5 * PERIOD, lowest.end) \
            if lowest.alive else []
        high = min(highs[-2:]) if lowest.alive else np.nan
        steady = steady_pulses(highs)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    counts = [divider_count(ctx, coarse_data, coarse_name)]
    counts += [divider_count(ctx, run.data, f"{name}_fine") for run in runs]
    fine = [read for run in runs for read in run.reads]
    return Curve(name, sample_ctx, figures, coarse, fine, ratio, misreads, remark, lowest, high, steady,
                 [count for count in counts if count is not None], runs)


def line_figures(coarse_data, coarse, runs, ratio, vdd, run_record):
    """DelayLineFigures of one sample from its coarse run and its fine RUNS, the pd_fine reads on
    the wrong side of its offset, and the remark on pd_coarse's excess."""
    fine = [read for run in runs for read in run.reads]
    codes, delays = curve_points(coarse, fine)
    live = [read for read in fine if read.alive]
    if not live:
        raise ValueError("no fine hold passed edges to t9")
    nearest = min(live, key=lambda read: abs(read.delay - PERIOD))
    run, hold = next((each, hold) for each in runs for hold, read in zip(each.holds, each.reads) if read is nearest)

    # TAPS AT THE CODE NEAREST THE CROSSING
    start = last_periods_start(run.data, hold, vdd)
    rows, spacings, duties = measure_taps(run.data["time"], [run.data[tap] for tap in TAPS], vdd, start)
    first = float(np.mean([first_tap(run.data, row[0], vdd) for row in rows]))

    # DETECTORS
    races = detector_reads(coarse_data, tap_rises(coarse_data, vdd), vdd)
    held = []
    for each in runs:
        races += detector_reads(each.data, tap_rises(each.data, vdd), vdd)
        held += [(each.margins[read.code], each.shares[read.code]) for read in each.reads if read.alive]
    offset, misreads = detector_offset(races, held)
    excess, remark = coarse_excess(races)
    first_run = runs[0]
    capture = capture_delay(first_run.data, tap_rises(first_run.data, vdd), vdd, first_run.holds[0].start,
                            first_run.holds[-1].end)

    figures = DelayLineFigures(
        run=run_record, curve_codes=codes.astype(int), curve_delays=delays, dead=dead_ranges(coarse),
        calibrated_code=int(nearest.code), calibrated_delay=float(nearest.delay), first_tap=first,
        spacings=np.asarray(spacings), spacing_sigmas=np.zeros(len(TAPS)), duties=np.asarray(duties),
        settle=-PERIOD / np.log(ratio), detector_offset=offset, detector_noise=DETECTOR_NOISE,
        coarse_excess=excess, capture=capture)
    return figures, misreads, remark


def measure_line(ctx, name, seed=None, loads=True):
    """One sample's line (the nominal, or mismatch SEED) as model.figures.DelayLineFigures, measured
    in short holds at the condition of CTX; its decks and data are NAME_coarse and NAME_fine onwards."""
    return line_curve(ctx, name, seed, loads).figures
