import sys

import numpy as np

from benches.delayline import delay_line, tap_loads
from benches.edges import MeasurementError, crossings, waveform
from benches.spice import Context, SimulationError, finish, measures, read_wrdata, run, start
from model.rotator_map import rotator_map

RAMPS_NS = (10.0, 1000.0)
SETTLE_LIMIT_NS = 1000.0
# Twice the settling limit after each ramp, so a current that never settles reads over the limit.
# A 3 us watch reads the same figures (startup, tt -40 C, 0.2 ns step).
WATCH_NS = 2 * SETTLE_LIMIT_NS
# The reference loop rings near 53 MHz. At 0.5 ns it settles 7 ns (1.4 %) sooner than at 0.1 ns,
# at 1 ns 48 ns sooner (startup, tt -40 C, 10 ns ramp). Where the loop oscillates (ff -40 C) it
# reads 62 % of the 0.1 ns amplitude 1.9 us after the 10 ns ramp.
MAX_STEP_NS = 0.5
SUPPLY_READY = 0.95
ROTATOR_CODE = 0
DELAY_LINE_CODE = 128

# CURRENTS
# name: (vector read in ngspice, group)
CURRENTS = {
    "ib_ctle": ("i(vmeter_ctle)", "bias"),
    "ib_rot": ("i(vmeter_rot)", "bias"),
    "reference": ("@m.xdl.xout.msky130_fd_pr__pfet_01v8[id]", "reference"),
    "starve": ("@m.xdl.xsum_diode.msky130_fd_pr__pfet_01v8[id]", "reference"),
}


def dac_sources(code):
    """The DAC weights whose current the summing diode takes at CODE: the base, the set lower four
    bits and the upper bits' segments, each steered to the diode; the others go to the dummy load."""
    return (["xbase"] + [f"xbit{bit}" for bit in range(4) if (code >> bit) & 1]
            + [f"xsegment{segment}" for segment in range(1, (code >> 4) + 1)])


# the same currents where they leave their node, through gates only in between
FAR_ENDS = {
    "ib_ctle": "@m.xctle.xdiode.msky130_fd_pr__nfet_01v8[id]",
    "ib_rot": "@m.xrot.xmbias.msky130_fd_pr__nfet_01v8[id]",
    "reference": "@m.xdl.xref_diode.xsource.msky130_fd_pr__nfet_01v8[id]",
    "starve": " + ".join(f"@m.xdl.{source}.xsource.msky130_fd_pr__nfet_01v8[id]"
                         for source in dac_sources(DELAY_LINE_CODE)),
}
# Where Newton fails (ff -40 C, with the rotator or the delay line in the deck) ngspice falls back to
# a transient operating point, which stops in motion if a loop rings, and the two ends of a branch
# differ. 0.1 % is a fifth of the tightest band.
BALANCE = 1e-3
# Bias: 2 % of a tail current moves the CTLE's gm by about 1 % and the rotator's mixing swing by 2 %.
# Reference: 0.5 % of the line's 2 ns is 10 ps on the wrap spacing, a third of its 30 ps budget.
TOLERANCE = {"bias": 0.02, "reference": 0.005}


# MEASUREMENT

def supply_ready(time, supply, vdd, share=SUPPLY_READY):
    """First time SUPPLY rises through SHARE of VDD."""
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"supply target {vdd} is not a positive voltage")
    times = crossings(time, supply, share * vdd)
    if times.size == 0:
        raise MeasurementError(f"the supply never rises through {100 * share:.0f} % of {vdd:g} V")
    return times[0]


def check_operating(operating):
    if not np.isfinite(operating) or operating == 0:
        raise MeasurementError(f"operating point current {operating} is not a finite non-zero value")


def end_error(current, operating):
    """Last sample of CURRENT against OPERATING, as a fraction of OPERATING."""
    check_operating(operating)
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size == 0 or not np.isfinite(current[-1]):
        raise MeasurementError("no finite last sample")
    return abs(current[-1] - operating) / abs(operating)


