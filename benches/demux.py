import sys

import numpy as np

from benches.edges import MeasurementError, crossings
from model.prbs import prbs7
from benches.spice import Context, SimulationError, read_wrdata, run
from benches.words import sample_words

PERIOD_NS = 2.0
CLK250_HALF_NS = 2.0
SPACING_NS = 0.25
RESOLVE_NS = 0.6
WINDOW_NS = 0.2
FIRST_TAP_NS = 1.0
TAP_EDGE_NS = 0.04
DATA_EDGE_NS = 0.06
PERIODS = 52
# Stop at 81 ns: clk250 rises every 4 ns after START_NS, so 17 words (272 bits) in either divider
# phase. 40 against 48 periods (demux, tt): 17 words against 21, the same timing figures, CPU
# 200 to 163 s
SIMULATED_PERIODS = 40
# 40 ps against 20 ps (demux, tt, 40 periods): errors 0 and 0 alike, capture margin 1.8940 to
# 1.8929 ns, internal margin 0.7408 to 0.7389 ns, rank 1 gaps up to 5 ps less, launch glitch
# 3.3 to 3.8 mV, power 0.5995 to 0.5998 mW, CPU 163 to 106 s
MAX_STEP_PS = 40
START_NS = 12.0
WORDS_MIN = 16
SAMPLER_OHMS = 1000
TAP_SOURCE_OHMS = 200
# Sampler stand-in edges (ns, level) while the tap delays are measured
TAP_PROBE_CHANGES = [(3.0, 1), (5.0, 0)]

# Capture tap of sampler k and the period it falls in: s1..s4 on t8 of their own period,
# s5..s8 on t4 of the next one (the rank 1 arithmetic is in the demux netlist).
CAPTURE = {k: (8, 0) if k <= 4 else (4, 1) for k in range(1, 9)}

# Data and clock of each group of captures, as the flops see them
RANK1 = {
    "rank1_early": ([f"xdemux.sample{k}" for k in range(1, 5)], "xdemux.clock8"),
    "rank1_late": ([f"xdemux.sample{k}" for k in range(5, 9)], "xdemux.clock4"),
}
INTERNAL = {
    "rank2": ([f"xdemux.early{k}" for k in range(1, 5)], "xdemux.clock4"),
    "hold": ([f"xdemux.word{k}" for k in range(1, 9)], "xdemux.hold"),
    "launch": ([f"xdemux.word{k}" for k in range(1, 9)] + [f"xdemux.older{k}" for k in range(1, 9)],
               "xdemux.launch"),
}
PIN_CAPTURES = {
    "early": ([f"s{k}" for k in range(1, 5)], "t8"),
    "late": ([f"s{k}" for k in range(5, 9)], "t4"),
}


def word_errors(words, samples):
    """Fewest wrong bits over every alignment of words to periods, and the first period used.

    samples[n, k - 1] is sampler k in period n; word j must read samples n0 + 2j and n0 + 2j + 1,
    older first. Either word phase passes, since the divider has no reset.
    """
    words = np.asarray(words)
    samples = np.asarray(samples)
    if words.ndim != 2 or words.shape[1] != 16 or samples.ndim != 2 or samples.shape[1] != 8:
        raise MeasurementError("words must be (n, 16) and samples (periods, 8)")
    if words.shape[0] < WORDS_MIN:
        raise MeasurementError(f"only {words.shape[0]} words, need {WORDS_MIN}")
    count = words.shape[0]
    offsets = range(samples.shape[0] - 2 * count + 1)
    if len(offsets) == 0:
        raise MeasurementError("more words than sample periods")
    errors = [int(np.sum(words != samples[n0:n0 + 2 * count].reshape(count, 16))) for n0 in offsets]
    best = int(np.argmin(errors))
    return errors[best], best


def edges_both(time, wave, level):
    return np.sort(np.concatenate([crossings(time, wave, level, True), crossings(time, wave, level, False)]))


def launch_delays(time, clock, outputs, vdd, start):
    """Earliest and latest output crossing after each falling clock edge, within half a period."""
    falls = crossings(time, clock, vdd / 2, rising=False)
    falls = falls[(falls >= start) & (falls + CLK250_HALF_NS <= time[-1])]
    if falls.size == 0:
        raise MeasurementError("no falling clock edge to launch from")
    delays = []
    for wave in outputs:
        edges = edges_both(time, wave, vdd / 2)
        for fall in falls:
            inside = edges[(edges > fall) & (edges < fall + CLK250_HALF_NS)]
            delays.extend(inside - fall)
    if not delays:
        raise MeasurementError("no output changed after a falling clock edge")
    return min(delays), max(delays)


