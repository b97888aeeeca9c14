import argparse
import sys

import numpy as np

from benches import sources, spacing, spice, words
from benches.edges import crossings
from benches.eye_measure import measure as measure_eye
from model import prbs, rotator_map

UI = 500e-12
PERIOD = 2e-9
LANE_BITS = 360
SETTLE = 40e-9
TX_START = 1e-9
# Whole-lane runs at 20 ps against 10 ps (tt, board trace, 360 bits): the same 280 data bits, one edge
# sample of 280 changed, spacings within 1.3 ps, supply power within 0.04 %, for 27 % less CPU.
LANE_STEP = 20e-12
CHANNELS = {"long": "channel_long", "short": "channel_short"}  # board trace and package route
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
            + f"xchannel txp txn pad_p pad_n {CHANNELS[channel]}\n"
            + "xpad pad_p pad_n pad_load\n"
            + f"vdd vdd 0 {ctx.vdd}\nvss vss 0 0\nvclean vclean 0 {ctx.vdd}\n"
            + "xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vclean die_phases\n")


# LANE TOP LESS ITS DEMUX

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


# SAMPLER APERTURE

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


def lane_deck(ctx, channel, bits, rot_code, dl_code, long_mode, split=None):
    """Whole-lane PRBS deck at the given codes and CTLE mode. SPLIT, the path of lane_split and its kinds,
    gives each kind of block a supply of its own."""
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
            + controls({"long": int(long_mode)} | rotator_levels(rot_code) | code_levels(dl_code), ctx.vdd)
            + instance
            + f".tran {LANE_STEP} {stop}\n.options interp\n.control\nrun\n"
            + meas
            + phase_drive(SETTLE, stop)
            + f"wrdata lane_{channel}.txt v(clk250) {outputs}\n"
            + f"wrdata lane_{channel}_taps.txt {taps}\n"
            + f"wrdata lane_{channel}_eye.txt v(xlane.outp)-v(xlane.outn)\nquit\n.endc\n")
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


# MODEL AGAINST TRANSISTORS
# Both eyes are taken at the sampler inputs over the same bits, from SETTLE to the end of the run less
# the latency that the eye search needs.
EYE_SETTLE_BITS = int(np.ceil((SETTLE - TX_START) / UI))
EYE_LATENCY_BITS = 8
# Crossings closer than this are one crossing that the samplers' kickback split.
MERGE = 100e-12
EDGE_TAPS = (2, 4, 6, 8)


def eye_bits(bits):
    """The bits that an eye over a lane run compares, and how many lead them."""
    end = len(bits) - EYE_LATENCY_BITS
    if end - EYE_SETTLE_BITS < 16:
        raise ValueError(f"{len(bits)} bits leave too few to compare after {EYE_SETTLE_BITS} settling bits")
    return list(bits[:end]), EYE_SETTLE_BITS


def lane_eye(time, diff, bits):
    """Eye of DIFF(TIME), the sampler inputs of a run whose bits start at TX_START."""
    compared, settle = eye_bits(bits)
    return measure_eye(np.asarray(time) - TX_START, diff, compared, UI, settle_bits=settle,
                       max_delay=(EYE_LATENCY_BITS - 1) * UI)


def gap_pct(model, transistor):
    """|model - transistor| / transistor in %; the transistors' figure must be positive."""
    if not transistor > 0 or not np.isfinite(model):
        raise ValueError(f"no gap against a transistor figure of {transistor!r} and a model figure of {model!r}")
    return abs(model - transistor) / transistor * 100


def worst(values):
    """The key of the largest value, and that value; the earlier key of equal ones."""
    if not values:
        raise ValueError("no channel to compare")
    key = max(values, key=lambda each: values[each])
    return key, values[key]


def data_crossings(time, diff, start, stop, merge=MERGE):
    """Zero crossings of DIFF between START and STOP, both ways, those closer than MERGE taken as their middle."""
    found = np.sort(np.concatenate((crossings(time, diff, 0.0), crossings(time, diff, 0.0, rising=False))))
    found = found[(found >= start) & (found < stop)]
    if found.size == 0:
        raise ValueError("the waveform does not cross zero in the window")
    groups = np.split(found, np.flatnonzero(np.diff(found) > merge) + 1)
    return np.array([0.5 * (group[0] + group[-1]) for group in groups])


