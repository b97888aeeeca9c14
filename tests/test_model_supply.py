import numpy as np
import pytest
from scipy.signal import lfilter

from model.supply import Neighbours, Package
from model.transmitter import UI


def closed_form(time, step, r, l, c):
    """Rail voltage after a load current STEP at t = 0 behind R and L with C on the rail (underdamped)."""
    alpha = r / (2 * l)
    omega = np.sqrt(1 / (l * c) - alpha ** 2)
    decay = np.exp(-alpha * time)
    return -step * (r - r * decay * np.cos(omega * time)
                    + (1 / c - r ** 2 / (2 * l)) / omega * decay * np.sin(omega * time))


@pytest.mark.parametrize("r, l, c", [(0.2, 1e-9, 400e-12), (0.05, 2e-9, 1e-9)])
def test_rail_after_a_current_step_follows_its_closed_form(r, l, c):
    package = Package(resistance=r, inductance=l, capacitance=c)
    numerator, denominator = package.filter(UI)
    current = np.full(4000, 1e-3)
    rail = lfilter(numerator, denominator, current)
    # the rail at step n is the voltage at n UI, with the current on from 0
    time = np.arange(4000) * UI
    expected = closed_form(time, 1e-3, r, l, c)
    assert np.max(np.abs(rail - expected)) < 1e-9
    assert rail[-1] == pytest.approx(-1e-3 * r, rel=1e-3)
    assert rail.min() < -1e-3 * r * 2


def test_neighbours_draw_nothing_but_their_transitions():
    quiet = Neighbours([1, 2], Package(charge=0.0), block=4096)
    assert not quiet.at(np.array([[1e-9, 1e-6], [3e-6, 1.5e-6]])).any()
    busy = Neighbours([1, 2], block=4096)
    first = busy.at(np.arange(0, 4000)[None, :] * UI * np.ones((2, 1)))
    again = Neighbours([1, 2], block=4096).at(np.arange(0, 4000)[None, :] * UI * np.ones((2, 1)))
    assert np.array_equal(first, again)
    assert not np.array_equal(first[0], first[1])
    # a few mV of ripple from three lanes' data through the package
    assert 1e-3 < np.std(first) < 1e-2


def test_rail_is_continuous_over_blocks_and_refuses_old_times():
    long = Neighbours([3], block=1 << 14)
    short = Neighbours([3], block=1024)
    times = np.arange(0, 5000) * UI
    assert np.allclose(long.at(times[None, :]), np.concatenate([short.at(times[None, k:k + 100])
                                                                 for k in range(0, 5000, 100)], axis=1))
    with pytest.raises(RuntimeError):
        short.at(np.array([[0.0]]))
