import argparse
import re
import sys
import types
from pathlib import Path

import numpy as np

from benches import line_deck
from benches.line_deck import CODE_BITS, CODES, MISMATCH_SEEDS
from benches.spice import SPICEINIT, SimulationError, run

# DAC WEIGHTS
# The lower four code bits steer binary weights, the upper four fifteen segments of 16 units in a
# thermometer code, on 160 base units always on.
BINARY_BITS = 4
SEGMENT_UNITS = 16
WEIGHTS = {"base": 160, **{f"bit{bit}": 2 ** bit for bit in range(BINARY_BITS)},
           **{f"segment{index}": SEGMENT_UNITS for index in range(1, 16)}}
SUM = "@m.xdl.xsum_diode.msky130_fd_pr__pfet_01v8[id]"
PARAMETERS = ("id", "gm", "vth")
# every code of the fast corner's lock range, each side of the larger carries, and the range's ends
CODES_READ = list(range(33)) + [47, 48, 63, 64, 95, 96, 127, 128, 159, 160, 191, 192, 223, 224, 254, 255]
CELL = "delayline_dac_alone"


def source(weight, parameter):
    return f"@m.xdl.x{weight}.xsource.msky130_fd_pr__nfet_01v8[{parameter}]"


def weight_on(weight, code):
    """Whether WEIGHT steers its current into the sum diode at CODE."""
    if weight == "base":
        return True
    if weight.startswith("bit"):
        return bool((code >> int(weight[3:])) & 1)
    return code >> BINARY_BITS >= int(weight[len("segment"):])


def switched(code):
    """(weight, +1 turned on or -1 turned off) of each weight that changes from CODE to CODE + 1."""
    if not 0 <= code < CODES - 1:
        raise ValueError(f"no step from code {code}")
    return [(weight, 1 if weight_on(weight, code + 1) else -1) for weight in WEIGHTS
            if weight_on(weight, code) != weight_on(weight, code + 1)]


def switched_units(code):
    return sum(WEIGHTS[weight] for weight, _ in switched(code))


# DECK

