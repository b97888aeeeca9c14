import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import line_curve, line_deck, training
from benches.edges import crossings
from benches.lane import joined_lines
from benches.spice import Context, SimulationError, read_wrdata, run

# PARTS OF THE LINE
# Each element of the delayline subcircuit that touches vdd goes to the part whose pattern its
# instance name matches in full. An element on vdd that no part claims stops the rewrite, so that a
# device added to the line is never left out of the split. The tap loads (padding and the tap 9
# replica) are gates on the taps, so they draw no average current of their own and go with the drivers.
PARTS = {
    "stages": r"xstage\d+|xend",  # starved inverters, finish and sense devices, tenth-stage load
    "reference": r"xsense_load|xmirror|xfeed",  # the VGS/R loop
    "reference_output": r"xout|xref_diode",  # 14.25 times the loop current into the DAC's reference diode
    "dac": r"xbase|xsum_diode|xspill_diode",  # every weight, through the sum or the spill diode
    "nmos_mirror": r"xmirror_p",  # the sum current again, into the NMOS starve diode
    "decode": r"xsegment_logic\d+|xbit_logic\d+",
    "detectors": r"xcapture_delay\d+|xfine|xcoarse",
    "divider": r"xdivider_[pn]|xdivider_clock|xdivide\d+|xdivider_out",
    "drivers": r"xdriver\d+|xpad\w+|xt9_tail|xt9_precharge",
}
LINE = "delayline"
SPLIT = "delayline_parts"

# HOLD AT THE LOGIC'S CODE
# From the end of the fine holds, a step of a few codes closes within about 0.4 ps in five periods
# (tt -40 C). The power is then read over sixteen periods, because the t9 divider's four stages
# toggle together only once in sixteen: over two periods its power read 0.047 to 0.115 mW (tt 27 C).
HOLD_NS = 44
READ_PERIODS = 16
# The split run and the whole line's run hold the same devices from the same state, so only the
# simulator's time steps could part them (within 3e-5 % at tt 27 C and -40 C).
GAP_PCT = 0.01
# share of the whole line's power that the split run may leave on the line's own vdd port
REST_SHARE = 1e-6
# Bits a second at 2 Gb/s
BIT_RATE = 2e9


# REWRITE

def element(tokens):
    return bool(tokens) and tokens[0][0] not in ".*+"


def part_of(name, parts):
    found = [part for part, pattern in parts.items() if re.fullmatch(pattern, name, re.IGNORECASE)]
    if len(found) > 1:
        raise ValueError(f"{name} matches the parts {', '.join(found)}")
    return found[0] if found else None


def split_line(text, parts=PARTS):
    """The delayline subcircuit of netlist TEXT as subckt delayline_parts, each element that touches vdd
    on the supply port of its part (vdd_PART, added after the line's own ports), and the parts in order.

    Only supply connections change: every element keeps its name, its other nodes and its values, and
    the line's vdd port stays, with nothing left on it.
    """
    lines = joined_lines(text)
    starts = [index for index, line in enumerate(lines)
              if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == LINE]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} {LINE} subcircuits in the netlist, expected one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split() and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise ValueError(f"the {LINE} subcircuit has no .ends")
    header = lines[start].split()
    ports = [token for token in header[2:] if "=" not in token and token.lower() != "params:"]
    params = [token for token in header[2:] if token not in ports]
    if "vdd" not in [port.lower() for port in ports]:
        raise ValueError(f"the {LINE} subcircuit has no vdd port")

    body, used = [], {part: 0 for part in parts}
    for line in lines[start + 1:end]:
        tokens = line.split()
        if not element(tokens):
            body.append(line)
            continue
        supplies = [index for index, token in enumerate(tokens) if index > 0 and token.lower() == "vdd"]
        if not supplies:
            body.append(line)
            continue
        part = part_of(tokens[0], parts)
        if part is None:
            raise ValueError(f"{tokens[0]} touches vdd and belongs to no part")
        used[part] += 1
        body.append(" ".join(f"vdd_{part}" if index in supplies else token for index, token in enumerate(tokens)))
    empty = [part for part, count in used.items() if not count]
    if empty:
        raise ValueError("no element on vdd in the part " + ", ".join(empty))

    names = list(parts)
    opening = " ".join([".subckt", SPLIT] + ports + [f"vdd_{part}" for part in names] + params)
    return "\n".join([opening] + body + [f".ends {SPLIT}"]) + "\n", names


def elements(text, name):
    """Tokens of each element line of subcircuit NAME in TEXT, in order."""
    found, inside = [], False
    for line in joined_lines(text):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == name
        elif tokens and tokens[0].lower() == ".ends":
            inside = False
        elif inside and element(tokens):
            found.append(tokens)
    return found


# DECK

def supplies(parts, vdd):
    """The line's source vdl on vdd, and a zero-volt source from vdd to each part's supply port."""
    lines = ["* SUPPLIES", f"vdl vdd 0 {vdd}"]
    lines += [f"vpart_{part} vdd vdd_{part} 0" for part in parts]
    return "\n".join(lines) + "\n"


