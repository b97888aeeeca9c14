import types

import numpy as np
import pytest

from benches import blocks, spice
from benches.blocks import BlockError

STEP = 10e-12
LAUNCH = 5e-9


def bump(time, peak, width, height):
    """A raised cosine of HEIGHT at PEAK, WIDTH either side."""
    return np.where(np.abs(time - peak) < width, height * 0.5 * (1 + np.cos(np.pi * (time - peak) / width)), 0.0)


def pulse_runs(one_level=-0.42, base_level=-0.44, end=30e-9):
    """Runs with and without a bit: their own levels, a shared kickback of the 2 ns clock and a drift."""
    time = np.arange(0.0, end, STEP)
    kick = 0.012 * np.sin(2 * np.pi * time / 2e-9) + 0.004 * np.sign(np.sin(2 * np.pi * time / 0.5e-9))
    drift = 0.003 * np.exp(-time / 8e-9)
    response = bump(time - LAUNCH, 1.8e-9, 0.5e-9, 0.9) - bump(time - LAUNCH, 2.6e-9, 0.6e-9, 0.2)
    with_bit = one_level + kick + drift + response
    without = base_level + kick + drift
    return time, with_bit, without


def test_pulse_from_recovers_the_response_and_level():
    time, with_bit, without = pulse_runs()
    values, low = blocks.pulse_from(time, with_bit, time, without, LAUNCH, 20e-9, 20e-12)
    grid = np.arange(values.size) * 20e-12
    expected = bump(grid, 1.8e-9, 0.5e-9, 0.9) - bump(grid, 2.6e-9, 0.6e-9, 0.2)
    assert values.size == 1000
    assert values == pytest.approx(expected, abs=1e-4)
    assert grid[np.argmax(values)] == pytest.approx(1.8e-9, abs=1e-12)
    assert np.max(values) == pytest.approx(0.9, abs=1e-3)
    # the level before the launch less the drift that the run without the bit shows after it
    window = (time >= LAUNCH - 2e-9) & (time < LAUNCH)
    end = time >= time[-1] + 1e-15 - 2e-9
    expected = np.mean(with_bit[window]) - np.mean(without[window]) + np.mean(without[end])
    assert low == pytest.approx(expected, abs=1e-9)
    assert low == pytest.approx(-0.42, abs=2e-4)


def test_pulse_from_takes_its_sign_from_the_run_with_the_bit():
    time, with_bit, without = pulse_runs()
    values, _ = blocks.pulse_from(time, with_bit, time, without, LAUNCH, 20e-9, 20e-12)
    swapped, low = blocks.pulse_from(time, without, time, with_bit, LAUNCH, 20e-9, 20e-12)
    assert swapped == pytest.approx(-values, abs=1e-9)
    assert low == pytest.approx(-0.44, abs=2e-4)


def test_pulse_from_lines_up_runs_on_their_own_grids():
    time, with_bit, without = pulse_runs()
    coarse = time[::2]
    values, _ = blocks.pulse_from(time, with_bit, coarse, without[::2], LAUNCH, 20e-9, 20e-12)
    grid = np.arange(values.size) * 20e-12
    assert grid[np.argmax(values)] == pytest.approx(1.8e-9, abs=1e-12)


def test_pulse_from_fails_on_short_or_garbled_runs():
    time, with_bit, without = pulse_runs(end=20e-9)
    with pytest.raises(BlockError):
        blocks.pulse_from(time, with_bit, time, without, LAUNCH, 20e-9, 20e-12)
    time, with_bit, without = pulse_runs()
    with pytest.raises(BlockError):
        blocks.pulse_from(time[time > 4e-9], with_bit[time > 4e-9], time, without, LAUNCH, 20e-9, 20e-12)
    broken = with_bit.copy()
    broken[500] = np.nan
    with pytest.raises(BlockError):
        blocks.pulse_from(time, broken, time, without, LAUNCH, 20e-9, 20e-12)
    with pytest.raises(BlockError):
        blocks.pulse_from(time[::-1], with_bit, time, without, LAUNCH, 20e-9, 20e-12)
    with pytest.raises(BlockError):
        blocks.pulse_from(time, with_bit[:-1], time, without, LAUNCH, 20e-9, 20e-12)


def test_tail_is_the_mean_of_the_last_period():
    values = np.concatenate((np.ones(300), 0.5e-3 + 0.01 * np.sin(2 * np.pi * np.arange(100) / 100)))
    assert blocks.tail(values, 20e-12) == pytest.approx(0.5e-3, abs=1e-9)
    with pytest.raises(BlockError):
        blocks.tail(np.ones(150), 20e-12)


def test_resolve_deck_sets_the_amplitude():
    text = blocks.SAMPLER_DECK.read_text()
    deck = blocks.resolve_deck(text, 0.3e-3, "resolve_0.txt")
    assert ".param vcm=1.1 vd=0.0003 " in deck
    assert "vd=0.01" not in deck
    assert not text.splitlines()[0] in deck.splitlines()
    assert ".end" not in [line.strip() for line in deck.splitlines()]
    assert ".meas" not in deck and ".tran 5p 11n" in deck
    assert "xdut inp inn clk q qb vdds 0 sampler" in deck
    assert "wrdata resolve_0.txt v(clk) v(q) v(qb)" in deck


