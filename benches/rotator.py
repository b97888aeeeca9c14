import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from benches import phase
from benches.delayline import MISMATCH_SEEDS, mismatch_context, workers
from benches.edges import crossings
from model.rotator_map import CODES, UNITS, rotator_map
from benches.spice import ROOT, Context, SimulationError, read_wrdata, run

PERIOD_PS = 2000.0
LEAD_PERIODS = 3
# One period at tt -40 C moved the steps 0.9 ps and the least duty 1.3 % for 27 s of CPU
HOLD_PERIODS = 2
EARLY_PS = 100.0
CONTROL_EDGE_PS = 50.0
# 20 ps against 10 ps at tt -40 C: min step 17.07 to 16.96 ps, max step 22.39 to 22.82 ps,
# INL 0.86 to 0.92 deg, CPU 46 to 34 s
STEP_PS = 20
DIE_PHASES = ROOT / "channels" / "die_phases.spice"

# DUTY OVER SEEDS
# The code-0 probe doubles as the nominal duty run, and each seed runs the same deck. A full sweep of
# seeds 101 and 104 moved clk_rot's duty by 0.2 % or less over all 104 codes (tt -40 C), so one code
# is enough; its duty settles within 0.02 % after two periods. ngspice draws mismatch in netlist
# order, so a seed's duty here is not the same sample as that seed in the delay-line bench.
DUTY_PERIODS = 2


@dataclass
class SweepPlan:
    starts: np.ndarray  # control change to code k, code 0 from time 0, ps
    windows: np.ndarray  # start of code k's edge window, ps
    ends: np.ndarray  # end of code k's edge window, ps
    expected: np.ndarray  # where code 0's delay puts code k's edge, ps
    stop: float  # end of the sweep, ps


def sweep_plan(reference_ps, delay_ps, lead_ps, hold_periods=HOLD_PERIODS, codes=CODES, period_ps=PERIOD_PS):
    """Code changes and edge windows of the sweep, from ph0's rising edges and code 0's delay.

    Code k holds for HOLD_PERIODS periods plus one step, so that every code's edge comes
    HOLD_PERIODS periods less EARLY_PS after its own change and the previous code's last edge
    comes EARLY_PS plus one step before that change. The first change lies after LEAD_PS.
    """
    reference = np.asarray(reference_ps, dtype=float)
    before = reference[reference < lead_ps]
    if before.size == 0:
        raise phase.MeasurementError("no ph0 edge in the lead-in")
    settle = hold_periods * period_ps - EARLY_PS
    dwell = hold_periods * period_ps + period_ps / codes
    first_edge = before[-1] + period_ps + delay_ps
    while first_edge - settle < lead_ps:
        first_edge += period_ps
    expected = first_edge + dwell * np.arange(codes)
    windows = expected - settle
    return SweepPlan(starts=np.concatenate(([0.0], windows[1:])), windows=windows, ends=windows + dwell,
                     expected=expected, stop=float(windows[-1] + dwell))


def sweep_edges(rises_ps, plan, period_ps=PERIOD_PS):
    """Each code's settled edge: the last rising edge of its window, near where it is expected."""
    edges = phase.last_edges(rises_ps, plan.windows, plan.ends)
    if np.any(np.abs(edges - plan.expected) > period_ps / 8):
        raise phase.MeasurementError("an edge lies far from where code 0's delay puts it")
    return edges


def die_phases(vdd):
    if not DIE_PHASES.is_file():
        raise SimulationError(f"missing {DIE_PHASES}")
    return (f".include {DIE_PHASES}\n"
            f"vclean vclean 0 {vdd}\n"
            "xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vclean die_phases\n")


def control_waves(starts_ps):
    """PWL points of every rotator control, code k applied from starts_ps[k] on."""
    names = [f"sa{i}" for i in range(4)] + [f"sb{i}" for i in range(4)] + [f"w{i}" for i in range(UNITS)]
    waves = {name: [] for name in names}
    for code, start in enumerate(starts_ps):
        sa, sb, w = rotator_map(code)
        for name, level in zip(names, sa + sb + w):
            wave = waves[name]
            if not wave:
                wave.append((0.0, level))
            elif wave[-1][1] != level:
                wave.append((start, wave[-1][1]))
                wave.append((start + CONTROL_EDGE_PS, level))
    return waves


