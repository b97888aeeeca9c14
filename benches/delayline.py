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
# With the die phases as functions of time (channels/die_phases.spice), seed 101's measurement at tt
# -40 C from its calibration's end state read every spacing within 1.0 ps of a 5 ps run at 20 ps (the
# wrap within 0.1 ps), and within 0.2 ps at 10 ps, for 15.0 and 25.1 s of CPU against 36.5 s. Over
# whole signoff runs from the same calibrations, 20 ps moved the spacing figure by -2.5 to +0.6 ps
# (ss 125 C 13.68 against 16.16 ps), against a figure of 17.7 ps or less and a limit of 30 ps, so 20
# ps. (With pulse sources for the die phases 20 ps had read the wrap 2.3 ps short.)
MEASURE_STEP_PS = 20

# SEARCH
# The starve bias settles with a time constant near 8 ns after a change of code. A step down in
# current starts about 3 ns late, and every DAC weight that turns on first pulls its discharged
# source node up from the diode node: 96 to 95 (31 units on) threw the eight-stage delay 18 ps
# short, 95 to 96 (32 on) 16 ps, about 0.5 ps a unit, and both took 10 to 15 ns to recover (tt
# -40 C, gate stand-ins). A change is therefore held as for a step of the larger of its own size
# and an eighth of the units it turns on, about 8 ns * ln(size * 8 ps / 4 ps) plus 3 ns.
GLITCH_UNITS = 8
SETTLE_NS = {1: 8, 2: 12, 4: 18, 8: 24, 16: 30, 32: 36, 64: 42, 128: 48, 256: 54}
READ_NS = PERIOD_NS
# The search reads the eight-stage delay of the run's last whole period: at the start code, then
# after a jump to the code that a delay going as 1/(DAC_BASE_UNITS + code) puts on T, then after
# each jump that a delay a + b/(DAC_BASE_UNITS + code) through the last two reads gives. The
# bracket below starts where a jump would move a code or less.
DAC_BASE_UNITS = 160
START_CODE = 128
# From the operating point the line runs 90 ps short of its switching state and closes on it with
# the bias's 8 ns (code 95, tt -40 C). A read at 16 ns is still 27 ps short; against a first jump
# of 30 codes or more (300 ps) that tilts the fit by under a tenth, a fraction of a code.
FIRST_READ_NS = 16
# Later reads are held as the bracket's are, under 1 ps left, and the first one may still miss by
# 20 ps or more: two reads closer than this give the fit too little to go on, and the last read
# alone decides.
FIT_MIN_CODES = 16
# At ss -40 C the delay falls faster with code than the fit through codes 128 and 158 says: it
# put 241 for a line that locks at 208 (ripple, scratch run), so the reads go on while a jump
# moves more than a code.
MAX_READS = 5
# From another sample's switching state, with this sample's own operating point on the bias, the
# line starts about 90 ps short as from the operating point; a read at 12 ns still misses by about
# 20 ps, two or three codes, which the second read puts right.
START_READ_NS = 12
# A hold of the table leaves up to half a code at -40 C and more at 125 C: seed 101 read code 92
# short 8 ns after a step down from 93 (tt -40 C), and the nominal at tt 125 C read 92 short 18 ns
# after a step down from 96 where it settles long. So the search ends with a bracket: the next
# code up and then the code itself are each held this much longer, under 1 ps left, until the
# code reads long and the next one short. A code on the edge may read long from below and short
# from above. The measurement then starts settled.
FINAL_EXTRA_NS = 12
# A seed's detector can sit several ps from the delay that the reads aim at, several codes where a
# code moves the line 2 to 3 ps (ss at 125 C)
BRACKET_STEPS = 16
# the bracket may walk 16 reads of 20 to 30 ns each after the reads
RUN_LIMIT_NS = 600