def launch_glitch(time, clock, outputs, vdd, start):
    """Largest excursion of an output that holds its level through the half period after a falling edge."""
    falls = crossings(time, clock, vdd / 2, rising=False)
    falls = falls[(falls >= start) & (falls + CLK250_HALF_NS <= time[-1])]
    if falls.size == 0:
        raise MeasurementError("no falling clock edge to launch from")
    worst = 0.0
    for wave in outputs:
        for fall in falls:
            inside = (time > fall) & (time < fall + CLK250_HALF_NS)
            level = np.interp(fall, time, wave)
            segment = wave[inside]
            if np.all((segment > vdd / 2) == (level > vdd / 2)):
                rail = vdd if level > vdd / 2 else 0.0
                worst = max(worst, float(np.max(np.abs(segment - rail))))
    return worst


def capture_margin(launch_min, launch_max, half_period):
    """Setup and hold of a half-period path, launched on the falling edge and captured on the rising one."""
    if launch_max < launch_min:
        raise MeasurementError("latest launch comes before the earliest")
    return min(half_period - launch_max, half_period + launch_min)


def capture_gaps(time, clock, data_waves, vdd, start, stop):
    """Least time from a data change to the next rising clock edge, and from the edge to the next change."""
    rises = crossings(time, clock, vdd / 2, rising=True)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size == 0:
        raise MeasurementError("no rising clock edge in the window")
    setup, hold = np.inf, np.inf
    for wave in data_waves:
        edges = edges_both(time, wave, vdd / 2)
        for rise in rises:
            before = edges[edges < rise]
            after = edges[edges >= rise]
            if before.size:
                setup = min(setup, rise - before[-1])
            if after.size:
                hold = min(hold, after[0] - rise)
    if not (np.isfinite(setup) and np.isfinite(hold)):
        raise MeasurementError("no data change around the clock edges")
    return setup, hold


def tap_source_ns(tap, period):
    return FIRST_TAP_NS + period * PERIOD_NS + (tap - 1) * SPACING_NS


def pwl(changes, vdd, initial):
    """PWL points for levels that change at the given midpoints (ns)."""
    points = [(0.0, initial * vdd)]
    level = initial
    for time_ns, new in changes:
        if new == level:
            continue
        points.append((time_ns - DATA_EDGE_NS / 2, level * vdd))
        points.append((time_ns + DATA_EDGE_NS / 2, new * vdd))
        level = new
    return " ".join(f"{t:.4f}n {v:.4g}" for t, v in points)


def sampler_changes(samples, sampler, tap_delay, path_delay, window):
    """Source midpoints (ns) and levels of sampler k's output.

    Normal: each sample appears RESOLVE_NS after its own tap at the demux pin. Window: each sample
    holds only WINDOW_NS either side of its capture edge at the demux pin, the complement elsewhere.
    path_delay[level] is the source-to-pin delay of an edge towards that level.
    """
    changes = []
    for period, bit in enumerate(samples[:, sampler - 1]):
        if window:
            tap, later = CAPTURE[sampler]
            edge = tap_source_ns(tap, period + later) + tap_delay[tap]
            changes.append((edge - WINDOW_NS - path_delay[bit], int(bit)))
            changes.append((edge + WINDOW_NS - path_delay[1 - bit], 1 - int(bit)))
        else:
            edge = tap_source_ns(sampler, period) + tap_delay[sampler]
            changes.append((edge + RESOLVE_NS - path_delay[bit], int(bit)))
    return changes


