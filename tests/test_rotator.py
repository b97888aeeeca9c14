import numpy as np
import pytest

from benches.phase import MeasurementError, edge_phases
from benches.rotator import EARLY_PS, HOLD_PERIODS, duty_spread, settled_duty, sweep_edges, sweep_plan

PERIOD = 2000.0
CODES = 104
LSB = PERIOD / CODES
REFERENCE = 100.0 + PERIOD * np.arange(400)
DELAY = 500.0
LEAD = 3 * PERIOD


def rotator_rises(table, plan, settling):
    """Rising edges of a rotator that takes the code in force at each edge.

    Code k puts its edges TABLE[k] after ph0's edges (TABLE unwrapped, growing with k). The
    first edge after each change is SETTLING off, as a side that has just taken a unit is.
    """
    changes = np.append(plan.starts, np.inf)
    rises = []
    for code, delay in enumerate(table):
        edges = REFERENCE + delay
        edges = edges[(edges >= changes[code]) & (edges < changes[code + 1])]
        if code > 0 and edges.size:
            edges[0] += settling
        rises.extend(edges)
    return np.sort(np.array(rises))


def bent_table():
    """Unwrapped delays of code 0 to 103, each code's error unlike its neighbours'."""
    codes = np.arange(CODES)
    return DELAY + codes * LSB + 6.0 * np.sin(codes * 1.7)


def test_plan_known_answer():
    plan = sweep_plan(REFERENCE, DELAY, LEAD, hold_periods=2)
    dwell = 2 * PERIOD + LSB
    # last ph0 edge in the lead-in at 4100, code 0's edge at 6600, moved on until its window opens after 6000
    assert plan.expected[0] == pytest.approx(10600.0)
    assert plan.windows[0] == pytest.approx(10600.0 - 3900.0)
    assert plan.expected[1] == pytest.approx(10600.0 + dwell)
    assert plan.windows[1] == pytest.approx(10600.0 + dwell - 3900.0)
    assert plan.expected[-1] == pytest.approx(10600.0 + 103 * dwell)
    assert plan.starts[0] == 0.0
    assert plan.starts[1:] == pytest.approx(plan.windows[1:])
    assert plan.ends == pytest.approx(plan.windows + dwell)
    assert plan.stop == pytest.approx(plan.ends[-1])
    assert len(plan.windows) == CODES


def test_plan_of_one_period_hold():
    plan = sweep_plan(REFERENCE, DELAY, LEAD, hold_periods=1)
    assert plan.expected[0] == pytest.approx(8600.0)
    assert plan.windows[0] == pytest.approx(8600.0 - 1900.0)
    assert plan.expected[5] == pytest.approx(8600.0 + 5 * (PERIOD + LSB))


@pytest.mark.parametrize("hold", sorted({1, 2, HOLD_PERIODS}))
def test_previous_code_edge_lies_just_before_each_change(hold):
    plan = sweep_plan(REFERENCE, DELAY, LEAD, hold_periods=hold)
    gaps = plan.starts[1:] - plan.expected[:-1]
    assert gaps == pytest.approx(np.full(CODES - 1, EARLY_PS + LSB))
    assert plan.expected - plan.windows == pytest.approx(np.full(CODES, hold * PERIOD - EARLY_PS))
    assert plan.windows[0] >= LEAD


@pytest.mark.parametrize("hold", [2, 3])
def test_sweep_reads_each_code_settled(hold):
    table = bent_table()
    plan = sweep_plan(REFERENCE, DELAY, LEAD, hold_periods=hold)
    rises = rotator_rises(table, plan, settling=9.0)
    phases = edge_phases(sweep_edges(rises, plan), REFERENCE, PERIOD)
    assert phases == pytest.approx(np.mod(table, PERIOD), abs=1e-6)


