import numpy as np
import pytest

from benches.phase import MeasurementError, edge_phases
from benches.rotator import EARLY_PS, HOLD_PERIODS, sweep_edges, sweep_plan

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