def fold(values, period=UI):
    """VALUES folded into [-PERIOD/2, PERIOD/2)."""
    return np.mod(np.asarray(values, dtype=float) + period / 2, period) - period / 2


def crossing_offset(crossing_times, clock_edges, period=UI):
    """Signed median of each crossing less the nearest clock edge, folded into one PERIOD.

    The offsets are first folded about their circular mean, so that a median near half a period does not
    split into two ends.
    """
    crossing_times = np.asarray(crossing_times, dtype=float)
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    if crossing_times.size == 0 or clock_edges.size < 2:
        raise ValueError("no crossings or too few clock edges")
    if crossing_times.min() < clock_edges[0] - period or crossing_times.max() > clock_edges[-1] + period:
        raise ValueError("crossings lie outside the clock edges given")
    index = np.clip(np.searchsorted(clock_edges, crossing_times), 1, clock_edges.size - 1)
    before, after = clock_edges[index - 1], clock_edges[index]
    nearest = np.where(crossing_times - before < after - crossing_times, before, after)
    offsets = crossing_times - nearest
    centre = np.angle(np.mean(np.exp(2j * np.pi * offsets / period))) * period / (2 * np.pi)
    return float(fold(np.median(centre + fold(offsets - centre, period)), period))


def edge_clocks(time, taps, vdd, start):
    """Rising half-swing crossings of the edge taps (t2, t4, t6, t8) after START, sorted."""
    edges = np.concatenate([crossings(time, taps[tap - 1], vdd / 2) for tap in EDGE_TAPS])
    edges = np.sort(edges[edges >= start])
    if edges.size < 8:
        raise ValueError(f"{edges.size} edge-tap rises after {start:.3g} s")
    return edges


def model_clocks(taps, start, stop, origin=None, period=PERIOD):
    """The model's edge-tap rises (t2, t4, t6, t8) from START to STOP, TAPS being t1..t8's rises after ph0's."""
    from model.clock import DIE_ORIGIN

    taps = np.asarray(taps, dtype=float)
    if taps.shape != (8,) or not np.all(np.isfinite(taps)):
        raise ValueError("the model's taps must be eight finite times")
    origin = DIE_ORIGIN if origin is None else origin
    periods = np.arange(np.floor((start - origin - taps.max()) / period) - 1, np.ceil((stop - origin) / period) + 1)
    edges = (origin + periods[:, None] * period + taps[[tap - 1 for tap in EDGE_TAPS]][None, :]).ravel()
    return np.sort(edges[(edges >= start - period) & (edges < stop + period)])


def model_agreement(ctx, figures, trained, channel, bits):
    """The model's eye and data crossing against the transistors', for one channel's run at the trained codes."""
    from model.channel import waveform

    wave = spice.read_wrdata(ctx.dir / f"lane_{channel}_eye.txt", ["diff"])
    time, diff = wave["time"], wave["diff"]
    pulse = figures.pulse.pulses[(channel, trained.mode)]
    model = waveform(pulse, figures.pulse.ui, bits, time, start=TX_START)
    transistor_eye, model_eye = lane_eye(time, diff, bits), lane_eye(time, model, bits)

    tap_names = [f"t{k}" for k in range(1, 9)]
    taps = spice.read_wrdata(ctx.dir / f"lane_{channel}_taps.txt", tap_names)
    stop = time[-1] - UI
    transistor = crossing_offset(data_crossings(time, diff, SETTLE, stop),
                                 edge_clocks(taps["time"], [taps[name] for name in tap_names], ctx.vdd, SETTLE - UI))
    modelled = crossing_offset(data_crossings(time, model, SETTLE, stop), model_clocks(trained.taps, SETTLE, stop))
    return {
        "height_mv": transistor_eye.height * 1e3, "model_height_mv": model_eye.height * 1e3,
        "width_ui": transistor_eye.width, "model_width_ui": model_eye.width,
        "height_gap_pct": gap_pct(model_eye.height, transistor_eye.height),
        "width_gap_pct": gap_pct(model_eye.width, transistor_eye.width),
        "crossing_ps": transistor * 1e12, "model_crossing_ps": modelled * 1e12,
        "crossing_gap_ps": float(fold(modelled - transistor)) * 1e12,
    }


# HAND-OFF

