import sys

import numpy as np

from benches import line_curve, line_deck
from benches.line_deck import CODES, PERIOD_NS
from benches.sources import clock_source
from benches.spice import Context, SimulationError, finish, read_wrdata, start

# SWEEP OF EVERY CODE
# From code 255 down to 0, one code a hold, the line alone on the clock stand-in with the gates of
# the samplers and the demux on its taps, since the rotator only shapes the edge ahead of t1: with
# the rotator in its place the eight-stage delay read 0.2 to 3.3 ps shorter (1.8 ps on average) and
# the same codes passed edges to t9 (ss 125 C, codes 40 down to 0, nominal). A step of one code
# settles within 0.2 ps in four edges (tt -40 C). A hold of four periods passes two whole edges of up
# to 3.2 ns (ss -40 C, code 0), which with the tail of the run's ratio read the code's delay.
START_NS = 24
HOLD_NS = 8
# decks side by side, each from the operating point at the top of its quarter of the codes
PARTS = 4
SWEEP_FILE = "delayline_sweep.csv"
CLOCK_DELAY_NS = 0.2


def parts():
    """(top, bottom) of each sweep deck, from code 255 down."""
    size = CODES // PARTS
    return [(CODES - 1 - part * size, CODES - (part + 1) * size) for part in range(PARTS)]


def part_holds(top, bottom):
    """Holds of one deck: TOP from the operating point, then each code down to BOTTOM."""
    return line_deck.schedule([(top, START_NS)] + [(code, HOLD_NS) for code in range(top - 1, bottom - 1, -1)])


def sweep_body(ctx, name, holds):
    lines = ["* SUPPLIES", f"vdl vdd 0 {ctx.vdd}", f"vsys vsys 0 {ctx.vdd}", "",
             line_deck.code_sources(holds, ctx.vdd), line_deck.line_instance(line_deck.line_ports(ctx)),
             "* CLOCK STAND-IN FOR THE ROTATOR", clock_source("clk_rot", "vsys", CLOCK_DELAY_NS * 1e-9),
             "* GATES OF THE SAMPLERS AND THE DEMUX", line_deck.tap_loads(ctx.vdd, False, "vsys")]
    flags = line_deck.flags(ctx)
    vectors = line_deck.WAVE_VECTORS + "".join(f" v({flag})" for flag in flags) + " i(vdl)"
    control = [".control", "set filetype=ascii", f"tran {PERIOD_NS}n {holds[-1].end * 1e9:.6g}n 0 {line_deck.STEP_PS}p",
               f"wrdata {name}.txt {vectors}", ".endc"]
    return "\n".join(lines) + "\n" + "\n".join(control) + "\n"


def sweep_rows(data, holds, vdd):
    """(code, settled delay, t9 alive, last live tap, pd_fine high, pd_coarse high) of each hold,
    the detectors read EDGE_MARGIN_NS before its end."""
    reads, _ = line_curve.read_holds(data, holds, vdd)
    rows = []
    for read in reads:
        index = max(np.searchsorted(data["time"], read.end - line_curve.EDGE_MARGIN_NS * 1e-9) - 1, 0)
        rows.append((read.code, read.delay, read.alive, read.live_tap, bool(data["pd_fine"][index] > vdd / 2),
                     bool(data["pd_coarse"][index] > vdd / 2)))
    return rows


def every_code(rows):
    """ROWS in code order, which must hold every code once."""
    if sorted(row[0] for row in rows) != list(range(CODES)):
        raise ValueError("the sweep does not hold every code once")
    return sorted(rows, key=lambda row: row[0])


def write_sweep(path, rows):
    lines = ["code,delay_ps,t9_alive,last_live_tap,pd_fine,pd_coarse"]
    for code, delay, alive, tap, fine, coarse in rows:
        text = "" if np.isnan(delay) else f"{delay * 1e12:.2f}"
        lines.append(f"{code},{text},{int(alive)},{tap},{int(fine)},{int(coarse)}")
    path.write_text("\n".join(lines) + "\n")


def code_ranges(codes):
    """Codes as runs, as in '0-20, 38'."""
    runs = []
    for code in sorted(codes):
        if runs and code == runs[-1][1] + 1:
            runs[-1][1] = code
        else:
            runs.append([code, code])
    return ", ".join(f"{low}-{high}" if high > low else f"{low}" for low, high in runs)


def main():
    try:
        ctx = Context()
        flags = line_deck.flags(ctx)
        decks = []
        for part, (top, bottom) in enumerate(parts()):
            holds = part_holds(top, bottom)
            name = f"delayline_sweep{part}"
            decks.append((name, holds, start(ctx, name, sweep_body(ctx, name, holds))))
        rows, spans, errors = [], 0, 0
        for name, holds, job in decks:
            finish(job)
            data = read_wrdata(ctx.dir / f"{name}.txt", line_deck.wave_columns(flags))
            try:
                rows += sweep_rows(data, holds, ctx.vdd)
                if flags:
                    counted = line_curve.divider_errors(data, ctx.vdd)
                    spans, errors = spans + counted[0], errors + counted[1]
            except ValueError as error:
                raise SimulationError(f"{name}: {error}") from None
        rows = every_code(rows)
    except (SimulationError, ValueError) as error:
        print(f"delay-line sweep failed: {error}", file=sys.stderr)
        return 1
    path = ctx.dir / SWEEP_FILE
    write_sweep(path, rows)
    print(f"sweep of every code on the clock stand-in written to {path}", file=sys.stderr)
    dead = [row[0] for row in rows if not row[2]]
    if dead:
        print(f"codes that pass no edge to t9: {code_ranges(dead)}", file=sys.stderr)
    print(f"dead_codes = {len(dead)}")
    if flags:
        print(f"divider_spans = {spans}")
        print(f"divider_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
