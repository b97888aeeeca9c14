import numpy as np
import pytest

from benches import duty
from benches.edges import MeasurementError

VDD = 1.8
STEP = 0.001


def ramp_wave(time, edges, start_level, edge_ns=0.04):
    """Full-swing wave that toggles at each edge midpoint with a linear ramp."""
    level = np.full(time.size, start_level * VDD)
    value = start_level
    for edge in edges:
        value = 1 - value
        share = np.clip((time - edge) / edge_ns + 0.5, 0, 1)
        level = np.where(time >= edge - edge_ns / 2, (1 - value) * VDD + (2 * value - 1) * VDD * share, level)
    return level


def clock(time, high, first=0.5, count=7, period=2.0):
    rises = first + period * np.arange(count)
    edges = np.sort(np.concatenate([rises, rises + high]))
    return rises, ramp_wave(time, edges, 0)


# TAP SOURCE

def test_source_ramps_full_and_shrunk():
    assert duty.source_ramps(1.0) == pytest.approx((0.183, 0.390))
    rise, fall = duty.source_ramps(0.1)
    assert fall / rise == pytest.approx(0.390 / 0.183)
    assert (rise + fall) / 2 == pytest.approx(0.09)
    rise, fall = duty.source_ramps(1.95)
    assert (rise + fall) / 2 == pytest.approx(0.045)
    for width in (0.0, 2.0, -0.1):
        with pytest.raises(ValueError):
            duty.source_ramps(width)


@pytest.mark.parametrize("width", [0.05, 0.2, 1.0, 1.7, 1.95])
def test_tap_source_times_increase_and_midpoints_sit_on_the_width(width):
    points = duty.tap_source(width, VDD, periods=3).split()
    times = np.array([float(value[:-1]) for value in points[0::2]])
    levels = np.array([float(value) for value in points[1::2]])
    assert np.all(np.diff(times) > 0)
    time = np.arange(0, times[-1], STEP)
    wave = np.interp(time, times, levels)
    high, low = duty.tap_duty(time, wave, VDD, skip=0)
    assert high == pytest.approx(width, abs=2 * STEP)
    assert low == pytest.approx(duty.PERIOD_NS - width, abs=2 * STEP)


# TAP DUTY

def test_tap_duty_known_answer():
    time = np.arange(0, 14, STEP)
    _, wave = clock(time, 0.62)
    assert duty.tap_duty(time, wave, VDD) == pytest.approx((0.62, 1.38), abs=1e-6)
    _, wave = clock(time, 1.31)
    assert duty.tap_duty(time, wave, VDD) == pytest.approx((1.31, 0.69), abs=1e-6)


def test_tap_duty_of_a_stopped_or_wrong_clock_fails():
    time = np.arange(0, 14, STEP)
    with pytest.raises(MeasurementError):
        duty.tap_duty(time, np.zeros(time.size), VDD)
    _, wave = clock(time, 0.6, period=1.0, count=13)
    with pytest.raises(MeasurementError):
        duty.tap_duty(time, wave, VDD)
    with pytest.raises(MeasurementError):
        duty.tap_duty(time, np.where(time > 7, np.nan, 0.0), VDD)


# DECISIONS

def outputs(time, rises, delays, bits, start_bit):
    """A wave that takes BITS[k] DELAYS[k] after rise k (no edge where the bit stays)."""
    edges, level = [], start_bit
    for rise, delay, bit in zip(rises, delays, bits):
        if bit != level:
            edges.append(rise + delay)
            level = bit
    return ramp_wave(time, edges, start_bit)


def test_decision_delays_known_answer_and_worst_output():
    time = np.arange(0, 14, STEP)
    rises, wave = clock(time, 1.0)
    bits = [1, 0, 1, 0, 1, 0, 1]
    q = outputs(time, rises, [0.30, 0.31, 0.33, 0.29, 0.32, 0.30, 0.3], bits, 0)
    qb = outputs(time, rises, [0.32, 0.28, 0.30, 0.35, 0.30, 0.30, 0.3], [1 - bit for bit in bits], 1)
    expected = [{"q": bit, "qb": 1 - bit} for bit in bits[:6]]
    delays = duty.decision_delays(time, {"q": q, "qb": qb}, wave, expected, VDD)
    assert delays == pytest.approx([0.31, 0.33, 0.35, 0.32, 0.30], abs=2e-3)
    swapped = duty.decision_delays(time, {"q": qb, "qb": q}, wave,
                                   [{"q": 1 - bit, "qb": bit} for bit in bits[:6]], VDD)
    assert swapped == pytest.approx(delays, abs=1e-9)