def part_vectors(parts):
    return "".join(f" i(vpart_{part})" for part in parts)


def part_columns(parts):
    return [f"part_{part}" for part in parts]


def instance(ports, parts):
    """The split line with its PORTS as the bench's nets of the same names, as line_deck places the line."""
    nets = ["0" if port == "vss" else port for port in ports] + [f"vdd_{part}" for part in parts]
    lines = ["* DELAY LINE BY PART", "xdl " + " ".join(nets[:17]), "+ " + " ".join(nets[17:]) + f" {SPLIT}"]
    lines += [f"c{port} {port} 0 5f" for port in ports if port not in line_deck.INPUT_PORTS]
    return "\n".join(lines) + "\n"


def circuit(ctx, holds, parts, path):
    """line_deck's circuit with the line split by part: the code through HOLDS, the rotator at code 0
    driving the line, the samplers and the demux on the taps."""
    if not line_deck.rotator_source(ctx) or not line_deck.real_loads(ctx):
        raise SimulationError("the split line's run needs the rotator, bias, sampler and demux cells and the "
                              "die phases")
    return "\n".join([
        f".include {path}",
        supplies(parts, ctx.vdd),
        f"vsys vsys 0 {ctx.vdd}",
        "",
        line_deck.code_sources(holds, ctx.vdd),
        instance(line_deck.line_ports(ctx), parts),
        line_deck.rotator(ctx.vdd, "vsys"),
        line_deck.tap_loads(ctx.vdd, True, "vsys"),
    ])


def control(name, holds, flags, parts):
    end = holds[-1].end
    vectors = line_deck.WAVE_VECTORS + "".join(f" v({flag})" for flag in flags) + " i(vdl)" + part_vectors(parts)
    return "\n".join([
        ".control",
        "set filetype=ascii",
        f"tran {line_deck.PERIOD_NS}n {end * 1e9:.6g}n 0 {line_deck.STEP_PS}p",
        f"wrdata {name}.txt {vectors}",
        ".endc",
    ]) + "\n"


def run_parts(ctx, name, holds, parts, path, state):
    """One transient of the split line through HOLDS from STATE; its waves and each part's current."""
    flags = line_deck.flags(ctx)
    start = line_deck.initial_conditions(line_deck.handover(state))
    run(ctx, name, circuit(ctx, holds, parts, path) + start + control(name, holds, flags, parts))
    data = read_wrdata(ctx.dir / f"{name}.txt", line_deck.wave_columns(flags) + part_columns(parts))
    if data["time"][-1] < holds[-1].end - 1e-12:
        raise SimulationError(f"{name}: the run ends at {data['time'][-1]:.4g} s, before {holds[-1].end:.4g} s")
    return data


# POWER

def average(time, values, start, stop):
    """Time average of VALUES from START to STOP, the ends interpolated. The simulator's time points
    are uneven, so each sample is weighed by the time that it spans."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError(f"no window from {start:.4g} to {stop:.4g} s in a run of {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points) / (stop - start))


def read_window(data, hold, vdd, periods=READ_PERIODS):
    """The t1 rises that bound HOLD's last PERIODS whole periods."""
    rises = crossings(data["time"], data["t1"], vdd / 2)
    inside = rises[(rises >= hold.start) & (rises <= hold.end - line_curve.EDGE_MARGIN_NS * 1e-9)]
    if inside.size < periods + 1:
        raise ValueError(f"code {hold.code}: fewer than {periods} whole periods of t1 in the hold")
    return float(inside[-periods - 1]), float(inside[-1])


def whole_power(data, vdd, start, stop):
    """The line's supply power, from its source vdl, in W."""
    return -average(data["time"], data[line_deck.SUPPLY], start, stop) * vdd


def part_powers(data, parts, vdd, start, stop):
    """Each part's supply power, in W, in the order of PARTS."""
    missing = [part for part in parts if f"part_{part}" not in data]
    if missing or not parts:
        raise ValueError("the split run lacks the part " + ", ".join(missing or ["list"]))
    return {part: average(data["time"], data[f"part_{part}"], start, stop) * vdd for part in parts}


def check_sum(powers, own, whole, gap_pct=GAP_PCT, rest_share=REST_SHARE):
    """The parts' total against the split run's OWN supply and the WHOLE line's run, in %; a total that
    leaves power on the line's vdd port or strays from the whole line's run fails."""
    if not powers or not whole > 0:
        raise ValueError(f"no parts, or a whole line's power of {whole!r} W")
    total = sum(powers.values())
    if abs(own - total) > rest_share * whole:
        raise ValueError(f"the parts draw {total * 1e3:.4f} mW of the split run's {own * 1e3:.4f} mW")
    gap = (total - whole) / whole * 100
    if abs(gap) > gap_pct:
        raise ValueError(f"the parts draw {total * 1e3:.4f} mW against the whole line's {whole * 1e3:.4f} mW "
                         f"({gap:+.3f} %, at most {gap_pct} % allowed)")
    return total, gap


