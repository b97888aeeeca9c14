import numpy as np
import pytest

from model import prbs
from benches.lane import UI, choose_code, circular_distance, circular_mean, eye_centre


def raised_pulse(time, peak, half_width, height):
    shape = np.where(np.abs(time - peak) < half_width, 0.5 * (1 + np.cos(np.pi * (time - peak) / half_width)), 0.0)
    return height * shape


def test_eye_centre_of_symmetric_pulse():
    time = np.arange(0, 6e-9, 10e-12)
    pulse = raised_pulse(time, 1.3e-9, UI, 0.8)
    centre, eye = eye_centre(time, pulse, -0.4, prbs.prbs7(147))
    assert centre == pytest.approx(1.3e-9, abs=5e-12)
    assert eye.width > 0.5


def test_eye_centre_follows_delay():
    time = np.arange(0, 6e-9, 10e-12)
    early, _ = eye_centre(time, raised_pulse(time, 0.9e-9, UI, 0.8), -0.4, prbs.prbs7(147))
    late, _ = eye_centre(time, raised_pulse(time, 1.6e-9, UI, 0.8), -0.4, prbs.prbs7(147))
    assert late - early == pytest.approx(0.7e-9, abs=5e-12)


def test_eye_centre_closed_eye_fails():
    time = np.arange(0, 6e-9, 10e-12)
    with pytest.raises(ValueError):
        eye_centre(time, raised_pulse(time, 1.3e-9, UI, 0.2), -0.4, prbs.prbs7(147))


def test_choose_code_ideal_table():
    phases = np.arange(104) * 2e-9 / 104
    code, miss = choose_code(phases, 0.0, 0, 5 * 2e-9 / 104)
    assert code % 26 == 5
    assert miss == pytest.approx(0.0, abs=1e-15)
    code, miss = choose_code(phases, 100e-12, 0, 100e-12 + 7 * 2e-9 / 104)
    assert code % 26 == 7


def test_choose_code_wraps_within_ui():
    phases = np.arange(104) * 2e-9 / 104
    code, miss = choose_code(phases, 0.0, 0, UI - 1e-12)
    assert code % 26 == 0
    assert miss == pytest.approx(1e-12, abs=1e-15)


def test_circular_helpers():
    assert circular_distance(490e-12, 10e-12, UI) == pytest.approx(20e-12)
    assert circular_distance(10e-12, 490e-12, UI) == pytest.approx(20e-12)
    assert circular_distance(circular_mean(np.array([490e-12, 10e-12]), UI), 0.0, UI) < 1e-15
    assert circular_mean(np.array([100e-12, 140e-12]), UI) == pytest.approx(120e-12)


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


def test_split_supplies_gives_each_kind_its_ammeter():
    from benches.lane import split_supplies
    text = ".subckt lane a b vdd vss\nx1 a m vdd vss ctle\nx2 m b\n+ vdd vss sampler\nx3 b m vdd vss sampler\n.ends lane\n"
    split, kinds = split_supplies(text)
    assert kinds == ["ctle", "sampler"]
    assert ".subckt lane_split a b vdd vss" in split
    assert "x2 m b vdd_sampler vss sampler" in split
    assert "vsup_ctle vdd vdd_ctle 0" in split and "vsup_sampler vdd vdd_sampler 0" in split
    assert split.strip().endswith(".ends lane_split")


def test_split_supplies_rejects_block_without_supply():
    from benches.lane import split_supplies
    with pytest.raises(ValueError):
        split_supplies(".subckt lane a vdd vss\nx1 a vss ctle\n.ends\n")
    with pytest.raises(ValueError):
        split_supplies(".subckt lane a vdd vss\n.ends\n")