def handoff(ctx, figures):
    """The logic's codes and mode for each channel, trained on the model of FIGURES; prints them."""
    from benches import training

    before = spice.cpu_seconds()
    trained = training.handoff(ctx.dir / "training", figures, tuple(CHANNELS))
    cpu = spice.cpu_seconds() - before
    codes = {channel: trained[channel].dl_code for channel in CHANNELS}
    if len(set(codes.values())) == 1:
        print(f"dl_code = {codes['long']}")
    for channel in CHANNELS:
        result = trained[channel]
        print(f"dl_code_{channel} = {result.dl_code}")
        if result.ready:
            print(f"rot_code_{channel} = {result.rot_code}")
            print(f"mode_{channel} = {int(result.ctle_long)}")
            print(f"bringup_{channel}_us = {result.bringup_us:.3f}")
        print(f"{channel} channel: {'READY' if result.ready else 'not READY'}, CTLE {result.mode} mode, "
              f"fail reason {result.fail_reason}, calibration fail code {result.cal_fail_code}, "
              f"{result.ready_words} words in READY, rotator codes {dict(sorted(result.histogram.items()))}",
              file=sys.stderr)
        for remark in result.remarks:
            print(f"{channel} channel, logic bench check: {remark}", file=sys.stderr)
    print(f"cpu_training_s = {cpu:.1f}")
    missing = [channel for channel in CHANNELS if not trained[channel].ready]
    if missing:
        raise ValueError("the logic did not reach READY on the model for the " + " and ".join(missing) + " channel")
    return trained


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.lane")
    parser.add_argument("--model-only", action="store_true", help="stop after the hand-off of the logic's codes")
    options = parser.parse_args(argv)
    ctx = spice.Context()
    # the longest chain of the whole run: its decks take free ngspice slots first
    ctx.urgent = True
    from benches import blocks

    # BLOCKS AT THIS CORNER, THEN THE LOGIC ON THE MODEL
    figures, cpu, notes = blocks.measure_parts(ctx)
    for line in blocks.summary(figures, cpu, notes):
        print(line)
    trained = handoff(ctx, figures)
    if options.model_only:
        return

    # WHOLE LANE AT THE LOGIC'S CODES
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
                                 lane_deck(ctx, channel, bits, trained[channel].rot_code, trained[channel].dl_code,
                                           trained[channel].ctle_long, split.get(channel)))
            for channel in CHANNELS}
    simulated = 2 * LANE_BITS
    logs = {channel: spice.finish(job) for channel, job in jobs.items()}
    lane_cpu = spice.cpu_seconds() - before

    total_errors = total_bits = 0
    power, agreement, failed = [], {}, []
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
        try:
            agreement[channel] = model_agreement(ctx, figures, trained[channel], channel, bits)
        except ValueError as error:
            failed.append(f"{channel} channel, model against transistors: {error}")
            continue
        for name, value in agreement[channel].items():
            stem, unit = name.rsplit("_", 1)
            print(f"{stem}_{channel}_{unit} = {value:.3f}")

    if ctx.corner == "tt":
        kinds = split["long"][1]
        for kind, watts in power_by_block(spice.measures(logs["long"]), kinds, ctx.vdd).items():
            print(f"power_{kind}_mw = {watts * 1e3:.3f}")

    # MODEL AGAINST TRANSISTORS, WORST CHANNEL
    # A channel whose eye or crossings cannot be measured leaves these rows unprinted, and the bench fails
    # once its other figures are out.
    if not failed:
        for name in ("height_gap_pct", "width_gap_pct"):
            channel, value = worst({channel: result[name] for channel, result in agreement.items()})
            print(f"{name} = {value:.2f}")
            print(f"{name}: worst on the {channel} channel", file=sys.stderr)
        channel, _ = worst({channel: abs(result["crossing_gap_ps"]) for channel, result in agreement.items()})
        print(f"crossing_gap_ps = {abs(agreement[channel]['crossing_gap_ps']):.2f}")
        print(f"crossing_gap_ps: worst on the {channel} channel, the model "
              f"{agreement[channel]['crossing_gap_ps']:+.2f} ps from the transistors", file=sys.stderr)

    print(f"prbs_errors = {total_errors}")
    print(f"prbs_bits = {total_bits}")
    print(f"energy_pj = {np.mean(power) / 2e9 * 1e12:.3f}")
    print(f"cpu_s_per_bit = {lane_cpu / simulated:.3f}")
    if failed:
        raise ValueError("; ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