def test_sweep_reads_each_code_at_the_bench_hold():
    table = bent_table()
    plan = sweep_plan(REFERENCE, DELAY, LEAD)
    rises = rotator_rises(table, plan, settling=0.0)
    phases = edge_phases(sweep_edges(rises, plan), REFERENCE, PERIOD)
    assert phases == pytest.approx(np.mod(table, PERIOD), abs=1e-6)


def test_settling_edge_and_neighbouring_code_differ():
    # the sweep test above must see the first edge or a neighbouring code as a wrong phase
    table = bent_table()
    assert np.min(np.abs(np.diff(table) - LSB)) > 0.05
    plan = sweep_plan(REFERENCE, DELAY, LEAD, hold_periods=2)
    rises = rotator_rises(table, plan, settling=9.0)
    first = np.array([rises[(rises >= start) & (rises < end)][0] for start, end in zip(plan.windows, plan.ends)])
    assert np.all(np.abs(edge_phases(first[1:], REFERENCE, PERIOD) - np.mod(table[1:], PERIOD)) > 8.0)


def test_missing_or_misplaced_edges_raise():
    table = bent_table()
    plan = sweep_plan(REFERENCE, DELAY, LEAD, hold_periods=2)
    rises = rotator_rises(table, plan, settling=0.0)
    with pytest.raises(MeasurementError):
        sweep_edges(rises[rises < plan.windows[50]], plan)
    with pytest.raises(MeasurementError):
        sweep_edges(rises + PERIOD / 4, plan)
    with pytest.raises(MeasurementError):
        sweep_plan(REFERENCE[REFERENCE > LEAD], DELAY, LEAD)


# CLK_ROT DUTY

def square_edges(high_ps, count=8, first=950.0):
    rises = first + PERIOD * np.arange(count)
    return rises, rises + high_ps


def test_settled_duty_known_answer():
    rises, falls = square_edges(1040.0)
    assert settled_duty(rises, falls, 6000.0) == pytest.approx(0.52)
    rises, falls = square_edges(880.0)
    assert settled_duty(rises, falls, 6000.0) == pytest.approx(0.44)


def test_settled_duty_takes_the_periods_after_the_lead():
    # the period that ends at rise k falls at falls[k - 1]: a start-up period at 30 % ends before the
    # lead, the third period after it runs at 70 % and the fourth at 30 %
    rises, falls = square_edges(1000.0)
    falls[1] = rises[1] + 600.0
    falls[4] = rises[4] + 1400.0
    falls[5] = rises[5] + 600.0
    assert settled_duty(rises, falls, 6000.0, periods=2) == pytest.approx(0.5)
    assert settled_duty(rises, falls, 6000.0, periods=3) == pytest.approx((0.5 + 0.5 + 0.7) / 3)
    assert settled_duty(rises, falls, 4000.0, periods=2) == pytest.approx((0.3 + 0.5) / 2)


def test_settled_duty_of_too_few_or_garbled_edges_fails():
    rises, falls = square_edges(1000.0, count=4)
    with pytest.raises(MeasurementError):
        settled_duty(rises, falls, 6000.0)
    rises, falls = square_edges(1000.0)
    with pytest.raises(MeasurementError):
        settled_duty(rises, [], 6000.0)
    with pytest.raises(MeasurementError):
        settled_duty(np.where(rises > 7000, np.nan, rises), falls, 6000.0)


def test_duty_spread_of_unequal_duties_in_both_orders():
    duties = [0.481, 0.521, 0.503, 0.462, 0.547, 0.499]
    low, high, sigma = duty_spread(duties)
    assert (low, high) == (0.462, 0.547)
    assert sigma == pytest.approx(np.std(duties, ddof=1))
    assert duty_spread(duties[::-1])[:2] == (0.462, 0.547)


def test_duty_spread_of_garbled_duties_fails():
    for duties in ([0.5], [], [0.48, np.nan, 0.52], [48.1, 52.2], [[0.48, 0.52]]):
        with pytest.raises(MeasurementError):
            duty_spread(duties)
