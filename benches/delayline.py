import copy
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from benches import spacing
from benches.edges import crossings
from benches.sources import clock_source
from benches.spice import ROOT, Context, SimulationError, measures, read_wrdata, run
from model.rotator_map import UNITS, rotator_map

PERIOD_NS = 2.0
CLOCK_DELAY_NS = 0.2
TAPS = [f"t{k}" for k in range(1, 9)]
CODES = 256
MISMATCH_SEEDS = range(101, 107)
DIE_PHASES = ROOT / "channels" / "die_phases.spice"
ROTATOR_CODE = 0

# TIME STEPS
# The die phases' edges hold the step near 13 ps on average anyway. 20 ps reads the eight-stage
# delay 2.4 ps longer than 5 ps does, a third of a code, for 40 % less CPU (measurement runs of the
# nominal at code 95 from the same state, tt -40 C); the search takes that bias.
STEP_PS = 20
# From that state 10 ps against 5 ps: spacings within 0.2 ps, the wrap 0.6 ps shorter, CPU 28
# against 36 s (20 ps: the wrap 2.3 ps shorter, 22 s)
MEASURE_STEP_PS = 10

# SEARCH
# The starve bias settles with a time constant near 8 ns after a change of code. A step down in
# current starts about 3 ns late, and every DAC weight that turns on first pulls its discharged
# source node up from the diode node: 96 to 95 (31 units on) threw the eight-stage delay 18 ps
# short, 95 to 96 (32 on) 16 ps, about 0.5 ps a unit, and both took 10 to 15 ns to recover (tt
# -40 C, gate stand-ins). A trial is therefore held as for a step of the larger of its own size and
# an eighth of the units it turns on, about 8 ns * ln(size * 8 ps / 4 ps) plus 3 ns, to leave under
# half a code. An earlier fixed table held twice as long gave the same trials and code (nominal,
# tt -40 C, CPU 140 s against 65 s); the bracket below settles the last code.
GLITCH_UNITS = 8
SETTLE_NS = {1: 8, 2: 12, 4: 18, 8: 24, 16: 30, 32: 36, 64: 42, 128: 48, 256: 54}
# The coarse steps need only land within the fine window of +-32 codes around the coarse region.
# From 128 to 64 the line was still 200 ps short of its final 2.22 ns after 12 ns (tt -40 C), and
# pd_coarse read short; these leave under a tenth of the step.
COARSE_SETTLE_NS = {1: 4, 2: 4, 4: 6, 8: 8, 16: 10, 32: 14, 64: 20, 128: 24, 256: 28}
READ_NS = PERIOD_NS
COARSE_BITS = 4
COARSE_FIRST_READ_NS = 8
FINE_BITS = 6
# Seeds search around the nominal code a window of +-125 ps of the eight-stage delay, which goes as
# 1/(160 units + code): 32 codes at tt and ff, 64 at ss. They landed 11 codes below to 9 above it
# at tt -40 C (86 to 70 ps), and one seed more than 16 codes below at ss -40 C.
WINDOW_PS = 125
DAC_BASE_UNITS = 160
# A start from the nominal's switching state left seed 101 14 ps slow, 5 ps still at 11 ns, and a
# read at 12 ns took its start code as long where it settles short (tt -40 C); 1 ps is left at 24 ns.
WINDOW_FIRST_READ_NS = 24
# A hold of the table leaves up to half a code at -40 C and more at 125 C: seed 101 read code 92
# short 8 ns after a step down from 93 (tt -40 C), and the nominal at tt 125 C read 92 short 18 ns
# after a step down from 96 where it settles long. So the search ends with a bracket: the next
# code up and then the code itself are each held this much longer, under 1 ps left, until the
# code reads long and the next one short. The bracket walked up to 5 codes (tt 125 C), and a code
# on the edge may read long from below and short from above. The measurement then starts settled.
FINAL_EXTRA_NS = 12
BRACKET_STEPS = 10
RUN_LIMIT_NS = 400

