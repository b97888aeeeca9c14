import numpy as np
import pytest

from benches.edges import MeasurementError
from benches.spice import SimulationError
from benches.startup import (CURRENTS, RAMPS_NS, SETTLE_LIMIT_NS, TOLERANCE, WATCH_NS, end_error,
                             operating_point, ramp_deck, ramp_figures, settle_time, supply_ready, worst)

VDD = 1.8
OPERATING = 50e-6
NS = 1e-9


def grid(stop_ns=3000.0, step_ns=0.5):
    return np.arange(0.0, stop_ns + step_ns / 2, step_ns) * NS


def ramp(time, ramp_ns=10.0, vdd=VDD):
    return vdd * np.clip(time / (ramp_ns * NS), 0.0, 1.0)


def piecewise(time, points_ns):
    """Current through (time in ns, fraction of OPERATING) corners, held before and after."""
    corners = np.array(points_ns, dtype=float)
    return OPERATING * np.interp(time, corners[:, 0] * NS, corners[:, 1])


def settled_wave(time, ramp_ns=10.0, currents=None):
    """Supply ramp and every current at its operating point, with CURRENTS replacing some."""
    wave = {"time": time, "supply": ramp(time, ramp_ns)}
    for name in CURRENTS:
        wave[name] = np.full_like(time, OPERATING)
    wave.update(currents or {})
    return wave


# SUPPLY

def test_supply_ready_on_a_linear_ramp():
    time = grid(100.0, 0.1)
    assert supply_ready(time, ramp(time, 10.0), VDD) == pytest.approx(9.5 * NS, rel=1e-6)
    assert supply_ready(time, ramp(time, 20.0), VDD) == pytest.approx(19.0 * NS, rel=1e-6)


def test_supply_that_stops_short_fails():
    time = grid(100.0, 0.1)
    with pytest.raises(MeasurementError):
        supply_ready(time, 0.9 * ramp(time), VDD)


def test_supply_target_must_be_positive():
    time = grid(100.0, 0.1)
    for vdd in (0.0, -1.8, np.nan):
        with pytest.raises(MeasurementError):
            supply_ready(time, ramp(time), vdd)


# SETTLING

def test_exponential_settles_at_known_time():
    time = grid(3000.0, 0.1)
    for tau_ns in (40.0, 80.0):
        current = OPERATING * (1 - np.exp(-np.clip(time / NS - 20.0, 0.0, None) / tau_ns))
        expected = 20.0 + tau_ns * np.log(1 / 0.02) - 9.5
        got = settle_time(time, current, OPERATING, 0.02, 9.5 * NS)
        assert got == pytest.approx(expected * NS, rel=1e-3)


def test_step_settles_at_the_step_whatever_the_band():
    time = grid(3000.0, 0.5)
    current = piecewise(time, [(0, 0), (300, 0), (300.5, 1)])
    for tolerance in (0.005, 0.02):
        assert settle_time(time, current, OPERATING, tolerance, 10 * NS) == pytest.approx(
            (300 + 0.5 * (1 - tolerance) - 10) * NS, rel=1e-6)


def test_overshoot_that_comes_back_counts_from_its_last_return():
    time = grid(3000.0, 0.5)
    current = piecewise(time, [(0, 0), (50, 0), (100, 1.05), (200, 1.0), (300, 0.97), (400, 1.0)])
    # last return through 98 % on the way up from 97 %
    assert settle_time(time, current, OPERATING, 0.02, 0.0) == pytest.approx(1000 / 3 * NS, rel=1e-6)
    # a band of 6 % holds the overshoot, so the first entry through 94 % counts
    assert settle_time(time, current, OPERATING, 0.06, 0.0) == pytest.approx((50 + 50 * 0.94 / 1.05) * NS, rel=1e-6)


def test_current_inside_from_the_start_settles_at_zero():
    time = grid(3000.0, 0.5)
    current = piecewise(time, [(0, 0), (5, 1.0)])
    assert settle_time(time, current, OPERATING, 0.02, 9.5 * NS) == 0.0


