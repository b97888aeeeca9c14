import numpy as np
import pytest

from model import channel, figures, ideal
from model.transmitter import HISTORY_BITS


def evaluate(response, line, place):
    """Sampler input at PLACE (UI from bit 0's launch) for LINE bits, through the response's tables."""
    shifted = place - response.lead
    newest = int(np.floor(shifted))
    fraction = (shifted - newest) * response.per_ui
    point = min(int(fraction), response.per_ui - 1)
    value = response.low
    for group in range(response.table.shape[0]):
        code = 0
        for bit in range(HISTORY_BITS):
            index = newest - HISTORY_BITS * group - bit
            if 0 <= index < len(line):
                code |= int(line[index]) << bit
        low, high = response.table[group, code, point], response.table[group, code, point + 1]
        value += low + (high - low) * (fraction - point)
    return value


def test_a_single_pulse_comes_back():
    rng = np.random.default_rng(3)
    values = np.convolve(rng.normal(0, 0.1, 2500), np.ones(40) / 40, mode="same")
    pulse = figures.Pulse("long", "long", ideal.STEP, values, -0.25)
    response = channel.tables(pulse, ideal.UI, eye=False)
    line = [0] * 5 + [1] + [0] * 40
    places = np.arange(5.0, 29.98, 0.013)
    got = np.array([evaluate(response, line, place) for place in places])
    expected = -0.25 + np.interp((places - 5) * ideal.UI, np.arange(values.size) * ideal.STEP, values)
    assert np.max(np.abs(got - expected)) < 1e-12


def test_superposition_of_two_bits_adds_their_pulses():
    values = ideal.trapezoid(amplitude=0.3, ramp=150e-12, delay=1.2e-9)
    pulse = figures.Pulse("short", "short", ideal.STEP, values, -0.1)
    response = channel.tables(pulse, ideal.UI, eye=False)
    line = [0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1] + [0] * 30
    places = np.arange(0.0, 30.0, 0.037)
    got = np.array([evaluate(response, line, place) for place in places])
    assert np.max(np.abs(got - channel.waveform(pulse, ideal.UI, line, places * ideal.UI))) < 1e-12


def test_no_isi_channel_gives_a_clean_eye():
    pulse = figures.Pulse("long", "long", ideal.STEP, ideal.trapezoid(amplitude=0.4, ramp=100e-12), -0.2)
    centre, eye = channel.eye_of(pulse, ideal.UI)
    assert eye.height == pytest.approx(0.4, abs=1e-9)
    # every crossing lies 50 ps after a bit's launch, so the eye opens a whole UI less one 1 ps point
    assert eye.width == pytest.approx(1.0, abs=0.0021)
    assert centre == pytest.approx(1.3e-9, abs=1.1e-12)


def test_lead_is_dropped_in_whole_uis():
    response = channel.tables(figures.Pulse("long", "long", ideal.STEP, ideal.trapezoid(delay=1.6e-9), -0.2),
                              ideal.UI, eye=False)
    assert response.lead == 3


def test_a_closed_eye_takes_the_pulse_peak_for_its_centre():
    values = ideal.trapezoid(amplitude=0.4, ramp=100e-12) * 0.3
    values[260:500] += 0.12  # a long tail closes the eye at 0 V
    centre, eye = channel.eye_of(figures.Pulse("long", "short", ideal.STEP, values, -0.06), ideal.UI)
    assert eye.width == 0
    assert centre == pytest.approx(np.argmax(values) * ideal.STEP)


@pytest.mark.parametrize("first, second", [(5, 9), (9, 5)])
def test_the_widest_open_span_wins_in_either_order(first, second):
    flags = [False] + [True] * first + [False] * 3 + [True] * second + [False]
    upper = np.where(flags, 1.0, -1.0)
    lower = np.full(len(flags), -1.0)
    phases = np.arange(len(flags), dtype=float)
    start, stop = channel.widest_open_span(phases, upper, lower)
    assert stop - start + 1 == max(first, second)
    assert start == (1 if first > second else 1 + first + 3)


def test_equal_spans_keep_the_earlier():
    flags = [False, True, True, False, True, True, False]
    assert channel.widest_open_span(np.arange(7.0), np.where(flags, 1.0, -1.0), np.full(7, -1.0)) == (1.0, 2.0)
    assert channel.widest_open_span(np.arange(3.0), np.full(3, -1.0), np.full(3, -1.0)) is None
