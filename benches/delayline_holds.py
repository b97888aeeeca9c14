from dataclasses import dataclass, field

import numpy as np

from benches import line_curve, line_deck
from benches.edges import crossings
from benches.line_deck import CODES, PERIOD_NS, TAPS
from benches.spice import SimulationError

PERIOD = PERIOD_NS * 1e-9

# HOLDS AT THE LOGIC'S CODE
# From the state at the end of the fine hold one code below, as the logic's bracket check comes to
# its code, then one code up, back and one code down. Each code is held as a fine hold is and its
# reads of pd_fine taken at the same edges. Near a tie pd_fine keeps the side it read before: at ss
# -40 C seed 106 read its logic's code long 3.37 ps under one period coming from the code below, and
# short 3.29 ps under it coming back from the code above. So the flip is read from each code as
# first held, and the code held again after the step up counts only for the step down. The taps
# are measured over the last two periods at the code. The steps are those of the background loop, so their tap error is the loop's. Where pd_fine
# does not flip between two neighbouring codes of these, further runs hold the codes beyond as the
# fine holds do.
FIRST_NS = line_curve.FINE_NS
STEP_NS = line_curve.FINE_NS


@dataclass
class CodeHold:
    """One sample held at the logic's code, and the codes about it."""

    name: str
    code: int  # the logic's code
    flip: int  # highest code at which pd_fine reads long with the next code short; None beyond FLIP_LIMIT
    reads: dict  # code: share of pd_fine's reads that were long
    coarse: float  # share of pd_coarse's reads at the code that were long
    delays: dict  # code: settled eight-stage delay, s
    spacings: np.ndarray  # t1->t2 .. t8->next t1 at the code, s
    edges: np.ndarray  # rises of t1..t8 in each measured period, s after the run's start
    duties: list  # high share of t1..t8
    power: float  # the line's supply power at the code, W
    errors: list  # (from, to, largest tap error) of the steps of one code from the code
    divider: list = field(default_factory=list)  # (spans, errors) of t9_div in each run


def hold_pieces(code):
    """(code, ns) of the holds at CODE and one code either side, inside the range."""
    pieces = [(code, FIRST_NS)]
    if code < CODES - 1:
        pieces += [(code + 1, STEP_NS), (code, STEP_NS)]
    if code > 0:
        pieces.append((code - 1, STEP_NS))
    return ended(pieces)


def ended(pieces):
    """PIECES with the last hold one period longer, so that its last race is read inside the run."""
    return pieces[:-1] + [(pieces[-1][0], pieces[-1][1] + PERIOD_NS)]


def first_reads(holds, hold_reads, races):
    """Share of pd_fine's long reads and the settled delay at each code of HOLDS (with their
    HoldReads), from the first hold of each code; a code with no edges at t9 fails."""
    reads, delays = {}, {}
    for hold, read in zip(holds, hold_reads):
        if not read.alive:
            raise ValueError(f"code {hold.code}: t9 has no edges")
        if hold.code not in reads:
            reads[hold.code] = line_curve.long_share(races, hold)
            delays[hold.code] = read.delay
    return reads, delays


def step_error(rises, change, end, period=PERIOD):
    """Largest distance by which a tap's rises after CHANGE, up to END, stray outside the span
    between its last rise before CHANGE and its last before END, each taken on the period grid."""
    worst = 0.0
    for each in rises:
        before = each[each <= change]
        during = each[(each > change) & (each <= end)]
        if before.size == 0 or during.size == 0:
            raise ValueError(f"a tap does not rise both before and after {change:.4g} s")
        offsets = during - before[-1]
        offsets -= period * np.round(offsets / period)
        low, high = min(0.0, offsets[-1]), max(0.0, offsets[-1])
        worst = max(worst, float(np.max(np.maximum(offsets - high, low - offsets))))
    return worst


def settled_steps(delays):
    """delay(c) - delay(c + 1) for each code c of DELAYS (settled delays by code) whose next code is in it."""
    steps = [delays[code] - delays[code + 1] for code in sorted(delays) if code + 1 in delays]
    if not steps:
        raise ValueError("no two neighbouring codes held")
    return steps


def hold_code(curve, code, loads=True):
    """CURVE's sample held at the logic's CODE from its fine run's state one code below, then one
    code up, back and one code down, and further codes until pd_fine flips."""
    ctx, vdd = curve.ctx, curve.ctx.vdd
    name = f"{curve.name}_hold"
    holds = line_deck.schedule(hold_pieces(code))
    data, state = line_curve.run_holds(ctx, name, holds, loads, curve.start_state(code))
    try:
        races = line_curve.detector_reads(data, line_curve.tap_rises(data, vdd), vdd)
        reads, delays = first_reads(holds, line_curve.read_holds(data, holds, vdd, curve.ratio)[0], races)
        coarse = line_curve.long_share(races, holds[0], detector="coarse")

        # TAPS AT THE CODE
        first = holds[0]
        start = line_curve.last_periods_start(data, first, vdd)
        edges, spacings, duties = line_curve.measure_taps(data["time"], [data[tap] for tap in TAPS], vdd, start)
        window = (data["time"] >= edges[0, 0]) & (data["time"] <= edges[-1, -1])
        power = -float(np.mean(data[line_deck.SUPPLY][window])) * vdd

        # STEPS OF ONE CODE
        rises = [crossings(data["time"], data[tap], vdd / 2) for tap in TAPS]
        errors = []
        for before, after in zip(holds, holds[1:]):
            if before.code == code and abs(after.code - code) == 1:
                errors.append((code, after.code, step_error(rises, after.start, after.end)))
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    divider = [line_curve.divider_count(ctx, data, name)]

    # FURTHER CODES UNTIL PD_FINE FLIPS
    part = 0
    while codes := line_curve.next_codes(reads, code):
        part += 1
        more = f"{name}_more{part}"
        extra = line_deck.schedule(ended([(codes[0], FIRST_NS)] + [(each, STEP_NS) for each in codes[1:]]))
        data, state = line_curve.run_holds(ctx, more, extra, loads, line_deck.read_state(state))
        try:
            races = line_curve.detector_reads(data, line_curve.tap_rises(data, vdd), vdd)
            for hold, read in zip(extra, line_curve.read_holds(data, extra, vdd, curve.ratio)[0]):
                reads[hold.code] = line_curve.long_share(races, hold)
                if read.alive:
                    delays[hold.code] = read.delay
        except ValueError as error:
            raise SimulationError(f"{more}: {error}") from None
        divider.append(line_curve.divider_count(ctx, data, more))
    return CodeHold(curve.name, code, line_curve.flip(reads), reads, coarse, delays, np.asarray(spacings),
                    edges[:, :8], duties, power, errors, [each for each in divider if each is not None])
