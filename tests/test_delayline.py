import types

import numpy as np
import pytest

from benches import delayline, training
from benches.delayline_holds import CodeHold
from benches.line_curve import FLIP_LIMIT
from benches.line_curve import HoldRead
from benches.spice import SimulationError


# CODE RANGE

def test_code_range_of_unequal_codes_in_both_orders():
    assert delayline.code_range([92, 86, 95, 90]) == (86, 95)
    assert delayline.code_range([90, 95, 86, 92]) == (86, 95)
    assert delayline.code_range([17, 238]) == (17, 238)
    assert delayline.code_range([238, 17]) == (17, 238)


def test_code_range_of_no_codes_fails():
    with pytest.raises(ValueError):
        delayline.code_range([])


# THE LOGIC'S CODE AGAINST THE DETECTORS

def hold(code, flip, delays=None, errors=()):
    delays = delays or {code - 1: 2004e-12, code: 2000e-12, code + 1: 1996e-12}
    return CodeHold(f"line{code}", code, flip, {}, 0.0, delays, np.full(8, 250e-12), np.zeros((2, 8)), [0.5] * 8,
                    3e-3, list(errors))


def test_code_gap_is_the_largest_over_samples_either_way():
    assert delayline.code_gap([hold(95, 95), hold(89, 90), hold(82, 83)]) == (1, True)
    assert delayline.code_gap([hold(95, 93), hold(89, 90)]) == (2, True)
    assert delayline.code_gap([hold(89, 90), hold(95, 93)]) == (2, True)
    assert delayline.code_gap([hold(95, 95)]) == (0, True)


def test_code_gap_beyond_the_reach_of_the_holds_is_a_failing_bound():
    assert delayline.code_gap([hold(95, 95), hold(89, None)]) == (FLIP_LIMIT + 1, False)
    with pytest.raises(ValueError):
        delayline.code_gap([])


def test_step_figures_take_the_worst_over_the_samples_in_either_order():
    first = hold(95, 95, {94: 2003e-12, 95: 1996e-12, 96: 1990.5e-12}, [(95, 96, 4.5e-12), (95, 94, 1e-12)])
    second = hold(81, 81, {80: 2010e-12, 81: 2001e-12, 82: 2002e-12}, [(81, 82, 2.1e-12), (81, 80, 6e-12)])
    figures = (6e-12, 9e-12, -1e-12)
    assert delayline.step_figures([first, second]) == pytest.approx(figures)
    assert delayline.step_figures([second, first]) == pytest.approx(figures)
    with pytest.raises(ValueError):
        delayline.step_figures([])
    with pytest.raises(ValueError):
        delayline.step_figures([hold(95, 95, errors=[])])
    with pytest.raises(ValueError):
        delayline.step_figures([hold(95, 95, {94: 2e-9, 96: 1.99e-9}, [(95, 96, 1e-12)])])


def curve_of(name, codes, delays, coarse=(), fine=()):
    figures = types.SimpleNamespace(curve_codes=np.array(codes), curve_delays=np.array(delays))
    return types.SimpleNamespace(name=name, figures=figures, coarse=list(coarse), fine=list(fine))


def test_curve_gap_is_the_held_delay_less_the_curve_between_its_points():
    sample = curve_of("nominal", [94, 96], [2004e-12, 1996e-12])
    assert delayline.curve_gap(sample, hold(95, 95, {95: 2001e-12})) == pytest.approx(1e-12)
    assert delayline.curve_gap(sample, hold(95, 95, {95: 1999e-12})) == pytest.approx(-1e-12)


def test_held_codes_mark_every_code_held_and_whether_t9_had_edges():
    read = lambda code, live: HoldRead(code, 0.0, 1.0, np.array([]), np.nan, live)  # noqa: E731
    sample = curve_of("nominal", [], [], coarse=[read(255, 9), read(0, 5)], fine=[read(95, 9)])
    assert delayline.held_codes(sample, hold(94, 94)) == {255: True, 0: False, 95: True, 93: True, 94: True}


def test_logic_codes_need_a_finished_calibration_on_every_curve(monkeypatch, tmp_path):
    ctx = types.SimpleNamespace(dir=tmp_path)
    curves = [curve_of("nominal", [], []), curve_of("seed101", [], [])]
    found = {"nominal": training.LineCode(95, True, 0, 0, 95, []), "seed101": training.LineCode(89, True, 0, 0, 89, [])}
    monkeypatch.setattr(training, "line_codes", lambda work, lines: found)
    assert delayline.logic_codes(ctx, curves) == {"nominal": 95, "seed101": 89}
    found["seed101"] = training.LineCode(255, False, 3, 0, 255, [])
    with pytest.raises(SimulationError, match="seed101"):
        delayline.logic_codes(ctx, curves)

    def refuse(work, lines):
        raise training.TrainingError("no trained line")
    monkeypatch.setattr(training, "line_codes", refuse)
    with pytest.raises(SimulationError):
        delayline.logic_codes(ctx, curves)


def test_the_samples_are_the_nominal_and_six_seeds():
    assert delayline.SAMPLES[0] == ("nominal", None)
    assert [seed for _, seed in delayline.SAMPLES[1:]] == list(range(101, 107))
