import numpy as np
import pytest

from benches import delayline_holds, line_deck
from benches.line_curve import HoldRead, Race

PERIOD = 2e-9


def test_hold_pieces_step_one_code_either_way_inside_the_range():
    first, step = delayline_holds.FIRST_NS, delayline_holds.STEP_NS
    # the last one period longer, for its last read
    assert delayline_holds.hold_pieces(95) == [(95, first), (96, step), (95, step), (94, step + 2)]
    assert delayline_holds.hold_pieces(255) == [(255, first), (254, step + 2)]
    assert delayline_holds.hold_pieces(0) == [(0, first), (1, step), (0, step + 2)]


def grid_rises(offsets, change=10e-9, first=0.5e-9, before=5):
    """Rises of a tap on the 2 ns grid from FIRST: BEFORE periods up to CHANGE, then one a period with OFFSETS."""
    settled = [first + k * PERIOD for k in range(before)]
    return np.array(settled + [change + first + k * PERIOD + offset for k, offset in enumerate(offsets)])


def test_step_error_is_the_largest_stray_outside_the_settled_span():
    # A dips 20 ps below its old time before settling 10 ps later; B overshoots its new time by 22 ps
    tap_a = grid_rises([-20e-12, -5e-12, 12e-12, 10e-12])
    tap_b = grid_rises([3e-12, 30e-12, 8e-12])
    end = 10e-9 + 4 * PERIOD
    assert delayline_holds.step_error([tap_a], 10e-9, end) == pytest.approx(20e-12, abs=1e-15)
    assert delayline_holds.step_error([tap_b], 10e-9, end) == pytest.approx(22e-12, abs=1e-15)
    assert delayline_holds.step_error([tap_a, tap_b], 10e-9, end) == pytest.approx(22e-12, abs=1e-15)
    assert delayline_holds.step_error([tap_b, tap_a], 10e-9, end) == pytest.approx(22e-12, abs=1e-15)
    # a step that goes straight from one time to the other strays nowhere
    assert delayline_holds.step_error([grid_rises([4e-12, 9e-12, 10e-12])], 10e-9, end) == pytest.approx(0, abs=1e-15)
    with pytest.raises(ValueError):
        delayline_holds.step_error([tap_a, grid_rises([])], 10e-9, end)


def test_settled_steps_are_one_code_up_and_keep_their_sign():
    delays = {95: 2003e-12, 96: 1996e-12, 97: 1990.5e-12, 98: 1992e-12}
    assert delayline_holds.settled_steps(delays) == pytest.approx([7e-12, 5.5e-12, -1.5e-12])
    assert delayline_holds.settled_steps(dict(reversed(list(delays.items())))) == pytest.approx([7e-12, 5.5e-12, -1.5e-12])
    with pytest.raises(ValueError):
        delayline_holds.settled_steps({95: 2003e-12, 97: 1990e-12})


def test_first_reads_take_each_code_as_first_held():
    holds = line_deck.schedule(delayline_holds.hold_pieces(198))
    # pd_fine reads 198 long coming from below and short coming back from 199
    fines = {0: False, 1: True, 2: True, 3: False}
    races = [Race(hold.start + 1.3e-9 + index * 2e-9, hold.start + 3.2e-9 + index * 2e-9, 0.1e-9, fines[number], False)
             for number, hold in enumerate(holds) for index in range(5)]
    delays = [1996.5e-12, 1994.3e-12, 1996.7e-12, 1999.3e-12]
    hold_reads = [HoldRead(hold.code, hold.start, hold.end, np.array([]), delay, 9) for hold, delay in zip(holds, delays)]
    reads, settled = delayline_holds.first_reads(holds, hold_reads, races)
    assert reads == {198: 1.0, 199: 0.0, 197: 1.0}
    assert settled == {198: 1996.5e-12, 199: 1994.3e-12, 197: 1999.3e-12}
    hold_reads[3] = HoldRead(197, holds[3].start, holds[3].end, np.array([]), np.nan, 6)
    with pytest.raises(ValueError):
        delayline_holds.first_reads(holds, hold_reads, races)
