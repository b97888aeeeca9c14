import math
import sys

from benches import spacing, training
from benches.edges import crossings
from benches.line_curve import measure_line
from benches.line_deck import PERIOD_NS, TAPS, delay_line, rotator, rotator_source, tap_loads
from benches.spice import Context, SimulationError, finish, read_wrdata, start

RIPPLE_MVPP = 50
RIPPLE_MHZ = 20
# Runs to 151 ns at code 0 read within 0.05 ps of their last figure for any settling from 40 to
# 100 ns, at tt and ss -40 C; settling 20 to 35 ns read 1.3 ps (tt) and 0.5 ps (ss) low, as the
# first ripple peak is still low
SETTLE_NS = 40
WINDOW_NS = 51  # one ripple period and one edge
# 10 ps against 5 ps: tt -40 C code 0 96.36 to 96.31 ps and code 6 96.50 to 97.52 ps, ss -40 C
# code 0 135.29 to 135.01 ps, for half the CPU. With the die phases as functions of time
# (channels/die_phases.spice), 20 ps against 10 ps at code 0 read 95.44 against 95.70 ps at tt -40 C
# and 135.76 against 135.43 ps at ss -40 C, for 37 and 34 s of CPU against 64 and 61 s, but in a whole
# signoff run ff -40 C read 70.05 against 66.91 ps, across the row's 70 ps, so 10 ps stays.
STEP_PS = 10
# Code 0 blends nothing. Code 6 puts six of the thirteen units on ph1 and seven on ph0, one of
# the two blends nearest the middle of the octant (7 is the other), with the selects of code 0.
ROTATOR_CODES = (0, 6)


def body(ctx, code, rotator_code, data):
    vdd = ctx.vdd
    amplitude = RIPPLE_MVPP / 2000
    stop = SETTLE_NS + WINDOW_NS
    return "\n".join([
        "* RIPPLED SUPPLY",
        f"vdd vdd 0 sin({vdd} {amplitude} {RIPPLE_MHZ}meg)",
        "",
        rotator(vdd, "vdd", rotator_code),
        delay_line(code, high="vdd"),
        # Gate stand-ins for the samplers and the demux on the taps. Against the cells at code 0
        # and 10 ps: 96.33 against 96.31 ps at tt -40 C, 135.01 against 134.97 ps at ss -40 C,
        # for a third to a quarter of the CPU.
        tap_loads(vdd, False, "vdd"),
        ".control",
        "save " + " ".join(f"v({tap})" for tap in TAPS),
        f"tran {STEP_PS}p {stop}n",
        f"wrdata {data} " + " ".join(f"v({tap})" for tap in TAPS),
        ".endc",
    ]) + "\n"


def edge_movement(path, vdd):
    """Edges per tap after SETTLE_NS, and their worst peak-to-peak wander about a fixed period, in s."""
    data = read_wrdata(path, TAPS)
    begin = SETTLE_NS * 1e-9
    edges = []
    for tap in TAPS:
        times = crossings(data["time"], data[tap], vdd / 2)
        edges.append(times[times >= begin])
    try:
        return min(len(train) for train in edges), spacing.wander(edges, PERIOD_NS * 1e-9)
    except ValueError as error:
        raise SimulationError(f"{path.name}: {error}") from None


def worst_code(figures, codes=ROTATOR_CODES):
    """The rotator code of CODES with the largest figure, and that figure; a missing one raises."""
    missing = [code for code in codes if code not in figures or not math.isfinite(figures[code])]
    if missing or not codes:
        raise ValueError("no edge movement for rotator code " + ", ".join(str(code) for code in missing or codes))
    code = max(codes, key=lambda each: figures[each])
    return code, figures[code]


def line_code(ctx):
    """The code that the logic's calibration finds on the model of the nominal line.

    The line is measured with the gates of the samplers and the demux on its taps, as the ripple
    decks load it.
    """
    figures = measure_line(ctx, "ripple_line", loads=False)
    try:
        found = training.line_codes(ctx.dir / "line_codes", {"nominal": figures})["nominal"]
    except (training.TrainingError, KeyError) as error:
        raise SimulationError(f"the logic's calibration on the nominal curve: {error}") from None
    if not found.done or found.fail_code:
        raise SimulationError(f"the logic's calibration fails on the nominal curve (fail code {found.fail_code})")
    return found.code


def main():
    try:
        ctx = Context()
        if not rotator_source(ctx):
            raise SimulationError("the ripple bench needs the rotator, the bias and the die phases")
        code = line_code(ctx)
        print(f"ripple with delay-line code {code}, rotator codes "
              + " and ".join(str(each) for each in ROTATOR_CODES), file=sys.stderr)

        # ROTATOR CODES IN PARALLEL
        jobs = {each: start(ctx, f"ripple_code{each}", body(ctx, code, each, f"ripple_code{each}.txt"))
                for each in ROTATOR_CODES}
        failed = []
        for each, job in jobs.items():
            try:
                finish(job)
            except SimulationError as error:
                failed.append(str(error))
        if failed:
            raise SimulationError("; ".join(failed))

        counts, figures = {}, {}
        for each in ROTATOR_CODES:
            counts[each], figures[each] = edge_movement(ctx.dir / f"ripple_code{each}.txt", ctx.vdd)
        worst, figure = worst_code(figures)
    except (SimulationError, ValueError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"edges_per_tap = {min(counts.values())}")
    for each in ROTATOR_CODES:
        print(f"edge_pp_code{each}_ps = {figures[each] * 1e12:.2f}")
    print(f"worst_rotator_code = {worst}")
    print(f"edge_pp_ps = {figure * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
