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
from benches.spice import ROOT, Context, SimulationError, finish, measures, read_wrdata, run
from benches.spice import start as start_deck
from model.rotator_map import UNITS, rotator_map

PERIOD_NS = 2.0
CLOCK_DELAY_NS = 0.2
TAPS = [f"t{k}" for k in range(1, 9)]
CODE_INPUTS = [f"code{bit}" for bit in range(8)]
CODE_SAVES = " ".join(f"v({name})" for name in CODE_INPUTS)
INPUT_PORTS = ["clk_rot"] + TAPS + CODE_INPUTS + ["vdd", "vss"]
PORTS = ["clk_rot"] + TAPS + CODE_INPUTS + ["pd_fine", "pd_coarse", "t9_div", "vdd", "vss"]
# outputs that the runs follow where the line has them
FLAGS = ["t9_div"]
# t9 rises between two changes of t9_div
DIVIDER_RISES = 8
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
# The starve bias settles with a time constant of 3 to 7 ns after a change of code (settle_tau_ns,
# longest at ss -40 C). The DAC steers an off weight into a dummy load, so a change draws no charge
# from the bias and its size alone sets the hold: 5 ns for one code and 3 ns more for each doubling,
# about the time constant times ln 2. The bracket's holds add FINAL_EXTRA_NS.
SETTLE_NS = {1: 5, 2: 8, 4: 11, 8: 14, 16: 17, 32: 20, 64: 23, 128: 26, 256: 29}
READ_NS = PERIOD_NS
# The search reads the eight-stage delay of the run's last whole period: at the start code, then
# after a jump to the code that a delay going as 1/(DAC_BASE_UNITS + code) puts on T, then after
# each jump that a delay a + b/(DAC_BASE_UNITS + code) through the last two settled reads gives. The
# bracket below starts where a jump would move a code or less.
DAC_BASE_UNITS = 160
START_CODE = 128
# Codes can pass no edge to t9 where the line is long (design review, DR-21): a fit of ff, high
# resistors and capacitors, 125 C, seed 104 jumped from 88 to the dead code 38, so no jump goes
# further than this, and a read that sees no t9 edge sends the search back up.
MAX_JUMP = 16
# From the operating point the line runs 90 ps short of its switching state and closes on it with
# the bias's time constant (code 95, tt -40 C, binary DAC with 8 ns). The first read is not settled
# and enters no fit; its jump follows 1/(160 + code) alone.
FIRST_READ_NS = 16
# Later reads are held as the bracket's are, under 1 ps left, and the first one may still miss by
# 20 ps or more: two reads closer than this give the fit too little to go on, and the last read
# alone decides.
FIT_MIN_CODES = 16
# At ss -40 C the delay falls faster with code than the fit through codes 128 and 158 says: it
# put 241 for a line that locks at 208 (ripple, scratch run), so the reads go on while a jump
# moves more than a code, and far enough for eight jumps of MAX_JUMP from the start code.
MAX_READS = 10
# From another sample's switching state, with this sample's own operating point on the bias, the
# line starts about 90 ps short as from the operating point; a read at 12 ns still misses by about
# 20 ps, two or three codes, which the second read puts right.
START_READ_NS = 12
# A hold of the table leaves up to half a code at -40 C and more at 125 C (binary DAC: seed 101 read
# code 92 short 8 ns after a step down from 93 at tt -40 C, and the nominal at tt 125 C read 92 short
# 18 ns after a step down from 96 where it settles long). So the search ends with a bracket: the next
# code up and then the code itself are each held this much longer, under 1 ps left, until the
# code reads long and the next one short. A code on the edge may read long from below and short
# from above. The measurement then starts settled.
FINAL_EXTRA_NS = 6
# A seed's detector can sit several ps from the delay that the reads aim at, several codes where a
# code moves the line 2 to 3 ps (ss at 125 C)
BRACKET_STEPS = 16
# ten reads of up to 23 ns, the bracket's 16 reads of 11 to 17 ns each, the walk and code 0
RUN_LIMIT_NS = 900

# MEASUREMENT
# The demux's divide-by-two loads the taps differently on alternate periods (about 0.8 ps on
# t1 to t2), so the spacings are the mean of two periods.
MEASURE_PERIODS = 2
# The measurement starts in the calibration's end state: from 10 ns the spacings read the same
# within 0.1 ps (nominal, tt -40 C), for 31 s of CPU against 22 s
MEASURE_START_NS = PERIOD_NS
# Delay-line nodes set by the code, whose state a seed takes from its own operating point
BIAS_NODES = re.compile(r"^(ib_ctle|ib_rot|xbias\..*|xdl\.(vbp|vbn|sum|spill|nbias|ref|mirror|sense|source|"
                        r"x(base|bit\d|segment\d+|ref_diode|filter_[pn]|reference)\..*))$")
SOURCE_NODES = re.compile(r"^(tick|vdd|vsys|vclean|inp|inn|code\d(_source)?|s[ab]\d|w\d+|ph\d|xphases\..*|xclock_source\..*|load\d|xload_.*|\d+)$")
# Calibration against measurement run of one sample. With the same draws, gate stand-ins and cells
# gave eight-stage delays within 1 ps (tt -40 C, seed 101, code 92, both at 20 ps), and the finer
# measurement step reads about 2 ps shorter: up to 3.1 ps apart over seven samples at tt -40 C.
# Other draws move it by tens of ps.
HANDOVER_PS = 6.0

# STEPS NEAR LOCK
# After its calibration each sample steps one code up, back, and one code down, then to the binary
# part's carry nearest to its code and one code below it, each change held as the bracket's are and
# ended on a whole period. The DAC's binary part carries every 16 codes, from 16k - 1 to 16k, where a
# segment turns on. Only the carry nearest to each sample's code is walked, since a calibrated code
# stays near lock; the other carries are stepped only by the sweep, on the nominal line. The walk ends
# on code 0, held as a sweep holds a code, where a line that shrinks its pulse dies first.
CARRY_CODES = 16
STEP_EXTRA_NS = FINAL_EXTRA_NS

