import copy
import re
import sys

import numpy as np

from benches import spacing
from benches.sources import clock_source
from benches.edges import crossings
from benches.spice import Context, SimulationError, measures, read_wrdata, run

PERIOD_NS = 2.0
CLOCK_DELAY_NS = 0.2
READ_PERIODS = (12, 13, 14)
SEARCH_STEP_PS = 20
MEASURE_STEP_PS = 5
SETTLE_PERIODS = 12
MEASURE_PERIODS = 2
COARSE_BITS = 4
FINE_BITS = 7
MISMATCH_SEEDS = range(101, 107)
TAPS = [f"t{k}" for k in range(1, 9)]


def has_cell(ctx, name):
    return re.search(rf"^\.subckt\s+{name}\s", ctx.netlist.read_text(), re.IGNORECASE | re.MULTILINE) is not None


def real_loads(ctx):
    return has_cell(ctx, "sampler") and has_cell(ctx, "demux")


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


def circuit(ctx, loads):
    """Delay line with its clock driver, code inputs and the sampler and demux loads on the taps."""
    return "\n".join([
        "* SUPPLIES",
        f"vdl vdd 0 {ctx.vdd}",
        f"vsys vsys 0 {ctx.vdd}",
        "",
        "* CLOCK STAND-IN",
        clock_source("clk_rot", "vsys", CLOCK_DELAY_NS * 1e-9),
        delay_line(),
        tap_loads(ctx.vdd, loads, "vsys"),
    ])


def set_code(variable, vdd):
    """Control lines that put the code held in VARIABLE on the code sources."""
    lines = []
    for bit in range(8):
        lines.append(f"let level = {vdd}*(floor({variable}/{2 ** bit}) - 2*floor({variable}/{2 ** (bit + 1)}))")
        lines.append(f"alter vcode{bit} dc = $&level")
    return lines


def read_detector(name, vdd):
    """Control lines that run one short transient and leave the majority of NAME over READ_PERIODS in 'vote'.

    Each transient starts from the DC operating point, and the starve bias then drifts by a few
    per cent, with a time constant near 10 ns, once the line switches. The reads wait for it.
    """
    stop = CLOCK_DELAY_NS + PERIOD_NS * max(READ_PERIODS)
    lines = [f"save v({name})", f"tran {SEARCH_STEP_PS}p {stop}n"]
    for count, period in enumerate(READ_PERIODS):
        at = CLOCK_DELAY_NS + PERIOD_NS * period - 0.05
        lines.append(f"meas tran read{count} find v({name}) at={at}n")
    high = " + ".join(f"(read{count} gt {vdd / 2})" for count in range(len(READ_PERIODS)))
    lines.append(f"let vote = ({high}) gt {len(READ_PERIODS) / 2}")
    return lines


def search(vdd, coarse=None):
    """Control lines of the calibration.

    pd_coarse = 1 means eight stages are longer than T (over 0 to 2 T), pd_fine = 0 the same near T,
    and a higher code gives more current and a shorter delay. Coarse successive approximation on the
    top bits finds the region, then fine successive approximation runs over a window of 2^FINE_BITS
    codes around it, wide enough for the coarse detector's offset.
    """
    window = 2 ** FINE_BITS
    if coarse is None:
        lines = ["let code = 0", f"let bit = {2 ** 7}", f"while bit ge {2 ** (8 - COARSE_BITS)}",
                 "let trial = code + bit"]
        lines += set_code("trial", vdd)
        lines += read_detector("pd_coarse", vdd)
        lines += ["if vote gt 0.5", "let code = trial", "end",
                  'echo "search coarse $&trial $&vote"', "let bit = bit/2", "end"]
    else:
        lines = [f"let code = {coarse}"]
    lines += [f"let low = code + {2 ** (7 - COARSE_BITS)} - {window // 2}",
              "if low lt 0", "let low = 0", "end",
              f"if low gt {256 - window}", f"let low = {256 - window}", "end",
              "let code = low", f"let bit = {window // 2}", "while bit ge 1",
              "let trial = code + bit"]
    lines += set_code("trial", vdd)
    lines += read_detector("pd_fine", vdd)
    lines += ["if vote lt 0.5", "let code = trial", "end",
              'echo "search fine $&trial $&vote"', "let bit = bit/2", "end"]
    lines += ['echo "calibrated_code = $&code"']
    return lines


def coarse_code(text):
    """Region that the coarse search of a log settled on."""
    steps = re.findall(r"^search coarse (\d+) (\d)", text, re.MULTILINE)
    if len(steps) != COARSE_BITS:
        raise SimulationError("coarse search incomplete")
    return max([0] + [int(trial) for trial, vote in steps if vote == "1"])