def test_resolve_deck_needs_one_amplitude_line_and_a_run():
    with pytest.raises(BlockError):
        blocks.resolve_deck("title\n.param vcm=1.1\n.tran 5p 11n\n.end\n", 1e-3, "x.txt")
    with pytest.raises(BlockError):
        blocks.resolve_deck("title\n.param vd=0.01\n.param vd=0.02\n.tran 5p 11n\n.end\n", 1e-3, "x.txt")
    with pytest.raises(BlockError):
        blocks.resolve_deck("title\n.param vd=0.01\n.end\n", 1e-3, "x.txt")


def sampler_waves(q_delay, qb_delay, vdd=1.8):
    """Clock rising at 1.2 ns + k * 2 ns; q rises Q_DELAY after rise 3, qb QB_DELAY after rise 4 (None: never)."""
    time = np.arange(0, 11e-9, 5e-12)
    clock = np.where(np.mod(time - 1.2e-9, 2e-9) < 1e-9, vdd, 0.0)
    clock[time < 1.2e-9] = 0.0
    q = np.zeros(time.size)
    qb = np.zeros(time.size)
    if q_delay is not None:
        q[(time >= 5.2e-9 + q_delay) & (time < 7.2e-9 + 0.2e-9)] = vdd
    if qb_delay is not None:
        qb[time >= 7.2e-9 + qb_delay] = vdd
    return time, clock, q, qb


def test_resolve_from_takes_the_later_output():
    assert blocks.resolve_from(*sampler_waves(0.28e-9, 0.31e-9), 1.8) == pytest.approx(0.31e-9, abs=6e-12)
    assert blocks.resolve_from(*sampler_waves(0.31e-9, 0.28e-9), 1.8) == pytest.approx(0.31e-9, abs=6e-12)


def test_resolve_from_without_a_decision_or_clock():
    assert blocks.resolve_from(*sampler_waves(None, 0.3e-9), 1.8) is None
    assert blocks.resolve_from(*sampler_waves(0.3e-9, None), 1.8) is None
    assert blocks.resolve_from(*sampler_waves(0.3e-9, 2.5e-9), 1.8) is None
    time, clock, q, qb = sampler_waves(0.3e-9, 0.3e-9)
    clock[time > 6e-9] = 0.0
    with pytest.raises(BlockError):
        blocks.resolve_from(time, clock, q, qb, 1.8)


def test_resolve_curve_checks_order_and_values():
    amplitudes, times = blocks.resolve_curve([1e-3, 10e-3, 100e-3], [0.35e-9, 0.28e-9, 0.24e-9])
    assert times[1] == pytest.approx(0.28e-9)
    with pytest.raises(BlockError):
        blocks.resolve_curve([10e-3, 1e-3, 100e-3], [0.28e-9, 0.35e-9, 0.24e-9])
    with pytest.raises(BlockError):
        blocks.resolve_curve([1e-3, 10e-3, 100e-3], [0.28e-9, 0.35e-9, 0.24e-9])
    with pytest.raises(BlockError):
        blocks.resolve_curve([1e-3, 10e-3, 100e-3], [0.35e-9, np.nan, 0.24e-9])
    with pytest.raises(BlockError):
        blocks.resolve_curve([1e-3], [0.35e-9])


# SUPPLY RIPPLE

FREQUENCY = 251.6e6
AMPLITUDE = 0.025


def ripple_edges(responses, phase, drift=0.0, periods=14, start=0.3e-9, frequency=FREQUENCY):
    """Rising edges of each tap under vdd + AMPLITUDE sin(w t + PHASE), each moved by Im(H e^(j(w t + phase)))."""
    taps = []
    for number, response in enumerate(responses):
        base = start + number * 0.25e-9 + 2e-9 * np.arange(periods)
        move = AMPLITUDE * np.imag(response * np.exp(1j * (2 * np.pi * frequency * base + phase)))
        taps.append(base + move + drift * base)
    return taps


RESPONSES = [(-0.45 + 0.2j) * 1e-9, (-0.55 + 0.37j) * 1e-9, (-0.2 + 0.96j) * 1e-9, (0.16 + 0.92j) * 1e-9]


def test_ripple_response_known_answer():
    runs = [(ripple_edges(RESPONSES, 0.0, drift=1e-4), 0.0), (ripple_edges(RESPONSES, np.pi / 2), np.pi / 2)]
    found = blocks.ripple_response(runs, FREQUENCY, AMPLITUDE, 4e-9, 26e-9)
    assert len(found) == 4
    for (response, residual), expected in zip(found, RESPONSES):
        assert abs(response - expected) < 0.01 * abs(expected)
        assert residual < 0.05e-12