def figures(code, powers, total, whole, gap):
    """The bench's printed figures."""
    lines = [f"code = {code}"]
    lines += [f"power_{part}_mw = {watts * 1e3:.4f}" for part, watts in powers.items()]
    lines += [f"power_total_mw = {total * 1e3:.4f}", f"energy_total_pj = {total / BIT_RATE * 1e12:.4f}",
              f"power_whole_mw = {whole * 1e3:.4f}", f"power_gap_pct = {gap:.4f}"]
    return lines


# CONTEXT

def folder_context(folder, out):
    """A Context for OUT from the header and cells of a signoff run's condition folder."""
    folder, out = Path(folder), Path(out)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    if not header.is_file() or not netlist.is_file():
        raise SimulationError(f"{folder} lacks header.spice or cells.spice")
    text = header.read_text()
    found = {
        "corner": re.match(r"^\*\s*(\w+)", text),
        "process": re.search(r"parameters_fet_(\w+)\.spice", text),
        "vdd": re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", text, re.IGNORECASE | re.MULTILINE),
        "temp": re.search(r"^\.temp\s+([-+0-9.eE]+)\s*$", text, re.IGNORECASE | re.MULTILINE),
    }
    missing = [name for name, match in found.items() if match is None]
    if missing:
        raise SimulationError(f"{header} gives no " + ", ".join(missing))
    out.mkdir(parents=True, exist_ok=True)
    return Context({
        "SIGNOFF_DIR": str(out.resolve()), "SIGNOFF_HEADER": str(header.resolve()),
        "SIGNOFF_NETLIST": str(netlist.resolve()), "SIGNOFF_CORNER": found["corner"].group(1),
        "SIGNOFF_PROCESS": found["process"].group(1), "SIGNOFF_VDD": found["vdd"].group(1),
        "SIGNOFF_TEMP": found["temp"].group(1),
    })


# BENCH

def logic_code(ctx, curve):
    """The code that the logic's calibration finds on the model of CURVE."""
    found = training.line_codes(ctx.dir / "line_codes", {curve.name: curve.figures})[curve.name]
    if not found.done or found.fail_code:
        raise SimulationError(f"the logic's calibration fails on the model of {curve.name} "
                              f"(fail code {found.fail_code})")
    return found.code


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.delayline_power")
    parser.add_argument("--run", type=Path, help="a signoff run's condition folder, whose header and cells to take")
    parser.add_argument("--out", type=Path, help="the folder for the decks and logs, with --run")
    options = parser.parse_args(argv)
    if (options.run is None) != (options.out is None):
        parser.error("--run and --out go together")
    try:
        ctx = Context() if options.run is None else folder_context(options.run, options.out)
        text, parts = split_line(ctx.netlist.read_text())
        path = ctx.dir / f"{SPLIT}.spice"
        path.write_text(text)

        # NOMINAL CURVE AND THE LOGIC'S CODE
        curve = line_curve.line_curve(ctx, "nominal")
        code = logic_code(ctx, curve)

        # THE CODE HELD, SPLIT AND WHOLE
        holds = line_deck.schedule([(code, HOLD_NS)])
        with ThreadPoolExecutor(max_workers=2) as pool:
            whole_job = pool.submit(line_curve.run_holds, ctx, "whole_hold", holds, True, curve.state)
            parts_job = pool.submit(run_parts, ctx, "parts_hold", holds, parts, path, curve.state)
            whole_data, _ = whole_job.result()
            parts_data = parts_job.result()

        # POWER BY PART
        vdd, hold = ctx.vdd, holds[0]
        delays = []
        for name, data in (("parts_hold", parts_data), ("whole_hold", whole_data)):
            read = line_curve.read_holds(data, holds, vdd, curve.ratio)[0][0]
            if not read.alive:
                raise ValueError(f"{name}: t9 has no edges at code {code}")
            delays.append(read.delay)
        start, stop = read_window(parts_data, hold, vdd)
        powers = part_powers(parts_data, parts, vdd, start, stop)
        own = whole_power(parts_data, vdd, start, stop)
        whole = whole_power(whole_data, vdd, *read_window(whole_data, hold, vdd))
        total, gap = check_sum(powers, own, whole)
        summary = (f"{ctx.corner} {ctx.temp:g} C, vdd {ctx.vdd:g} V: nominal line, crossing nearest code "
                   f"{curve.figures.calibrated_code}, the logic's code {code} held {HOLD_NS} ns from the end of the "
                   f"fine holds (code {curve.fine[-1].code}); eight-stage delay {delays[0] * 1e12:.2f} ps split, "
                   f"{delays[1] * 1e12:.2f} ps whole")
    except (SimulationError, ValueError) as error:
        print(f"delayline_power bench failed: {error}", file=sys.stderr)
        return 1

    print(summary, file=sys.stderr)
    for line in figures(code, powers, total, whole, gap):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
