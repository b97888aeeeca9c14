import sys

from benches.delayline import (PERIOD_NS, TAPS, CLOCK_DELAY_NS, calibrate, delay_line, has_cell, real_loads,
                               tap_loads)
from benches import spacing
from benches.sources import clock_source
from benches.edges import crossings
from model.rotator_map import UNITS, rotator_map
from benches.spice import ROOT, Context, read_wrdata, run

RIPPLE_MVPP = 50
RIPPLE_MHZ = 20
SETTLE_NS = 40
WINDOW_NS = 51
STEP_PS = 5
ROTATOR_CODE = 0
DIE_PHASES = ROOT / "channels" / "die_phases.spice"


def rotator_path(ctx):
    return has_cell(ctx, "rotator") and has_cell(ctx, "bias") and DIE_PHASES.is_file()


def rotator(vdd):
    """Die phases on a clean supply, then bias and rotator on the rippled one, at ROTATOR_CODE."""
    sa, sb, w = rotator_map(ROTATOR_CODE)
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


def body(ctx, code, with_rotator):
    vdd = ctx.vdd
    amplitude = RIPPLE_MVPP / 2000
    stop = SETTLE_NS + WINDOW_NS
    source = rotator(vdd) if with_rotator else clock_source("clk_rot", "vdd", CLOCK_DELAY_NS * 1e-9)
    return "\n".join([
        "* RIPPLED SUPPLY",
        f"vdd vdd 0 sin({vdd} {amplitude} {RIPPLE_MHZ}meg)",
        "",
        source,
        delay_line(code, high="vdd"),
        tap_loads(vdd, real_loads(ctx), "vdd"),
        ".control",
        "save " + " ".join(f"v({tap})" for tap in TAPS),
        f"tran {STEP_PS}p {stop}n",
        "wrdata ripple_taps.txt " + " ".join(f"v({tap})" for tap in TAPS),
        ".endc",
    ]) + "\n"


def main():
    ctx = Context()
    code = calibrate(ctx, loads=False)
    with_rotator = rotator_path(ctx)
    print(f"ripple with code {code}, clk_rot from "
          + ("the rotator and bias blocks" if with_rotator else "an inverter pair on the rippled supply"),
          file=sys.stderr)
    run(ctx, "ripple", body(ctx, code, with_rotator))
    data = read_wrdata(ctx.dir / "ripple_taps.txt", TAPS)
    start = SETTLE_NS * 1e-9
    edges = []
    for tap in TAPS:
        times = crossings(data["time"], data[tap], ctx.vdd / 2)
        edges.append(times[times >= start])
    print(f"code = {code}")
    print(f"rotator_in_path = {int(with_rotator)}")
    print(f"edges_per_tap = {min(len(train) for train in edges)}")
    print(f"edge_pp_ps = {spacing.wander(edges, PERIOD_NS * 1e-9) * 1e12:.2f}")


if __name__ == "__main__":
    main()