def dac_cell(netlist):
    """The reference, the DAC and the starve bias of the delay line in NETLIST, as a cell of their own:
    every line of the line's cell before its first stage.

    They come first in the line's cell, so the kit's mismatch draws them as it does in the line's decks.
    """
    match = re.search(r"^\.subckt\s+delayline\s[^\n]*\n((?:\+[^\n]*\n)*)(.*?)^\.ends\s+delayline\s*$", netlist,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError("the netlist holds no delayline cell")
    lines = match.group(2).splitlines()
    first = next((index for index, line in enumerate(lines) if re.match(r"^xstage\d", line, re.IGNORECASE)), None)
    if first is None:
        raise SimulationError("the delayline cell has no stage")
    body = "\n".join(lines[:first])
    for device in ("xout", "xref_diode", "xbase", "xsum_diode"):
        if not re.search(rf"^{device}\s", body, re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"the delayline cell has no {device} before its first stage")
    ports = " ".join(line_deck.CODE_INPUTS)
    return f".subckt {CELL} {ports} vdd vss\n{body}\n.ends {CELL}\n"


def vectors():
    names = ["v(xdl.sum)", "v(xdl.ref)", SUM, source("base", "vds"), source("base", "vdsat")]
    return names + [source(weight, parameter) for weight in WEIGHTS for parameter in PARAMETERS]


def deck_body(netlist, codes, vdd, output):
    """The DAC and its reference alone on VDD, an operating point at each of CODES, each printed after
    its code into OUTPUT, apart from the log, into which ngspice's notes can break a line."""
    lines = [dac_cell(netlist), "* SUPPLY", f"vdl vdd 0 {vdd}", "", "* CODE BEHIND 1 KOHM"]
    for bit in range(CODE_BITS):
        lines += [f"vcode{bit} code{bit}_source 0 0", f"rcode{bit} code{bit}_source code{bit} 1k"]
    lines += ["", "xdl " + " ".join(line_deck.CODE_INPUTS) + f" vdd 0 {CELL}", ".control", "set numdgt=12"]
    for code in codes:
        lines += [f"alter vcode{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(CODE_BITS)]
        lines += ["op", f"echo code {code} >> {output}"] + [f"print {name} >> {output}" for name in vectors()]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def parse(log, codes):
    """The printed vectors at each of CODES, by code and lower-case name; a code or a value missing fails."""
    points, code = {}, None
    for line in log.splitlines():
        mark = re.match(r"^code (\d+)\s*$", line)
        if mark:
            code = int(mark.group(1))
            points[code] = {}
            continue
        value = re.match(r"^\s*(\S+) = (\S+)\s*$", line)
        if value and code is not None:
            try:
                points[code][value.group(1).lower()] = float(value.group(2))
            except ValueError:
                raise SimulationError(f"code {code}: {value.group(1)} = {value.group(2)} is not a number") from None
    names = [name.lower() for name in vectors()]
    for code in codes:
        missing = [name for name in names if name not in points.get(code, {})]
        if missing:
            raise SimulationError(f"code {code}: no value of {', '.join(missing[:3])}")
    return points


# STEPS

def lsb(points):
    """The mean current step a code of the sum diode, from codes 0 and 255."""
    if 0 not in points or CODES - 1 not in points:
        raise ValueError("codes 0 and 255 are needed for the mean step")
    return (abs(points[CODES - 1][SUM.lower()]) - abs(points[0][SUM.lower()])) / (CODES - 1)


def step(points, nominal, code):
    """The current step from CODE to CODE + 1 of the sum diode less one mean step, as a share of the
    mean step, and the part of it that the switched sources' threshold offsets from NOMINAL give
    (each -gm times its offset)."""
    if code not in points or code + 1 not in points:
        raise ValueError(f"codes {code} and {code + 1} are not both read")
    mean = lsb(points)
    total = (abs(points[code + 1][SUM.lower()]) - abs(points[code][SUM.lower()])) / mean - 1
    offsets = 0.0
    for weight, sign in switched(code):
        at = code + 1 if sign > 0 else code
        shift = points[at][source(weight, "vth").lower()] - nominal[at][source(weight, "vth").lower()]
        offsets -= sign * points[at][source(weight, "gm").lower()] * shift
    return total, offsets / mean


def headroom(points):
    """The least drain voltage over saturation voltage of the sources that feed the sum diode, over
    the codes of POINTS: every one of them drains into that node through its switch, as the base does."""
    return min(point[source("base", "vds").lower()] - point[source("base", "vdsat").lower()] for point in points.values())


def unit_spread(errors):
    """RMS of each step's error over the square root of its switched units: (code, error) pairs."""
    if not errors:
        raise ValueError("no steps")
    return float(np.sqrt(np.mean([error ** 2 / switched_units(code) for code, error in errors])))


def worst(errors):
    """The (label, error) pair of ERRORS whose error lies furthest above one mean step."""
    if not errors:
        raise ValueError("no steps")
    return max(errors, key=lambda each: each[1])


# RUNS

def read_sample(run_folder, out, name, seed, codes):
    """The DAC of the delayline bench's run in RUN_FOLDER (its header and netlist) at CODES, nominal or
    with the kit's mismatch at SEED; its points by code."""
    # ngspice runs in OUT, so every path is absolute
    run_folder, out = run_folder.resolve(), out.resolve()
    header, netlist = run_folder / "header.spice", run_folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", header.read_text(), re.IGNORECASE | re.MULTILINE)
    if not vdd:
        raise SimulationError(f"{header} sets no vdd")
    ctx = types.SimpleNamespace(dir=out, header=header, netlist=netlist, urgent=False)
    ctx.preamble = lambda: f".include {ctx.header}\n.include {ctx.netlist}\n"
    if seed is not None:
        seeded = line_deck.mismatch_context(ctx, seed)
        ctx.header = seeded.header
    output = out / f"dac_{name}.txt"
    output.unlink(missing_ok=True)
    run(ctx, f"dac_{name}", deck_body(netlist.read_text(), codes, float(vdd.group(1)), output.name))
    if not output.is_file():
        raise SimulationError(f"the run wrote no {output}")
    return parse(output.read_text(), codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Current steps of the delay line's DAC alone, nominal and at "
                                     "the kit's mismatch seeds, from a delayline bench run's header and netlist")
    parser.add_argument("run", type=Path, help="a delayline bench run's folder, spec/delayline/CONDITION")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--codes", help="codes read, with commas between them (0 and 255 are added)")
    parser.add_argument("--near", help="SAMPLE=CODE,...: the steps either side of each sample's code")
    parser.add_argument("--nominal", action="store_true", help="the nominal sample alone, for its currents and headroom")
    args = parser.parse_args(argv)
    codes = sorted({0, CODES - 1, *(int(each) for each in args.codes.split(","))}) if args.codes else CODES_READ
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / ".spiceinit").write_text(SPICEINIT)
    samples = [("nominal", None)] + ([] if args.nominal else [(f"seed{seed}", seed) for seed in MISMATCH_SEEDS])
    try:
        points = {name: read_sample(args.run, args.out, name, seed, codes) for name, seed in samples}
        nominal = points["nominal"]
        steps = [code for code in codes if code + 1 in codes]
        spread = []
        for name, _ in samples:
            for code in steps:
                total, offsets = step(points[name], nominal, code)
                systematic, _ = step(nominal, nominal, code)
                print(f"{name} {code}->{code + 1}: {switched_units(code)} units switched, step {100 * total:+.1f} % "
                      f"of the mean, systematic {100 * systematic:+.1f} %, source offsets {100 * offsets:+.1f} %, "
                      f"rest {100 * (total - systematic - offsets):+.1f} %")
                if name != "nominal":
                    spread.append((code, total))
        print(f"sum_code0_ua = {abs(nominal[0][SUM.lower()]) * 1e6:.2f}")
        print(f"sum_code255_ua = {abs(nominal[CODES - 1][SUM.lower()]) * 1e6:.2f}")
        print(f"ref_v = {nominal[CODES - 1]['v(xdl.ref)']:.3f}")
        print(f"gm_id = {nominal[0][source('bit0', 'gm').lower()] / nominal[0][source('bit0', 'id').lower()]:.2f}")
        print(f"headroom_mv = {headroom(nominal) * 1e3:.0f}")
        if args.nominal:
            return 0
        print(f"unit_spread_pct = {100 * unit_spread(spread):.2f}")
        print(f"systematic_max_pct = {100 * max(abs(step(nominal, nominal, code)[0]) for code in steps):.2f}")
        if args.near:
            near = []
            for item in args.near.split(","):
                name, code = item.split("=")
                near += [(f"{name} {each}->{each + 1}", step(points[name], nominal, each)[0])
                         for each in (int(code) - 1, int(code)) if each in steps]
            label, error = worst(near)
            print(f"near_worst_pct = {100 * error:.2f} ({label})")
    except (SimulationError, ValueError, KeyError) as error:
        print(f"dac_carries failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