# MEASUREMENT
# The demux's divide-by-two loads the taps differently on alternate periods (about 0.8 ps on
# t1 to t2), so the spacings are the mean of two periods.
MEASURE_PERIODS = 2
# The measurement starts in the calibration's end state: from 10 ns the spacings read the same
# within 0.1 ps (nominal, tt -40 C), for 31 s of CPU against 22 s
MEASURE_START_NS = PERIOD_NS
# Delay-line nodes set by the code, whose state a seed takes from its own operating point
BIAS_NODES = re.compile(r"^(ib_ctle|ib_rot|xbias\..*|xdl\.(vbp|vbn|sum|nbias|ref|mirror|sense|source|x(base|bit\d|ref_diode|filter_[pn]|reference)\..*))$")
SOURCE_NODES = re.compile(r"^(tick|vdd|vsys|vclean|inp|inn|code\d(_source)?|s[ab]\d|w\d+|ph\d|xphases\..*|xclock_source\..*|load\d|xload_.*|\d+)$")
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


# SEARCH

def first_jump(code, delay, period=PERIOD_NS * 1e-9):
    """Code that puts the eight-stage delay on PERIOD when it goes as 1/(DAC_BASE_UNITS + code)."""
    return (DAC_BASE_UNITS + code) * delay / period - DAC_BASE_UNITS


def fitted_jump(first, second, period=PERIOD_NS * 1e-9):
    """Code that puts the delay on PERIOD when a + b/(DAC_BASE_UNITS + code) goes through two (code, delay) reads.

    Reads under FIT_MIN_CODES apart, or a fit that does not shorten with code or never reaches
    PERIOD, fall back to first_jump from the second read.
    """
    (code0, delay0), (code1, delay1) = first, second
    if abs(code1 - code0) >= FIT_MIN_CODES:
        spread = 1 / (DAC_BASE_UNITS + code0) - 1 / (DAC_BASE_UNITS + code1)
        slope = (delay0 - delay1) / spread
        fixed = delay1 - slope / (DAC_BASE_UNITS + code1)
        if slope > 0 and fixed < period:
            return slope / (period - fixed) - DAC_BASE_UNITS
    return first_jump(code1, delay1, period)


def start_code(target):
    """Code that the bracket starts from: the highest one at or below TARGET, inside 0..254."""
    return int(min(max(np.floor(target), 0), CODES - 2))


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


def hold_control(variable, extra_ns=0):
    """Control lines that put the code in VARIABLE on, hold it as its change needs and stop there."""
    lines = wait_control(variable, "applied", SETTLE_NS)
    lines += set_code(variable, "vdd_level")
    lines += [f"let tnext = now + wait + {extra_ns}e-9", f"let applied = {variable}", "stop when time > $&tnext",
              "resume", "delete all", "let now = time[length(time) - 1]"]
    return lines


def read_control(vdd, t9):
    """Control lines that leave in 'delay' the rise from the last whole t1 period to t9's same edge,
    print it as read number 'reads', or on a failed measure leave 'done' at 4."""
    period = PERIOD_NS * 1e-9
    return ["let early = -1", "let late = -1",
            f"let from = now - {2.5 * period:.6g}", f"let to = now - {1.5 * period:.6g}",
            f"meas tran early when v(t1)={vdd / 2} rise=1 from=$&from to=$&to",
            f"let from = early + {0.5 * period:.6g}", f"let to = early + {1.5 * period:.6g}",
            f"meas tran late when {t9}={vdd / 2} rise=1 from=$&from to=$&to",
            "if early lt 0", "let done = 4", "end", "if late lt 0", "let done = 4", "end",
            "let delay = late - early",
            'echo "read $&reads $&applied $&delay $&now"', "let reads = reads + 1"]


