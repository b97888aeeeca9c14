import copy
import os
import re
from dataclasses import dataclass

import numpy as np

from benches.spice import ROOT, SimulationError
from model.rotator_map import UNITS, rotator_map

PERIOD_NS = 2.0
TAPS = [f"t{k}" for k in range(1, 9)]
CODES = 256
CODE_BITS = 8
CODE_INPUTS = [f"code{bit}" for bit in range(CODE_BITS)]
INPUT_PORTS = ["clk_rot"] + TAPS + CODE_INPUTS + ["vdd", "vss"]
PORTS = ["clk_rot"] + TAPS + CODE_INPUTS + ["pd_fine", "pd_coarse", "t9_div", "vdd", "vss"]
MISMATCH_SEEDS = range(101, 107)
DIE_PHASES = ROOT / "channels" / "die_phases.spice"
ROTATOR_CODE = 0

# A largest step of 20 ps read seed 101's spacings within 1.0 ps of a 5 ps run and the eight-stage
# delay about 1 ps long (tt -40 C, measurement runs of the earlier delayline bench).
STEP_PS = 20
# A code change is a ramp of all eight bits at once, as from one register
CODE_EDGE_PS = 20

# Every node of a run at whole periods goes to NAME_state.raw, for the next run of the same sample
STATE_SUFFIX = "_state.raw"
# nodes that a source sets, which a run takes from its own deck and not from a handed-over state
SOURCE_NODES = re.compile(r"^(vdd|vsys|vclean|inp|inn|code\d(_source)?|s[ab]\d|w\d+|ph\d|xphases\..*|\d+)$")

# Node vectors of the line that every run writes
WAVES = TAPS + ["t9", "pd_fine", "pd_coarse", "capture", "clk_rot"]
WAVE_VECTORS = " ".join(f"v({tap})" for tap in TAPS) + " v(xdl.t9) v(pd_fine) v(pd_coarse) v(xdl.clk) v(clk_rot)"
SUPPLY = "supply"


@dataclass
class Hold:
    code: int
    start: float  # s, on a whole period
    end: float  # s, on a whole period


def schedule(pieces, start=0.0):
    """Holds from (code, ns) PIECES one after the other from START (s)."""
    holds, periods = [], 0
    for code, length in pieces:
        if not 0 <= code < CODES or code != int(code):
            raise ValueError(f"code {code} lies outside 0..{CODES - 1}")
        count = length / PERIOD_NS
        if count < 1 or abs(count - round(count)) > 1e-9:
            raise ValueError(f"a hold of {length} ns is not a whole number of periods")
        first = periods
        periods += round(count)
        holds.append(Hold(int(code), start + first * PERIOD_NS * 1e-9, start + periods * PERIOD_NS * 1e-9))
    return holds


def code_sources(holds, vdd, edge_ps=CODE_EDGE_PS):
    """Code sources behind 1 kohm, each bit a PWL that steps to the code of each hold at its start."""
    if not holds:
        raise ValueError("no holds")
    lines = ["* CODE BEHIND 1 KOHM"]
    for bit in range(CODE_BITS):
        levels = [vdd if (hold.code >> bit) & 1 else 0.0 for hold in holds]
        points = [(0.0, levels[0])]
        for hold, before, after in zip(holds[1:], levels, levels[1:]):
            if after != before:
                points += [(hold.start, before), (hold.start + edge_ps * 1e-12, after)]
        corners = " ".join(f"{time * 1e9:.6g}n {level:.6g}" for time, level in points)
        lines += [f"vcode{bit} code{bit}_source 0 pwl({corners})", f"rcode{bit} code{bit}_source code{bit} 1k"]
    return "\n".join(lines) + "\n"


def held_code(holds, time):
    """The code held at TIME (s)."""
    for hold in holds:
        if hold.start <= time < hold.end:
            return hold.code
    raise ValueError(f"no hold at {time:.4g} s")


# CELLS OF THE RUN

def has_cell(ctx, name):
    return re.search(rf"^\.subckt\s+{name}\s", ctx.netlist.read_text(), re.IGNORECASE | re.MULTILINE) is not None


def real_loads(ctx):
    return has_cell(ctx, "sampler") and has_cell(ctx, "demux")


def rotator_source(ctx):
    return has_cell(ctx, "rotator") and has_cell(ctx, "bias") and DIE_PHASES.is_file()


