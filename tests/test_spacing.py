import numpy as np
import pytest

from benches import spacing
from benches.edges import crossings

PERIOD = 2e-9


def square(delay, width=0.5, cycles=5, step=1e-12):
    time = np.arange(0, cycles * PERIOD, step)
    phase = ((time - delay) % PERIOD) / PERIOD
    return time, np.where(phase < width, 1.8, 0.0)


def tap_edges(delays, cycles=5):
    edges = []
    for delay in delays:
        time, values = square(delay, cycles=cycles)
        edges.append(crossings(time, values, 0.9))
    return edges


def test_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    assert crossings(time, [0.0, 1.8, 0.0], 0.9) == pytest.approx([0.5])
    assert crossings(time, [0.0, 1.8, 0.0], 0.9, rising=False) == pytest.approx([1.5])


def test_even_taps_give_250_ps():
    edges = tap_edges([0.1e-9 + k * 250e-12 for k in range(8)])
    values = spacing.spacings(edges, start=2e-9)
    assert values == pytest.approx([250e-12] * 8, abs=2e-12)
    assert spacing.worst_error(values) < 2e-12


def test_long_line_puts_the_error_on_the_wrap():
    edges = tap_edges([0.1e-9 + k * 260e-12 for k in range(8)])
    values = spacing.spacings(edges, start=2e-9)
    assert values[:7] == pytest.approx([260e-12] * 7, abs=2e-12)
    assert values[7] == pytest.approx(2e-9 - 7 * 260e-12, abs=2e-12)
    assert spacing.worst_error(values) == pytest.approx(70e-12, abs=2e-12)


def test_wrap_across_the_period_boundary():
    edges = tap_edges([1.5e-9 + k * 250e-12 for k in range(8)])
    values = spacing.spacings(edges, start=2e-9)
    assert values == pytest.approx([250e-12] * 8, abs=2e-12)


def test_worst_error_in_both_orders():
    assert spacing.worst_error([250e-12, 280e-12, 240e-12]) == pytest.approx(30e-12)
    assert spacing.worst_error([240e-12, 280e-12, 250e-12]) == pytest.approx(30e-12)
    assert spacing.worst_error([200e-12, 260e-12]) == pytest.approx(50e-12)
    assert spacing.worst_error([260e-12, 200e-12]) == pytest.approx(50e-12)


def test_spread_error_is_mean_offset_plus_three_sigma():
    rows = np.full((4, 8), 250e-12)
    rows[:, 2] += np.array([-2, 2, -2, 2]) * 1e-12
    rows[:, 5] += 10e-12
    sigma = np.std([-2, 2, -2, 2], ddof=1) * 1e-12
    assert spacing.spread_error(rows) == pytest.approx(max(3 * sigma, 10e-12), rel=1e-9, abs=1e-18)
    assert spacing.spread_error(rows[::-1]) == pytest.approx(spacing.spread_error(rows), rel=1e-9, abs=1e-18)


def offset_and_spread_rows():
    """Four seeds whose spacing 3 is 8 ps long on average with a spread, and a nominal 10 ps long at spacing 6."""
    nominal = np.full(8, 250e-12)
    nominal[2] = 254e-12
    nominal[5] = 260e-12
    rows = np.full((4, 8), 250e-12)
    rows[:, 2] += np.array([6, 10, 6, 10]) * 1e-12
    rows[:, 5] += np.array([-1, 1, -1, 1]) * 1e-12
    return nominal, rows


def test_spacing_figure_adds_three_sigma_to_the_offset():
    nominal, rows = offset_and_spread_rows()
    sigma = np.std([6, 10, 6, 10], ddof=1) * 1e-12
    expected = 8e-12 + 3 * sigma
    assert expected == pytest.approx(14.928e-12, abs=1e-15)
    assert spacing.spacing_figure(nominal, rows) == pytest.approx(expected, rel=1e-9, abs=1e-18)
    assert spacing.spacing_figure(nominal, rows[::-1]) == pytest.approx(expected, rel=1e-9, abs=1e-18)
    assert spacing.spacing_figure(nominal[::-1], rows[:, ::-1]) == pytest.approx(expected, rel=1e-9, abs=1e-18)


def test_spacing_figure_takes_the_nominal_offset_where_it_is_larger():
    nominal, rows = offset_and_spread_rows()
    nominal[5] = 265e-12
    expected = 15e-12 + 3 * np.std([-1, 1, -1, 1], ddof=1) * 1e-12
    assert spacing.spacing_figure(nominal, rows) == pytest.approx(expected, rel=1e-9, abs=1e-18)
    assert spacing.spacing_figure(nominal, rows[::-1]) == pytest.approx(expected, rel=1e-9, abs=1e-18)


def test_spacing_figure_rejects_garbled_rows():
    nominal, rows = offset_and_spread_rows()
    with pytest.raises(ValueError):
        spacing.spacing_figure(nominal, rows[:1])
    with pytest.raises(ValueError):
        spacing.spacing_figure(nominal[:7], rows)
    rows[1, 4] = np.nan
    with pytest.raises(ValueError):
        spacing.spacing_figure(nominal, rows)


def test_duty_of_a_40_percent_wave():
    time, values = square(0.3e-9, width=0.4)
    assert spacing.duty(time, values, 0.9) == pytest.approx(0.4, abs=0.002)


def test_missing_tap_raises():
    edges = tap_edges([0.1e-9 + k * 250e-12 for k in range(8)])
    edges[5] = np.array([])
    with pytest.raises(ValueError):
        spacing.spacings(edges, start=2e-9)
    with pytest.raises(ValueError):
        spacing.spacings(edges[:7], start=2e-9)


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.8, 0.0], 0.9)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.9)
    with pytest.raises(ValueError):
        spacing.worst_error([])
    with pytest.raises(ValueError):
        spacing.spread_error(np.zeros((1, 8)))


def test_wander_of_a_modulated_edge_train():
    count = np.arange(30)
    steady = 1e-9 + count * PERIOD
    moving = steady + 20e-12 * np.sin(2 * np.pi * count / 25)
    assert spacing.wander([steady]) == pytest.approx(0, abs=1e-15)
    assert spacing.wander([steady, moving]) == pytest.approx(40e-12, rel=0.02)
    assert spacing.wander([moving, steady]) == pytest.approx(40e-12, rel=0.02)
    assert spacing.wander([steady + 3e-12 * count]) == pytest.approx(87e-12)


def test_wander_rejects_a_missing_edge():
    train = 1e-9 + np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        spacing.wander([np.delete(train, 4)])
    with pytest.raises(ValueError):
        spacing.wander([train[:1]])