def search_control(vdd, start, first_read_ns, t9="v(xdl.t9)"):
    """Control lines of a search in one transient from code START.

    The delay is read after FIRST_READ_NS and after each jump, each jump held as the bracket's
    are. The first jump takes the delay as 1/(base + code), each later one the fit through the
    last two reads, as fitted_jump gives it, until a jump would move one code or less or MAX_READS
    are taken. The bracket starts there. The run ends on a whole period once the final code has
    settled.
    """
    period = PERIOD_NS * 1e-9
    base = DAC_BASE_UNITS
    lines = [f"let vdd_level = {vdd}", "let done = 0", "let reads = 0", f"let code = {start}"]
    lines += set_code("code", "vdd_level")
    lines += ["let applied = code", f"let tnext = {first_read_ns}e-9", "stop when time > $&tnext",
              f"tran {PERIOD_NS}n {RUN_LIMIT_NS}n 0 {STEP_PS}p", "delete all", "let now = time[length(time) - 1]"]
    lines += read_control(vdd, t9)
    lines += ["let last_code = applied", "let last_delay = delay", "let prev_code = -1000", "let prev_delay = 0",
              "let moving = 1", "while moving eq 1",
              # the delay as 1/(base + code) from the last read, or the fit through the last two
              f"let target = last_code + (last_delay/{period:.6g} - 1)*({base} + last_code)",
              f"if abs(last_code - prev_code) ge {FIT_MIN_CODES}",
              f"let slope = (prev_delay - last_delay)/(1/({base} + prev_code) - 1/({base} + last_code))",
              f"let fixed = last_delay - slope/({base} + last_code)",
              "if slope gt 0", f"if fixed lt {period:.6g}", f"let target = slope/({period:.6g} - fixed) - {base}",
              "end", "end", "end"]
    lines += clamp_control("target", "jump")
    lines += ["if abs(jump - last_code) le 1", "let moving = 0", "end",
              f"if reads ge {MAX_READS}", "let moving = 0", "end",
              "if done ne 0", "let moving = 0", "end",
              "if moving eq 1"]
    lines += hold_control("jump", FINAL_EXTRA_NS)
    lines += read_control(vdd, t9)
    lines += ["let prev_code = last_code", "let prev_delay = last_delay", "let last_code = applied",
              "let last_delay = delay", "end", "end", "let code = jump",
              'echo "bracket_start = $&code"']
    # bracket: the next code up reads short and then the code itself long, each after a full hold
    lines += bracket_control(vdd)
    # ended on a period
    lines += [f"let tend = {PERIOD_NS}e-9*(floor(now/{PERIOD_NS}e-9) + 1)", "let tbefore = tend - 1e-15",
              "stop when time > $&tbefore", "resume", 'echo "bracket_done = $&done"',
              'echo "calibrated_code = $&code"', 'echo "end_time = $&tend"']
    return lines


def bracket_control(vdd):
    """Control lines of the bracket from 'code': done when a code reads long right after the next one
    up read short, each after a full hold.

    Reads that stay on one side step away from the start one code at a time, and after three such
    steps by 2, 4 and then 8 codes; once codes on both sides are known, the bracket halves the gap
    between the highest long and the lowest short code. A code that reads long from below and short
    from above counts as short from then on.
    """
    long = f"vote lt {vdd / 2}"
    return ["let probe = code + 1", "let walks = 0", "let low = -1", "let high = -1", "let ups = 0", "let downs = 0",
            "let last = -1", "let last_short = 0", "while done eq 0"] + hold_control("probe", FINAL_EXTRA_NS) + [
        f"let from = now - {READ_NS}e-9", "meas tran vote avg v(pd_fine) from=$&from to=$&now",
        'echo "bracket $&probe $&vote $&now"',
        "let walks = walks + 1",
        # the pair that ends the search
        f"if {long}", "if last eq probe + 1", "if last_short eq 1", "let done = 1", "let code = probe", "end", "end", "end",
        "let last = probe",
        f"if {long}", "let last_short = 0", "let low = probe", "else", "let last_short = 1", "let high = probe", "end",
        # a code read long from below and short from above
        "if high ge 0", "if low ge high", "let low = -1", "end", "end",
        "if done eq 0",
        "if low ge 0",
        "if high ge 0",
        "if high - low eq 1", "if last_short eq 1", "let probe = low", "else", "let probe = high", "end",
        "else", "let probe = floor((low + high)/2)", "end",
        "else", "let ups = ups + 1"] + stride_control("ups") + ["let probe = low + stride", "end",
        "else",
        "let downs = downs + 1"] + stride_control("downs") + ["let probe = high - stride",
        "end",
        f"if walks ge {BRACKET_STEPS}", "let done = 2", "end",
        f"if probe gt {CODES - 1}", "let done = 3", "end",
        "if probe lt 0", "let done = 3", "end",
        "end",
        "end"]