# SWEEP OF EVERY CODE
# From code 255 down to 0, the line alone with the clock stand-in and the gate stand-ins, since the
# rotator only shapes the edge ahead of t1: with the rotator in its place the eight-stage delay read
# 0.2 to 3.3 ps shorter (1.8 ps on average) and the same codes passed edges to t9 (ss 125 C, codes 40
# down to 0, nominal). Each code is held as its change needs and 1 ns more, and is read from its last
# edge that reaches t9 inside the hold. The start from the operating point settles as the search's does.
SWEEP_START_NS = 24
# decks side by side, each from the operating point at the top of its quarter of the codes
SWEEP_PARTS = 4
# an edge read in a hold reaches t9 this long before the next change at least
EDGE_MARGIN_NS = 0.2
# Scratch runs of the quarter from code 63 down (ss 125 C, nominal, schematic) against holds of 3 ns
# more and a 20 ps step: holds of 1 ns more read 1.0 ps short on average (0 to 1.5 ps, a quarter of a
# code there), since an edge launched before the code has settled can be the last one read, and took
# 18 % less CPU; a 40 ps step read 0.9 ps long on average (-2.1 to +3.8 ps) for 32 % less. Both
# passed edges to t9 at the same codes.
SWEEP_EXTRA_NS = 1.0
SWEEP_STEP_PS = 40
SWEEP_FILE = "delayline_sweep.csv"
# The code range ends at the fastest and the slowest condition, and a pulse that shrinks along the
# line dies first where the line is slow for its code, so the sweep runs at ff -40 C and ss 125 C
# of the locked corners and at the crossed fast corner. DELAYLINE_SWEEP=every runs it at every
# condition, for the curves that the logic's cases calibrate on.
SWEEP_CONDITIONS = {("ff", -40.0), ("ss", 125.0), ("ff_high_rc", -40.0), ("ff_high_rc", 125.0)}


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


def delay_line(code=0, high=None, ports=PORTS):
    """Code sources behind 1 kohm (tied to HIGH when given, else DC) and the delay line on vdd, with
    its PORTS as the bench's nets of the same names and 5 fF on each detector or flag output."""
    lines = ["* CODE BEHIND 1 KOHM"]
    for bit in range(8):
        if high is None:
            lines.append(f"vcode{bit} code{bit}_source 0 0")
            lines.append(f"rcode{bit} code{bit}_source code{bit} 1k")
        else:
            lines.append(f"rcode{bit} {high if (code >> bit) & 1 else 0} code{bit} 1k")
    nets = ["0" if port == "vss" else port for port in ports]
    lines += ["", "* DELAY LINE", "xdl " + " ".join(nets[:17]), "+ " + " ".join(nets[17:]) + " delayline"]
    lines += [f"c{port} {port} 0 5f" for port in ports if port not in INPUT_PORTS]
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
        delay_line(ports=line_ports(ctx)) if code is None else delay_line(code, high="vsys", ports=line_ports(ctx)),
        source,
        "* GATE STAND-INS FOR THE SAMPLERS AND THE DEMUX" if not loads else "",
        tap_loads(ctx.vdd, loads, "vsys"),
    ])


# SEARCH

def set_code(variable, vdd):
    """Control lines that put the code held in VARIABLE on the code sources."""
    lines = []
    for bit in range(8):
        lines.append(f"let level = {vdd}*(floor({variable}/{2 ** bit}) - 2*floor({variable}/{2 ** (bit + 1)}))")
        lines.append(f"alter vcode{bit} dc = $&level")
    return lines


def wait_control(new, old, table):
    """Control lines that leave in 'wait' (s) the hold after a change from OLD to NEW, by its size in TABLE."""
    lines = [f"let size = abs({new} - {old})", "let wait = 0"]
    below = 0
    for key in sorted(table):
        lines += [f"if size gt {below}", f"let wait = {table[key]}e-9", "end"]
        below = key
    lines += [f"if size gt {below}", 'echo "change_too_large = $&size"', "end"]
    return lines


def hold_control(variable, extra_ns=0, on_period=False):
    """Control lines that put the code in VARIABLE on, hold it as its change needs and stop there,
    with ON_PERIOD at the end of the period in which the hold ends."""
    lines = wait_control(variable, "applied", SETTLE_NS)
    lines += set_code(variable, "vdd_level")
    lines.append(f"let tnext = now + wait + {extra_ns}e-9")
    if on_period:
        lines.append(f"let tnext = {PERIOD_NS}e-9*(floor((tnext - 1e-12)/{PERIOD_NS}e-9) + 1) - 1e-15")
    lines += [f"let applied = {variable}", "stop when time > $&tnext", "resume", "delete all",
              "let now = time[length(time) - 1]"]
    return lines


def read_control(vdd, t9):
    """Control lines that leave in 'delay' the rise from the last whole t1 period to t9's same edge,
    and in 'seen' whether t9 rose half to one and a half periods after t1, and print them as read
    number 'reads'; without a t1 edge they leave 'done' at 4.

    A measure that finds no crossing prints an error, which fails the bench, so each crossing is
    looked for only in a window of one period whose extremes lie either side of half supply. It is
    then the first after the window's start, given as a delay: a crossing that straddles a 'from'
    point reads as outside the interval (ff -40 C, t1 rising within a step of the window's start).
    """
    period = PERIOD_NS * 1e-9
    half = vdd / 2
    return ["let early = -1", "let late = -1",
            f"let from = now - {2.5 * period:.6g}", f"let to = now - {1.5 * period:.6g}",
            "meas tran high max v(t1) from=$&from to=$&to", "meas tran low min v(t1) from=$&from to=$&to",
            f"if high gt {half}", f"if low lt {half}",
            f"meas tran early when v(t1)={half} rise=1 td=$&from", "end", "end",
            "if early lt 0", "let done = 4", "end",
            "let seen = 0", "let delay = 0", "if early gt 0",
            f"let from = early + {0.5 * period:.6g}", f"let to = early + {1.5 * period:.6g}",
            f"meas tran high max {t9} from=$&from to=$&to", f"meas tran low min {t9} from=$&from to=$&to",
            f"if high gt {half}", f"if low lt {half}",
            f"meas tran late when {t9}={half} rise=1 td=$&from",
            "let seen = 1", "let delay = late - early", "end", "end", "end",
            'echo "read $&reads $&applied $&delay $&seen $&now"', "let reads = reads + 1"]