# MEASUREMENT
# The demux's divide-by-two loads the taps differently on alternate periods (about 0.8 ps on
# t1 to t2), so the spacings are the mean of two periods.
MEASURE_PERIODS = 2
# The measurement starts in the calibration's end state: from 10 ns the spacings read the same
# within 0.1 ps (nominal, tt -40 C), for 31 s of CPU against 22 s
MEASURE_START_NS = PERIOD_NS
# Delay-line nodes set by the code, whose state a seed takes from its own operating point
BIAS_NODES = re.compile(r"^(ib_ctle|ib_rot|xbias\..*|xdl\.(vbp|vbn|sum|nbias|ref|mirror|sense|source|x(base|bit\d|ref_diode|filter_[pn]|reference)\..*))$")
SOURCE_NODES = re.compile(r"^(vdd|vsys|vclean|inp|inn|code\d(_source)?|s[ab]\d|w\d+|ph\d|xphases\..*|xclock_source\.source|load\d|xload_.*|\d+)$")
# Calibration against measurement run of one sample. With the same draws, gate stand-ins and cells
# gave eight-stage delays within 1 ps (tt -40 C, seed 101, code 92, both at 20 ps), and the finer
# measurement step reads about 2 ps shorter: up to 3.1 ps apart over seven samples at tt -40 C.
# Other draws move it by tens of ps.
HANDOVER_PS = 6.0


def has_cell(ctx, name):
    return re.search(rf"^\.subckt\s+{name}\s", ctx.netlist.read_text(), re.IGNORECASE | re.MULTILINE) is not None


def real_loads(ctx):
    return has_cell(ctx, "sampler") and has_cell(ctx, "demux")


def rotator_source(ctx):
    return has_cell(ctx, "rotator") and has_cell(ctx, "bias") and DIE_PHASES.is_file()


def delay_line(code=0, high=None):
    """Code sources behind 1 kohm (tied to HIGH when given, else DC) and the delay line on vdd."""
    lines = ["* CODE BEHIND 1 KOHM"]
    for bit in range(8):
        if high is None:
            lines.append(f"vcode{bit} code{bit}_source 0 0")
            lines.append(f"rcode{bit} code{bit}_source code{bit} 1k")
        else:
            lines.append(f"rcode{bit} {high if (code >> bit) & 1 else 0} code{bit} 1k")
    lines += [
        "",
        "* DELAY LINE",
        "xdl clk_rot t1 t2 t3 t4 t5 t6 t7 t8 code0 code1 code2 code3 code4 code5 code6 code7",
        "+ pd_fine pd_coarse vdd 0 delayline",
        "cpd_fine pd_fine 0 5f",
        "cpd_coarse pd_coarse 0 5f",
    ]
    return "\n".join(lines) + "\n"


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


def circuit(ctx, code, loads, with_rotator):
    """Supplies, the delay line, its clock and its tap loads.

    The delay line comes first, so that its mismatch draws do not depend on what follows: a
    calibration run with gate loads and a measurement run with the cells draw the same line.
    """
    if with_rotator:
        source = rotator(ctx.vdd, "vsys")
    else:
        source = "* CLOCK STAND-IN FOR THE ROTATOR\n" + clock_source("clk_rot", "vsys", CLOCK_DELAY_NS * 1e-9)
    return "\n".join([
        "* SUPPLIES",
        f"vdl vdd 0 {ctx.vdd}",
        f"vsys vsys 0 {ctx.vdd}",
        "",
        delay_line() if code is None else delay_line(code, high="vsys"),
        source,
        "* GATE STAND-INS FOR THE SAMPLERS AND THE DEMUX" if not loads else "",
        tap_loads(ctx.vdd, loads, "vsys"),
    ])


# SEARCH PLAN

@dataclass(frozen=True)
class Step:
    detector: str
    bit: int


def full_plan():
    """Coarse successive approximation on pd_coarse over the top bits, then fine on pd_fine.

    pd_coarse = 1 means eight stages are longer than T (over 0 to 2 T), pd_fine = 0 the same near T,
    and a higher code gives more current and a shorter delay.
    """
    coarse = [Step("pd_coarse", CODES >> (k + 1)) for k in range(COARSE_BITS)]
    return coarse + [Step("pd_fine", 2 ** (FINE_BITS - 1 - k)) for k in range(FINE_BITS)]


