import types

import numpy as np
import pytest

from benches import lane
from benches.lane import UI
from model import prbs


def aperture_waves(aperture, offsets, delay=60e-12, vdd=1.8, flip_order=None):
    from benches.lane import PERIOD
    time = np.arange(0, (len(offsets) + 1.5) * PERIOD, 5e-12)
    clock = np.zeros(time.size)
    q = np.zeros(time.size)
    level = 0.0
    for index, offset in enumerate(offsets):
        edge = (index + 1) * PERIOD + delay
        clock[(time >= edge) & (time < edge + PERIOD / 2)] = vdd
        new_high = index % 2 == 0
        took_new = (edge - delay + offset) - edge < aperture
        level = vdd if (new_high if took_new else not new_high) else 0.0
        q[time >= edge + 0.1e-9] = level
    return time, clock, q


@pytest.mark.parametrize("aperture", [20e-12, 80e-12, -30e-12])
def test_aperture_known(aperture):
    from benches.lane import aperture_from
    offsets = np.arange(-150e-12, 251e-12, 10e-12)
    time, clock, q = aperture_waves(aperture, offsets)
    assert aperture_from(time, clock, q, offsets, 1.8) == pytest.approx(aperture, abs=6e-12)


def test_aperture_needs_bracket_and_one_change():
    from benches.lane import aperture_from
    offsets = np.arange(-150e-12, 251e-12, 10e-12)
    time, clock, q = aperture_waves(400e-12, offsets)
    with pytest.raises(ValueError):
        aperture_from(time, clock, q, offsets, 1.8)
    time, clock, q = aperture_waves(20e-12, offsets)
    q[(time > 12e-9) & (time < 13.9e-9)] = 1.8 - q[(time > 12e-9) & (time < 13.9e-9)]
    with pytest.raises(ValueError):
        aperture_from(time, clock, q, offsets, 1.8)
    with pytest.raises(ValueError):
        aperture_from(time, clock, q, np.arange(-150e-12, 651e-12, 10e-12), 1.8)


def test_split_supplies_gives_each_kind_its_port():
    from benches.lane import split_supplies
    text = ".subckt lane a b vdd vss\nx1 a m vdd vss ctle\nx2 m b\n+ vdd vss sampler\nx3 b m vdd vss sampler\n.ends lane\n"
    split, kinds = split_supplies(text)
    assert kinds == ["ctle", "sampler"]
    assert ".subckt lane_split a b vdd vss vdd_ctle vdd_sampler" in split
    assert "x1 a m vdd_ctle vss ctle" in split
    assert "x2 m b vdd_sampler vss sampler" in split
    assert "x3 b m vdd_sampler vss sampler" in split
    assert split.strip().endswith(".ends lane_split")


def test_split_supplies_rejects_block_without_supply():
    from benches.lane import split_supplies
    with pytest.raises(ValueError):
        split_supplies(".subckt lane a vdd vss\nx1 a vss ctle\n.ends\n")
    with pytest.raises(ValueError):
        split_supplies(".subckt lane a vdd vss\n.ends\n")


def tap_waves(delays, period=2e-9, cycles=6, step=2e-12):
    time = np.arange(0, cycles * period, step)
    return time, [np.where(((time - delay) % period) < period / 2, 1.8, 0.0) for delay in delays]


def test_lane_spacings_unequal_with_wrap():
    from benches.lane import lane_spacings
    delays = [0.3e-9 + k * 250e-12 for k in range(8)]
    delays[3] += 20e-12
    time, taps = tap_waves(delays)
    values = lane_spacings(time, taps, 1.8, 1e-9)
    expected = [250e-12, 250e-12, 270e-12, 230e-12, 250e-12, 250e-12, 250e-12, 250e-12]
    assert values == pytest.approx(expected, abs=3e-12)
    longer = [0.3e-9 + k * 260e-12 for k in range(8)]
    time, taps = tap_waves(longer)
    values = lane_spacings(time, taps, 1.8, 1e-9)
    assert values[:7] == pytest.approx([260e-12] * 7, abs=3e-12)
    assert values[7] == pytest.approx(2e-9 - 7 * 260e-12, abs=3e-12)