def keep_control(settled):
    """Control lines that file the last read: a code that saw t9 edges as the latest live one, and
    with SETTLED in the fit's two reads; a code that did not as dead, if higher than any before."""
    lines = ["if seen eq 1", "let live = applied"]
    if settled:
        lines += ["let fit_prev_code = fit_code", "let fit_prev_delay = fit_delay", "let fit_code = applied",
                  "let fit_delay = delay", "let fits = fits + 1"]
    return lines + ["else", "if applied gt dead", "let dead = applied", "end", "end"]


def jump_control():
    """Control lines that leave in 'jump' the next code to read after the read at 'applied'.

    After a read that saw t9 edges the jump goes where a delay going as 1/(DAC_BASE_UNITS + code)
    through that read meets T, or where a + b/(DAC_BASE_UNITS + code) through the fit's two reads
    does when they lie FIT_MIN_CODES or more apart or on both sides of T, shorten with code and
    reach T. After a read that saw none it goes back up, halfway to the latest code that saw edges
    above it. A jump moves MAX_JUMP codes or less, stays above every code read dead and inside 0..254.
    """
    period = f"{PERIOD_NS * 1e-9:.6g}"
    base = DAC_BASE_UNITS
    lines = ["if seen eq 1",
             f"let target = applied + (delay/{period} - 1)*({base} + applied)",
             "let usable = 0",
             f"if abs(fit_code - fit_prev_code) ge {FIT_MIN_CODES}", "let usable = 1", "end",
             f"if (fit_delay - {period})*(fit_prev_delay - {period}) lt 0", "let usable = 1", "end",
             "if fits lt 2", "let usable = 0", "end",
             "if usable eq 1",
             f"let slope = (fit_prev_delay - fit_delay)/(1/({base} + fit_prev_code) - 1/({base} + fit_code))",
             f"let fixed = fit_delay - slope/({base} + fit_code)",
             "if slope gt 0", f"if fixed lt {period}", f"let target = slope/({period} - fixed) - {base}",
             "end", "end", "end",
             "else",
             f"let target = applied + {MAX_JUMP}",
             "if live gt applied", "let target = (applied + live)/2", "end",
             "end"]
    lines += clamp_control("target", "jump")
    lines += [f"if jump gt applied + {MAX_JUMP}", f"let jump = applied + {MAX_JUMP}", "end",
              f"if jump lt applied - {MAX_JUMP}", f"let jump = applied - {MAX_JUMP}", "end",
              "if jump le dead", "let jump = dead + 1", "end"]
    return lines


def search_control(vdd, start, first_read_ns, t9="v(xdl.t9)"):
    """Control lines of a search in one transient from code START.

    The delay is read after FIRST_READ_NS and after each jump, each jump held as the bracket's are.
    The first read is not settled, so only the reads after jumps enter a fit. The jumps follow
    jump_control until one would move a code or less or MAX_READS are taken. The bracket starts
    there. The run ends on a whole period once the final code has settled.
    """
    lines = [f"let vdd_level = {vdd}", "let done = 0", "let reads = 0", f"let code = {start}",
             "let live = -1", "let dead = -1", "let fits = 0", "let fit_code = 0", "let fit_delay = 0"]
    lines += set_code("code", "vdd_level")
    lines += ["let applied = code", f"let tnext = {first_read_ns}e-9", "stop when time > $&tnext",
              f"tran {PERIOD_NS}n {RUN_LIMIT_NS}n 0 {STEP_PS}p", "delete all", "let now = time[length(time) - 1]"]
    lines += read_control(vdd, t9) + keep_control(settled=False)
    lines += ["let moving = 1", "while moving eq 1"] + jump_control()
    lines += ["if abs(jump - applied) le 1", "let moving = 0", "end",
              f"if reads ge {MAX_READS}", "let moving = 0", "end",
              "if done ne 0", "let moving = 0", "end",
              "if moving eq 1"]
    lines += hold_control("jump", FINAL_EXTRA_NS) + read_control(vdd, t9) + keep_control(settled=True)
    lines += ["end", "end", "let code = jump", 'echo "bracket_start = $&code"']
    # bracket: the next code up reads short and then the code itself long, each after a full hold
    lines += bracket_control(vdd)
    # ended on a period
    lines += [f"let tend = {PERIOD_NS}e-9*(floor(now/{PERIOD_NS}e-9) + 1)", "let tbefore = tend - 1e-15",
              "stop when time > $&tbefore", "resume", "delete all", "let now = time[length(time) - 1]",
              'echo "bracket_done = $&done"', 'echo "calibrated_code = $&code"', 'echo "end_time = $&tend"']
    return lines