def settle_time(time, current, operating, tolerance, begin):
    """Time from BEGIN until CURRENT enters the band of TOLERANCE (a fraction) around OPERATING for good.

    A current already inside at BEGIN gives 0. One that ends outside gets the whole window, from
    BEGIN to the last sample, so the bench's watch period must exceed any limit it is held to.
    """
    time, current = waveform(time, current)
    check_operating(operating)
    if not np.isfinite(tolerance) or tolerance <= 0:
        raise MeasurementError(f"tolerance {tolerance} is not positive")
    if not time[0] <= begin < time[-1]:
        raise MeasurementError(f"start {begin:.4g} lies outside the waveform")
    band = tolerance * abs(operating)
    after = time > begin
    times = np.concatenate(([begin], time[after]))
    values = np.concatenate(([np.interp(begin, time, current)], current[after]))
    outside = np.abs(values - operating) > band
    if outside[-1]:
        return times[-1] - begin
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    edge = operating + np.copysign(band, values[last] - operating)
    t0, t1 = times[last], times[last + 1]
    v0, v1 = values[last], values[last + 1]
    return t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - begin


def ramp_figures(wave, operating, vdd):
    """Error (fraction) and settling time (s) of each current of one ramp's waveform."""
    begin = supply_ready(wave["time"], wave["supply"], vdd)
    figures = {}
    for name, (_, group) in CURRENTS.items():
        if name not in wave or name not in operating:
            raise MeasurementError(f"current {name} was not read")
        figures[name] = {
            "error": end_error(wave[name], operating[name]),
            "settle": settle_time(wave["time"], wave[name], operating[name], TOLERANCE[group], begin),
        }
    return figures


def worst(figures, key, group=None):
    """Largest KEY over every ramp and current (of GROUP), with the ramp and current it came from."""
    cases = [(values[key], ramp, name) for ramp, currents in figures.items()
             for name, values in currents.items() if group is None or CURRENTS[name][1] == group]
    if not cases:
        raise MeasurementError(f"no {key} to compare")
    return max(cases, key=lambda case: case[0])


# DECKS

def circuit(vdd, supply):
    """Bias into the CTLE and rotator, the rotator driving the delay line, all on one supply."""
    lines = [
        "* SUPPLY",
        f"vsupply vdd 0 {supply}",
        "",
        "* BIAS AND AMMETERS",
        "xbias vdd 0 ib_ctle ib_rot bias",
        "vmeter_ctle ib_ctle ctle_bias 0",
        "vmeter_rot ib_rot rot_bias 0",
        "",
        "* TERMINATION AND CTLE",
        "* Pads left open as by a quiet transmitter; the termination sets the input common mode.",
        "xterm pad_p pad_n vcm vdd 0 rx_term",
        "* long mode, its control behind 1 kohm",
        "rlong vdd long 1k",
        "xctle pad_p pad_n outp outn long vdd 0 ctle_bias ctle",
        "* gates of the eight samplers' input pairs stand in for the samplers",
        "xsampler_inputs_p 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.36 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8",
        "xsampler_inputs_n 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.36 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8",
        "",
        "* HELD DIE PHASES",
        "* The die phases stand in held, ph0..ph3 low and ph4..ph7 high behind their 200 ohm. The",
        "* reference and bias currents need no clock, and a held clk_rot keeps the run cheap.",
    ]
    for phase in range(8):
        lines.append(f"rphase{phase} {'0' if phase < 4 else 'vdd'} ph{phase} 200")
    lines += ["", "* ROTATOR CONTROLS BEHIND 1 KOHM"]
    select_a, select_b, weights = rotator_map(ROTATOR_CODE)
    levels = ([(f"sa{k}", level) for k, level in enumerate(select_a)]
              + [(f"sb{k}", level) for k, level in enumerate(select_b)]
              + [(f"w{k}", level) for k, level in enumerate(weights)])
    for net, level in levels:
        lines.append(f"r{net} {'vdd' if level else '0'} {net} 1k")
    lines += [
        "",
        "* ROTATOR",
        "xrot ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3",
        "+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 rot_bias clk_rot vdd 0 rotator",
        "cw_clk_rot clk_rot 0 10f",
        "",
        delay_line(DELAY_LINE_CODE, high="vdd"),
        "* gates of the sampler and demux clock inputs stand in for those cells",
        tap_loads(vdd, False, "vdd"),
    ]
    return "\n".join(lines) + "\n"