def test_lane_spacings_need_whole_periods():
    from benches.lane import lane_spacings
    time, taps = tap_waves([0.3e-9 + k * 250e-12 for k in range(8)], cycles=2)
    with pytest.raises(ValueError):
        lane_spacings(time, taps, 1.8, 1e-9)
    time, taps = tap_waves([0.3e-9 + k * 250e-12 for k in range(8)])
    taps[4] = np.zeros(time.size)
    with pytest.raises(ValueError):
        lane_spacings(time, taps, 1.8, 1e-9)


def test_phase_drive_of_known_capacitors(tmp_path):
    """Eight 100 fF loads on the die phases draw 8 C V^2 f from their drivers."""
    import re
    import shutil
    import subprocess
    from benches.lane import phase_drive
    from benches.spice import ROOT

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    loads = "".join(f"c{k} ph{k} 0 100f\n" for k in range(8))
    deck = (f"phase drive\n.include {ROOT / 'channels' / 'die_phases.spice'}\n"
            "vclean vclean 0 1.8\nxphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vclean die_phases\n" + loads
            + ".tran 2p 22n\n.control\nrun\n" + phase_drive(2e-9, 22e-9) + "quit\n.endc\n.end\n")
    (tmp_path / "drive.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "drive.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    match = re.search(r"^phase_drive_power\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    assert match, log[-2000:]
    assert float(match.group(1)) == pytest.approx(8 * 100e-15 * 1.8 ** 2 * 500e6, rel=0.02)


FAKE_LANE = """* lane
.subckt lane a b vdd vss
xsa a b c1 s1 q1 vdd vss sampler
xdemux s1 s2 s3 s4 s5 s6 s7 s8 c1 c2 c3 c4 c5 c6 c7 c8
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk250 vdd vss demux
xdl clk c1 c2 c3 c4 c5 c6 c7 c8 vdd vss delayline
.ends lane
"""


def test_without_demux_keeps_the_rest_and_loads_each_input():
    from benches.lane import without_demux
    text = without_demux(FAKE_LANE)
    lines = text.splitlines()
    assert lines[1] == ".subckt lane_front a b vdd vss"
    assert lines[-1] == ".ends lane_front"
    assert "xsa a b c1 s1 q1 vdd vss sampler" in lines
    assert "xdl clk c1 c2 c3 c4 c5 c6 c7 c8 vdd vss delayline" in lines
    assert not any(line.split()[-1] == "demux" for line in lines if line.strip())
    for index in range(1, 9):
        assert f"xsample{index} s{index} sample{index}b vdd vss demux_inverter_small" in lines
        assert f"xdelay{index} sample{index}b sample{index} vdd vss demux_inverter_delay" in lines
        assert f"xtap{index} c{index} tap{index}b vdd vss demux_inverter_small" in lines
    assert "xclock4 tap4b clock4 vdd vss demux_inverter_large" in lines
    assert "xclock8 tap8b clock8 vdd vss demux_inverter_large" in lines


def test_without_demux_of_the_lane_top():
    from benches.lane import without_demux
    from benches.spice import ROOT
    text = without_demux((ROOT / "circuits" / "lane.spice").read_text())
    kinds = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert "demux" not in kinds
    assert kinds.count("sampler") == 8 and kinds.count("rotator") == 1 and kinds.count("delayline") == 1
    assert kinds.count("demux_inverter_small") == 16


def test_without_demux_needs_one_whole_demux():
    from benches.lane import without_demux
    with pytest.raises(ValueError):
        without_demux(FAKE_LANE.replace(" demux\n", " other\n"))
    doubled = FAKE_LANE.replace("xdl", "xdemux2 s1 s2 s3 s4 s5 s6 s7 s8 c1 c2 c3 c4 c5 c6 c7 c8 d0 d1 d2 d3 d4 d5 d6 d7 "
                                "d8 d9 d10 d11 d12 d13 d14 d15 clk250 vdd vss demux\nxdl")
    with pytest.raises(ValueError):
        without_demux(doubled)
    with pytest.raises(ValueError):
        without_demux(FAKE_LANE.replace(" clk250 vdd", " vdd"))


def test_power_by_block_from_measures():
    from benches.lane import power_by_block
    values = {"supply_ctle": -3.0e-3, "supply_demux": -0.5e-3, "phase_drive_power": 0.2e-3, "supply": -3.5e-3}
    power = power_by_block(values, ["ctle", "demux"], 1.8)
    assert power == pytest.approx({"ctle": 5.4e-3, "demux": 0.9e-3, "phase_drive": 0.2e-3})
    assert list(power) == ["ctle", "demux", "phase_drive"]


def test_power_by_block_needs_every_measure():
    from benches.lane import power_by_block
    from benches.spice import SimulationError
    values = {"supply_ctle": -3.0e-3, "phase_drive_power": 0.2e-3}
    with pytest.raises(SimulationError):
        power_by_block(values, ["ctle", "demux"], 1.8)
    with pytest.raises(SimulationError):
        power_by_block({"supply_ctle": -3.0e-3}, ["ctle"], 1.8)
    with pytest.raises(SimulationError):
        power_by_block(values, [], 1.8)


def test_lane_deck_split_supplies(tmp_path):
    import types
    from model import prbs
    from benches.lane import lane_deck, SETTLE
    ctx = types.SimpleNamespace(vdd=1.8)
    bits = prbs.prbs7(40)
    plain = lane_deck(ctx, "long", bits, 5, 90, True)
    assert f"meas tran supply avg i(vdd) from={SETTLE}" in plain and "vsup_" not in plain
    assert " lane\n" in plain
    assert "vctl_long ctl_long 0 1.8" in plain
    assert "wrdata lane_long_eye.txt v(xlane.outp)-v(xlane.outn)" in plain
    assert "vctl_long ctl_long 0 0\n" in lane_deck(ctx, "long", bits, 5, 90, False)
    assert "channel_short" in lane_deck(ctx, "short", bits, 5, 90, False)
    split = lane_deck(ctx, "long", bits, 5, 90, True, (tmp_path / "lane_split.spice", ["ctle", "demux"]))
    assert f".include {tmp_path / 'lane_split.spice'}" in split
    assert "vsup_ctle vdd_ctle 0 1.8\nvsup_demux vdd_demux 0 1.8\n" in split
    assert " vdd vss vdd_ctle vdd_demux lane_split\n" in split
    assert "let supply_total = i(vsup_ctle) + i(vsup_demux)\n" in split
    assert f"meas tran supply avg supply_total from={SETTLE}" in split
    assert f"meas tran supply_demux avg i(vsup_demux) from={SETTLE}" in split
    assert "i(vdd)" not in split


def test_joined_lines_joins_continuations():
    from benches.lane import joined_lines

    text = "xa 1 2\n+ 3 4 cell\n* note\nxb 5\n+6 cell\n"
    assert joined_lines(text) == ["xa 1 2 3 4 cell", "* note", "xb 5 6 cell"]


# MODEL AGAINST TRANSISTORS

def test_gap_pct_either_side():
    assert lane.gap_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.gap_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane.gap_pct(0.5, 0.25) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        lane.gap_pct(0.5, 0.0)
    with pytest.raises(ValueError):
        lane.gap_pct(0.5, -0.2)
    with pytest.raises(ValueError):
        lane.gap_pct(float("nan"), 0.2)


def test_worst_in_both_orders():
    assert lane.worst({"long": 12.0, "short": 3.0}) == ("long", 12.0)
    assert lane.worst({"short": 3.0, "long": 12.0}) == ("long", 12.0)
    assert lane.worst({"long": 1.0, "short": 4.0}) == ("short", 4.0)
    with pytest.raises(ValueError):
        lane.worst({})


def test_fold_into_one_ui():
    assert lane.fold([0.0, 260e-12, -260e-12, 740e-12]) == pytest.approx([0.0, -240e-12, 240e-12, 240e-12])


def test_data_crossings_both_ways_and_merged():
    time = np.arange(0, 10e-9, 1e-12)
    wave = np.sin(2 * np.pi * time / 2e-9 - 0.3)
    found = lane.data_crossings(time, wave, 1e-9, 9e-9)
    expected = (0.3 / (2 * np.pi) + 0.5 * np.arange(20)) * 2e-9
    expected = expected[(expected >= 1e-9) & (expected < 9e-9)]
    assert found == pytest.approx(expected, abs=0.5e-12)
    # a kickback spike that crosses twice more near one crossing
    spiked = wave + np.where(np.abs(time - expected[2] - 30e-12) < 5e-12, -0.5 * np.sign(wave), 0.0)
    assert lane.data_crossings(time, spiked, 1e-9, 9e-9).size == expected.size
    with pytest.raises(ValueError):
        lane.data_crossings(time, wave + 2.0, 1e-9, 9e-9)


def test_crossing_offset_sign_and_fold():
    clocks = 0.1e-9 + UI * np.arange(40)
    assert lane.crossing_offset(clocks[2:-2] + 30e-12, clocks) == pytest.approx(30e-12)
    assert lane.crossing_offset(clocks[2:-2] - 30e-12, clocks) == pytest.approx(-30e-12)
    spread = clocks[2:-2] + np.where(np.arange(36) % 3 == 0, -40e-12, 20e-12)
    assert lane.crossing_offset(spread, clocks) == pytest.approx(20e-12)
    # crossings about half a UI off, some each side of the fold, keep one median
    half = clocks[2:-2] + np.where(np.arange(36) % 3 != 0, 245e-12, -245e-12 + UI)
    assert lane.crossing_offset(half, clocks) == pytest.approx(245e-12, abs=1e-15)


def test_crossing_offset_fails_on_missing_input():
    clocks = 0.1e-9 + UI * np.arange(10)
    with pytest.raises(ValueError):
        lane.crossing_offset([], clocks)
    with pytest.raises(ValueError):
        lane.crossing_offset([1e-9], clocks[:1])
    with pytest.raises(ValueError):
        lane.crossing_offset([50e-9], clocks)


def test_edge_clocks_take_the_edge_taps():
    delays = [0.3e-9 + k * 250e-12 for k in range(8)]
    time, taps = tap_waves(delays, cycles=6)
    edges = lane.edge_clocks(time, taps, 1.8, 2e-9)
    expected = np.sort(np.concatenate([delays[k] + 2e-9 * np.arange(6) for k in (1, 3, 5, 7)]))
    assert edges == pytest.approx(expected[(expected >= 2e-9) & (expected < time[-1])], abs=2e-12)
    with pytest.raises(ValueError):
        lane.edge_clocks(time, taps, 1.8, 11e-9)


def test_model_clocks_from_the_tap_rises():
    taps = 0.8e-9 + 250e-12 * np.arange(8)
    edges = lane.model_clocks(taps, 40e-9, 60e-9, origin=0.1e-9)
    expected = np.sort((0.1e-9 + 2e-9 * np.arange(40)[:, None] + taps[[1, 3, 5, 7]][None, :]).ravel())
    expected = expected[(expected >= 38e-9) & (expected < 62e-9)]
    assert edges == pytest.approx(expected, abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, UI))
    with pytest.raises(ValueError):
        lane.model_clocks(taps[:7], 40e-9, 60e-9)


def test_lane_eye_needs_enough_bits():
    with pytest.raises(ValueError):
        lane.eye_bits(prbs.prbs7(lane.EYE_SETTLE_BITS + 20))
    compared, settle = lane.eye_bits(prbs.prbs7(360))
    assert settle == lane.EYE_SETTLE_BITS and len(compared) == 352


def write_wrdata(path, time, *columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))