def window_bits(centre):
    """Bits of a window of +-WINDOW_PS of the eight-stage delay around code CENTRE, at least 5."""
    codes = 2 * WINDOW_PS * (DAC_BASE_UNITS + centre) / (PERIOD_NS * 1000)
    return max(5, int(np.ceil(np.log2(codes))))


def window_plan(bits):
    """Fine successive approximation over 2^BITS codes, the first trial at the window's middle."""
    return [Step("pd_fine", 2 ** (bits - 1 - k)) for k in range(bits)]


def window_low(centre, bits):
    """Lowest code of the 2^BITS window whose first trial is CENTRE, kept inside 0..255."""
    size = 2 ** bits
    return min(max(centre - size // 2, 0), CODES - size)


def change_size(new, old):
    """The larger of the step from OLD to NEW and the weight of the bits that turn on over GLITCH_UNITS."""
    return max(abs(new - old), (new & ~old & (CODES - 1)) / GLITCH_UNITS)


def settle_ns(size, table=None):
    """Hold after a change of SIZE: the entry of TABLE for the next power of two at or above it."""
    table = SETTLE_NS if table is None else table
    if size == 0:
        return 0
    fits = [key for key in sorted(table) if key >= size]
    if not fits:
        raise ValueError(f"no settling time for a change of {size} codes")
    return table[fits[0]]


def set_code(variable, vdd):
    """Control lines that put the code held in VARIABLE on the code sources."""
    lines = []
    for bit in range(8):
        lines.append(f"let level = {vdd}*(floor({variable}/{2 ** bit}) - 2*floor({variable}/{2 ** (bit + 1)}))")
        lines.append(f"alter vcode{bit} dc = $&level")
    return lines


def wait_control(new, old, table):
    """Control lines that leave in 'wait' (s) the hold after a change from OLD to NEW, as settle_ns does."""
    lines = ["let on = 0"]
    for bit in range(8):
        lines.append(f"let on = on + {2 ** bit}*(floor({new}/{2 ** bit}) - 2*floor({new}/{2 ** (bit + 1)}))"
                     f"*(1 - floor({old}/{2 ** bit}) + 2*floor({old}/{2 ** (bit + 1)}))")
    lines += [f"let on = on/{GLITCH_UNITS}", f"let size = abs({new} - {old})", "if on gt size", "let size = on",
              "end", "let wait = 0"]
    below = 0
    for key in sorted(table):
        lines += [f"if size gt {below}", f"let wait = {table[key]}e-9", "end"]
        below = key
    lines += [f"if size gt {below}", 'echo "change_too_large = $&size"', "end"]
    return lines


def search_control(plan, vdd, first_read_ns, low=None):
    """Control lines of a search in one transient: each trial is set, held by its change, and judged.

    With LOW the search is fine only, over the window from LOW; without it, the coarse steps of
    PLAN pick the region and the fine window of 2^FINE_BITS codes is centred on it. Successive
    trials of a successive approximation lie the current bit apart. The run ends on a whole period
    once the final code has settled.
    """
    fine_bits = sum(1 for step in plan if step.detector == "pd_fine")
    lines = [f"let code = {0 if low is None else low}"]
    for index, step in enumerate(plan):
        if low is None and step.detector == "pd_fine" and plan[index - 1].detector == "pd_coarse":
            # fine window around the coarse region
            window = 2 ** fine_bits
            lines += [f"let low = code + {CODES >> (COARSE_BITS + 1)} - {window // 2}",
                      "if low lt 0", "let low = 0", "end",
                      f"if low gt {CODES - window}", f"let low = {CODES - window}", "end",
                      "let code = low", 'echo "fine_low = $&low"']
        lines.append(f"let trial = code + {step.bit}")
        if index == 0:
            lines.append(f"let tnext = {first_read_ns}e-9")
        else:
            table = COARSE_SETTLE_NS if step.detector == "pd_coarse" else SETTLE_NS
            lines += wait_control("trial", "applied", table)
            lines.append("let tnext = now + wait")
        lines += set_code("trial", vdd)
        lines += ["let applied = trial", "stop when time > $&tnext"]
        lines.append(f"tran {PERIOD_NS}n {RUN_LIMIT_NS}n 0 {STEP_PS}p" if index == 0 else "resume")
        lines += ["delete all", "let now = time[length(time) - 1]", f"let from = now - {READ_NS}e-9"]
        lines.append(f"meas tran vote{index} avg v({step.detector}) from=$&from to=$&now")
        longer = "gt" if step.detector == "pd_coarse" else "lt"
        lines += [f"if vote{index} {longer} {vdd / 2}", "let code = trial", "end",
                  f'echo "search {step.detector} $&trial $&vote{index} $&now"']
    # bracket: the code reads long and the next one up short, each after a full hold
    lines += ["let probe = code + 1", "let walks = 0", "let done = 0", "while done eq 0"]
    lines += wait_control("probe", "applied", SETTLE_NS)
    lines += set_code("probe", vdd)
    lines += [f"let tnext = now + wait + {FINAL_EXTRA_NS}e-9", "let applied = probe", "stop when time > $&tnext",
              "resume", "delete all", "let now = time[length(time) - 1]", f"let from = now - {READ_NS}e-9",
              "meas tran vote avg v(pd_fine) from=$&from to=$&now",
              'echo "bracket $&probe $&vote $&now"',
              "if probe gt code",
              f"if vote lt {vdd / 2}", "let code = probe", "let probe = code + 1", "else", "let probe = code", "end",
              "else",
              f"if vote lt {vdd / 2}", "let done = 1", "else", "let code = code - 1", "let probe = code", "end",
              "end",
              "let walks = walks + 1", "if done eq 0", f"if walks ge {BRACKET_STEPS}", "let done = 2", "end", "end",
              "end"]
    # ended on a period
    lines += [f"let tend = {PERIOD_NS}e-9*(floor(now/{PERIOD_NS}e-9) + 1)", "let tbefore = tend - 1e-15",
              "stop when time > $&tbefore", "resume", 'echo "bracket_done = $&done"',
              'echo "calibrated_code = $&code"', 'echo "end_time = $&tend"']
    return lines


def search_log(text):
    """Trials, their reads, the fine window's low end, the code and the end time that a calibration log shows."""
    values = measures(text)
    for key in ("calibrated_code", "end_time", "bracket_done"):
        if key not in values:
            raise SimulationError(f"calibration printed no {key}")
    if values["bracket_done"] != 1:
        raise SimulationError(f"no code read long with the next one short within {BRACKET_STEPS} bracket steps")
    if "change_too_large" in values:
        raise SimulationError(f"a change of {values['change_too_large']:g} codes has no settling time")
    trials = [(detector, int(trial), float(vote))
              for detector, trial, vote in re.findall(r"^search (pd_\w+) (\d+) (\S+)", text, re.MULTILINE)]
    return int(round(values["calibrated_code"])), values.get("fine_low"), trials, values["end_time"]


def check_window(code, low, bits):
    """CODE must lie strictly inside the window of 2^BITS codes from LOW, else the search ran out of it."""
    high = low + 2 ** bits - 1
    if not low < code < high:
        raise SimulationError(f"code {code} at the edge of its search window {low}..{high}")


# STATE HANDOVER

def read_state(path, at):
    """Node voltages at time AT (s) of an ASCII raw file, by node name."""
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
    index = np.flatnonzero(np.abs(rows[:, 0] - at) < 1e-13)
    if index.size != 1:
        raise SimulationError(f"{path.name}: no point at {at:.4g} s")
    state = {}
    for name, value in zip(names, rows[index[0]]):
        match = re.fullmatch(r"v\(([^#()]+)\)", name)
        if match:
            state[match.group(1).lower()] = value
    return state


def handover(state, with_bias):
    """Initial conditions from a calibration run's end state, without nodes that sources set.

    Without WITH_BIAS the bias block and the delay line's bias nodes are left out, for a run whose
    draws differ: they start from that run's own operating point.
    """
    nodes = {node: value for node, value in state.items()
             if not SOURCE_NODES.match(node) and (with_bias or not BIAS_NODES.match(node))}
    if not any(node.startswith("xdl.") for node in nodes):
        raise SimulationError("the state holds no delay-line node")
    return nodes


def initial_conditions(nodes):
    return ".ic " + "\n+ ".join(f"v({node})={value:.7g}" for node, value in sorted(nodes.items())) + "\n"


def eight_stage_delay(time, t1, t9, vdd, after):
    """Mean delay from each t1 rise after AFTER to the t9 rise of the same edge, half to one and a
    half periods later, in s."""
    period = PERIOD_NS * 1e-9
    first = crossings(time, t1, vdd / 2)
    last = crossings(time, t9, vdd / 2)
    delays = []
    for edge in first[first >= after]:
        same = last[(last > edge + period / 2) & (last <= edge + 1.5 * period)]
        if same.size == 1:
            delays.append(same[0] - edge)
    if not delays:
        raise SimulationError("no t1 rise followed by a t9 rise of the same edge")
    return float(np.mean(delays))


# CALIBRATION RUN

def calibration_body(ctx, name, plan, loads, with_rotator, low=None, start=None):
    """Deck of one search in one transient; the state at its end goes to NAME_state.raw."""
    first_read = WINDOW_FIRST_READ_NS if low is not None else COARSE_FIRST_READ_NS
    control = [".control", "set filetype=ascii"] + search_control(plan, ctx.vdd, first_read, low)
    control += [
        f"wrdata {name}_taps.txt v(t1) v(xdl.t9) v(pd_fine) v(pd_coarse)",
        # one point a period
        "linearize",
        f"write {name}_state.raw",
        ".endc",
    ]
    tick = ["* A TIME POINT ON EVERY PERIOD, WHERE THE RUN ENDS",
            f"vtick tick 0 pulse(0 1 0 1p 1p {PERIOD_NS / 2 - 0.001}n {PERIOD_NS}n)", "rtick tick 0 1meg", ""]
    return (circuit(ctx, None, loads, with_rotator) + "\n".join(tick) + (start or "")
            + "\n".join(control) + "\n")


def run_calibration(ctx, name, plan, loads=False, with_rotator=None, low=None, start=None):
    """Code, fine window low end, end state and final eight-stage delay of one calibration run."""
    with_rotator = rotator_source(ctx) if with_rotator is None else with_rotator
    text = run(ctx, name, calibration_body(ctx, name, plan, loads, with_rotator, low, start))
    code, fine_low, trials, end = search_log(text)
    if end > RUN_LIMIT_NS * 1e-9:
        raise SimulationError(f"{name}: the search needs {end * 1e9:.0f} ns, over {RUN_LIMIT_NS} ns")
    if len(trials) != len(plan):
        raise SimulationError(f"{name}: {len(trials)} of {len(plan)} search steps ran")
    window = low if low is not None else fine_low
    if window is None:
        raise SimulationError(f"{name}: no fine window in the log")
    fine_bits = sum(1 for step in plan if step.detector == "pd_fine")
    check_window(code, int(round(window)), fine_bits)
    state = read_state(ctx.dir / f"{name}_state.raw", end)
    taps = read_wrdata(ctx.dir / f"{name}_taps.txt", ["t1", "t9", "pd_fine", "pd_coarse"])
    if abs(taps["time"][-1] - end) > PERIOD_NS * 1e-9 / 10:
        raise SimulationError(f"{name}: the run ends at {taps['time'][-1]:.4g} s, not {end:.4g} s")
    delay = eight_stage_delay(taps["time"], taps["t1"], taps["t9"], ctx.vdd, end - 2.5 * PERIOD_NS * 1e-9)
    return code, int(round(window)), state, delay, trials


def calibrate(ctx, loads=False, with_rotator=None):
    """Code chosen by the transistor phase detectors at the corner of CTX, in one transient.

    The taps carry the gates of the sampler and demux clock inputs, as tap 9 does inside the block,
    or with LOADS=True the sampler and demux cells themselves (3 to 4 times the CPU a ns). The
    rotator drives the line where its cells are in the netlist, unless WITH_ROTATOR is False, and
    else the clock stand-in.
    """
    code, _, _, _, _ = run_calibration(ctx, "delayline_calibration", full_plan(), loads=loads,
                                       with_rotator=with_rotator)
    return code


# MEASUREMENT RUN

def measurement_body(ctx, name, code, nodes, with_rotator=True):
    start = MEASURE_START_NS
    stop = start + PERIOD_NS * (MEASURE_PERIODS + 1.5)
    end = start + PERIOD_NS * MEASURE_PERIODS
    saves = " ".join(f"v({tap})" for tap in TAPS)
    control = [
        ".control",
        f"save {saves} v(xdl.t9) v(pd_fine) i(vdl)",
        f"tran {MEASURE_STEP_PS}p {stop}n",
        f"meas tran supply_current avg i(vdl) from={start}n to={end}n",
        f"meas tran pd_fine_read avg v(pd_fine) from={start}n to={end}n",
        f"wrdata {name}.txt {saves} v(xdl.t9)",
        ".endc",
    ]
    return circuit(ctx, code, True, with_rotator) + initial_conditions(nodes) + "\n".join(control) + "\n"


@dataclass
class Sample:
    name: str
    code: int
    window: tuple
    spacings: np.ndarray
    edges: np.ndarray
    duties: list
    power: float
    delay: float
    calibration_delay: float
    short_with_cells: bool
    state: dict


def measure_taps(time, waves, vdd, start, periods=MEASURE_PERIODS):
    """Tap times of PERIODS successive periods from START (rows of t1..t8 and the next t1), their
    mean spacings, and each tap's duty over those periods."""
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


def run_measurement(ctx, name, code, nodes, with_rotator=True):
    text = run(ctx, name, measurement_body(ctx, name, code, nodes, with_rotator))
    data = read_wrdata(ctx.dir / f"{name}.txt", TAPS + ["t9"])
    values = measures(text)
    for key in ("supply_current", "pd_fine_read"):
        if key not in values:
            raise SimulationError(f"{name}: no {key}")
    start = MEASURE_START_NS * 1e-9
    try:
        rows, spacings, duties = measure_taps(data["time"], [data[tap] for tap in TAPS], ctx.vdd, start)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    delay = eight_stage_delay(data["time"], data["t1"], data["t9"], ctx.vdd, start)
    short = values["pd_fine_read"] > ctx.vdd / 2
    return rows[:, :8], spacings, duties, -values["supply_current"] * ctx.vdd, delay, short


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


def sample(ctx, name, seed=None, centre=None, start_state=None, with_rotator=True):
    """One sample: calibration by its own detectors, then the taps measured from its end state.

    The calibration sees gate stand-ins on the taps, the measurement the samplers and the demux.
    The rotator drives the line in both runs, or with WITH_ROTATOR False the clock stand-in, which
    drives only the first stage, ahead of t1, so the spacings do not depend on it. Both runs draw
    the same mismatch (SEED, or none). The calibration searches the whole range, or with CENTRE the
    window of window_bits(CENTRE) around it, starting from the switching state START_STATE of
    another run of the same circuit when given. The measurement
    starts from the calibration's end state, so it needs no settling, and checks that its own
    eight-stage delay agrees with the calibration's. Returns a Sample: code, search window, mean
    spacings of t1->t2 ... t8->next t1 (s), absolute rising edges of t1..t8 for each measured
    period (s, the die phases' ph0 rising at 100 ps + k * 2 ns), tap duties, the delay line's power
    (W), the eight-stage delays of both runs (s), and whether pd_fine reads short at the code with
    the cells on the taps.
    """
    if not real_loads(ctx) or (with_rotator and not rotator_source(ctx)):
        raise SimulationError("a sample needs the sampler and demux cells, and the rotator, bias and die phases")
    run_ctx = ctx if seed is None else mismatch_context(ctx, seed)
    if centre is None:
        plan, low, start = full_plan(), None, None
    else:
        bits = window_bits(centre)
        plan, low = window_plan(bits), window_low(centre, bits)
        start = initial_conditions(handover(start_state, with_bias=False)) if start_state is not None else None
    code, window, state, calibration_delay, _ = run_calibration(run_ctx, f"{name}_calibration", plan,
                                                                with_rotator=with_rotator, low=low, start=start)
    edges, spacings, duties, power, delay, short = run_measurement(run_ctx, f"{name}_taps", code,
                                                                   handover(state, with_bias=True), with_rotator)
    if abs(delay - calibration_delay) > HANDOVER_PS * 1e-12:
        raise SimulationError(f"{name}: eight-stage delay {delay * 1e12:.1f} ps against "
                              f"{calibration_delay * 1e12:.1f} ps in its calibration run")
    size = 2 ** (window_bits(centre) if centre is not None else FINE_BITS)
    return Sample(name, code, (window, window + size - 1), spacings, edges, duties, power, delay,
                  calibration_delay, short, state)


# FIGURES

def code_range(codes):
    """Lowest and highest of CODES."""
    codes = [int(code) for code in codes]
    if not codes:
        raise ValueError("no codes")
    return min(codes), max(codes)


def workers():
    """Parallel ngspice runs: BENCH_WORKERS when set, else two.

    signoff runs one bench a core, and an ngspice run of this deck holds about 0.85 GB: one worker a
    core across six conditions ran the machine's 24 GB out of memory.
    """
    value = os.environ.get("BENCH_WORKERS", "")
    count = int(value) if value else 2
    if count < 1:
        raise ValueError(f"BENCH_WORKERS={value} is not a positive count")
    return count


def ps(values):
    return " ".join(f"{value * 1e12:.1f}" for value in values)


def main():
    try:
        ctx = Context()
        nominal = sample(ctx, "nominal")
        print(f"nominal: code {nominal.code}, spacings in ps: {ps(nominal.spacings)}", file=sys.stderr)

        # MISMATCH SEEDS
        # On the rotator, as the nominal sample. With the clock stand-in in its place the wrap spacing's
        # sigma read 1.3 ps in place of 4.7 ps (tt -40 C, the same six seeds), for 12 % less CPU.
        with ThreadPoolExecutor(max_workers=workers()) as pool:
            jobs = [pool.submit(sample, ctx, f"seed{seed}", seed, nominal.code, nominal.state)
                    for seed in MISMATCH_SEEDS]
            seeds = [job.result() for job in jobs]
        for seed, each in zip(MISMATCH_SEEDS, seeds):
            print(f"seed {seed}: code {each.code} in {each.window[0]}..{each.window[1]}, spacings in ps: "
                  f"{ps(each.spacings)}", file=sys.stderr)
        rows = np.array([each.spacings for each in seeds])
        figure = spacing.spacing_figure(nominal.spacings, rows)
        low, high = code_range([nominal.code] + [each.code for each in seeds])
        duties = list(nominal.duties) + [duty for each in seeds for duty in each.duties]
        handover_ps = max(abs(each.delay - each.calibration_delay) for each in [nominal] + seeds) * 1e12
        flips = [each.name for each in [nominal] + seeds if each.short_with_cells]
        if flips:
            print("pd_fine reads short with the cells on the taps: " + ", ".join(flips), file=sys.stderr)
    except (SimulationError, ValueError) as error:
        print(f"delayline bench failed: {error}", file=sys.stderr)
        return 1
    for index, value in enumerate(nominal.spacings, start=1):
        print(f"nominal_spacing_{index}_ps = {value * 1e12:.2f}")
    for index, value in enumerate(rows.std(axis=0, ddof=1), start=1):
        print(f"sigma_spacing_{index}_ps = {value * 1e12:.2f}")
    print(f"spacing_error_ps = {figure * 1e12:.2f}")
    print(f"code = {nominal.code}")
    print(f"code_min = {low}")
    print(f"code_max = {high}")
    print(f"duty_min_pct = {100 * min(duties):.2f}")
    print(f"duty_max_pct = {100 * max(duties):.2f}")
    print(f"power_mw = {nominal.power * 1e3:.3f}")
    print(f"handover_ps = {handover_ps:.2f}")
    print(f"short_with_cells = {len(flips)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