def deck(ctx, starts_ps, stop_ps, name):
    vdd = ctx.vdd
    lines = [
        "* SUPPLIES",
        f"vdd vdd 0 {vdd}",
        f"vrot vdd_rot 0 {vdd}",
        "",
        "* DIE PHASES",
        die_phases(vdd),
        "* CONTROLS BEHIND 1 KOHM",
    ]
    for net, wave in control_waves(starts_ps).items():
        points = " ".join(f"{t:.1f}p {level * vdd:.4g}" for t, level in wave)
        lines.append(f"v{net} {net}_source 0 pwl({points})")
        lines.append(f"r{net} {net}_source {net} 1k")
    lines += [
        "",
        "* BIAS, ITS OTHER OUTPUT INTO A CTLE-LIKE DIODE",
        "xbias vdd 0 ib_ctle ib_rot bias",
        "xctle_diode ib_ctle ib_ctle 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "",
        "* ROTATOR AND ITS LOAD",
        "xrot ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3",
        "+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 ib_rot clk_rot vdd_rot 0 rotator",
        "cw_clk_rot clk_rot 0 10f",
        "* Delay-line stand-in: clk_rot meets only the first starved inverter's switches of the delay",
        "* line. The whole line costs about six CPU minutes per run at ss and adds nothing to the phase.",
        "xdelayline_input clk_rot vdd 0 delayline_gate",
        "",
        ".save v(ph0) v(clk_rot) i(vrot)",
        f".tran {STEP_PS}p {stop_ps:.0f}p 0 {STEP_PS}p",
        ".control",
        "run",
        f"wrdata {name}.dat v(ph0) v(clk_rot) i(vrot)",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def transient(ctx, name, starts, stop):
    run(ctx, name, deck(ctx, starts, stop, name))
    wave = read_wrdata(ctx.dir / f"{name}.dat", ["ph0", "clk_rot", "current"])
    time_ps = wave["time"] * 1e12
    half = ctx.vdd / 2
    return {
        "time": time_ps,
        "current": wave["current"],
        "reference": crossings(time_ps, wave["ph0"], half),
        "rises": crossings(time_ps, wave["clk_rot"], half),
        "falls": crossings(time_ps, wave["clk_rot"], half, rising=False),
    }


def settled_duty(rises, falls, after_ps, periods=DUTY_PERIODS, period_ps=PERIOD_PS):
    """Mean duty of the first PERIODS periods that end at a rise after AFTER_PS."""
    rises = np.asarray(rises, dtype=float)
    if not np.all(np.isfinite(rises)):
        raise phase.MeasurementError("a rising edge is not finite")
    late = np.sort(rises[rises > after_ps])
    if late.size < periods:
        raise phase.MeasurementError(f"{late.size} rises after {after_ps:.0f} ps, need {periods}")
    return float(np.mean(phase.duty_cycle(late[:periods], falls, period_ps)))


def duty_spread(duties):
    """Least and greatest duty of the seeds, and their standard deviation."""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size < 2 or not np.all(np.isfinite(duties)):
        raise phase.MeasurementError(f"need two or more finite duties, got {duties!r}")
    if np.any((duties <= 0) | (duties >= 1)):
        raise phase.MeasurementError("a duty lies outside 0 to 1")
    return float(duties.min()), float(duties.max()), float(duties.std(ddof=1))


def code_zero_duty(ctx, name):
    """clk_rot's settled duty at code 0 in a run of LEAD_PERIODS plus DUTY_PERIODS, and the run's waves."""
    lead = LEAD_PERIODS * PERIOD_PS
    wave = transient(ctx, name, [0.0], lead + (DUTY_PERIODS + 0.5) * PERIOD_PS)
    if wave["rises"].size == 0 or wave["reference"].size == 0:
        raise phase.MeasurementError(f"{name}: clk_rot or ph0 never rises")
    return settled_duty(wave["rises"], wave["falls"], lead), wave


def seed_duties(ctx, seeds=MISMATCH_SEEDS):
    """clk_rot's settled duty at code 0 for each mismatch seed, from the probe's deck."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        jobs = [pool.submit(code_zero_duty, mismatch_context(ctx, seed), f"rotator_seed{seed}") for seed in seeds]
        return [job.result()[0] for job in jobs]


def simulate(ctx):
    """Run all codes once; phases in ps per code, duty per code, code 0's settled duty, supply power in W.

    A short run at code 0 finds the delay from ph0 to clk_rot, and sweep_plan places the code
    changes and edge windows from it. A side that carries one or two units settles over about
    4 ns at ss and -40 C, so one period of settling reads up to 5 ps off.
    """
    period = PERIOD_PS
    lead = LEAD_PERIODS * period
    nominal_duty, probe = code_zero_duty(ctx, "rotator_probe")
    delay = phase.edge_phases(probe["rises"][-1:], probe["reference"], period)[0]

    plan = sweep_plan(probe["reference"], delay, lead)
    sweep = transient(ctx, "rotator", plan.starts, plan.stop)

    edges = sweep_edges(sweep["rises"], plan)
    time_ps = sweep["time"]
    settled = time_ps >= plan.windows[0]
    supply = -sweep["current"][settled]
    power = ctx.vdd * np.trapezoid(supply, time_ps[settled]) / (time_ps[settled][-1] - time_ps[settled][0])
    return {
        "phases": phase.edge_phases(edges, sweep["reference"], period),
        "duty": phase.duty_cycle(edges, sweep["falls"], period),
        "code_zero_duty": nominal_duty,
        "power": power,
    }


def phase_table(ctx):
    """Phase of clk_rot's rising edge after ph0's, in ps, for codes 0..103 at CTX's corner."""
    return simulate(ctx)["phases"]


def main():
    try:
        ctx = Context()
        # Its decks run one after another, each under a minute of CPU, and signoff starts its six runs
        # first (their rows lead the specification), so they take free slots ahead of the queued decks of
        # the delay-line and ripple benches rather than hold six of signoff's runs for a turn of the queue
        # a deck: in the clean-clone CI run of 016a48c none of them had finished after 30 minutes.
        ctx.urgent = True
        started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        result = simulate(ctx)
        figures = phase.rotator_figures(result["phases"], PERIOD_PS)
        seeds = seed_duties(ctx)
        low, high, sigma = duty_spread(seeds)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    except (SimulationError, phase.MeasurementError) as error:
        print(f"rotator bench failed: {error}", file=sys.stderr)
        return 1
    np.savetxt(ctx.dir / "phase_table.txt", result["phases"], fmt="%.3f", header="phase_ps per code 0..103")
    print(f"min_step_ps = {figures['min_step']:.3f}")
    print(f"max_step_ps = {figures['max_step']:.3f}")
    print(f"inl_deg = {figures['inl_deg']:.3f}")
    print(f"duty_pct = {100 * result['duty'].mean():.3f}")
    print(f"duty_min_pct = {100 * result['duty'].min():.3f}")
    print(f"duty_max_pct = {100 * result['duty'].max():.3f}")
    for seed, duty in zip(MISMATCH_SEEDS, seeds):
        print(f"seed {seed}: clk_rot duty {100 * duty:.3f} % at code 0", file=sys.stderr)
    print(f"clk_rot_duty_pct = {100 * result['code_zero_duty']:.3f}")
    print(f"clk_rot_duty_min_pct = {100 * low:.3f}")
    print(f"clk_rot_duty_max_pct = {100 * high:.3f}")
    print(f"clk_rot_duty_sigma_pct = {100 * sigma:.3f}")
    print(f"power_mw = {1e3 * result['power']:.4f}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
