import multiprocessing
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from benches import edges, spice
from benches.edges import crossings
from benches.lane import (TX_START, UI, code_levels, controls, front_end, lane_instance, rotator_levels,
                          sampler_aperture, without_demux)
from model.figures import (CHANNELS, MODES, Figures, Pulse, PulseFigures, RotatorFigures, Run, SamplerFigures,
                           SupplyFigures, dump_all)
from model.supply import Package

PERIOD = 2e-9

# PULSE RESPONSES
# A bit is launched after PULSE_LEAD_BITS zeros and followed by the channel's tail. Each pulse is the
# run with the bit less a run without it, which cancels the samplers' kickback (periodic with the
# 2 ns clock) and the start-up drift. In scratch runs of these decks (tt 27 C, schematic, board trace,
# long mode) a launch after 8 zeros against 24, at the same clock phase, moved the pulse by 0.8 mV rms
# and at most 16 mV near its peak, where the kickback itself follows the data, so the lead need not
# wait for the bias to settle.
PULSE_LEAD_BITS = 8
PULSE_TAIL_BITS = {"long": 44, "short": 30}
# 20 ps against 10 ps (the same runs): the pulse within 0.6 mV rms, PRBS7 by superposition 652.4
# against 656.5 mV and 0.826 against 0.828 UI, eye centre 0.5 ps apart, for half the CPU.
PULSE_STEP = 20e-12
# The run without the bit is shared by both channels in one CTLE mode. With all zeros the channel only
# sets the DC level, and in the same runs the two channels' runs without the bit differed by at most
# 1.1 mV once each had its own level taken out, against up to 2.7 mV across modes.
PULSE_BASE_CHANNEL = "long"
PULSE_ROTATOR_CODE = 0
PULSE_LINE_CODE = 128
TAIL_LIMIT = 1e-3

# SAMPLER
AMPLITUDES_MV = (0.3, 1.0, 3.0, 10.0, 30.0, 100.0, 300.0)
# The latch keeps up to 0.7 mV of hysteresis, so an input alternating by less may never flip it (0.3 mV
# at ff -40 C, lane bench). Such an amplitude leaves the curve, whose low end the model then extends by
# the latch's regeneration; from this amplitude up every one must decide.
DECIDED_FROM_MV = 1.0
SAMPLER_DECK = spice.ROOT / "benches" / "sampler.sp"

# SUPPLY
# The neighbours' switching current rings the package's RLC at its resonance (252 MHz with the model's
# package, Q near 8), where nearly all of the rail's noise lies. Two runs put a sine of SUPPLY_RIPPLE_V at
# that frequency on vdd, 90 degrees apart, and one fit of both gives each tap's complex response. There
# the edges lag the supply by 25 (t1) to 100 degrees (t8), since an edge takes up to 2 ns through the
# line. The model takes the rail at each edge's own time, so it gets the response's size with the sign
# that the supply has at low frequency (a higher supply, an earlier edge). Scratch runs of these decks
# (tt 27 C, schematic, delay-line code 89) gave 0.50 (t1) to 0.98 ps/mV (t6), against 0.45 to 1.48 ps/mV
# in phase with 20 MHz ripple; 30 ns runs read within 0.01 ps/mV of 46 ns runs, and a 20 ps step within
# 0.02 ps/mV of 10 ps.
SUPPLY_RIPPLE_V = 0.025
SUPPLY_SETTLE_NS = 12.0
SUPPLY_PERIODS = 8
SUPPLY_STEP_PS = 10
SUPPLY_PHASES_DEG = (0.0, 90.0)
RESIDUAL_SHARE = 0.05  # the fit's rms residual against the movement it finds


class BlockError(ValueError):
    pass


# RUN RECORDS

