import math
import sys

from benches.delayline import PERIOD_NS, TAPS, calibrate, delay_line, has_cell, tap_loads
from benches import spacing
from benches.edges import crossings
from model.rotator_map import UNITS, rotator_map
from benches.spice import ROOT, Context, SimulationError, finish, read_wrdata, start

RIPPLE_MVPP = 50
RIPPLE_MHZ = 20
# Runs to 151 ns at code 0 read within 0.05 ps of their last figure for any settling from 40 to
# 100 ns, at tt and ss -40 C; settling 20 to 35 ns read 1.3 ps (tt) and 0.5 ps (ss) low, as the
# first ripple peak is still low
SETTLE_NS = 40
WINDOW_NS = 51  # one ripple period and one edge
# 10 ps against 5 ps: tt -40 C code 0 96.36 to 96.31 ps and code 6 96.50 to 97.52 ps, ss -40 C
# code 0 135.29 to 135.01 ps, for half the CPU. 20 ps read 97.45 ps at tt -40 C code 0.
STEP_PS = 10
# Code 0 blends nothing. Code 6 puts six of the thirteen units on ph1 and seven on ph0, one of
# the two blends nearest the middle of the octant (7 is the other), with the selects of code 0.
ROTATOR_CODES = (0, 6)
DIE_PHASES = ROOT / "channels" / "die_phases.spice"


def rotator(vdd, code):
    """Die phases on a clean supply, then bias and rotator on the rippled one, at rotator CODE."""
    sa, sb, w = rotator_map(code)
    names = [f"sa{i}" for i in range(4)] + [f"sb{i}" for i in range(4)] + [f"w{i}" for i in range(UNITS)]
    lines = [
        "* DIE PHASES ON THE CLEAN SUPPLY",
        f".include {DIE_PHASES}",
        f"vclean vclean 0 {vdd}",
        "xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vclean die_phases",
        "",
        "* ROTATOR CONTROLS BEHIND 1 KOHM",
    ]
    lines += [f"r{name} {'vdd' if level else 0} {name} 1k" for name, level in zip(names, sa + sb + w)]
    lines += [
        "",
        "* BIAS, ITS OTHER OUTPUT INTO A CTLE-LIKE DIODE",
        "xbias vdd 0 ib_ctle ib_rot bias",
        "xctle_diode ib_ctle ib_ctle 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "",
        "* ROTATOR",
        "xrot ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3",
        "+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 ib_rot clk_rot vdd 0 rotator",
        "cw_clk_rot clk_rot 0 10f",
    ]
    return "\n".join(lines) + "\n"


def body(ctx, code, rotator_code, data):
    vdd = ctx.vdd
    amplitude = RIPPLE_MVPP / 2000
    stop = SETTLE_NS + WINDOW_NS
    return "\n".join([
        "* RIPPLED SUPPLY",
        f"vdd vdd 0 sin({vdd} {amplitude} {RIPPLE_MHZ}meg)",
        "",
        rotator(vdd, rotator_code),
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


def main():
    try:
        ctx = Context()
        if not (has_cell(ctx, "rotator") and has_cell(ctx, "bias") and DIE_PHASES.is_file()):
            raise SimulationError("the ripple bench needs the rotator, the bias and the die phases")
        # The clock stand-in drives only the first stage, ahead of t1, so it calibrates to the rotator's
        # code (95 against 95 at tt -40 C, ripple and delayline benches) for less CPU.
        code = calibrate(ctx, loads=False, with_rotator=False)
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
