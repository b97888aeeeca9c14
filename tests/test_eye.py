import numpy as np
import pytest

from benches.eye_measure import EyeError, measure
from model.prbs import prbs7

UI = 500e-12


def nrz(bits, amplitude, rise, delay, jitter=0.0, cursors=(0.0, 1.0, 0.0), seed=1):
    """Bit k flat at its level over [k UI + delay, (k+1) UI + delay), linear edges of RISE
    (0-100 %) centred on each boundary, boundaries moved by up to +-JITTER/2, levels
    amplitude * (pre s[k+1] + main s[k] + post s[k-1])."""
    symbols = 2.0 * np.asarray(bits) - 1.0
    pre, main, post = cursors
    levels = amplitude * (main * symbols
                          + pre * np.append(symbols[1:], symbols[-1])
                          + post * np.insert(symbols[:-1], 0, symbols[0]))
    moves = np.random.default_rng(seed).uniform(-jitter / 2, jitter / 2, len(bits))
    moves[25], moves[40] = -jitter / 2, jitter / 2
    points_t, points_v = [0.0], [levels[0]]
    for k in range(1, len(bits)):
        edge = k * UI + delay + moves[k]
        points_t += [edge - rise / 2, edge + rise / 2]
        points_v += [levels[k - 1], levels[k]]
    end = (len(bits) + 12) * UI
    points_t.append(end)
    points_v.append(levels[-1])
    time = np.arange(0.0, end, 2e-12)
    return time, np.interp(time, points_t, points_v)


BITS = np.array(prbs7(20 + 127 + 12))
SENT = BITS[:-12]


def test_clean_eye_has_known_height_and_width():
    time, diff = nrz(BITS, 0.15, 100e-12, 3.2 * UI, jitter=100e-12)
    eye = measure(time, diff, SENT, UI)
    assert eye.height == pytest.approx(0.30, abs=1e-3)
    assert eye.width == pytest.approx(1 - 100 / 500, abs=0.01)
    assert 3.2 * UI + 50e-12 < eye.delay < 4.2 * UI - 50e-12


def test_intersymbol_interference_lowers_height():
    time, diff = nrz(BITS, 0.2, 50e-12, 1.7 * UI, cursors=(0.1, 1.0, 0.25))
    eye = measure(time, diff, SENT, UI)
    assert eye.height == pytest.approx(2 * 0.2 * (1 - 0.1 - 0.25), abs=1e-3)


def test_phase_shift_gives_the_same_figures():
    figures = []
    for delay in (0.6 * UI, 2.37 * UI, 5.93 * UI):
        time, diff = nrz(BITS, 0.1, 120e-12, delay, jitter=60e-12)
        eye = measure(time, diff, SENT, UI)
        figures.append((eye.height, eye.width))
    for height, width in figures[1:]:
        assert height == pytest.approx(figures[0][0], abs=1e-3)
        assert width == pytest.approx(figures[0][1], abs=0.006)
    assert figures[0][1] == pytest.approx(1 - 60 / 500, abs=0.01)


def test_jitter_order_does_not_matter():
    widths = [measure(*nrz(BITS, 0.1, 80e-12, 2 * UI, jitter=jitter), SENT, UI).width
              for jitter in (40e-12, 160e-12)]
    assert widths[0] == pytest.approx(1 - 40 / 500, abs=0.01)
    assert widths[1] == pytest.approx(1 - 160 / 500, abs=0.01)


def test_closed_eye_has_negative_height_and_no_width():
    time, diff = nrz(BITS, 0.2, 50e-12, 2.5 * UI, cursors=(0.6, 1.0, 0.6))
    eye = measure(time, diff, SENT, UI)
    assert eye.height == pytest.approx(2 * 0.2 * (1 - 0.6 - 0.6), abs=1e-3)
    assert eye.width == 0


def test_swapped_polarity_closes_the_eye():
    time, diff = nrz(BITS, 0.15, 100e-12, 2.5 * UI)
    eye = measure(time, -diff, SENT, UI)
    assert eye.height < -0.2
    assert eye.width == 0


def test_missing_or_garbled_input_raises():
    time, diff = nrz(BITS, 0.15, 100e-12, 2.5 * UI)
    with pytest.raises(EyeError):
        measure(time, diff[:-5], SENT, UI)
    with pytest.raises(EyeError):
        measure(np.array([]), np.array([]), SENT, UI)
    garbled = diff.copy()
    garbled[3000] = np.nan
    with pytest.raises(EyeError):
        measure(time, garbled, SENT, UI)
    with pytest.raises(EyeError):
        measure(time[::-1], diff, SENT, UI)
    with pytest.raises(EyeError):
        measure(time, diff, np.where(SENT == 1, 2, 0), UI)
    with pytest.raises(EyeError):
        measure(time, diff, np.ones_like(SENT), UI)
    with pytest.raises(EyeError):
        measure(time[: len(time) // 3], diff[: len(time) // 3], SENT, UI)


def test_search_that_cuts_the_open_span_raises():
    time, diff = nrz(BITS, 0.15, 100e-12, 2.5 * UI)
    with pytest.raises(EyeError):
        measure(time, diff, SENT, UI, max_delay=2.8 * UI)