def line_ports(ctx):
    """The delay line's ports in the order of its subcircuit in the run's netlist."""
    match = re.search(r"^\.subckt\s+delayline\s+(.*(?:\n\+.*)*)", ctx.netlist.read_text(), re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationError("the netlist holds no delayline subcircuit")
    return [port for port in match.group(1).replace("\n+", " ").split() if "=" not in port]


# DECK PIECES

def line_instance(ports=PORTS):
    """The delay line on vdd with its PORTS as the bench's nets of the same names, and 5 fF on each
    detector or flag output."""
    nets = ["0" if port == "vss" else port for port in ports]
    lines = ["* DELAY LINE", "xdl " + " ".join(nets[:17]), "+ " + " ".join(nets[17:]) + " delayline"]
    lines += [f"c{port} {port} 0 5f" for port in ports if port not in INPUT_PORTS]
    return "\n".join(lines) + "\n"


def delay_line(code=0, high=None, ports=PORTS):
    """Code sources behind 1 kohm (tied to HIGH when given, else DC) and the delay line on vdd."""
    lines = ["* CODE BEHIND 1 KOHM"]
    for bit in range(CODE_BITS):
        if high is None:
            lines.append(f"vcode{bit} code{bit}_source 0 0")
            lines.append(f"rcode{bit} code{bit}_source code{bit} 1k")
        else:
            lines.append(f"rcode{bit} {high if (code >> bit) & 1 else 0} code{bit} 1k")
    return "\n".join(lines) + "\n\n" + line_instance(ports)


def tap_loads(vdd, loads, supply):
    """Eight samplers and the demux on the taps, or the gates of their clock inputs as the block's tap 9 has."""
    lines = ["* TAP LOADS"]
    if loads:
        lines += [f"vinp inp 0 {0.65 * vdd:.4g}", f"vinn inn 0 {0.65 * vdd - 0.05:.4g}"]
        lines += [f"xs{k} inp inn t{k} s{k} sb{k} {supply} 0 sampler" for k in range(1, 9)]
        lines.append("xdemux s1 s2 s3 s4 s5 s6 s7 s8 t1 t2 t3 t4 t5 t6 t7 t8")
        lines.append("+ " + " ".join(f"d{k}" for k in range(16)) + f" clk250 {supply} 0 demux")
    else:
        for k in range(1, 9):
            lines += [
                f"xload_tail{k} 0 t{k} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                f"xload_precharge{k} {supply} t{k} {supply} {supply} sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                f"xload_demux_p{k} load{k} t{k} {supply} {supply} sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                f"xload_demux_n{k} load{k} t{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
            ]
    return "\n".join(lines) + "\n"


def rotator(vdd, supply, code=ROTATOR_CODE):
    """Die phases on a clean supply, the bias block and the rotator on SUPPLY at rotator CODE, as in the lane."""
    sa, sb, w = rotator_map(code)
    names = [f"sa{i}" for i in range(4)] + [f"sb{i}" for i in range(4)] + [f"w{i}" for i in range(UNITS)]
    lines = [
        "* DIE PHASES ON A CLEAN SUPPLY",
        f".include {DIE_PHASES}",
        f"vclean vclean 0 {vdd}",
        "xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vclean die_phases",
        "",
        "* ROTATOR CONTROLS BEHIND 1 KOHM",
    ]
    lines += [f"r{name} {supply if level else 0} {name} 1k" for name, level in zip(names, sa + sb + w)]
    lines += [
        "",
        "* BIAS, ITS OTHER OUTPUT INTO A CTLE-LIKE DIODE",
        f"xbias {supply} 0 ib_ctle ib_rot bias",
        "xctle_diode ib_ctle ib_ctle 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "",
        "* ROTATOR",
        "xrot ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3",
        f"+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 ib_rot clk_rot {supply} 0 rotator",
        "cw_clk_rot clk_rot 0 10f",
    ]
    return "\n".join(lines) + "\n"


def circuit(ctx, holds, loads):
    """Supplies, the code sources stepping through HOLDS, the delay line, the rotator at code 0 driving
    it and the tap loads (the samplers and the demux with LOADS, else their gates).

    The delay line comes first, so that its mismatch draws do not depend on what follows.
    """
    if not rotator_source(ctx):
        raise SimulationError("the line's runs need the rotator, the bias block and the die phases")
    if loads and not real_loads(ctx):
        raise SimulationError("the line's runs with loads need the sampler and demux cells")
    return "\n".join([
        "* SUPPLIES",
        f"vdl vdd 0 {ctx.vdd}",
        f"vsys vsys 0 {ctx.vdd}",
        "",
        code_sources(holds, ctx.vdd),
        line_instance(line_ports(ctx)),
        rotator(ctx.vdd, "vsys"),
        "* GATES OF THE SAMPLERS AND THE DEMUX" if not loads else "",
        tap_loads(ctx.vdd, loads, "vsys"),
    ])


def control(name, holds, flags):
    """Control lines of one transient through HOLDS that write the line's waves, with the flag outputs
    FLAGS and the line's supply current, to NAME.txt and every node at whole periods to the state file."""
    end = holds[-1].end
    vectors = WAVE_VECTORS + "".join(f" v({flag})" for flag in flags) + " i(vdl)"
    return "\n".join([
        ".control",
        "set filetype=ascii",
        f"tran {PERIOD_NS}n {end * 1e9:.6g}n 0 {STEP_PS}p",
        f"wrdata {name}.txt {vectors}",
        # one point a period, on the code changes
        "linearize",
        f"write {name}{STATE_SUFFIX}",
        ".endc",
    ]) + "\n"


def wave_columns(flags):
    """Names of the columns that control() writes, after time."""
    return WAVES + list(flags) + [SUPPLY]


def flags(ctx):
    """The line's flag outputs that the run's netlist has."""
    return [flag for flag in ("t9_div",) if flag in line_ports(ctx)]


# MISMATCH AND WORKERS

def mismatch_context(ctx, seed):
    """A copy of CTX whose header turns on the kit's mismatch with its own seed, keeping the seed line's options."""
    header = ctx.header.read_text()
    header, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", header,
                            flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise SimulationError("corner header sets no MC_MM_SWITCH")
    header, count = re.subn(r"^(\.option\s+seed\s*=\s*)\d+", rf"\g<1>{seed}", header,
                            flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise SimulationError("corner header has no '.option seed=' line")
    path = ctx.dir / f"header_seed{seed}.spice"
    path.write_text(header)
    seeded = copy.copy(ctx)
    seeded.header = path
    return seeded


def workers():
    """Samples side by side: BENCH_WORKERS when set, else all of them.

    An ngspice run of the line with its loads holds about 1.1 GB. One worker a core across six
    conditions once ran the machine's 24 GB out of memory; the machine's slots (one run a core) now
    bound them.
    """
    value = os.environ.get("BENCH_WORKERS", "")
    count = int(value) if value else len(MISMATCH_SEEDS) + 1
    if count < 1:
        raise ValueError(f"BENCH_WORKERS={value} is not a positive count")
    return count


# STATE HANDOVER

def read_state(path, at=None):
    """Node voltages at time AT (s) of an ASCII raw file, or at its last point, by node name."""
    if not path.is_file():
        raise SimulationError(f"no state file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.split()]
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path.name}: unreadable state ({error})") from None
    if len(values) != count * points or points < 1 or names[0] != "time":
        raise SimulationError(f"{path.name}: {len(values)} values for {count} vectors of {points} points")
    rows = np.array(values).reshape(points, count)
    index = np.array([points - 1]) if at is None else np.flatnonzero(np.abs(rows[:, 0] - at) < 1e-13)
    if index.size != 1:
        raise SimulationError(f"{path.name}: no point at {at:.4g} s")
    state = {}
    for name, value in zip(names, rows[index[0]]):
        match = re.fullmatch(r"v\(([^#()]+)\)", name)
        if match:
            state[match.group(1).lower()] = value
    return state


def handover(state):
    """Initial conditions from a run's state, without the nodes that sources set."""
    nodes = {node: value for node, value in state.items() if not SOURCE_NODES.match(node)}
    if not any(node.startswith("xdl.") for node in nodes):
        raise SimulationError("the state holds no delay-line node")
    return nodes


def initial_conditions(nodes):
    return ".ic " + "\n+ ".join(f"v({node})={value:.7g}" for node, value in sorted(nodes.items())) + "\n"