def deck(vdd, sources, stop_ns, vectors, data_file):
    lines = [
        "* SUPPLIES",
        f"vbench vdd 0 {vdd}",
        f"vdemux vdd_demux 0 {vdd}",
        "vground vss 0 0",
        "",
        ".subckt bench_inverter a y vdd vss wn=0.5 wp=1",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}",
        ".ends bench_inverter",
        "",
        "* TAP BUFFER STAND-INS",
        "* delay-line tap buffer sizes, then one sampler clock input and the tap wire",
    ]
    high_ns = PERIOD_NS / 2 - TAP_EDGE_NS
    for tap in range(1, 9):
        lines += [
            f"vtap{tap} tap{tap}_source 0 pulse(0 {vdd} {tap_source_ns(tap, 0) - TAP_EDGE_NS / 2:.4f}n "
            f"{TAP_EDGE_NS}n {TAP_EDGE_NS}n {high_ns:.4f}n {PERIOD_NS}n)",
            f"rtap{tap} tap{tap}_source tap{tap}_in {TAP_SOURCE_OHMS}",
            f"xtap{tap}_first tap{tap}_in tap{tap}_mid vdd vss bench_inverter wn=0.5 wp=1",
            f"xtap{tap}_second tap{tap}_mid t{tap} vdd vss bench_inverter wn=3 wp=6",
            f"xsampler{tap}_tail vss t{tap} vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"xsampler{tap}_reset vdd t{tap} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"cw_t{tap} t{tap} vss 8f",
        ]
    lines += ["", "* SAMPLER OUTPUT STAND-INS", "* SR latch output edges behind its NAND resistance, and the route to the demux"]
    for sampler in range(1, 9):
        lines += [
            f"vs{sampler} s{sampler}_source 0 pwl({sources[sampler]})",
            f"rs{sampler} s{sampler}_source s{sampler} {SAMPLER_OHMS}",
            f"cw_s{sampler} s{sampler} vss 10f",
        ]
    ports = " ".join([f"s{k}" for k in range(1, 9)] + [f"t{k}" for k in range(1, 9)] + [f"d{i}" for i in range(16)])
    lines += ["", "* DEVICE UNDER TEST", f"xdemux {ports} clk250 vdd_demux vss demux", "", "* LOGIC INPUTS",
              "* flop data inputs and the clock tree root buffer"]
    for bit in range(16):
        lines.append(f"xlogic{bit} d{bit} logic{bit} vdd vss bench_inverter wn=0.42 wp=0.64")
    lines += ["xlogic_clock clk250 logic_clock vdd vss bench_inverter wn=2 wp=4", "",
              f".tran 5p {stop_ns}n 0 {MAX_STEP_PS}p", ".control", "run",
              f"wrdata {data_file} " + " ".join(vectors), ".endc"]
    return "\n".join(lines) + "\n"


def stand_in_delays(time, waves, vdd):
    """Delays (ns) of the stand-ins from TAP_PROBE_CHANGES waveforms, times in ns.

    Each tap from its source's rising edge in period 1 to its pin's next rise; the sampler output
    path from its source edge to its pin's crossing, by the level it moves towards.
    """
    delay = {}
    for tap in range(1, 9):
        rises = crossings(time, waves[f"t{tap}"], vdd / 2, rising=True)
        # from just before the period 1 source edge
        rises = rises[rises > tap_source_ns(tap, 1) - 0.1]
        if rises.size == 0:
            raise MeasurementError(f"tap {tap} never rose")
        delay[tap] = rises[0] - tap_source_ns(tap, 1)
    rises = crossings(time, waves["s1"], vdd / 2, rising=True)
    falls = crossings(time, waves["s1"], vdd / 2, rising=False)
    if rises.size != 1 or falls.size != 1:
        raise MeasurementError("sampler stand-in did not switch once each way")
    (rise_ns, _), (fall_ns, _) = TAP_PROBE_CHANGES
    return delay, {1: rises[0] - rise_ns, 0: falls[0] - fall_ns}


def tap_delays(ctx):
    """Source-to-pin delay of every tap buffer stand-in, and of the sampler output path by level (ns)."""
    sources = {k: pwl(TAP_PROBE_CHANGES, ctx.vdd, 0) for k in range(1, 9)}
    vectors = [f"v(t{tap})" for tap in range(1, 9)] + ["v(s1)"]
    run(ctx, "demux_taps", deck(ctx.vdd, sources, 8.0, vectors, "demux_taps.dat"))
    waves = read_wrdata(ctx.dir / "demux_taps.dat", [f"t{tap}" for tap in range(1, 9)] + ["s1"])
    return stand_in_delays(waves["time"] * 1e9, waves, ctx.vdd)