def agreement_case(tmp_path, shift=0.0, scale=1.0):
    """A lane run whose sampler inputs are the model's wave SHIFT later and SCALE larger about zero."""
    from model.channel import waveform
    from model.figures import Pulse

    step = 20e-12
    pulse_time = np.arange(0, 6e-9, step)
    values = np.where(np.abs(pulse_time - 1.5e-9) < UI, 0.4 * (1 + np.cos(np.pi * (pulse_time - 1.5e-9) / UI)), 0.0)
    pulse = Pulse("long", "long", step, values, -0.4)
    bits = prbs.prbs7(200)
    time = np.arange(0, lane.TX_START + len(bits) * UI, step)
    diff = scale * waveform(pulse, UI, bits, time - shift, start=lane.TX_START)
    write_wrdata(tmp_path / "lane_long_eye.txt", time, diff)
    # the edge taps sit on the model's crossings: half a UI after the bits' eye centre
    taps = np.mod(1.5e-9 + lane.TX_START + UI / 2 - 0.1e-9 + 250e-12 * np.arange(8) - 250e-12, 2e-9)
    tap_waves_ = [np.where(np.mod(time - 0.1e-9 - tap, 2e-9) < 1e-9, 1.8, 0.0) for tap in taps]
    write_wrdata(tmp_path / "lane_long_taps.txt", time, *tap_waves_)
    ctx = types.SimpleNamespace(dir=tmp_path, vdd=1.8)
    figures = types.SimpleNamespace(pulse=types.SimpleNamespace(ui=UI, pulses={("long", "long"): pulse}))
    trained = types.SimpleNamespace(mode="long", taps=taps)
    return ctx, figures, trained, bits