def commit():
    """The checkout's commit, marked when the tree holds changes."""
    try:
        result = subprocess.run(["git", "-C", str(spice.ROOT), "describe", "--always", "--dirty=+changes"],
                                capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "no git checkout"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "no git checkout"


def netlist_kind(ctx):
    """'schematic' or 'extracted', from the cell netlists that signoff wrote for this run."""
    folder = ctx.dir.parent.parent.parent / "netlists"
    kinds = set()
    for path in folder.glob("*.spice"):
        parts = path.name.split(".")
        kinds.add(parts[-2] if len(parts) >= 3 else "")
    if not kinds:
        raise spice.SimulationError(f"no cell netlists in {folder}")
    if kinds == {"schematic"}:
        return "schematic"
    if kinds <= {"schematic", "extracted"}:
        return "extracted"
    raise spice.SimulationError(f"cell netlists of unknown kinds in {folder}: {', '.join(sorted(kinds))}")


def run_record(ctx, part):
    bench = ctx.dir.parent.name
    return Run(command=f"signoff bench {bench} ({ctx.dir.name}): benches.blocks {part}", corner=ctx.corner,
               temperature=ctx.temp, commit=commit(), netlist=netlist_kind(ctx))


# PULSE RESPONSES

def pulse_bits(channel, one):
    return [0] * PULSE_LEAD_BITS + [1 if one else 0] + [0] * PULSE_TAIL_BITS[channel]


def pulse_deck(ctx, channel, long_mode, bits, front, name):
    """The lane less its demux (lane_front in FRONT), its samplers clocked by the real rotator and line."""
    return (front_end(ctx, name, channel, bits)
            + f".include {front}\n"
            + controls({"long": int(long_mode)} | rotator_levels(PULSE_ROTATOR_CODE) | code_levels(PULSE_LINE_CODE),
                       ctx.vdd)
            + lane_instance().replace(" lane\n", " lane_front\n")
            + f".tran {PULSE_STEP} {TX_START + len(bits) * UI}\n.options interp\n.control\nrun\n"
            + f"wrdata {name}.txt v(xlane.outp)-v(xlane.outn)\nquit\n.endc\n")


def level(time, wave, end):
    """Mean of WAVE over the clock period before END, which holds one whole period of kickback."""
    window = (time >= end - PERIOD) & (time < end)
    if np.count_nonzero(window) < 8:
        raise BlockError("the run holds too few points in a clock period")
    return float(np.mean(wave[window]))


def pulse_from(time, with_bit, base_time, without_bit, launch, length, step):
    """Response to one bit launched at LAUNCH: the run WITH_BIT less the run WITHOUT_BIT, each less its
    level over the clock period before the launch, on a grid of STEP over LENGTH. Returns the values and
    the level with every bit 0: the run with the bit before the launch, moved on by what the run without
    it still settled from then to its last clock period."""
    time, with_bit = _wave(time, with_bit)
    base_time, without_bit = _wave(base_time, without_bit)
    count = int(round(length / step))
    grid = launch + np.arange(count) * step
    for name, axis in (("with", time), ("without", base_time)):
        if axis[0] > launch - PERIOD or axis[-1] < grid[-1] - 1e-15:
            raise BlockError(f"the run {name} the bit does not cover the period before the launch and the tail")
    before, base = level(time, with_bit, launch), level(base_time, without_bit, launch)
    values = (np.interp(grid, time, with_bit) - before) - (np.interp(grid, base_time, without_bit) - base)
    settled = level(base_time, without_bit, base_time[-1] + 1e-15)
    return values, before + settled - base


def _wave(time, value):
    try:
        time, value = edges.waveform(time, value)
    except edges.MeasurementError as error:
        raise BlockError(str(error)) from None
    if np.any(np.diff(time) == 0):
        raise BlockError("a waveform's time does not rise")
    return time, value


def tail(values, step):
    """Mean of the last clock period of a pulse, which the kickback that is left does not move."""
    count = int(round(PERIOD / step))
    if len(values) < 2 * count:
        raise BlockError("the pulse is shorter than two clock periods")
    return float(np.mean(values[-count:]))


def pulse_runs(ctx):
    """Start every pulse run; {(channel, mode) or mode: job}."""
    front = ctx.dir / "lane_front.spice"
    front.write_text(without_demux((spice.ROOT / "circuits" / "lane.spice").read_text()))
    jobs = {}
    for mode in MODES:
        name = f"pulse_without_{mode}"
        jobs[mode] = (name, spice.start(ctx, name, pulse_deck(ctx, PULSE_BASE_CHANNEL, mode == "long",
                                                             pulse_bits(PULSE_BASE_CHANNEL, False), front, name)))
        for channel in CHANNELS:
            name = f"pulse_{channel}_{mode}"
            jobs[(channel, mode)] = (name, spice.start(ctx, name, pulse_deck(ctx, channel, mode == "long",
                                                                            pulse_bits(channel, True), front, name)))
    return jobs


def pulse_figures(ctx):
    jobs = pulse_runs(ctx)
    failed = []
    for name, job in jobs.values():
        try:
            spice.finish(job)
        except spice.SimulationError as error:
            failed.append(f"{name}: {error}")
    if failed:
        raise spice.SimulationError("; ".join(failed))

    waves = {}
    for key, (name, _) in jobs.items():
        wave = spice.read_wrdata(ctx.dir / f"{name}.txt", ["diff"])
        waves[key] = (wave["time"], wave["diff"])
    launch = TX_START + PULSE_LEAD_BITS * UI
    pulses = {}
    for channel in CHANNELS:
        for mode in MODES:
            length = (PULSE_TAIL_BITS[channel] + 1) * UI
            values, low = pulse_from(*waves[(channel, mode)], *waves[mode], launch, length, PULSE_STEP)
            end = tail(values, PULSE_STEP)
            if abs(end) >= TAIL_LIMIT:
                raise BlockError(f"the {channel} channel's pulse in {mode} mode still holds {end * 1e3:.2f} mV "
                                 f"{length * 1e9:.1f} ns after its launch")
            pulses[(channel, mode)] = Pulse(channel, mode, PULSE_STEP, values, low)
    return PulseFigures(run_record(ctx, "pulse"), UI, pulses)


# ROTATOR

def rotator_figures(ctx):
    from benches import rotator

    phases = np.asarray(rotator.phase_table(ctx), dtype=float) * 1e-12
    return RotatorFigures(run_record(ctx, "rotator"), phases)


# SAMPLER

def resolve_deck(text, amplitude, data):
    """The sampler bench's circuit and input with its amplitude set to AMPLITUDE (V differential), less
    its title, measures and end, writing clk, q and qb to DATA."""
    lines = text.splitlines()[1:]
    found = 0
    for index, line in enumerate(lines):
        if line.lower().startswith(".param") and re.search(r"\bvd=", line):
            lines[index] = re.sub(r"\bvd=\S+", f"vd={amplitude:.6g}", line)
            found += 1
    if found != 1:
        raise BlockError(f"the sampler deck sets vd on {found} lines, expected one")
    if not any(line.lower().startswith(".tran") for line in lines):
        raise BlockError("the sampler deck holds no .tran")
    body = [line for line in lines if line.strip().lower() != ".end" and not line.lower().startswith(".meas")]
    return "\n".join(body + [".control", "run", f"wrdata {data} v(clk) v(q) v(qb)", "quit", ".endc"]) + "\n"


def resolve_from(time, clock, q, qb, vdd):
    """The sampler bench's resolve time: clock rise 3 decides q high and rise 4 decides qb high, each
    within a period, and the later of the two delays counts. None when an output does not rise in time."""
    rises = crossings(time, clock, vdd / 2)
    if rises.size < 4:
        raise BlockError(f"the sampler's clock rises {rises.size} times, the measure needs four")
    delays = []
    for output, edge in ((q, rises[2]), (qb, rises[3])):
        decided = crossings(time, output, vdd / 2)
        decided = decided[(decided > edge) & (decided < edge + PERIOD)]
        if decided.size == 0:
            return None
        delays.append(decided[0] - edge)
    return max(delays)


def resolve_curve(amplitudes, times):
    """Amplitudes (V) and resolve times (s), checked: rising amplitudes, finite positive times that do not
    grow with amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    times = np.asarray(times, dtype=float)
    if amplitudes.shape != times.shape or amplitudes.size < 2:
        raise BlockError("the resolve curve needs two amplitudes or more, one time each")
    if not (np.all(np.isfinite(times)) and np.all(times > 0)):
        raise BlockError("a resolve time is missing or not positive")
    if np.any(np.diff(amplitudes) <= 0):
        raise BlockError("the amplitudes must rise")
    if np.any(np.diff(times) > 0):
        raise BlockError("the resolve time grows with amplitude: "
                         + ", ".join(f"{a * 1e3:g} mV {t * 1e9:.4f} ns" for a, t in zip(amplitudes, times)))
    return amplitudes, times


def sampler_figures(ctx):
    text = SAMPLER_DECK.read_text()
    names = [f"resolve_{index}" for index in range(len(AMPLITUDES_MV))]
    jobs = [spice.start(ctx, name, resolve_deck(text, amplitude * 1e-3, f"{name}.txt"))
            for name, amplitude in zip(names, AMPLITUDES_MV)]
    aperture = sampler_aperture(ctx)
    amplitudes, times = [], []
    for name, amplitude, job in zip(names, AMPLITUDES_MV, jobs):
        spice.finish(job)
        wave = spice.read_wrdata(ctx.dir / f"{name}.txt", ["clk", "q", "qb"])
        time = resolve_from(wave["time"], wave["clk"], wave["q"], wave["qb"], ctx.vdd)
        if time is None:
            if amplitude >= DECIDED_FROM_MV:
                raise BlockError(f"the sampler does not decide {amplitude:g} mV within a period")
            print(f"sampler: {amplitude:g} mV alternating does not flip the latch; left out of the resolve curve",
                  file=sys.stderr)
            continue
        amplitudes.append(amplitude * 1e-3)
        times.append(time)
    amplitudes, times = resolve_curve(amplitudes, times)
    return SamplerFigures(run_record(ctx, "sampler"), amplitudes, times, aperture)


# SUPPLY

def supply_frequency(package=None):
    """The package's resonance, where the neighbours' rail noise peaks, Hz."""
    package = package or Package()
    return 1 / (2 * np.pi * np.sqrt(package.inductance * package.capacitance))


def supply_deck(ctx, code, frequency, phase, name):
    """Rotator and delay line at CODE with gate loads on the taps, on vdd rippled from t = 0 by a sine of
    FREQUENCY at PHASE degrees; the die phases stay on a clean supply."""
    from benches.line_deck import TAPS, delay_line, line_ports, rotator, tap_loads

    vdd = ctx.vdd
    stop = SUPPLY_SETTLE_NS + (SUPPLY_PERIODS + 1) * PERIOD * 1e9
    saves = " ".join(f"v({tap})" for tap in TAPS)
    return "\n".join([
        "* RIPPLED SUPPLY",
        f"vsupply supply 0 {vdd}",
        f"vripple vdd supply sin(0 {SUPPLY_RIPPLE_V} {frequency:.6g} 0 0 {phase:g})",
        "",
        rotator(vdd, "vdd", 0),
        delay_line(code, high="vdd", ports=line_ports(ctx)),
        tap_loads(vdd, False, "vdd"),
        ".control",
        f"save {saves}",
        f"tran {SUPPLY_STEP_PS}p {stop:.4f}n",
        f"wrdata {name}.txt {saves}",
        ".endc",
    ]) + "\n"


def ripple_response(runs, frequency, amplitude, start, stop):
    """Each tap's complex edge response to supply (s/V) and the fit's rms residual (s).

    RUNS holds, for each run, the rising edges of every tap and the ripple's phase (rad): the supply is
    vdd + AMPLITUDE sin(2 pi FREQUENCY t + phase). Over START to STOP an edge at t moves by
    AMPLITUDE Im(H exp(j(2 pi FREQUENCY t + phase))) plus a level and a drift of its own run, fitted to all
    runs at once, so that runs at two phases give both parts of H even where the edges sample the ripple
    near its Nyquist rate.
    """
    if len(runs) < 2 or len({len(edges) for edges, _ in runs}) != 1 or not runs[0][0]:
        raise BlockError("the supply fit needs two runs or more with the same taps")
    if not amplitude > 0 or not frequency > 0 or not stop > start:
        raise BlockError("the ripple needs a positive amplitude and frequency and a window")
    omega = 2 * np.pi * frequency
    middle = 0.5 * (start + stop)
    results = []
    for number in range(1, len(runs[0][0]) + 1):
        rows, offsets = [], []
        for index, (edges, phase) in enumerate(runs):
            times = np.asarray(edges[number - 1], dtype=float)
            if not np.all(np.isfinite(times)):
                raise BlockError(f"tap {number}: an edge is not finite")
            times = times[(times >= start) & (times < stop)]
            if times.size < 4:
                raise BlockError(f"tap {number}: {times.size} edges in the fit window of run {index + 1}")
            if np.any(np.abs(np.diff(times) - PERIOD) > PERIOD / 4):
                raise BlockError(f"tap {number}: an edge train skips or doubles an edge")
            offset = times - PERIOD * np.arange(times.size)
            # the ripple is taken on the train's own grid, as the edges move too little to alter its phase
            grid = np.mean(offset) + PERIOD * np.arange(times.size)
            level = np.zeros((times.size, 2 * len(runs)))
            level[:, 2 * index] = 1.0
            level[:, 2 * index + 1] = (grid - middle) / PERIOD
            angle = omega * grid + phase
            rows.append(np.column_stack((level, amplitude * np.sin(angle), amplitude * np.cos(angle))))
            offsets.append(offset)
        matrix, offsets = np.vstack(rows), np.concatenate(offsets)
        solution, *_ = np.linalg.lstsq(matrix, offsets, rcond=None)
        response = complex(solution[-2], solution[-1])
        residual = float(np.sqrt(np.mean((offsets - matrix @ solution) ** 2)))
        if residual > RESIDUAL_SHARE * amplitude * abs(response):
            raise BlockError(f"tap {number}: the fit leaves {residual * 1e12:.2f} ps rms against "
                             f"{amplitude * abs(response) * 1e12:.2f} ps of movement")
        results.append((response, residual))
    return results


def supply_figures(ctx, code):
    from benches.line_deck import TAPS

    frequency = supply_frequency()
    names = {phase: f"supply_{phase:.0f}" for phase in SUPPLY_PHASES_DEG}
    jobs = {phase: spice.start(ctx, name, supply_deck(ctx, code, frequency, phase, name))
            for phase, name in names.items()}
    runs = []
    for phase, job in jobs.items():
        spice.finish(job)
        wave = spice.read_wrdata(ctx.dir / f"{names[phase]}.txt", TAPS)
        runs.append(([crossings(wave["time"], wave[tap], ctx.vdd / 2) for tap in TAPS], np.radians(phase)))
    start = SUPPLY_SETTLE_NS * 1e-9
    responses = ripple_response(runs, frequency, SUPPLY_RIPPLE_V, start, start + SUPPLY_PERIODS * PERIOD)
    complex_response = np.array([response for response, _ in responses])
    figures = SupplyFigures(run_record(ctx, "supply"), -np.abs(complex_response))
    return figures, frequency, complex_response


# DELAY LINE

def line_figures(ctx):
    from benches import line_curve

    return line_curve.measure_line(ctx, "line")


# ALL PARTS SIDE BY SIDE
# Each part runs in a worker process of its own, so that the CPU of its ngspice runs can be told apart.

def _timed(function, *args):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = function(*args)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def measure_parts(ctx):
    """Every block figure at CTX's corner, written to CTX.dir/figures: (Figures, {part: CPU s}, notes)."""
    parts = {"pulse": pulse_figures, "rotator": rotator_figures, "sampler": sampler_figures,
             "delayline": line_figures}
    cpu = {}
    with ProcessPoolExecutor(max_workers=len(parts), mp_context=multiprocessing.get_context("spawn")) as pool:
        jobs = {part: pool.submit(_timed, function, ctx) for part, function in parts.items()}
        # the supply run holds the line at the code nearest its lock
        line, cpu["delayline"] = jobs["delayline"].result()
        supply_job = pool.submit(_timed, supply_figures, ctx, line.calibrated_code)
        results = {"delayline": line}
        for part in ("pulse", "rotator", "sampler"):
            results[part], cpu[part] = jobs[part].result()
        (supply, frequency, response), cpu["supply"] = supply_job.result()
    figures = Figures(results["pulse"], results["rotator"], line, results["sampler"], supply)
    dump_all(figures, ctx.dir / "figures")
    return figures, cpu, {"supply_frequency": frequency, "supply_response": response}


def measure(ctx):
    return measure_parts(ctx)[0]


def summary(figures, cpu, notes):
    """Lines 'name = value' of the block figures that a reader checks first."""
    lines = []
    for (channel, mode), pulse in figures.pulse.pulses.items():
        lines.append(f"pulse_peak_{channel}_{mode}_mv = {np.max(pulse.values) * 1e3:.2f}")
        lines.append(f"pulse_low_{channel}_{mode}_mv = {pulse.low * 1e3:.2f}")
    steps = np.diff(np.unwrap(figures.rotator.phase * 2 * np.pi / PERIOD)) * PERIOD / (2 * np.pi)
    lines.append(f"rotator_step_min_ps = {steps.min() * 1e12:.2f}")
    lines.append(f"rotator_step_max_ps = {steps.max() * 1e12:.2f}")
    sampler = figures.sampler
    lines.append(f"resolve_10mv_ns = {np.interp(np.log(10e-3), np.log(sampler.amplitudes), sampler.resolve) * 1e9:.4f}")
    lines.append(f"resolve_least_mv = {sampler.amplitudes[0] * 1e3:g}")
    lines.append(f"aperture_ps = {sampler.aperture * 1e12:.2f}")
    lines.append(f"supply_frequency_mhz = {notes['supply_frequency'] / 1e6:.2f}")
    for number, (value, response) in enumerate(zip(figures.supply.shift_per_volt, notes["supply_response"]), start=1):
        lines.append(f"supply_shift_t{number}_ps_per_mv = {value * 1e-3 / 1e-12:.4f}")
        lines.append(f"supply_in_phase_t{number}_ps_per_mv = {response.real * 1e-3 / 1e-12:.4f}")
        lines.append(f"supply_quadrature_t{number}_ps_per_mv = {response.imag * 1e-3 / 1e-12:.4f}")
    line = figures.delayline
    lines.append(f"line_calibrated_code = {line.calibrated_code}")
    lines.append(f"line_calibrated_delay_ps = {line.calibrated_delay * 1e12:.2f}")
    for part, seconds in cpu.items():
        lines.append(f"cpu_blocks_{part}_s = {seconds:.1f}")
    lines.append(f"cpu_blocks_s = {sum(cpu.values()):.1f}")
    return lines


def main():
    ctx = spice.Context()
    figures, cpu, notes = measure_parts(ctx)
    for line in summary(figures, cpu, notes):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
