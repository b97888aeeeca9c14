import numpy as np
import pytest

from benches.edges import crossings
from benches.phase import (MeasurementError, duty_cycle, edge_phases, last_edges,
                         rotator_figures, unwrap_table)

PERIOD = 2000.0
CODES = 104
LSB = PERIOD / CODES


def ideal_table(offset=730.0):
    return np.mod(offset + np.arange(CODES) * LSB, PERIOD)


def test_ideal_table():
    figures = rotator_figures(ideal_table(), PERIOD)
    assert figures["min_step"] == pytest.approx(LSB)
    assert figures["max_step"] == pytest.approx(LSB)
    assert figures["inl_deg"] == pytest.approx(0, abs=1e-9)


def test_sinusoidal_inl_of_known_amplitude():
    codes = np.arange(CODES)
    for amplitude_ps, harmonic in ((20.0, 1), (50.0, 2)):
        table = np.mod(100.0 + codes * LSB + amplitude_ps * np.sin(2 * np.pi * harmonic * codes / CODES), PERIOD)
        figures = rotator_figures(table, PERIOD)
        assert figures["inl_deg"] == pytest.approx(amplitude_ps * 360 / PERIOD, rel=1e-3)


def test_offset_and_ramp_error():
    codes = np.arange(CODES)
    bend = np.where(codes < CODES // 2, 0.0, 40.0)
    figures = rotator_figures(np.mod(codes * LSB + bend - 40.0 * 0.5 + 5.0, PERIOD), PERIOD)
    assert figures["inl_deg"] == pytest.approx(20.0 * 360 / PERIOD)
    assert figures["max_step"] == pytest.approx(LSB + 40.0)
    assert figures["min_step"] == pytest.approx(LSB - 40.0)


def test_non_monotonic_table_gives_negative_step():
    table = ideal_table()
    table[40] = table[41] + 3.0
    figures = rotator_figures(table, PERIOD)
    assert figures["min_step"] == pytest.approx(-3.0)
    assert figures["max_step"] == pytest.approx(2 * LSB + 3.0)


def test_doubled_step_is_caught_in_either_place():
    for place in (7, CODES - 1):
        steps = np.full(CODES, LSB * (CODES - 1) / (CODES - 2))
        steps[place] = 2 * LSB
        steps *= PERIOD / steps.sum()
        table = np.mod(np.concatenate(([0.0], np.cumsum(steps[:-1]))), PERIOD)
        figures = rotator_figures(table, PERIOD)
        assert figures["max_step"] == pytest.approx(steps[place])
        assert figures["max_step"] > 1.9 * LSB
        assert figures["min_step"] < LSB


def test_wrap_step_counts():
    table = ideal_table(0.0)
    table[-1] -= 10.0
    continuous, steps = unwrap_table(table, PERIOD)
    assert steps[-1] == pytest.approx(LSB + 10.0)
    assert continuous[-1] == pytest.approx(103 * LSB - 10.0)


def test_garbled_tables_raise():
    with pytest.raises(MeasurementError):
        rotator_figures([], PERIOD)
    with pytest.raises(MeasurementError):
        rotator_figures([5.0], PERIOD)
    table = ideal_table()
    table[3] = np.nan
    with pytest.raises(MeasurementError):
        rotator_figures(table, PERIOD)
    with pytest.raises(MeasurementError):
        rotator_figures(np.full(CODES, 500.0), PERIOD)
    with pytest.raises(MeasurementError):
        rotator_figures(np.mod(np.arange(CODES) * 2 * LSB, PERIOD), PERIOD)
    with pytest.raises(MeasurementError):
        rotator_figures(ideal_table(), 0.0)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 10, 1001)
    value = np.sin(2 * np.pi * time / 4)
    assert crossings(time, value, 0.5) == pytest.approx([1 / 3, 4 + 1 / 3, 8 + 1 / 3], abs=2e-3)
    assert crossings(time, value, 0.5, rising=False) == pytest.approx([5 / 3, 4 + 5 / 3, 8 + 5 / 3], abs=2e-3)
    with pytest.raises(MeasurementError):
        crossings(time, value[:-1], 0.5)
    with pytest.raises(MeasurementError):
        crossings(time[::-1], value, 0.5)


def test_edge_phases_follow_the_latest_reference():
    reference = np.arange(0, 10000, PERIOD) + 30.0
    edges = np.array([130.0, 2029.0, 4031.0, 9900.0])
    assert edge_phases(edges, reference, PERIOD) == pytest.approx([100.0, 1999.0, 1.0, 1870.0])
    with pytest.raises(MeasurementError):
        edge_phases([10.0], reference, PERIOD)
    with pytest.raises(MeasurementError):
        edge_phases(edges, [], PERIOD)


def test_last_edges_in_windows():
    edges = np.array([1.0, 3.0, 5.0, 9.0])
    assert last_edges(edges, [0.0, 4.0], [4.0, 8.0]) == pytest.approx([3.0, 5.0])
    assert last_edges(edges, [0.0, 4.0], [6.0, 10.0]) == pytest.approx([5.0, 9.0])
    with pytest.raises(MeasurementError):
        last_edges(edges, [10.0], [14.0])


def test_duty_cycle():
    rises = np.array([2000.0, 4000.0])
    falls = np.array([900.0, 3100.0])
    assert duty_cycle(rises, falls, PERIOD) == pytest.approx([0.45, 0.55])
    assert duty_cycle([4000.0], [2900.0, 3100.0], PERIOD) == pytest.approx([0.55])
    with pytest.raises(MeasurementError):
        duty_cycle([800.0], falls, PERIOD)
    with pytest.raises(MeasurementError):
        duty_cycle([6000.0], falls, PERIOD)
    with pytest.raises(MeasurementError):
        duty_cycle([], falls, PERIOD)


def test_inl_takes_the_larger_deviation_of_either_sign():
    codes = np.arange(CODES)
    for first, second in ((30.0, -10.0), (-10.0, 30.0), (-30.0, 10.0)):
        error = np.zeros(CODES)
        error[20], error[70] = first, second
        error -= error.mean()
        figures = rotator_figures(np.mod(codes * LSB + error, PERIOD), PERIOD)
        assert figures["inl_deg"] == pytest.approx(np.abs(error).max() * 360 / PERIOD)
        assert figures["inl_deg"] > 29.0 * 360 / PERIOD