def vectors():
    return " ".join(vector for vector, _ in CURRENTS.values())


def operating_deck(vdd):
    lines = [circuit(vdd, f"{vdd}"), ".control", "op"]
    for name, (vector, _) in CURRENTS.items():
        lines += [f"let op_{name} = {vector}", f'echo "op_{name} = $&op_{name}"',
                  f"let far_{name} = {FAR_ENDS[name]}", f'echo "far_{name} = $&far_{name}"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def ramp_deck(vdd, ramp_ns, name):
    stop = ramp_ns + WATCH_NS
    return "\n".join([
        circuit(vdd, f"pwl(0 0 {ramp_ns}n {vdd})"),
        "* Trapezoidal integration rings on the ammeters at the step limit, 8 % from sample to sample at",
        "* 2 ns and tt -40 C. Gear does not, and at 0.1 ns it settles as trapezoidal does, 480 ns both.",
        ".option method=gear",
        ".control",
        f"save v(vdd) {vectors()}",
        f"tran 0.1n {stop}n 0 {MAX_STEP_NS}n uic",
        f"wrdata {name}.txt v(vdd) {vectors()}",
        ".endc",
    ]) + "\n"


def ramp_name(ramp_ns):
    return f"startup_{ramp_ns:g}ns"


def operating_point(text):
    """Currents of an operating-point log, each checked against its far end."""
    values = measures(text)
    missing = [key for name in CURRENTS for key in (f"op_{name}", f"far_{name}") if key not in values]
    if missing:
        raise SimulationError("operating point printed no " + ", ".join(missing))
    for name in CURRENTS:
        near, far = values[f"op_{name}"], values[f"far_{name}"]
        if not abs(near - far) <= BALANCE * abs(near):
            raise SimulationError(f"no DC operating point: {name} reads {near:.6g} A at one end and {far:.6g} A "
                                  "at the other")
    return {name: values[f"op_{name}"] for name in CURRENTS}


def simulate(ctx):
    """Operating point and both ramps, the ramps as two ngspice processes at once."""
    operating_log = run(ctx, "startup_op", operating_deck(ctx.vdd))
    jobs = {ramp: start(ctx, ramp_name(ramp), ramp_deck(ctx.vdd, ramp, ramp_name(ramp))) for ramp in RAMPS_NS}
    waves = {}
    failures = []
    for ramp, job in jobs.items():
        try:
            finish(job)
            waves[ramp] = read_wrdata(ctx.dir / f"{ramp_name(ramp)}.txt", ["supply"] + list(CURRENTS))
        except SimulationError as error:
            failures.append(str(error))
    if failures:
        raise SimulationError("; ".join(failures))
    # read after the ramps, so that their waveforms are there to look at when it fails
    return operating_point(operating_log), waves


def main():
    try:
        ctx = Context()
        operating, waves = simulate(ctx)
        figures = {ramp: ramp_figures(wave, operating, ctx.vdd) for ramp, wave in waves.items()}
        bias = worst(figures, "error", "bias")
        reference = worst(figures, "error", "reference")
        settle = worst(figures, "settle")
    except (SimulationError, MeasurementError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in operating.items():
        print(f"op_{name}_ua = {1e6 * abs(value):.3f}")
    for ramp, currents in figures.items():
        for name, values in currents.items():
            settled = ("never settled" if values["error"] > TOLERANCE[CURRENTS[name][1]]
                       else f"settled {1e9 * values['settle']:.1f} ns after 95 %")
            print(f"{name} after the {ramp:g} ns ramp: {100 * values['error']:.4f} % off, {settled}", file=sys.stderr)
    print(f"bias_error_pct = {100 * bias[0]:.4f}")
    print(f"reference_error_pct = {100 * reference[0]:.4f}")
    print(f"settle_ns = {1e9 * settle[0]:.2f}")
    print(f"settle_worst: {settle[2]} after the {settle[1]:g} ns ramp", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