def stride_control(count):
    """Control lines that leave in 'stride' the step after COUNT reads on one side: 1, 1, 1, 2, 4, then 8."""
    return ["let stride = 1", f"if {count} gt 3", "let stride = 2", "end", f"if {count} gt 4", "let stride = 4", "end",
            f"if {count} gt 5", "let stride = 8", "end"]


def clamp_control(source, variable):
    """Control lines that set VARIABLE to the highest code at or below SOURCE, inside 0..254, as start_code does."""
    return [f"let {variable} = floor({source})", f"if {variable} lt 0", f"let {variable} = 0", "end",
            f"if {variable} gt {CODES - 2}", f"let {variable} = {CODES - 2}", "end"]


def search_log(text):
    """The delay reads (code, delay) in order, the bracket's start, the code and the end time that a calibration log shows."""
    values = measures(text)
    for key in ("calibrated_code", "end_time", "bracket_done", "bracket_start"):
        if key not in values:
            raise SimulationError(f"calibration printed no {key}")
    if values["bracket_done"] == 3:
        raise SimulationError("the bracket ran out of the code range")
    if values["bracket_done"] == 4:
        raise SimulationError("a delay read found no t1 or t9 edge")
    if values["bracket_done"] != 1:
        raise SimulationError(f"no code read long with the next one short within {BRACKET_STEPS} bracket steps")
    if "change_too_large" in values:
        raise SimulationError(f"a change of {values['change_too_large']:g} codes has no settling time")
    reads = {}
    for index, code, delay in re.findall(r"^read (\d+) (\S+) (\S+) \S+\s*$", text, re.MULTILINE):
        try:
            reads[int(index)] = (int(round(float(code))), float(delay))
        except ValueError:
            raise SimulationError(f"unreadable delay read: {code} {delay}") from None
    if len(reads) < 1 or sorted(reads) != list(range(len(reads))):
        raise SimulationError(f"delay reads {sorted(reads)} in the log, not 0 onwards")
    period = PERIOD_NS * 1e-9
    for code, delay in reads.values():
        if not period / 2 < delay < 1.5 * period:
            raise SimulationError(f"delay read {delay:.4g} s at code {code} is not near one period")
    return (int(round(values["calibrated_code"])), [reads[index] for index in sorted(reads)],
            int(round(values["bracket_start"])), values["end_time"])


# STATE HANDOVER

def read_state(path, at=None):
    """Node voltages at time AT (s) of an ASCII raw file, or at its last point, by node name."""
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

TICK = ["* A TIME POINT ON EVERY PERIOD, WHERE A RUN ENDS OR HANDS OVER",
        f"vtick tick 0 pulse(0 1 0 1p 1p {PERIOD_NS / 2 - 0.001}n {PERIOD_NS}n)", "rtick tick 0 1meg", ""]


def calibration_body(ctx, name, loads, with_rotator, code=START_CODE, first_read_ns=FIRST_READ_NS, start=None):
    """Deck of one search in one transient; the state at its end goes to NAME_state.raw."""
    control = [".control", "set filetype=ascii"] + search_control(ctx.vdd, code, first_read_ns)
    control += [
        f"wrdata {name}_taps.txt v(t1) v(xdl.t9) v(pd_fine) v(pd_coarse)",
        # one point a period
        "linearize",
        f"write {name}_state.raw",
        ".endc",
    ]
    return (circuit(ctx, None, loads, with_rotator) + "\n".join(TICK) + (start or "")
            + "\n".join(control) + "\n")


def run_calibration(ctx, name, loads=False, with_rotator=None, code=START_CODE, first_read_ns=FIRST_READ_NS,
                    start=None):
    """Code, delay reads, end state and final eight-stage delay of one calibration run from CODE."""
    with_rotator = rotator_source(ctx) if with_rotator is None else with_rotator
    text = run(ctx, name, calibration_body(ctx, name, loads, with_rotator, code, first_read_ns, start))
    code, reads, _, end = search_log(text)
    if end > RUN_LIMIT_NS * 1e-9:
        raise SimulationError(f"{name}: the search needs {end * 1e9:.0f} ns, over {RUN_LIMIT_NS} ns")
    state = read_state(ctx.dir / f"{name}_state.raw", end)
    taps = read_wrdata(ctx.dir / f"{name}_taps.txt", ["t1", "t9", "pd_fine", "pd_coarse"])
    if abs(taps["time"][-1] - end) > PERIOD_NS * 1e-9 / 10:
        raise SimulationError(f"{name}: the run ends at {taps['time'][-1]:.4g} s, not {end:.4g} s")
    delay = eight_stage_delay(taps["time"], taps["t1"], taps["t9"], ctx.vdd, end - 2.5 * PERIOD_NS * 1e-9)
    return code, reads, state, delay


