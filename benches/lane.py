import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import sources, spacing, spice, words
from benches.edges import crossings
from model import prbs, rotator_map
from benches.eye_measure import measure as measure_eye

UI = 500e-12
PERIOD = 2e-9
LANE_BITS = 360
SETTLE = 40e-9
TX_START = 1e-9
STEP = 10e-12
# Whole-lane runs at 20 ps against 10 ps (tt, board trace, 360 bits): the same 280 data bits, one edge
# sample of 280 changed, spacings within 1.3 ps, supply power within 0.04 %, for 27 % less CPU.
LANE_STEP = 20e-12
CHANNELS = {
    "long": {"subckt": "channel_long", "long": 1},
    "short": {"subckt": "channel_short", "long": 0},
}
INCLUDES = ("circuits/lane.spice", "channels/long.spice", "channels/short.spice", "channels/pad.spice",
            "channels/die_phases.spice")
LANE_PORTS = (["pad_p", "pad_n"] + [f"ph{k}" for k in range(8)] + [f"sa{k}" for k in range(4)]
              + [f"sb{k}" for k in range(4)] + [f"w{k}" for k in range(13)] + [f"code{k}" for k in range(8)]
              + ["long"] + [f"d{k}" for k in range(16)] + ["clk250", "pd_fine", "pd_coarse", "t9_div", "vdd", "vss"])


def controls(levels, vdd):
    """Static control inputs as sources behind 1 kOhm, as the logic's drivers would hold them."""
    lines = []
    for net, level in levels.items():
        lines.append(f"vctl_{net} ctl_{net} 0 {vdd if level else 0}")
        lines.append(f"rctl_{net} ctl_{net} {net} 1k")
    return "\n".join(lines) + "\n"


def rotator_levels(code):
    select_a, select_b, weights = rotator_map.rotator_map(code)
    levels = {f"sa{k}": select_a[k] for k in range(4)}
    levels.update({f"sb{k}": select_b[k] for k in range(4)})
    levels.update({f"w{k}": weights[k] for k in range(13)})
    return levels


def code_levels(code):
    return {f"code{k}": (code >> k) & 1 for k in range(8)}


def lane_instance():
    return "xlane " + " ".join(LANE_PORTS) + " lane\n"


def front_end(ctx, name, channel, bits):
    """Transmitter, channel and pads into pad_p/pad_n."""
    return ("".join(f".include {spice.ROOT / path}\n" for path in INCLUDES)
            + sources.transmitter("tx", bits, "txp", "txn", TX_START)
            + f"xchannel txp txn pad_p pad_n {CHANNELS[channel]['subckt']}\n"
            + "xpad pad_p pad_n pad_load\n"
            + f"vdd vdd 0 {ctx.vdd}\nvss vss 0 0\nvclean vclean 0 {ctx.vdd}\n"
            + "xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vclean die_phases\n")


# CODES FOR THIS CORNER