def test_ripple_response_in_either_order_and_with_the_wrong_phases():
    runs = [(ripple_edges(RESPONSES, 0.0), 0.0), (ripple_edges(RESPONSES, np.pi / 2), np.pi / 2)]
    forward = blocks.ripple_response(runs, FREQUENCY, AMPLITUDE, 4e-9, 26e-9)
    backward = blocks.ripple_response(runs[::-1], FREQUENCY, AMPLITUDE, 4e-9, 26e-9)
    for (one, _), (other, _) in zip(forward, backward):
        assert abs(one - other) < 1e-3 * abs(one)
    swapped = [(runs[0][0], np.pi / 2), (runs[1][0], 0.0)]
    with pytest.raises(BlockError):
        blocks.ripple_response(swapped, FREQUENCY, AMPLITUDE, 4e-9, 26e-9)


def test_ripple_response_fails_on_garbled_runs():
    good = ripple_edges(RESPONSES, 0.0)
    other = ripple_edges(RESPONSES, np.pi / 2)
    with pytest.raises(BlockError):
        blocks.ripple_response([(good, 0.0)], FREQUENCY, AMPLITUDE, 4e-9, 26e-9)
    with pytest.raises(BlockError):
        blocks.ripple_response([(good, 0.0), (other[:3], np.pi / 2)], FREQUENCY, AMPLITUDE, 4e-9, 26e-9)
    with pytest.raises(BlockError):
        blocks.ripple_response([(good, 0.0), (other, np.pi / 2)], FREQUENCY, AMPLITUDE, 4e-9, 8e-9)
    skipped = [np.delete(edges, 6) for edges in other]
    with pytest.raises(BlockError):
        blocks.ripple_response([(good, 0.0), (skipped, np.pi / 2)], FREQUENCY, AMPLITUDE, 4e-9, 26e-9)
    broken = [edges.copy() for edges in other]
    broken[1][5] = np.nan
    with pytest.raises(BlockError):
        blocks.ripple_response([(good, 0.0), (broken, np.pi / 2)], FREQUENCY, AMPLITUDE, 4e-9, 26e-9)
    # a jump halfway is no response to a sine
    jumped = [edges + np.where(edges > 15e-9, 5e-12, 0.0) for edges in other]
    with pytest.raises(BlockError):
        blocks.ripple_response([(good, 0.0), (jumped, np.pi / 2)], FREQUENCY, AMPLITUDE, 4e-9, 26e-9)


def test_supply_frequency_is_the_package_resonance():
    assert blocks.supply_frequency() == pytest.approx(251.6e6, rel=1e-3)
    package = types.SimpleNamespace(inductance=4e-9, capacitance=400e-12)
    assert blocks.supply_frequency(package) == pytest.approx(251.6e6 / 2, rel=1e-3)


# RUN RECORDS

def run_folder(tmp_path, names):
    folder = tmp_path / "out" / "netlists"
    folder.mkdir(parents=True)
    for name in names:
        (folder / name).write_text("* cell\n")
    run = tmp_path / "out" / "spec" / "lane" / "tt_temp_-40.0"
    run.mkdir(parents=True)
    return types.SimpleNamespace(dir=run, corner="tt", temp=-40.0)


def test_netlist_kind_from_the_run_folder(tmp_path):
    ctx = run_folder(tmp_path / "a", ["ctle.schematic.spice", "rotator.schematic.spice"])
    assert blocks.netlist_kind(ctx) == "schematic"
    ctx = run_folder(tmp_path / "b", ["ctle.schematic.spice", "rotator.extracted.spice"])
    assert blocks.netlist_kind(ctx) == "extracted"
    with pytest.raises(spice.SimulationError):
        blocks.netlist_kind(run_folder(tmp_path / "c", ["ctle.guess.spice"]))
    with pytest.raises(spice.SimulationError):
        blocks.netlist_kind(run_folder(tmp_path / "d", []))


def test_run_record_names_bench_corner_and_temperature(tmp_path):
    ctx = run_folder(tmp_path, ["ctle.schematic.spice"])
    run = blocks.run_record(ctx, "pulse")
    assert run.command.startswith("signoff bench lane (tt_temp_-40.0)")
    assert run.command.endswith("benches.blocks pulse")
    assert (run.corner, run.temperature, run.netlist) == ("tt", -40.0, "schematic")
    assert run.commit


def test_pulse_deck_holds_the_mode_and_the_front():
    ctx = types.SimpleNamespace(vdd=1.8)
    deck = blocks.pulse_deck(ctx, "short", True, blocks.pulse_bits("short", True), "front.spice", "pulse_short_long")
    assert ".include front.spice\n" in deck
    assert "xchannel txp txn pad_p pad_n channel_short" in deck
    assert "vctl_long ctl_long 0 1.8" in deck
    assert deck.count(" lane_front\n") == 1
    assert "wrdata pulse_short_long.txt v(xlane.outp)-v(xlane.outn)" in deck
    off = blocks.pulse_deck(ctx, "long", False, blocks.pulse_bits("long", False), "front.spice", "base")
    assert "vctl_long ctl_long 0 0" in off
    assert len(blocks.pulse_bits("long", True)) == blocks.PULSE_LEAD_BITS + 1 + blocks.PULSE_TAIL_BITS["long"]
    assert blocks.pulse_bits("long", True)[blocks.PULSE_LEAD_BITS] == 1
    assert sum(blocks.pulse_bits("long", False)) == 0