def calibrate(ctx, loads=False, with_rotator=None):
    """Code chosen by the transistor phase detectors at the corner of CTX, in one transient.

    The taps carry the gates of the sampler and demux clock inputs, as tap 9 does inside the block,
    or with LOADS=True the sampler and demux cells themselves (3 to 4 times the CPU a ns). The
    rotator drives the line where its cells are in the netlist, unless WITH_ROTATOR is False, and
    else the clock stand-in.
    """
    code, _, _, _ = run_calibration(ctx, "delayline_calibration", loads=loads, with_rotator=with_rotator)
    return code


# MEASUREMENT RUN

def measurement_body(ctx, name, code, nodes, with_rotator=True, write_cells=False):
    """Deck of one measurement from the initial conditions NODES; with WRITE_CELLS the state one
    period in goes to NAME_cells.raw."""
    start = MEASURE_START_NS
    stop = start + PERIOD_NS * (MEASURE_PERIODS + 1.5)
    end = start + PERIOD_NS * MEASURE_PERIODS
    saves = " ".join(f"v({tap})" for tap in TAPS)
    control = [".control", "set filetype=ascii"]
    if write_cells:
        control += [f"stop when time > {PERIOD_NS * 1e-9 - 1e-15:.9g}", f"tran {MEASURE_STEP_PS}p {stop}n",
                    f"write {name}_cells.raw", "delete all", "resume"]
    else:
        control += [f"save {saves} v(xdl.t9) v(pd_fine) i(vdl)", f"tran {MEASURE_STEP_PS}p {stop}n"]
    control += [
        f"meas tran supply_current avg i(vdl) from={start}n to={end}n",
        f"meas tran pd_fine_read avg v(pd_fine) from={start}n to={end}n",
        f"wrdata {name}.txt {saves} v(xdl.t9)",
        ".endc",
    ]
    return (circuit(ctx, code, True, with_rotator) + "\n".join(TICK) + initial_conditions(nodes)
            + "\n".join(control) + "\n")


@dataclass
class Sample:
    name: str
    code: int
    reads: list
    spacings: np.ndarray
    edges: np.ndarray
    duties: list
    power: float
    delay: float
    calibration_delay: float
    short_with_cells: bool
    state: dict
    cells: dict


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


def run_measurement(ctx, name, code, nodes, with_rotator=True, write_cells=False):
    text = run(ctx, name, measurement_body(ctx, name, code, nodes, with_rotator, write_cells))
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
    # the run stops within a femtosecond after one period
    cells = read_state(ctx.dir / f"{name}_cells.raw") if write_cells else None
    return rows[:, :8], spacings, duties, -values["supply_current"] * ctx.vdd, delay, short, cells


def cell_nodes(measured, calibrated):
    """Nodes of a measurement state that its calibration run lacks (the samplers' and the demux's), without sources."""
    nodes = {node: value for node, value in measured.items()
             if node not in calibrated and not SOURCE_NODES.match(node)}
    if not any(node.startswith("xdemux.") for node in nodes):
        raise SimulationError("the measurement state holds no demux node")
    return nodes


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