def bracket_control(vdd):
    """Control lines of the bracket from 'code': done when a code reads long right after the next one
    up read short, each after a full hold.

    Reads that stay on one side step away from the start one code at a time, and after three such
    steps by 2, 4 and then 8 codes; once codes on both sides are known, the bracket halves the gap
    between the highest long and the lowest short code. A code that has read short counts as short
    from then on, so a code that reads short from above and long from below leaves the highest long
    code below it in place (ss 125 C, seed 105: 233 short from 234, then long from 232).
    """
    long = f"vote lt {vdd / 2}"
    return ["let probe = code + 1", "let walks = 0", "let low = -1", "let high = -1", "let ups = 0", "let downs = 0",
            "let last = -1", "let last_short = 0", "while done eq 0"] + hold_control("probe", FINAL_EXTRA_NS) + [
        f"let from = now - {READ_NS}e-9", "meas tran vote avg v(pd_fine) from=$&from to=$&now",
        'echo "bracket $&probe $&vote $&now"',
        "let walks = walks + 1",
        "let islong = 0", f"if {long}", "let islong = 1", "end",
        "if high ge 0", "if probe ge high", "let islong = 0", "end", "end",
        # the pair that ends the search
        "if islong eq 1", "if last eq probe + 1", "if last_short eq 1", "let done = 1", "let code = probe", "end", "end",
        "end",
        "let last = probe",
        "if islong eq 1", "let last_short = 0", "let low = probe", "else", "let last_short = 1", "let high = probe", "end",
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
    """The delay reads in order, (code, delay) or (code, None) where t9 showed no edge, the bracket's
    start, the code and the end time that a calibration log shows."""
    values = measures(text)
    for key in ("calibrated_code", "end_time", "bracket_done", "bracket_start"):
        if key not in values:
            raise SimulationError(f"calibration printed no {key}")
    if values["bracket_done"] == 3:
        raise SimulationError("the bracket ran out of the code range")
    if values["bracket_done"] == 4:
        raise SimulationError("a delay read found no t1 edge")
    if values["bracket_done"] != 1:
        raise SimulationError(f"no code read long with the next one short within {BRACKET_STEPS} bracket steps")
    if "change_too_large" in values:
        raise SimulationError(f"a change of {values['change_too_large']:g} codes has no settling time")
    reads = {}
    period = PERIOD_NS * 1e-9
    for index, code, delay, seen in re.findall(r"^read (\d+) (\S+) (\S+) (\S+) \S+\s*$", text, re.MULTILINE):
        try:
            code, delay, seen = int(round(float(code))), float(delay), float(seen)
        except ValueError:
            raise SimulationError(f"unreadable delay read: {code} {delay} {seen}") from None
        if seen not in (0, 1):
            raise SimulationError(f"delay read at code {code} neither saw nor missed t9: {seen}")
        if seen and not period / 2 < delay < 1.5 * period:
            raise SimulationError(f"delay read {delay:.4g} s at code {code} is not near one period")
        reads[int(index)] = (code, delay if seen else None)
    if len(reads) < 1 or sorted(reads) != list(range(len(reads))):
        raise SimulationError(f"delay reads {sorted(reads)} in the log, not 0 onwards")
    return (int(round(values["calibrated_code"])), [reads[index] for index in sorted(reads)],
            int(round(values["bracket_start"])), values["end_time"])


def walk_control():
    """Control lines that follow a search: from 'code' one code up, back, and one code down, then
    the binary part's nearest carry and the code below it, each change printed and held as the
    bracket's, to whole periods."""
    lines = ["let calibrated = code", f"let carry = {CARRY_CODES}*floor(calibrated/{CARRY_CODES} + 0.5)",
             f"if carry lt {CARRY_CODES}", f"let carry = {CARRY_CODES}", "end",
             f"if carry gt {CODES - CARRY_CODES}", f"let carry = {CODES - CARRY_CODES}", "end"]
    lines += [f"if calibrated lt {CODES - 1}", "let target = calibrated + 1", 'echo "walk $&target $&now"']
    lines += hold_control("target", STEP_EXTRA_NS, on_period=True)
    lines += ["let target = calibrated", 'echo "walk $&target $&now"']
    lines += hold_control("target", STEP_EXTRA_NS, on_period=True)
    lines += ["end", "if calibrated gt 0", "let target = calibrated - 1", 'echo "walk $&target $&now"']
    lines += hold_control("target", STEP_EXTRA_NS, on_period=True)
    # the carry is held already when it is the code or one either side of it
    lines += ["end", "let apart = 1", "if carry eq calibrated", "let apart = 0", "end",
              "if carry eq calibrated + 1", "let apart = 0", "end",
              "if carry eq calibrated - 1", "let apart = 2", "end",
              "if apart eq 1", "let target = carry", 'echo "walk $&target $&now"']
    lines += hold_control("target", STEP_EXTRA_NS, on_period=True)
    lines += ["end", "if apart ge 1", "let target = carry - 1", 'echo "walk $&target $&now"']
    lines += hold_control("target", STEP_EXTRA_NS, on_period=True)
    return lines + ["end"]


def walk_codes(code):
    """The codes that walk_control holds after a search that ended on CODE, that code first."""
    carry = min(max(CARRY_CODES * int(np.floor(code / CARRY_CODES + 0.5)), CARRY_CODES), CODES - CARRY_CODES)
    codes = [code] + ([code + 1, code] if code < CODES - 1 else []) + ([code - 1] if code > 0 else [])
    if carry in (code, code + 1):
        return codes
    return codes + ([carry - 1] if carry == code - 1 else [carry, carry - 1])


def floor_control():
    """Control lines that hold code 0 after the walk, as a sweep holds a code."""
    return ["let target = 0", 'echo "floor $&now"'] + hold_control("target", SWEEP_EXTRA_NS, on_period=True)


def code_changes(data, vdd, after=0.0, shortest=PERIOD_NS * 1e-9 / 4):
    """(code, time) of each code that the code inputs code0..code7 of DATA hold longer than
    SHORTEST, from the one held at AFTER on (its time then AFTER). The log's echo lines can be split
    by ngspice's own messages, so the waveforms are what counts."""
    bits = [data.get(f"code{bit}") for bit in range(8)]
    if any(bit is None for bit in bits):
        raise ValueError("the data hold no code inputs")
    time = data["time"]
    codes = sum((np.asarray(bit) > vdd / 2).astype(int) << index for index, bit in enumerate(bits))
    starts = np.concatenate([[0], np.flatnonzero(np.diff(codes)) + 1])
    ends = np.concatenate([starts[1:], [time.size - 1]])
    changes = []
    for start, end in zip(starts, ends):
        begin = max(time[start], after)
        if time[end] - begin >= shortest and (not changes or changes[-1][0] != codes[start]):
            changes.append((int(codes[start]), float(begin)))
    if not changes:
        raise ValueError("no code held in the data")
    return changes


def holds(changes, end):
    """(code, start, end) of each hold of CHANGES, (code, start) in time order, the last up to END."""
    ends = [time for _, time in changes[1:]] + [end]
    return [(code, start, stop) for (code, start), stop in zip(changes, ends)]


def edge_delays(time, t1, t9, vdd):
    """Each t1 rise, and the t9 rise of the same edge half to one and a half periods later less it (nan without one)."""
    period = PERIOD_NS * 1e-9
    first = crossings(time, t1, vdd / 2)
    last = crossings(time, t9, vdd / 2)
    delays = np.full(first.size, np.nan)
    for index, edge in enumerate(first):
        same = last[(last > edge + period / 2) & (last <= edge + 1.5 * period)]
        if same.size == 1:
            delays[index] = same[0] - edge
    return first, delays


def hold_delay(launches, delays, start, end):
    """The delay of the last edge launched after START whose t9 rise comes EDGE_MARGIN_NS before END."""
    last = end - EDGE_MARGIN_NS * 1e-9
    inside = np.flatnonzero((launches > start) & ~np.isnan(delays) & (launches + np.nan_to_num(delays) <= last))
    if inside.size == 0:
        raise ValueError(f"no whole edge between {start:.4g} and {end:.4g} s")
    return float(delays[inside[-1]])


def step_error(rises, change, end, period=PERIOD_NS * 1e-9):
    """Largest distance by which a tap's rises after CHANGE, up to END, stray outside the span
    between its last rise before CHANGE and its last before END, each taken on the period grid."""
    worst = 0.0
    for each in rises:
        before = each[each <= change]
        during = each[(each > change) & (each <= end)]
        if before.size == 0 or during.size == 0:
            raise ValueError(f"a tap does not rise both before and after {change:.4g} s")
        offsets = during - before[-1]
        offsets -= period * np.round(offsets / period)
        low, high = min(0.0, offsets[-1]), max(0.0, offsets[-1])
        worst = max(worst, float(np.max(np.maximum(offsets - high, low - offsets))))
    return worst


def settling_time(launches, delays, change, end, before, after):
    """Time after CHANGE at which the eight-stage delay of the edges up to END, each taken at its
    launch plus half its delay, last comes 1 - 1/e of the way from BEFORE to AFTER."""
    if after == before:
        raise ValueError("a step that does not move the delay has no settling time")
    keep = (launches > change) & ~np.isnan(delays) & (launches + np.nan_to_num(delays) <= end)
    times = launches[keep] + delays[keep] / 2 - change
    progress = (delays[keep] - before) / (after - before)
    if times.size < 2:
        raise ValueError("too few edges after the change")
    level = 1 - np.exp(-1)
    below = np.flatnonzero(progress < level)
    if below.size == 0:
        return float(times[0] * level / progress[0])
    index = below[-1]
    if index == times.size - 1:
        raise ValueError("the delay does not settle within the hold")
    share = (level - progress[index]) / (progress[index + 1] - progress[index])
    return float(times[index] + share * (times[index + 1] - times[index]))


@dataclass
class Steps:
    delays: dict
    errors: list
    calibrated_error: float
    settle: float
    floor: object = None  # SweepRow of the hold at code 0 that follows the walk
    floor_high: float = None  # t9's least high time in that hold (s)
    divider: tuple = None  # spans between changes of t9_div, and spans without exactly DIVIDER_RISES rises


def walk_figures(data, vdd, code, end):
    """Steps of the walk that follows a search ending at END on CODE: the settled eight-stage delay
    at each code it visits, the largest tap error after each change, the largest after the steps
    one code up and one down from CODE, the settling time after the step one code up, and the line
    at code 0 in the hold that follows the walk."""
    period = PERIOD_NS * 1e-9
    changes = code_changes(data, vdd, after=end - 3 * period)
    # the calibrated code, read from the bracket's last hold
    if changes[0][0] != code:
        raise ValueError(f"the search ends on code {changes[0][0]}, not {code}")
    spans = holds([(code, end - 3 * period)] + changes[1:], data["time"][-1])
    expected = walk_codes(code)
    walk = spans[:len(expected)]
    if [each for each, _, _ in walk] != expected:
        raise ValueError(f"the walk holds codes {[each for each, _, _ in spans]}, not {expected} and then 0")
    floor = spans[len(expected):]
    if floor:
        if len(floor) != 1 or floor[0][0] != 0:
            raise ValueError(f"the walk ends on {[each for each, _, _ in floor]}, not one hold of code 0")
    elif expected[-1] == 0:
        floor = [walk[-1]]
    else:
        raise ValueError("the walk is not followed by a hold of code 0")
    rises = [crossings(data["time"], data[tap], vdd / 2) for tap in TAPS]
    launches, delays = edge_delays(data["time"], data["t1"], data["t9"], vdd)
    settled = [hold_delay(launches, delays, start, stop) for _, start, stop in walk]
    window = {}
    for (each, _, _), delay in zip(walk, settled):
        window[each] = delay
    errors, calibrated = [], []
    for (old, _, _), (new, start, stop) in zip(walk, walk[1:]):
        error = step_error(rises, start, stop, period)
        errors.append((old, new, error))
        if old == code and abs(new - code) == 1:
            calibrated.append(error)
    if len(calibrated) != (code < CODES - 1) + (code > 0):
        raise ValueError("the walk holds no step one code up and one down from the calibrated code")
    settle = settling_time(launches, delays, walk[1][1], walk[1][2], settled[0], settled[1])
    row = sweep_rows(data, vdd, floor)[0]
    return Steps(window, errors, max(calibrated), settle, row,
                 least_high(data["time"], data["t9"], vdd, floor[0][2] - 1.5 * period, floor[0][2]) if row.alive else None)


def least_high(time, wave, vdd, start, end):
    """Shortest high time of WAVE among its pulses that rise and fall between START and END."""
    rises = crossings(time, wave, vdd / 2)
    falls = crossings(time, wave, vdd / 2, rising=False)
    highs = [falls[falls > rise][0] - rise for rise in rises[(rises >= start) & (rises < end)]
             if np.any((falls > rise) & (falls <= end))]
    if not highs:
        raise ValueError(f"no whole high pulse between {start:.4g} and {end:.4g} s")
    return float(min(highs))


def step_figures(walks):
    """Over the Steps of every sample: the largest tap error after a step one code either way from
    its calibrated code, the largest and the least settled step a code, and the longest settling."""
    if not walks:
        raise ValueError("no walks")
    steps = [step for each in walks for step in settled_steps(each.delays)]
    return (max(each.calibrated_error for each in walks), max(steps), min(steps),
            max(each.settle for each in walks))


def settled_steps(window):
    """delay(c) - delay(c + 1) for each code c of WINDOW, a dict of settled delays by code, whose next code is in it."""
    steps = [window[code] - window[code + 1] for code in sorted(window) if code + 1 in window]
    if not steps:
        raise ValueError("no two neighbouring codes in the window")
    return steps


# SWEEP

def sweep_control(vdd, top, bottom):
    """Control lines that hold code TOP from the operating point and then each code down to BOTTOM, printing each change."""
    lines = [f"let vdd_level = {vdd}", f"let code = {top}"] + set_code("code", "vdd_level")
    lines += ["let applied = code", 'echo "sweep $&code 0"', f"let tnext = {SWEEP_START_NS}e-9 - 1e-15",
              "stop when time > $&tnext", f"tran {PERIOD_NS}n {sweep_limit_ns(top - bottom + 1)}n 0 {SWEEP_STEP_PS}p",
              "delete all", "let now = time[length(time) - 1]", f"while code gt {bottom}", "let code = code - 1",
              'echo "sweep $&code $&now"']
    lines += hold_control("code", SWEEP_EXTRA_NS, on_period=True)
    return lines + ["end"]


def sweep_limit_ns(count):
    """An end for a sweep of COUNT codes that its holds never reach."""
    return SWEEP_START_NS + count * (max(SETTLE_NS.values()) + SWEEP_EXTRA_NS + PERIOD_NS)


def sweep_parts():
    """(top, bottom) of each sweep deck, from code 255 down."""
    size = CODES // SWEEP_PARTS
    return [(CODES - 1 - part * size, CODES - (part + 1) * size) for part in range(SWEEP_PARTS)]


def flags(ctx):
    """The outputs of FLAGS that the run's delay line has."""
    return [flag for flag in FLAGS if flag in line_ports(ctx)]


def sweep_body(ctx, name, top, bottom):
    saves = " ".join(f"v({each})" for each in TAPS + flags(ctx))
    control = [".control", "set filetype=ascii"] + sweep_control(ctx.vdd, top, bottom)
    control += [f"wrdata {name}.txt {saves} v(xdl.t9) v(pd_fine) v(pd_coarse) {CODE_SAVES}", ".endc"]
    return circuit(ctx, None, False, False) + "\n".join(TICK) + "\n".join(control) + "\n"


@dataclass
class SweepRow:
    code: int
    delay: float
    alive: bool
    last_tap: int
    short: bool
    coarse_long: bool


def sweep_rows(data, vdd, spans):
    """One row a hold (code, start, end): the delay of its last edge that reaches t9 EDGE_MARGIN_NS
    before its end, followed tap by tap, whether t9 and up to which tap the taps rose in its last one
    and a half periods, and the detectors' levels EDGE_MARGIN_NS before its end."""
    period = PERIOD_NS * 1e-9
    level = vdd / 2
    taps = [crossings(data["time"], data[tap], level) for tap in TAPS + ["t9"]]
    rows = []
    for code, start, end in spans:
        live = 0
        for each in taps:
            if not np.any((each > end - 1.5 * period) & (each <= end)):
                break
            live += 1
        delay = np.nan
        if live == len(taps):
            for edge in taps[0][(taps[0] > start) & (taps[0] < end)][::-1]:
                arrival = follow(taps, edge)
                if arrival is not None and arrival <= end - EDGE_MARGIN_NS * 1e-9:
                    delay = arrival - edge
                    break
        index = max(np.searchsorted(data["time"], end - EDGE_MARGIN_NS * 1e-9) - 1, 0)
        rows.append(SweepRow(code, delay, live == len(taps), live, data["pd_fine"][index] > level,
                             data["pd_coarse"][index] > level))
    return rows


def follow(taps, edge):
    """The time at which the edge that rose at the first of TAPS (rise times, tap by tap) at EDGE
    rises at the last, taking at each tap the first rise after the one before: a stage takes well
    under a period at every code (0.43 ns at ss -40 C, code 0), so this cannot skip to the next edge,
    as a window of whole periods on t9 alone can once the eight stages take more than 1.5 periods."""
    time = edge
    for each in taps[1:]:
        later = each[each > time]
        if later.size == 0:
            return None
        time = later[0]
    return float(time)


def every_code(rows):
    """ROWS in code order, which must hold every code once."""
    if sorted(row.code for row in rows) != list(range(CODES)):
        raise ValueError("the sweep does not hold every code once")
    return sorted(rows, key=lambda row: row.code)


def write_sweep(path, rows):
    lines = ["code,delay_ps,t9_alive,last_live_tap,pd_fine,pd_coarse"]
    for row in rows:
        delay = "" if np.isnan(row.delay) else f"{row.delay * 1e12:.2f}"
        lines.append(f"{row.code},{delay},{int(row.alive)},{row.last_tap},{int(row.short)},{int(row.coarse_long)}")
    path.write_text("\n".join(lines) + "\n")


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


def eight_stage_delay(time, t1, t9, vdd, after, before=np.inf):
    """Mean delay from each t1 rise after AFTER to the t9 rise of the same edge, half to one and a
    half periods later and before BEFORE, in s."""
    launches, delays = edge_delays(time, t1, t9, vdd)
    keep = (launches >= after) & ~np.isnan(delays) & (launches + np.nan_to_num(delays) <= before)
    if not np.any(keep):
        raise SimulationError("no t1 rise followed by a t9 rise of the same edge")
    return float(np.mean(delays[keep]))


# CALIBRATION RUN

# A ramp whose only corners lie 1 ps either side of each period's end: a calibration deck (tt -40 C,
# code 95, rotator, 60 ns) took 3008 time points with it, 3005 with no tick and 3685 with a square
# tick, whose corners in mid-period restart the step as well.
TICK = ["* A TIME POINT ON EVERY PERIOD, WHERE A RUN ENDS OR HANDS OVER",
        f"vtick tick 0 pulse(0 1 0 {PERIOD_NS - 0.001}n 1p 0 {PERIOD_NS}n)", "rtick tick 0 1meg", ""]


def calibration_body(ctx, name, loads, with_rotator, code=START_CODE, first_read_ns=FIRST_READ_NS, start=None,
                     walk=False):
    """Deck of one search in one transient, with WALK followed by the steps about its code; the
    linearized run goes to NAME_state.raw, for the state at the search's end."""
    control = [".control", "set filetype=ascii"] + search_control(ctx.vdd, code, first_read_ns)
    if walk:
        control += walk_control() + floor_control()
    saves = " ".join(f"v({each})" for each in TAPS + flags(ctx))
    control += [
        f"wrdata {name}_taps.txt {saves} v(xdl.t9) v(pd_fine) v(pd_coarse) {CODE_SAVES}",
        # one point a period
        "linearize",
        f"write {name}_state.raw",
        ".endc",
    ]
    return (circuit(ctx, None, loads, with_rotator) + "\n".join(TICK) + (start or "")
            + "\n".join(control) + "\n")


def run_calibration(ctx, name, loads=False, with_rotator=None, code=START_CODE, first_read_ns=FIRST_READ_NS,
                    start=None, walk=False):
    """Code, delay reads, end state and final eight-stage delay of one calibration run from CODE, and
    with WALK the steps about its code, code 0 after them and where the line has t9_div, its spans
    and their errors over the run."""
    with_rotator = rotator_source(ctx) if with_rotator is None else with_rotator
    text = run(ctx, name, calibration_body(ctx, name, loads, with_rotator, code, first_read_ns, start, walk))
    code, reads, _, end = search_log(text)
    if end > RUN_LIMIT_NS * 1e-9:
        raise SimulationError(f"{name}: the search needs {end * 1e9:.0f} ns, over {RUN_LIMIT_NS} ns")
    state = read_state(ctx.dir / f"{name}_state.raw", end)
    taps = read_wrdata(ctx.dir / f"{name}_taps.txt", TAPS + flags(ctx) + ["t9", "pd_fine", "pd_coarse"] + CODE_INPUTS)
    if not walk and abs(taps["time"][-1] - end) > PERIOD_NS * 1e-9 / 10:
        raise SimulationError(f"{name}: the run ends at {taps['time'][-1]:.4g} s, not {end:.4g} s")
    delay = eight_stage_delay(taps["time"], taps["t1"], taps["t9"], ctx.vdd, end - 2.5 * PERIOD_NS * 1e-9, end)
    steps = None
    if walk:
        try:
            steps = walk_figures(taps, ctx.vdd, code, end)
            if flags(ctx):
                steps.divider = divider_errors(taps, ctx.vdd)
        except ValueError as error:
            raise SimulationError(f"{name}: {error}") from None
    return code, reads, state, delay, steps


def calibrate(ctx, loads=False, with_rotator=None):
    """Code chosen by the transistor phase detectors at the corner of CTX, in one transient.

    The taps carry the gates of the sampler and demux clock inputs, as tap 9 does inside the block,
    or with LOADS=True the sampler and demux cells themselves (3 to 4 times the CPU a ns). The
    rotator drives the line where its cells are in the netlist, unless WITH_ROTATOR is False, and
    else the clock stand-in.
    """
    code, _, _, _, _ = run_calibration(ctx, "delayline_calibration", loads=loads, with_rotator=with_rotator)
    return code


def sweeps_here(ctx, env=None):
    """Whether the sweep of every code runs at the condition of CTX."""
    value = (os.environ if env is None else env).get("DELAYLINE_SWEEP", "")
    if value not in ("", "every"):
        raise ValueError(f"DELAYLINE_SWEEP={value} is neither empty nor 'every'")
    return value == "every" or (ctx.corner, float(ctx.temp)) in SWEEP_CONDITIONS


def sweep(ctx):
    """Start the decks of the sweep of every code; collect them with sweep_result."""
    return [start_deck(ctx, f"delayline_sweep{part}", sweep_body(ctx, f"delayline_sweep{part}", top, bottom))
            for part, (top, bottom) in enumerate(sweep_parts())]


def sweep_result(ctx, jobs):
    """Rows of the sweep in code order, and where the line has t9_div, its spans and their errors."""
    for job in jobs:
        finish(job)
    rows, spans, errors = [], 0, 0
    try:
        for part in range(len(jobs)):
            data = read_wrdata(ctx.dir / f"delayline_sweep{part}.txt",
                               TAPS + flags(ctx) + ["t9", "pd_fine", "pd_coarse"] + CODE_INPUTS)
            rows += sweep_rows(data, ctx.vdd, holds(code_changes(data, ctx.vdd), data["time"][-1]))
            if flags(ctx):
                counted = divider_errors(data, ctx.vdd)
                spans, errors = spans + counted[0], errors + counted[1]
        return every_code(rows), (spans, errors) if flags(ctx) else None
    except ValueError as error:
        raise SimulationError(f"sweep: {error}") from None


def divider_errors(data, vdd):
    """Spans between two successive changes of t9_div, and those spans that do not hold exactly
    DIVIDER_RISES rises of t9."""
    level = vdd / 2
    changes = np.sort(np.concatenate([crossings(data["time"], data["t9_div"], level),
                                      crossings(data["time"], data["t9_div"], level, rising=False)]))
    if changes.size < 2:
        raise ValueError("t9_div changes less than twice")
    rises = crossings(data["time"], data["t9"], level)
    counts = [np.count_nonzero((rises > low) & (rises <= high)) for low, high in zip(changes, changes[1:])]
    return len(counts), sum(count != DIVIDER_RISES for count in counts)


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
    steps: Steps = None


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


def sample(ctx, name, seed=None, code=None, start_state=None, cells=None, with_rotator=True, walk=False):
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
    the taps, the calibration's end state, the cells' state one period into the measurement, and with
    WALK the steps about the code that follow the calibration in its run.
    """
    if not real_loads(ctx) or (with_rotator and not rotator_source(ctx)):
        raise SimulationError("a sample needs the sampler and demux cells, and the rotator, bias and die phases")
    run_ctx = ctx if seed is None else mismatch_context(ctx, seed)
    if start_state is None:
        options = {}
    else:
        options = {"code": code, "first_read_ns": START_READ_NS,
                   "start": initial_conditions(handover(start_state, with_bias=False))}
    code, reads, state, calibration_delay, steps = run_calibration(run_ctx, f"{name}_calibration",
                                                                   with_rotator=with_rotator, walk=walk, **options)
    nodes = handover(state, with_bias=True)
    if cells is not None:
        nodes.update(cells)
    edges, spacings, duties, power, delay, short, measured = run_measurement(
        run_ctx, f"{name}_taps", code, nodes, with_rotator, write_cells=cells is None)
    if abs(delay - calibration_delay) > HANDOVER_PS * 1e-12:
        raise SimulationError(f"{name}: eight-stage delay {delay * 1e12:.1f} ps against "
                              f"{calibration_delay * 1e12:.1f} ps in its calibration run")
    cells = cell_nodes(measured, state) if measured is not None else cells
    return Sample(name, code, reads, spacings, edges, duties, power, delay, calibration_delay, short, state, cells,
                  steps)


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
    return ", ".join(f"{code}: {delay * 1e12:.1f} ps" if delay is not None else f"{code}: no t9 edge"
                     for code, delay in each.reads)


def ps(values):
    return " ".join(f"{value * 1e12:.1f}" for value in values)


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
    sweep_jobs = None
    try:
        ctx = Context()
        # the sweep needs no calibration and runs beside the samples
        if sweeps_here(ctx):
            sweep_jobs = sweep(ctx)
        nominal = sample(ctx, "nominal", walk=True)
        print(f"nominal: code {nominal.code} after reads {reads(nominal)}, spacings in ps: {ps(nominal.spacings)}",
              file=sys.stderr)

        # MISMATCH SEEDS
        # Measured on the rotator, as the nominal sample. With the clock stand-in in its place the wrap
        # spacing's sigma read 1.3 ps in place of 4.7 ps (tt -40 C, the same six seeds).
        with ThreadPoolExecutor(max_workers=workers()) as pool:
            jobs = [pool.submit(sample, ctx, f"seed{seed}", seed, nominal.code, nominal.state, nominal.cells,
                                walk=True)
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

        # STEPS AND CODE 0
        samples = [nominal] + seeds
        for each in samples:
            own = settled_steps(each.steps.delays)
            worst = max(each.steps.errors, key=lambda step: step[2])
            floor = each.steps.floor
            print(f"{each.name}: steps about code {each.code} from {min(own) * 1e12:.1f} to {max(own) * 1e12:.1f} ps, "
                  f"tap error {each.steps.calibrated_error * 1e12:.1f} ps after one code either way, the walk's "
                  f"worst {worst[2] * 1e12:.1f} ps from {worst[0]} to {worst[1]}, settling "
                  f"{each.steps.settle * 1e9:.2f} ns; at code 0 "
                  + (f"eight-stage delay {floor.delay * 1e12:.1f} ps, t9 high for {each.steps.floor_high * 1e12:.1f} ps"
                     if floor.alive else f"no edge past tap {floor.last_tap}"), file=sys.stderr)
        transient, step_max, step_min, settle = step_figures([each.steps for each in samples])
        floor_dead = [each.name for each in samples if not each.steps.floor.alive]
        floor_highs = [each.steps.floor_high for each in samples if each.steps.floor.alive]
        divider = [each.steps.divider for each in samples if each.steps.divider is not None]

        # SWEEP
        dead = None
        if sweep_jobs:
            swept, swept_divider = sweep_result(ctx, sweep_jobs)
            sweep_jobs = None
            divider += [swept_divider] if swept_divider is not None else []
            path = ctx.dir / SWEEP_FILE
            write_sweep(path, swept)
            print(f"sweep of every code on the clock stand-in written to {path}", file=sys.stderr)
            dead = [row.code for row in swept if not row.alive]
            if dead:
                print(f"codes that pass no edge to t9: {code_ranges(dead)}", file=sys.stderr)
        else:
            print(f"no sweep of every code at {ctx.corner} {ctx.temp:g} C (DELAYLINE_SWEEP=every runs it)",
                  file=sys.stderr)
    except (SimulationError, ValueError) as error:
        print(f"delayline bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        for job in sweep_jobs or []:
            job.join()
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
    print(f"step_transient_ps = {transient * 1e12:.2f}")
    print(f"step_max_ps = {step_max * 1e12:.2f}")
    print(f"step_min_ps = {step_min * 1e12:.2f}")
    print(f"settle_tau_ns = {settle * 1e9:.2f}")
    print(f"floor_dead_samples = {len(floor_dead)}")
    if floor_highs and not floor_dead:
        print(f"floor_t9_high_ps = {min(floor_highs) * 1e12:.1f}")
    if dead is not None:
        print(f"dead_codes = {len(dead)}")
    if divider:
        print(f"divider_spans = {sum(spans for spans, _ in divider)}")
        print(f"divider_errors = {sum(errors for _, errors in divider)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
