import resource
import sys
from pathlib import Path

import numpy as np

from benches import sources
from benches.eye_measure import EyeError, measure, plot
from model.prbs import prbs7
from benches.spice import ROOT, Context, SimulationError, finish, read_wrdata, start

UI = sources.UI
# 10 and 15 settling bits at tt -40 C lower the short eye 17 and 8 mV, and 30 raise the long
# eye 11 mV, so 20 keeps the figure a little pessimistic
SETTLE_BITS = 20
COMPARED_BITS = 127  # one whole PRBS7 period
LATENCY_BITS = 8
MODES = {"long": ("channel_long", True), "short": ("channel_short", False)}
# Largest step 10 ps against 5 ps at tt -40 C: heights 0.33 mV (long) and 0.35 mV (short)
# lower, widths the same, CPU 53 s against 79 s. 40 ps against 10 ps (eye, tt -40 C): heights
# 645.20 to 645.07 and 572.99 to 569.33 mV, widths 0.800 to 0.798 and 0.926 to 0.924 UI, CPU 76 to
# 40 s; (eye, ss 125 C): heights 741.89 to 737.42 and 636.17 to 629.16 mV, widths alike (0.694 and
# 0.926 UI), CPU 65 to 32 s.
STEP_PS = 40


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def inverter(name, a, y, n, p):
    return (f"x{name}n {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={n} l=0.15 {junctions(n)}\n"
            f"x{name}p {y} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={p} l=0.15 {junctions(p)}\n")


def deck(ctx, channel, long_mode, bits, stop, data):
    lines = [
        f".include {ROOT / 'channels' / (channel.split('_')[1] + '.spice')}",
        f".include {ROOT / 'channels' / 'pad.spice'}",
        f".include {ROOT / 'channels' / 'die_phases.spice'}",
        "",
        "* SUPPLIES",
        f"vdd vdd 0 {ctx.vdd}",
        f"vclean vclean 0 {ctx.vdd}",
        "",
        "* TRANSMITTER AND CHANNEL",
        sources.transmitter("tx", bits, "txp", "txn", 0.0).rstrip(),
        f"xchannel txp txn pad_p pad_n {channel}",
        "xpad pad_p pad_n pad_load",
        "",
        "* RECEIVER",
        "xterm pad_p pad_n vcm vdd 0 rx_term",
        "xbias vdd 0 ib_ctle ib_rot bias",
        "xctle pad_p pad_n outp outn long vdd 0 ib_ctle ctle",
        f"vlong long_source 0 {ctx.vdd if long_mode else 0}",
        "rlong long_source long 1k",
        "* rotator bias input, as in the rotator",
        f"xrotator_bias ib_rot ib_rot 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 {junctions(5)}",
        "",
        "* SAMPLER CLOCKS",
        "* die phases through a two-inverter tap buffer stand-in, ph0 clocks t1",
        "xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vclean die_phases",
    ]
    for k in range(1, 9):
        lines.append(inverter(f"tb{k}a", f"ph{k - 1}", f"tb{k}", 0.5, 1).rstrip())
        lines.append(inverter(f"tb{k}b", f"tb{k}", f"t{k}", 1, 2).rstrip())
        lines.append(f"cw_t{k} t{k} 0 5f")
    lines += ["", "* SAMPLERS", "* each output loaded by a TSPC input stand-in"]
    for k in range(1, 9):
        lines.append(f"xs{k} outp outn t{k} s{k} sb{k} vdd 0 sampler")
        lines.append(inverter(f"ls{k}", f"s{k}", f"ls{k}", 1, 2).rstrip())
        lines.append(inverter(f"lb{k}", f"sb{k}", f"lb{k}", 1, 2).rstrip())
    lines += [
        "",
        ".control",
        "save v(outp) v(outn) v(pad_p) v(pad_n) i(vdd)",
        f"tran 2p {stop * 1e9:.4f}n 0 {STEP_PS}p",
        f"wrdata {data} v(outp) v(outn) v(pad_p) v(pad_n)",
        f"meas tran supply_current avg i(vdd) from={SETTLE_BITS * UI * 1e9:.3f}n to={stop * 1e9:.4f}n",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def figures(folder, mode, bits):
    wave = read_wrdata(folder / f"eye_{mode}.dat", ["outp", "outn", "pad_p", "pad_n"])
    diff = wave["outp"] - wave["outn"]
    eye = measure(wave["time"], diff, bits[:SETTLE_BITS + COMPARED_BITS], UI,
                  settle_bits=SETTLE_BITS, max_delay=(LATENCY_BITS - 1) * UI)
    return wave, diff, eye


def simulate(ctx, bits):
    stop = len(bits) * UI
    jobs = {mode: start(ctx, f"eye_{mode}", deck(ctx, channel, long_mode, bits, stop, f"eye_{mode}.dat"))
            for mode, (channel, long_mode) in MODES.items()}
    failed = []
    for mode, job in jobs.items():
        try:
            finish(job)
        except SimulationError as error:
            failed.append(f"{mode}: {error}")
    if failed:
        sys.exit("eye: " + "; ".join(failed))


def main():
    ctx = Context()
    bits = prbs7(SETTLE_BITS + COMPARED_BITS + LATENCY_BITS)
    simulate(ctx, bits)
    for mode in MODES:
        try:
            wave, diff, eye = figures(ctx.dir, mode, bits)
        except (EyeError, SimulationError) as error:
            sys.exit(f"eye {mode}: {error}")
        settled = wave["time"] >= SETTLE_BITS * UI
        common = 0.5 * (wave["outp"] + wave["outn"])[settled]
        print(f"height_{mode}_mv = {eye.height * 1e3:.2f}")
        print(f"width_{mode}_ui = {eye.width:.3f}")
        print(f"eye {mode}: delay {eye.delay * 1e12:.0f} ps, output common mode {np.mean(common):.3f} V "
              f"({np.min(common):.3f} to {np.max(common):.3f}), {COMPARED_BITS} bits compared",
              file=sys.stderr)
        plot(ctx.dir / f"eye_{mode}.png", wave["time"], diff, eye, UI,
             f"{mode} channel, {mode} mode, {ctx.corner} {ctx.vdd:g} V {ctx.temp:g} C, schematic",
             settle_bits=SETTLE_BITS)
    simulator = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"eye: ngspice CPU {simulator.ru_utime + simulator.ru_stime:.0f} s for both channels", file=sys.stderr)


def document(run):
    """Redraw the eyes of a typical-corner run folder into doc/, captioned with that run."""
    bits = prbs7(SETTLE_BITS + COMPARED_BITS + LATENCY_BITS)
    folder = Path(run).resolve()
    name = folder.relative_to(ROOT / "build" / "signoff") if folder.is_relative_to(ROOT / "build" / "signoff") else folder
    name = f"signoff run folder {name}"
    for mode in MODES:
        wave, diff, eye = figures(folder, mode, bits)
        plot(ROOT / "doc" / f"eye_{mode}.png", wave["time"], diff, eye, UI,
             f"{mode} channel, {mode} mode, schematic, written by benches/eye.py\nfrom {name}", settle_bits=SETTLE_BITS)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--doc":
        document(sys.argv[2])
    else:
        main()