def joined_lines(text):
    """Lines of a netlist with each '+' continuation joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def without_demux(text):
    """The lane top as subckt lane_front: the demux gives way to copies of its input inverters.

    The pulse runs need the samplers' kickback on the CTLE output and their clocks from the real
    rotator and delay line, not the demux behind them. Each sampler output and each tap keeps the
    demux's input inverter and what that inverter drives next, so both see their real load.
    """
    lines = joined_lines(text)
    out, found = [], 0
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            line = " ".join(["lane_front" if index == 1 else token for index, token in enumerate(tokens)])
        elif tokens and tokens[0].lower() == ".ends":
            line = ".ends lane_front"
        elif tokens and tokens[0].lower().startswith("x") and tokens[-1] == "demux":
            if len(tokens) != 37:
                raise ValueError(f"demux instance {tokens[0]} has {len(tokens) - 2} ports, expected 35")
            found += 1
            samples, taps, vdd, vss = tokens[1:9], tokens[9:17], tokens[-3], tokens[-2]
            out.append("* DEMUX STAND-INS")
            out.append("* copies of the demux's sample and tap input inverters and their next stages")
            for index, (sample, tap) in enumerate(zip(samples, taps), start=1):
                out.append(f"xsample{index} {sample} sample{index}b {vdd} {vss} demux_inverter_small")
                out.append(f"xdelay{index} sample{index}b sample{index} {vdd} {vss} demux_inverter_delay")
                out.append(f"xtap{index} {tap} tap{index}b {vdd} {vss} demux_inverter_small")
            out.append(f"xclock4 tap4b clock4 {vdd} {vss} demux_inverter_large")
            out.append(f"xclock8 tap8b clock8 {vdd} {vss} demux_inverter_large")
            continue
        out.append(line)
    if found != 1:
        raise ValueError(f"{found} demux instances in the lane top, expected one")
    return "\n".join(out) + "\n"


def pulse_response(ctx, channel, front):
    """Differential response at the sampler inputs to one isolated bit, from its launch.

    The deck is the lane less its demux (lane_front, from without_demux). Against the whole-lane
    deck (bench lane, tt, both channels) the CTLE output stayed within 0.14 mV and every figure
    came out the same: centre_long_ps 1764.0, centre_short_ps 626.0, pulse_eye_long_ui 0.778,
    pulse_eye_short_ui 0.878, rot_code_long 53, rot_code_short 98; about 45 s of CPU a channel
    against 100 s. The samplers' kickback moves the centre by several ps, so their clocks come
    from the real rotator and delay line: the die phases through tap-buffer copies gave
    centre_short_ps 671.5 and pulse_eye_short_ui 0.672 at tt, since the taps at code 128 lie
    about 226 ps apart.
    """
    lead = 24
    bits = [0] * lead + [1] + [0] * 24
    body = (front_end(ctx, "pulse", channel, bits)
            + f".include {front}\n"
            + controls({"long": CHANNELS[channel]["long"]} | rotator_levels(0) | code_levels(128), ctx.vdd)
            + lane_instance().replace(" lane\n", " lane_front\n")
            + f".tran {STEP} {TX_START + len(bits) * UI}\n.options interp\n.control\nrun\n"
            + f"wrdata pulse_{channel}.txt v(xlane.outp)-v(xlane.outn)\nquit\n.endc\n")
    spice.run(ctx, f"pulse_{channel}", body)
    wave = spice.read_wrdata(ctx.dir / f"pulse_{channel}.txt", ["diff"])
    time, diff = wave["time"], wave["diff"]
    launch = TX_START + lead * UI
    quiet = (time > launch - 4 * UI) & (time < launch)
    if not np.any(quiet):
        raise spice.SimulationError("pulse run too short to read its baseline")
    low = np.median(diff[quiet])
    after = time >= launch
    return time[after] - launch, diff[after] - low, low


def eye_centre(time, pulse, low, bits, settle_bits=20):
    """Middle of the open span at 0 V of the eye that PULSE gives by superposition, as a delay from bit start."""
    grid = np.arange(0.0, len(bits) * UI + time[-1], STEP)
    wave = np.full(grid.size, low)
    for index, bit in enumerate(bits):
        if bit:
            wave += np.interp(grid - index * UI, time, pulse, left=0.0, right=0.0)
    eye = measure_eye(grid, wave, bits, UI, settle_bits=settle_bits, max_delay=time[-1] - UI)
    open_at_zero = (eye.upper > 0) & (eye.lower < 0)
    if not np.any(open_at_zero):
        raise ValueError("the pulse response gives a closed eye")
    runs = np.flatnonzero(np.diff(np.concatenate(([0], open_at_zero.astype(int), [0]))))
    starts, stops = runs[0::2], runs[1::2]
    widest = int(np.argmax(stops - starts))
    centre = 0.5 * (eye.phases[starts[widest]] + eye.phases[stops[widest] - 1])
    return centre, eye


def circular_mean(values, period):
    angle = 2 * np.pi * np.asarray(values) / period
    return np.mod(np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi), period)


def circular_distance(a, b, period):
    d = np.mod(np.asarray(a) - b, period)
    return np.minimum(d, period - d)


def aperture_deck(ctx, offsets):
    """One sampler clocked through a tap buffer; the input flips OFFSETS after each clock source edge."""
    level = 0.05
    points, sign, cycles = [(0.0, -level)], -1.0, []
    for index, offset in enumerate(offsets):
        edge = (index + 1) * PERIOD + offset
        points += [(edge - 25e-12, sign * level), (edge + 25e-12, -sign * level)]
        sign = -sign
        cycles.append(edge - offset)
    positive = " ".join(f"{t * 1e12:.2f}p {1.1 + v / 2:.4f}" for t, v in points)
    negative = " ".join(f"{t * 1e12:.2f}p {1.1 - v / 2:.4f}" for t, v in points)
    stop = (len(offsets) + 1.5) * PERIOD
    return (f"vdd vdd 0 {ctx.vdd}\n"
            + sources.clock_source("clock_rot", "vdd", PERIOD - 50e-12, 100e-12)
            + "xtap_sense clock_rot clock_tap vdd 0 delayline_sense\nxtap_driver clock_tap clk vdd 0 delayline_driver\n"
            f"vinp inp_source 0 pwl({positive})\nvinn inn_source 0 pwl({negative})\n"
            "rinp inp_source inp 500\nrinn inn_source inn 500\ncw_inp inp 0 40f\ncw_inn inn 0 40f\n"
            "xdut inp inn clk q qb vdd 0 sampler\n"
            "xload_p qload q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
            "xload_n qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n"
            f".tran 5p {stop}\n.options interp method=gear\n"
            ".control\nrun\nwrdata aperture.txt v(clk) v(q)\nquit\n.endc\n")


def aperture_from(time, clock, q, offsets, vdd):
    """Delay from the clock's half-swing crossing to the instant the sampler takes its input.

    Cycle n flips the input OFFSETS[n] after its source edge. The sampler reads the new level when
    the flip comes before its sampling instant and the old level after it.
    """
    clock_edges = crossings(time, clock, vdd / 2)
    if clock_edges.size < len(offsets):
        raise ValueError(f"{clock_edges.size} clock edges for {len(offsets)} cycles")
    flips, took_new = [], []
    for index, offset in enumerate(offsets):
        edge = clock_edges[index]
        flip = (index + 1) * PERIOD + offset
        decided = np.interp(edge + 0.9e-9, time, q) > vdd / 2
        new_level_high = index % 2 == 0
        flips.append(flip - edge)
        took_new.append(decided == new_level_high)
    flips, took_new = np.array(flips), np.array(took_new)
    order = np.argsort(flips)
    flips, took_new = flips[order], took_new[order]
    if not took_new[0] or took_new[-1]:
        raise ValueError("the sweep does not bracket the sampling instant")
    boundary = np.flatnonzero(took_new[:-1] & ~took_new[1:])
    if boundary.size != 1 or took_new[boundary[0] + 1:].any() or not took_new[:boundary[0] + 1].all():
        raise ValueError("the sampler's decisions do not change once across the sweep")
    index = boundary[0]
    return 0.5 * (flips[index] + flips[index + 1])


def sampler_aperture(ctx):
    offsets = np.arange(-150e-12, 251e-12, 10e-12)
    spice.run(ctx, "aperture", aperture_deck(ctx, offsets))
    wave = spice.read_wrdata(ctx.dir / "aperture.txt", ["clk", "q"])
    return aperture_from(wave["time"], wave["clk"], wave["q"], offsets, ctx.vdd)


def choose_code(phases, base_time, base_code, target):
    """Rotator code whose data-tap edge, folded into one UI, lies nearest TARGET."""
    phases = np.asarray(phases, dtype=float)
    times = base_time + (phases - phases[base_code])
    error = circular_distance(times, target, UI)
    return int(np.argmin(error)), float(np.min(error))


# WHOLE LANE

def phase_drive(start, stop):
    """Control lines: the average power that the die-phase drivers draw to drive the lane's ph0..ph7.

    Each die phase is a source on the clean supply behind 200 ohm. A CMOS phase buffer draws supply
    current only while it pulls its output up, so the drive power is the clean supply times the
    positive part of the current into each phase input, about C V^2 f a phase.
    """
    currents = [f"(v(xphases.s{k})-v(ph{k}))/200" for k in range(8)]
    terms = " + ".join(f"({current} + abs({current}))/2" for current in currents)
    return (f"let phase_drive = v(vclean)*({terms})\n"
            f"meas tran phase_drive_power avg phase_drive from={start} to={stop}\n")


def lane_deck(ctx, channel, bits, rot_code, dl_code, split=None):
    """Whole-lane PRBS deck. SPLIT, the path of lane_split and its kinds, gives each kind of block a supply of its own."""
    stop = TX_START + len(bits) * UI
    outputs = " ".join(f"v(d{k})" for k in range(16))
    taps = " ".join(f"v(xlane.t{k})" for k in range(1, 9))
    if split:
        path, kinds = split
        supplies = f".include {path}\n" + "".join(f"vsup_{kind} vdd_{kind} 0 {ctx.vdd}\n" for kind in kinds)
        instance = lane_instance().replace(" lane\n", "".join(f" vdd_{kind}" for kind in kinds) + " lane_split\n")
        meas = ("let supply_total = " + " + ".join(f"i(vsup_{kind})" for kind in kinds) + "\n"
                + f"meas tran supply avg supply_total from={SETTLE} to={stop}\n"
                + "".join(f"meas tran supply_{kind} avg i(vsup_{kind}) from={SETTLE} to={stop}\n" for kind in kinds))
    else:
        supplies, instance = "", lane_instance()
        meas = f"meas tran supply avg i(vdd) from={SETTLE} to={stop}\n"
    body = (front_end(ctx, f"lane_{channel}", channel, bits)
            + supplies
            + controls({"long": CHANNELS[channel]["long"]} | rotator_levels(rot_code) | code_levels(dl_code), ctx.vdd)
            + instance
            + f".tran {LANE_STEP} {stop}\n.options interp\n.control\nrun\n"
            + meas
            + phase_drive(SETTLE, stop)
            + f"wrdata lane_{channel}.txt v(clk250) {outputs}\n"
            + f"wrdata lane_{channel}_taps.txt {taps}\nquit\n.endc\n")
    return body


def lane_spacings(time, taps, vdd, start):
    """Mean of each of the eight spacings (t8 to the next t1 last) over every whole period after START, in s."""
    edges = [crossings(time, wave, vdd / 2) for wave in taps]
    rows = []
    while True:
        try:
            times = spacing.tap_times(edges, start)
        except ValueError:
            break
        rows.append(np.diff(times))
        start = times[-1]
    if len(rows) < 2:
        raise ValueError(f"{len(rows)} whole clock periods in the lane run, need two or more")
    return np.mean(rows, axis=0)


def compare(ctx, channel, bits):
    """Errors, bits compared, edge-vote balance and the eight tap spacings of one lane run."""
    names = ["clk250"] + [f"d{k}" for k in range(16)]
    wave = spice.read_wrdata(ctx.dir / f"lane_{channel}.txt", names)
    outputs = np.array([wave[f"d{k}"] for k in range(16)])
    read = words.sample_words(wave["time"], wave["clk250"], outputs, ctx.vdd, start=SETTLE)
    data, edges = words.split_samples(read)
    errors, compared, _ = prbs.check(bits, list(data))
    if compared != len(data):
        raise ValueError(f"lane_{channel}: {compared} of {len(data)} received bits compared")
    balance, early, late = words.vote_balance(data, edges)
    tap_names = [f"t{k}" for k in range(1, 9)]
    taps = spice.read_wrdata(ctx.dir / f"lane_{channel}_taps.txt", tap_names)
    spacings = lane_spacings(taps["time"], [taps[name] for name in tap_names], ctx.vdd, SETTLE)
    return errors, compared, balance, spacings


def split_supplies(text):
    """The lane top as subckt lane_split, each kind of block on a supply port of its own (vdd_KIND, added last)."""
    lines = joined_lines(text)
    out, kinds, header = [], [], None
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            header = len(out)
            line = " ".join(["lane_split" if index == 1 else token for index, token in enumerate(tokens)])
        elif tokens and tokens[0].lower().startswith("x"):
            kind = tokens[-1]
            if "vdd" not in tokens[1:-1]:
                raise ValueError(f"block {tokens[0]} has no vdd port")
            tokens = [tokens[0]] + [f"vdd_{kind}" if t == "vdd" else t for t in tokens[1:-1]] + [kind]
            line = " ".join(tokens)
            if kind not in kinds:
                kinds.append(kind)
        elif tokens and tokens[0].lower() == ".ends":
            line = ".ends lane_split"
        out.append(line)
    if header is None or not kinds:
        raise ValueError("no subckt or no block found in the lane top")
    out[header] += "".join(f" vdd_{kind}" for kind in kinds)
    return "\n".join(out) + "\n", kinds


def power_by_block(values, kinds, vdd):
    """Supply power of each kind of block, and the die phases' drive, from a split lane run's measures, in W."""
    missing = [f"supply_{kind}" for kind in kinds if f"supply_{kind}" not in values]
    missing += [] if "phase_drive_power" in values else ["phase_drive_power"]
    if missing or not kinds:
        raise spice.SimulationError("split lane run lacks " + ", ".join(missing or ["its kinds of block"]))
    power = {kind: -values[f"supply_{kind}"] * vdd for kind in kinds}
    power["phase_drive"] = values["phase_drive_power"]
    return power


def clock_plan(ctx):
    """Delay-line code from its own detectors, and the data taps' mean phase in one UI at rotator code 0.

    The delay line's sample runs with the rotator, the eight samplers and the demux on it, as in the
    lane, and gives the rising edges of t1..t8 against the die phases, which start as the lane's do.
    """
    from benches import delayline

    result = delayline.sample(ctx, "clock")
    edges = np.asarray(result.edges, dtype=float)
    data = edges[:, [index - 1 for index in words.DATA_TAPS]]
    return result.code, circular_mean(np.mod(data.ravel(), UI), UI)


def main():
    ctx = spice.Context()
    # the longest chain of the whole run: its decks take free ngspice slots first
    ctx.urgent = True
    from benches import rotator

    # PULSE DECK TOP
    front = ctx.dir / "lane_front.spice"
    front.write_text(without_demux((spice.ROOT / "circuits/lane.spice").read_text()))

    # BLOCK RUNS SIDE BY SIDE
    # Each ngspice run of the lane holds close to 1 GB; the machine's slots (one run a core) bound them.
    with ThreadPoolExecutor(max_workers=5) as pool:
        clock = pool.submit(clock_plan, ctx)
        table = pool.submit(rotator.phase_table, ctx)
        sampler = pool.submit(sampler_aperture, ctx)
        pulses = {channel: pool.submit(pulse_response, ctx, channel, front) for channel in CHANNELS}
        dl_code, base = clock.result()
        phases = np.asarray(table.result()) * 1e-12
        aperture = sampler.result()
        responses = {channel: job.result() for channel, job in pulses.items()}
    print(f"dl_code = {dl_code}")
    print(f"aperture_ps = {aperture * 1e12:.1f}")

    # CODES
    plan = {}
    for channel in CHANNELS:
        time, pulse, low = responses[channel]
        centre, eye = eye_centre(time, pulse, low, prbs.prbs7(147))
        target = np.mod(TX_START + centre - aperture, UI)
        code, miss = choose_code(phases, base, 0, target)
        plan[channel] = code
        print(f"centre_{channel}_ps = {centre * 1e12:.1f}")
        print(f"pulse_eye_{channel}_ui = {eye.width:.3f}")
        print(f"rot_code_{channel} = {code}")
        print(f"rot_miss_{channel}_ps = {miss * 1e12:.1f}")

    # WHOLE LANE
    bits = prbs.prbs7(LANE_BITS)
    # POWER BY BLOCK
    # At tt the long run gives each kind of block a supply of its own. With KLU it ran through
    # (bench lane, tt) with its other figures unchanged; over its 282 bits after SETTLE the kinds
    # moved by at most 0.018 mW from the former 80-bit run's last 32 UI, and they now add up to power_long_mw.
    split = {}
    if ctx.corner == "tt":
        text, kinds = split_supplies((spice.ROOT / "circuits/lane.spice").read_text())
        (ctx.dir / "lane_split.spice").write_text(text)
        split["long"] = (ctx.dir / "lane_split.spice", kinds)
    before = spice.cpu_seconds()
    jobs = {channel: spice.start(ctx, f"lane_{channel}",
                                 lane_deck(ctx, channel, bits, plan[channel], dl_code, split.get(channel)))
            for channel in CHANNELS}
    simulated = 2 * LANE_BITS
    logs = {channel: spice.finish(job) for channel, job in jobs.items()}
    lane_cpu = spice.cpu_seconds() - before

    total_errors = total_bits = 0
    power = []
    for channel in CHANNELS:
        errors, compared, balance, spacings = compare(ctx, channel, bits)
        total_errors += errors
        total_bits += compared
        values = spice.measures(logs[channel])
        if "supply" not in values or "phase_drive_power" not in values:
            raise spice.SimulationError(f"lane_{channel}.log lacks the supply or phase-drive measure")
        lane_power = -values["supply"] * ctx.vdd
        drive = values["phase_drive_power"]
        power.append(lane_power + drive)
        print(f"errors_{channel} = {errors}")
        print(f"bits_{channel} = {compared}")
        print(f"vote_balance_{channel} = {balance:.3f}")
        print(f"power_{channel}_mw = {lane_power * 1e3:.3f}")
        print(f"phase_drive_{channel}_mw = {drive * 1e3:.3f}")
        print(f"spacings_{channel}_ps = " + " ".join(f"{value * 1e12:.1f}" for value in spacings), file=sys.stderr)
        for index, value in enumerate(spacings, start=1):
            print(f"spacing_{channel}_{index}_ps = {value * 1e12:.2f}")
        print(f"spacing_error_{channel}_ps = {spacing.worst_error(spacings) * 1e12:.2f}")

    if ctx.corner == "tt":
        kinds = split["long"][1]
        for kind, watts in power_by_block(spice.measures(logs["long"]), kinds, ctx.vdd).items():
            print(f"power_{kind}_mw = {watts * 1e3:.3f}")

    print(f"prbs_errors = {total_errors}")
    print(f"prbs_bits = {total_bits}")
    print(f"energy_pj = {np.mean(power) / 2e9 * 1e12:.3f}")
    print(f"cpu_s_per_bit = {lane_cpu / simulated:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