def test_band_follows_the_sign_of_the_operating_point():
    time = grid(3000.0, 0.5)
    current = -piecewise(time, [(0, 0), (100, 0), (200, 1)])
    assert settle_time(time, current, -OPERATING, 0.02, 0.0) == pytest.approx(198 * NS, rel=1e-6)
    assert settle_time(time, current, OPERATING, 0.02, 0.0) == pytest.approx(3000 * NS)


def test_current_that_never_settles_gets_the_whole_window():
    time = grid(2010.0, 0.5)
    current = piecewise(time, [(0, 0), (100, 0.9)])
    got = settle_time(time, current, OPERATING, 0.02, 9.5 * NS)
    assert got == pytest.approx(2000.5 * NS)
    assert got > SETTLE_LIMIT_NS * NS
    assert end_error(current, OPERATING) == pytest.approx(0.1)


def test_current_that_leaves_the_band_at_the_end_never_settles():
    time = grid(2010.0, 0.5)
    current = piecewise(time, [(0, 0), (100, 1), (2009, 1), (2010, 1.1)])
    assert settle_time(time, current, OPERATING, 0.02, 9.5 * NS) == pytest.approx(2000.5 * NS)


def test_watch_exceeds_the_limit():
    assert min(RAMPS_NS) * 0.05 + WATCH_NS > SETTLE_LIMIT_NS


# ERROR AGAINST THE OPERATING POINT

def test_end_error_reads_the_last_sample():
    assert end_error([0.0, 2 * OPERATING, 1.03 * OPERATING], OPERATING) == pytest.approx(0.03)
    assert end_error([0.0, 0.5 * OPERATING, 0.97 * OPERATING], OPERATING) == pytest.approx(0.03)
    assert end_error([-0.99 * OPERATING], -OPERATING) == pytest.approx(0.01)


# WORST CASE

def test_worst_error_and_settling_in_both_orders():
    time = grid(3010.0, 0.5)
    slow = piecewise(time, [(0, 0), (1600, 0), (1601, 1)])
    fast = piecewise(time, [(0, 0), (100, 0), (101, 1)])
    for slow_ramp, off_ramp in ((10.0, 1000.0), (1000.0, 10.0)):
        waves = {slow_ramp: settled_wave(time, slow_ramp, {"reference": slow, "ib_ctle": fast}),
                 off_ramp: settled_wave(time, off_ramp, {"ib_rot": 1.015 * fast, "starve": fast})}
        figures = {ramp_ns: ramp_figures(wave, {name: OPERATING for name in CURRENTS}, VDD)
                   for ramp_ns, wave in waves.items()}
        error, ramp_ns, name = worst(figures, "error", "bias")
        assert (error, ramp_ns, name) == (pytest.approx(0.015), off_ramp, "ib_rot")
        assert worst(figures, "error", "reference")[0] == pytest.approx(0, abs=1e-12)
        settle, ramp_ns, name = worst(figures, "settle")
        assert (ramp_ns, name) == (slow_ramp, "reference")
        start = 0.95 * slow_ramp
        assert settle == pytest.approx((1601 - 0.005 - start) * NS, rel=1e-6)


def test_worst_between_currents_in_both_orders():
    for first, second in ((0.01, 0.03), (0.03, 0.01)):
        figures = {10.0: {"ib_ctle": {"error": first, "settle": 0.0}, "ib_rot": {"error": second, "settle": 0.0}}}
        assert worst(figures, "error", "bias")[0] == 0.03
        assert worst(figures, "error", "bias")[2] == ("ib_rot" if second > first else "ib_ctle")


def test_bands_differ_by_group():
    assert TOLERANCE["reference"] < TOLERANCE["bias"]
    time = grid(3010.0, 0.5)
    current = piecewise(time, [(0, 0), (100, 0.99)])
    figures = ramp_figures(settled_wave(time, 10.0, {"ib_ctle": current, "reference": current}),
                           {name: OPERATING for name in CURRENTS}, VDD)
    assert figures["ib_ctle"]["settle"] == pytest.approx((100 * 0.98 / 0.99 - 9.5) * NS, rel=1e-6)
    assert figures["reference"]["settle"] == pytest.approx(3000.5 * NS)


# GARBLED OR MISSING INPUT