def test_decision_that_repeats_the_old_bit_or_stops_midway_fails():
    time = np.arange(0, 14, STEP)
    rises, wave = clock(time, 1.0)
    bits = [1, 0, 1, 0, 1, 0]
    q = outputs(time, rises, [0.3] * 6, bits, 0)
    # decision 3 repeats the old bit: the output keeps 1 through period 3
    stuck = outputs(time, rises, [0.3] * 6, [1, 0, 1, 1, 1, 0], 0)
    delays = duty.decision_delays(time, {"q": stuck}, wave, [{"q": bit} for bit in bits], VDD)
    assert np.isinf(delays[2]) and np.all(np.isfinite(delays[[0, 1, 3]]))
    # decision 2 swings only to mid-rail
    half = np.where((time > rises[2] + 0.3) & (time < rises[3] + 0.3), 0.6 * VDD, q)
    delays = duty.decision_delays(time, {"q": half}, wave, [{"q": bit} for bit in bits], VDD)
    assert np.isinf(delays[1])


def test_decision_of_a_held_bit_counts_no_delay():
    time = np.arange(0, 14, STEP)
    rises, wave = clock(time, 1.0)
    q = outputs(time, rises, [0.3] * 6, [1, 1, 0, 0, 1, 1], 0)
    delays = duty.decision_delays(time, {"q": q}, wave, [{"q": bit} for bit in [1, 1, 0, 0, 1, 1]], VDD)
    assert delays == pytest.approx([0.0, 0.3, 0.0, 0.3, 0.0], abs=2e-3)


def test_decisions_after_the_clock_stops_fail():
    time = np.arange(0, 14, STEP)
    rises, wave = clock(time, 1.0)
    wave = np.where(time > 7.0, 0.0, wave)
    q = outputs(time, rises, [0.3] * 6, [1, 0, 1, 0, 1, 0], 0)
    delays = duty.decision_delays(time, {"q": q}, wave, [{"q": bit} for bit in [1, 0, 1, 0, 1, 0]], VDD)
    assert np.all(np.isfinite(delays[:2])) and np.all(np.isinf(delays[3:]))


def test_flop_expected_takes_d_at_the_rise_and_toggles_the_divider():
    time = np.arange(0, 14, STEP)
    rises, wave = clock(time, 1.0)
    data = ramp_wave(time, rises[1:] + 0.5, 0)
    divided = ramp_wave(time, rises + 0.1, 1)
    expected = duty.flop_expected(time, {"clock": wave, "data": data, "divided": divided}, VDD)
    assert [each["fast_q"] for each in expected] == [0, 0, 1, 0, 1, 0]
    assert [each["slow_q"] for each in expected] == [0, 0, 1, 0, 1, 0]
    assert [each["divided"] for each in expected] == [0, 1, 0, 1, 0, 1]


# PASS RULE AND SEARCH

def test_passes_holds_the_slowdown_in_both_orders():
    reference = np.array([0.30, 0.34, 0.28])
    assert duty.passes(reference + 0.024, reference)
    assert not duty.passes(reference + [0.0, 0.026, 0.0], reference)
    assert not duty.passes([0.30, np.inf, 0.28], reference)
    assert duty.passes([0.20, 0.20, 0.20], reference)
    assert not duty.passes(reference, reference[::-1] - [0, 0.05, 0])


def test_passes_of_garbled_input_fails():
    with pytest.raises(MeasurementError):
        duty.passes([0.3, 0.3], [0.3, 0.3, 0.3])
    with pytest.raises(MeasurementError):
        duty.passes([], [])
    with pytest.raises(MeasurementError):
        duty.passes([0.3, 0.3], [0.3, np.inf])


def test_boundary_finds_the_last_passing_value_from_either_side():
    assert duty.boundary(lambda w: w >= 0.2437, 1.0, 0.05) == pytest.approx(0.2437, abs=duty.RESOLUTION_NS)
    assert duty.boundary(lambda w: w >= 0.2437, 1.0, 0.05) >= 0.2437
    assert duty.boundary(lambda w: w <= 1.6123, 1.0, 1.95) == pytest.approx(1.6123, abs=duty.RESOLUTION_NS)
    assert duty.boundary(lambda w: w <= 1.6123, 1.0, 1.95) <= 1.6123
    assert duty.boundary(lambda w: True, 1.0, 0.05) == 0.05
    with pytest.raises(MeasurementError):
        duty.boundary(lambda w: False, 1.0, 0.05)


def test_duty_window_arithmetic():
    floor, ceiling = duty.duty_window(0.30, 0.40, margin=0.1)
    assert floor == pytest.approx(20.0)
    assert ceiling == pytest.approx(75.0)
    floor, ceiling = duty.duty_window(0.40, 0.30, margin=0.1)
    assert (floor, ceiling) == pytest.approx((25.0, 80.0))


def test_duty_window_without_room_or_with_garbled_needs_fails():
    with pytest.raises(MeasurementError):
        duty.duty_window(1.0, 0.9, margin=0.1)
    with pytest.raises(MeasurementError):
        duty.duty_window(-0.1, 0.3)
    with pytest.raises(MeasurementError):
        duty.duty_window(0.3, np.nan)
