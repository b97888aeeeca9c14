import types

import numpy as np
import pytest

from benches import ripple, training
from benches.ripple import ROTATOR_CODES, SETTLE_NS, WINDOW_NS, edge_movement, worst_code
from benches.spice import SimulationError

VDD = 1.8
PERIOD = 2e-9
RAMP = 100e-12


def tap_file(path, moves, columns=8):
    """A wrdata file of eight taps whose rising edges sit at n PERIOD + tap/8 PERIOD + MOVES[tap][n]."""
    time = np.arange(0.0, (SETTLE_NS + WINDOW_NS) * 1e-9, 5e-12)
    table = []
    for tap in range(columns):
        points_t, points_v = [0.0], [0.0]
        for number in range(int(time[-1] / PERIOD)):
            rise = number * PERIOD + (tap + 1) * PERIOD / 8 + moves.get((tap, number), 0.0)
            points_t += [rise - RAMP / 2, rise + RAMP / 2, rise + PERIOD / 2 - RAMP / 2, rise + PERIOD / 2 + RAMP / 2]
            points_v += [0.0, VDD, VDD, 0.0]
        table += [time, np.interp(time, points_t, points_v)]
    np.savetxt(path, np.column_stack(table))
    return path


def test_worst_code_in_either_order():
    assert worst_code({0: 50e-12, 6: 80e-12}, (0, 6)) == (6, 80e-12)
    assert worst_code({0: 90e-12, 6: 40e-12}, (0, 6)) == (0, 90e-12)
    assert worst_code({6: 40e-12, 0: 90e-12}, (6, 0)) == (0, 90e-12)


def test_bench_runs_two_codes_one_mid_octant():
    assert ROTATOR_CODES[0] == 0
    assert len(ROTATOR_CODES) == 2 and ROTATOR_CODES[1] in (6, 7)


def test_missing_code_fails():
    with pytest.raises(ValueError):
        worst_code({0: 50e-12}, (0, 6))
    with pytest.raises(ValueError):
        worst_code({6: 50e-12}, (0, 6))
    with pytest.raises(ValueError):
        worst_code({0: 50e-12, 6: float("nan")}, (0, 6))
    with pytest.raises(ValueError):
        worst_code({}, ())


def test_edge_movement_known_answer(tmp_path):
    first = int(SETTLE_NS * 1e-9 / PERIOD) + 2
    moves = {(2, first): 30e-12, (2, first + 7): -20e-12, (5, first + 3): 10e-12}
    # a large move before the settling time is not counted
    moves[(6, 3)] = 200e-12
    count, figure = edge_movement(tap_file(tmp_path / "taps.txt", moves), VDD)
    assert figure == pytest.approx(50e-12, abs=0.2e-12)
    assert count == pytest.approx(WINDOW_NS * 1e-9 / PERIOD, abs=1)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        edge_movement(tmp_path / "none.txt", VDD)
    with pytest.raises(SimulationError):
        edge_movement(tap_file(tmp_path / "seven.txt", {}, columns=7), VDD)
    flat = tmp_path / "flat.txt"
    time = np.arange(0.0, (SETTLE_NS + WINDOW_NS) * 1e-9, 5e-12)
    np.savetxt(flat, np.column_stack([column for _ in range(8) for column in (time, np.zeros_like(time))]))
    with pytest.raises(SimulationError):
        edge_movement(flat, VDD)


def test_the_line_holds_the_code_the_logic_finds_on_its_curve(monkeypatch, tmp_path):
    ctx = types.SimpleNamespace(dir=tmp_path)
    asked = {}

    def measure(context, name, seed=None, loads=True):
        asked.update(name=name, seed=seed, loads=loads)
        return "curve"

    found = {"nominal": training.LineCode(95, True, 0, 0, 95, [])}
    monkeypatch.setattr(ripple, "measure_line", measure)
    monkeypatch.setattr(training, "line_codes", lambda work, lines: found if lines == {"nominal": "curve"} else {})
    assert ripple.line_code(ctx) == 95
    # the nominal line, with the gates of the cells on its taps as the ripple decks have
    assert asked == {"name": "ripple_line", "seed": None, "loads": False}
    found["nominal"] = training.LineCode(128, False, 2, 0, 128, [])
    with pytest.raises(SimulationError):
        ripple.line_code(ctx)
    monkeypatch.setattr(training, "line_codes", lambda work, lines: {})
    with pytest.raises(SimulationError):
        ripple.line_code(ctx)