def test_model_agreement_of_equal_waves(tmp_path):
    ctx, figures, trained, bits = agreement_case(tmp_path)
    result = lane.model_agreement(ctx, figures, trained, "long", bits)
    assert result["height_gap_pct"] == pytest.approx(0.0, abs=0.5)
    assert result["width_gap_pct"] == pytest.approx(0.0, abs=0.5)
    assert result["crossing_gap_ps"] == pytest.approx(0.0, abs=1.0)
    assert result["crossing_ps"] == pytest.approx(result["model_crossing_ps"], abs=1.0)


def test_model_agreement_sign_and_size(tmp_path):
    ctx, figures, trained, bits = agreement_case(tmp_path, shift=30e-12, scale=1.25)
    result = lane.model_agreement(ctx, figures, trained, "long", bits)
    # the transistors cross 30 ps later, so the model is 30 ps early of them
    assert result["crossing_gap_ps"] == pytest.approx(-30.0, abs=2.0)
    assert result["crossing_ps"] - result["model_crossing_ps"] == pytest.approx(30.0, abs=2.0)
    assert result["height_mv"] == pytest.approx(1.25 * result["model_height_mv"], rel=0.01)
    assert result["height_gap_pct"] == pytest.approx(20.0, abs=0.5)
    assert result["width_gap_pct"] == pytest.approx(0.0, abs=1.0)


def test_model_agreement_fails_without_its_waveforms(tmp_path):
    ctx, figures, trained, bits = agreement_case(tmp_path)
    (tmp_path / "lane_long_taps.txt").unlink()
    with pytest.raises(Exception) as error:
        lane.model_agreement(ctx, figures, trained, "long", bits)
    assert isinstance(error.value, (ValueError, lane.spice.SimulationError))