def measurement(vdd):
    """Control lines of the transient at the chosen code, written to taps.txt."""
    stop = CLOCK_DELAY_NS + PERIOD_NS * (SETTLE_PERIODS + MEASURE_PERIODS) + 0.5
    start = CLOCK_DELAY_NS + PERIOD_NS * SETTLE_PERIODS
    lines = set_code("code", vdd)
    lines += ["save " + " ".join(f"v({tap})" for tap in TAPS) + " i(vdl)",
              f"tran {MEASURE_STEP_PS}p {stop}n",
              f"meas tran supply_current avg i(vdl) from={start}n to={start + PERIOD_NS * MEASURE_PERIODS}n",
              "wrdata taps.txt " + " ".join(f"v({tap})" for tap in TAPS)]
    return lines


def body(ctx, loads, measure=True, coarse=None, code=None):
    """Deck of a calibration (or a fixed CODE) on LOADS, then, with MEASURE, the tap measurement."""
    control = [".control"] + (search(ctx.vdd, coarse) if code is None else [f"let code = {code}"])
    if measure:
        control += measurement(ctx.vdd)
    control.append(".endc")
    return circuit(ctx, loads) + "\n".join(control) + "\n"


def calibrated_code(text):
    values = measures(text)
    if "calibrated_code" not in values:
        raise SimulationError("calibration printed no code")
    return int(round(values["calibrated_code"]))


def calibrate(ctx, loads=False):
    """Code chosen by the transistor phase detectors at the corner of CTX.

    The taps carry the gates of the sampler and demux clock inputs, as tap 9 does inside the block,
    or with LOADS=True the sampler and demux cells themselves (about five times the CPU).
    """
    return calibrated_code(run(ctx, "delayline_calibration", body(ctx, loads, measure=False)))


def tap_figures(ctx, name):
    """Spacings (s) and tap duties from the taps.txt that a measurement wrote."""
    data = read_wrdata(ctx.dir / "taps.txt", TAPS)
    (ctx.dir / "taps.txt").rename(ctx.dir / f"{name}_taps.txt")
    level = ctx.vdd / 2
    edges = [crossings(data["time"], data[tap], level) for tap in TAPS]
    start = (CLOCK_DELAY_NS + PERIOD_NS * SETTLE_PERIODS) * 1e-9
    values = spacing.spacings(edges, start)
    window = data["time"] >= start
    duties = [spacing.duty(data["time"][window], data[tap][window], level) for tap in TAPS]
    return values, duties


def mismatch_context(ctx, seed):
    """A copy of CTX whose header turns on the kit's mismatch with its own seed."""
    header = ctx.header.read_text()
    header, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", header,
                            flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise SimulationError("corner header sets no MC_MM_SWITCH")
    header = re.sub(r"^\.option\s+seed\s*=.*$", "", header, flags=re.IGNORECASE | re.MULTILINE)
    header += f"\n.option seed={seed}\n"
    path = ctx.dir / f"header_seed{seed}.spice"
    path.write_text(header)
    seeded = copy.copy(ctx)
    seeded.header = path
    return seeded


def run_case(ctx, name, loads, coarse=None, code=None):
    text = run(ctx, name, body(ctx, loads, coarse=coarse, code=code))
    if code is None:
        code = calibrated_code(text)
    values, duties = tap_figures(ctx, name)
    current = measures(text).get("supply_current")
    if current is None:
        raise SimulationError(f"{name}: no supply current")
    return code, values, duties, -current * ctx.vdd, text


def main():
    ctx = Context()
    text = run(ctx, "calibration", body(ctx, False, measure=False))
    code, region = calibrated_code(text), coarse_code(text)
    _, nominal, duties, power, _ = run_case(ctx, "nominal", real_loads(ctx), code=code)
    print(f"code = {code}")
    print("nominal spacings in ps: " + " ".join(f"{value * 1e12:.1f}" for value in nominal), file=sys.stderr)
    nominal_error = spacing.worst_error(nominal)

    rows, seed_codes, all_duties = [], [], list(duties)
    for seed in MISMATCH_SEEDS:
        seed_code, values, seed_duties, _, _ = run_case(mismatch_context(ctx, seed), f"seed{seed}", False, region)
        rows.append(values)
        seed_codes.append(seed_code)
        all_duties += seed_duties
        print(f"seed {seed}: code {seed_code}, spacings in ps: "
              + " ".join(f"{value * 1e12:.1f}" for value in values), file=sys.stderr)
    mismatch_error = spacing.spread_error(np.array(rows))

    print(f"spacing_nominal_ps = {nominal_error * 1e12:.2f}")
    print(f"spacing_mismatch_ps = {mismatch_error * 1e12:.2f}")
    print(f"spacing_error_ps = {max(nominal_error, mismatch_error) * 1e12:.2f}")
    print(f"duty_min_pct = {100 * min(all_duties):.2f}")
    print(f"duty_max_pct = {100 * max(all_duties):.2f}")
    print(f"code_min = {min([code] + seed_codes)}")
    print(f"code_max = {max([code] + seed_codes)}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    main()