def sample(ctx, name, seed=None, code=None, start_state=None, cells=None, with_rotator=True):
    """One sample: calibration by its own detectors, then the taps measured from its end state.

    The calibration sees gate stand-ins on the taps, the measurement the samplers and the demux.
    The rotator drives the line in both runs, or with WITH_ROTATOR False the clock stand-in. A
    calibration on the stand-in and a measurement on the rotator gave the same seven codes but the
    wrap's sigma 2.7 ps against 4.7 ps (tt -40 C): the line had not settled to the rotator's edges
    in the measurement's 9 ns. Both runs draw the same mismatch (SEED, or none). The calibration starts from START_CODE and the operating
    point, or from CODE and the switching state START_STATE of another sample, with this one's own
    operating point on the bias nodes. The measurement starts from the calibration's end state, so
    it needs no settling, with the samplers and the demux in the state CELLS of another sample's
    measurement when given, else from their operating point, and checks that its own eight-stage
    delay agrees with the calibration's. Returns a Sample: code, delay reads, mean spacings of
    t1->t2 ... t8->next t1 (s), absolute rising edges of t1..t8 for each measured period (s, the
    die phases' ph0 rising at 100 ps + k * 2 ns), tap duties, the delay line's power (W), the
    eight-stage delays of both runs (s), whether pd_fine reads short at the code with the cells on
    the taps, the calibration's end state and the cells' state one period into the measurement.
    """
    if not real_loads(ctx) or (with_rotator and not rotator_source(ctx)):
        raise SimulationError("a sample needs the sampler and demux cells, and the rotator, bias and die phases")
    run_ctx = ctx if seed is None else mismatch_context(ctx, seed)
    if start_state is None:
        options = {}
    else:
        options = {"code": code, "first_read_ns": START_READ_NS,
                   "start": initial_conditions(handover(start_state, with_bias=False))}
    code, reads, state, calibration_delay = run_calibration(run_ctx, f"{name}_calibration",
                                                            with_rotator=with_rotator, **options)
    nodes = handover(state, with_bias=True)
    if cells is not None:
        nodes.update(cells)
    edges, spacings, duties, power, delay, short, measured = run_measurement(
        run_ctx, f"{name}_taps", code, nodes, with_rotator, write_cells=cells is None)
    if abs(delay - calibration_delay) > HANDOVER_PS * 1e-12:
        raise SimulationError(f"{name}: eight-stage delay {delay * 1e12:.1f} ps against "
                              f"{calibration_delay * 1e12:.1f} ps in its calibration run")
    cells = cell_nodes(measured, state) if measured is not None else cells
    return Sample(name, code, reads, spacings, edges, duties, power, delay, calibration_delay, short, state, cells)


# FIGURES

def code_range(codes):
    """Lowest and highest of CODES."""
    codes = [int(code) for code in codes]
    if not codes:
        raise ValueError("no codes")
    return min(codes), max(codes)


def workers():
    """Seeds side by side: BENCH_WORKERS when set, else all of them.

    An ngspice run of this deck holds about 0.85 GB. One worker a core across six conditions once
    ran the machine's 24 GB out of memory; the machine's slots (one run a core) now bound them.
    """
    value = os.environ.get("BENCH_WORKERS", "")
    count = int(value) if value else len(MISMATCH_SEEDS)
    if count < 1:
        raise ValueError(f"BENCH_WORKERS={value} is not a positive count")
    return count


def reads(each):
    return ", ".join(f"{code}: {delay * 1e12:.1f} ps" for code, delay in each.reads)


def ps(values):
    return " ".join(f"{value * 1e12:.1f}" for value in values)


def main():
    try:
        ctx = Context()
        nominal = sample(ctx, "nominal")
        print(f"nominal: code {nominal.code} after reads {reads(nominal)}, spacings in ps: {ps(nominal.spacings)}",
              file=sys.stderr)

        # MISMATCH SEEDS
        # Measured on the rotator, as the nominal sample. With the clock stand-in in its place the wrap
        # spacing's sigma read 1.3 ps in place of 4.7 ps (tt -40 C, the same six seeds).
        with ThreadPoolExecutor(max_workers=workers()) as pool:
            jobs = [pool.submit(sample, ctx, f"seed{seed}", seed, nominal.code, nominal.state, nominal.cells)
                    for seed in MISMATCH_SEEDS]
            seeds = [job.result() for job in jobs]
        for seed, each in zip(MISMATCH_SEEDS, seeds):
            print(f"seed {seed}: code {each.code} after reads {reads(each)}, spacings in ps: "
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