def simulate(ctx, name, samples, delay, path_delay, window):
    sources = {k: pwl(sampler_changes(samples, k, delay, path_delay, window), ctx.vdd, 0) for k in range(1, 9)}
    groups = list(RANK1.values()) + list(INTERNAL.values())
    internal = sorted({node for data, clock in groups for node in data + [clock]})
    names = ([f"t{k}" for k in range(1, 9)] + [f"s{k}" for k in range(1, 9)] + [f"d{i}" for i in range(16)]
             + ["clk250"] + internal)
    vectors = [f"v({node})" for node in names] + ["i(vdemux)"]
    stop_ns = tap_source_ns(1, SIMULATED_PERIODS)
    run(ctx, name, deck(ctx.vdd, sources, stop_ns, vectors, f"{name}.dat"))
    waves = read_wrdata(ctx.dir / f"{name}.dat", names + ["supply"])
    waves["time"] = waves["time"] * 1e9
    return waves


def outputs(waves):
    return np.array([waves[f"d{i}"] for i in range(16)])


def main():
    ctx = Context()
    # Its runs are among the longest after the lane's, and signoff starts this bench late (its rows
    # come after the specification's), so they take free ngspice slots ahead of the queued seeds of
    # the delay-line bench rather than end the whole run.
    ctx.urgent = True
    vdd = ctx.vdd
    samples = np.array(prbs7(PERIODS * 8)).reshape(PERIODS, 8)
    delay, path_delay = tap_delays(ctx)

    # NORMAL SAMPLES
    waves = simulate(ctx, "demux_normal", samples, delay, path_delay, window=False)
    time = waves["time"]
    words = sample_words(time, waves["clk250"], outputs(waves), vdd, start=START_NS)
    errors, first = word_errors(words, samples)
    launch_min, launch_max = launch_delays(time, waves["clk250"], outputs(waves), vdd, START_NS)
    glitch = launch_glitch(time, waves["clk250"], outputs(waves), vdd, START_NS)
    stop = time[-1] - PERIOD_NS
    gaps = {name: capture_gaps(time, waves[clock], [waves[node] for node in data], vdd, START_NS, stop)
            for name, (data, clock) in {**RANK1, **INTERNAL}.items()}
    internal_margin = min(min(gaps[name]) for name in INTERNAL)
    cycles = int((time[-1] - START_NS) // (2 * PERIOD_NS))
    span = (time >= START_NS) & (time <= START_NS + cycles * 2 * PERIOD_NS)
    current = np.trapezoid(-waves["supply"][span], time[span]) / (cycles * 2 * PERIOD_NS)

    # CAPTURE WINDOW
    # Every sample holds only 0.2 ns either side of its rank 1 edge, the complement elsewhere.
    window = simulate(ctx, "demux_window", samples, delay, path_delay, window=True)
    window_words = sample_words(window["time"], window["clk250"], outputs(window), vdd, start=START_NS)
    window_errors, window_first = word_errors(window_words, samples)
    window_setup, window_hold = np.inf, np.inf
    for data, clock in PIN_CAPTURES.values():
        setup, hold = capture_gaps(window["time"], window[clock], [window[node] for node in data],
                                   vdd, START_NS, window["time"][-1] - PERIOD_NS)
        window_setup, window_hold = min(window_setup, setup), min(window_hold, hold)

    print(f"words = {words.shape[0]}")
    print(f"bits = {words.size}")
    print(f"errors = {errors}")
    print(f"first_period = {first}")
    print(f"window_words = {window_words.shape[0]}")
    print(f"window_errors = {window_errors}")
    print(f"window_first_period = {window_first}")
    print(f"window_setup_ns = {window_setup:.4f}")
    print(f"window_hold_ns = {window_hold:.4f}")
    for name, (setup, hold) in gaps.items():
        print(f"{name}_setup_ns = {setup:.4f}")
        print(f"{name}_hold_ns = {hold:.4f}")
    print(f"internal_margin_ns = {internal_margin:.4f}")
    print(f"launch_min_ns = {launch_min:.4f}")
    print(f"launch_max_ns = {launch_max:.4f}")
    print(f"capture_margin_ns = {capture_margin(launch_min, launch_max, CLK250_HALF_NS):.4f}")
    print(f"launch_glitch_v = {glitch:.4f}")
    print(f"power_mw = {current * vdd * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"demux bench failed: {error}", file=sys.stderr)
        sys.exit(1)