def test_garbled_waveforms_fail():
    time = grid(100.0, 0.5)
    good = piecewise(time, [(0, 0), (50, 1)])
    cases = [
        (time, good[:-1]),
        (time[::-1], good),
        (time, np.where(time > 60 * NS, np.nan, good)),
        (time[:1], good[:1]),
        ([], []),
    ]
    for times, current in cases:
        with pytest.raises(MeasurementError):
            settle_time(times, current, OPERATING, 0.02, 0.0)


def test_bad_operating_point_or_band_fails():
    time = grid(100.0, 0.5)
    current = piecewise(time, [(0, 0), (50, 1)])
    for operating, tolerance in ((0.0, 0.02), (np.nan, 0.02), (OPERATING, 0.0), (OPERATING, -0.02)):
        with pytest.raises(MeasurementError):
            settle_time(time, current, operating, tolerance, 0.0)
    for operating in (0.0, np.inf):
        with pytest.raises(MeasurementError):
            end_error(current, operating)
    with pytest.raises(MeasurementError):
        end_error([], OPERATING)
    with pytest.raises(MeasurementError):
        end_error([OPERATING, np.nan], OPERATING)


def test_start_outside_the_waveform_fails():
    time = grid(100.0, 0.5)
    current = piecewise(time, [(0, 0), (50, 1)])
    for begin in (-1 * NS, 100 * NS, 200 * NS):
        with pytest.raises(MeasurementError):
            settle_time(time, current, OPERATING, 0.02, begin)


def test_missing_current_fails():
    time = grid(3010.0, 0.5)
    operating = {name: OPERATING for name in CURRENTS}
    wave = settled_wave(time)
    del wave["starve"]
    with pytest.raises(MeasurementError):
        ramp_figures(wave, operating, VDD)
    del operating["ib_rot"]
    with pytest.raises(MeasurementError):
        ramp_figures(settled_wave(time), operating, VDD)


def operating_log(far_scale=None):
    """Operating-point log lines, each far end scaled by FAR_SCALE[name] when given."""
    lines = []
    for name, value in zip(CURRENTS, (4.2e-5, 4.1e-5, -5.7e-5, 1.3e-4)):
        lines += [f"op_{name} = {value}", f"far_{name} = {value * (far_scale or {}).get(name, 1.0)}"]
    return "Circuit: startup_op\n" + "\n".join(lines) + "\nngspice done\n"


def test_operating_point_log_must_hold_every_current():
    values = operating_point(operating_log({"reference": 1.0005}))
    assert values["reference"] == pytest.approx(-5.7e-5)
    assert values["ib_rot"] == pytest.approx(4.1e-5)
    with pytest.raises(SimulationError):
        operating_point(operating_log().replace("op_starve = ", "op_starve = \n"))
    with pytest.raises(SimulationError):
        operating_point(operating_log().replace("far_ib_ctle", "far_ctle"))
    with pytest.raises(SimulationError):
        operating_point("")


def test_operating_point_in_motion_fails_at_either_end():
    for name in CURRENTS:
        for scale in (0.997, 1.003, -1.0):
            with pytest.raises(SimulationError, match=name):
                operating_point(operating_log({name: scale}))


def test_ramp_deck_starts_from_zero_and_writes_every_current():
    deck = ramp_deck(1.71, 10.0, "startup_10ns")
    assert "pwl(0 0 10.0n 1.71)" in deck
    assert " uic" in deck
    written = [line for line in deck.splitlines() if line.startswith("wrdata")]
    assert len(written) == 1
    assert all(vector in written[0] for vector, _ in CURRENTS.values())


def test_dac_sources_follow_the_segmented_code():
    from benches.startup import dac_sources
    assert dac_sources(0) == ["xbase"]
    assert dac_sources(128) == ["xbase"] + [f"xsegment{k}" for k in range(1, 9)]
    assert dac_sources(37) == ["xbase", "xbit0", "xbit2", "xsegment1", "xsegment2"]
    assert dac_sources(255) == ["xbase", "xbit0", "xbit1", "xbit2", "xbit3"] + [f"xsegment{k}" for k in range(1, 16)]
