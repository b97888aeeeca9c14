import dataclasses

import numpy as np
import pytest

from model import clock, ideal
from model.clock import PERIOD, ControlError, DelayLine, Rotator, pack
from model.rotator_map import CODES, rotator_map

STEP = PERIOD / CODES


def controls(codes):
    states = [rotator_map(code) for code in codes]
    return [np.array([pack(state[part]) for state in states]) for part in range(3)]


def test_every_code_decodes_to_itself():
    rotator = Rotator(ideal.rotator().phase)
    assert rotator.decode(*controls(range(CODES))).tolist() == list(range(CODES))


@pytest.mark.parametrize("octant", range(8))
def test_a_select_only_state_has_the_phase_of_the_code_it_equals(octant):
    # at the octant's last code the emptying side still carries one unit; with that unit gone but
    # the old select kept, the state equals the next octant's first code
    rotator = Rotator(ideal.rotator().phase)
    last, first = 13 * octant + 12, (13 * octant + 13) % CODES
    sa, sb, w = rotator_map(last)
    _, _, w_next = rotator_map(first)
    state = [np.array([pack(sa)]), np.array([pack(sb)]), np.array([pack(w_next)])]
    assert rotator.decode(*state).tolist() == [first]


def test_states_that_equal_no_code_fail():
    rotator = Rotator(ideal.rotator().phase)
    sa, sb, w = (value[0] for value in controls([5]))
    for state in ([sa, 0b0100, w], [sa, sb, 0b101], [0b0011, sb, w], [sa, sb, 1 << 13], [-1, sb, w]):
        with pytest.raises(ControlError):
            rotator.decode(*(np.array([value]) for value in state))


def test_unwrapped_phase_steps_one_step_later_over_103_to_0():
    rotator = Rotator(ideal.rotator().phase)
    last = rotator.phase[103] + 5 * PERIOD
    assert rotator.unwrap(np.array([0]), np.array([last]))[0] - last == pytest.approx(STEP)
    assert rotator.unwrap(np.array([103]), rotator.unwrap(np.array([0]), np.array([last])))[0] == pytest.approx(last)
    # a jump of under half a period goes the short way in both directions
    start = rotator.phase[10]
    assert rotator.unwrap(np.array([60]), np.array([start]))[0] - start == pytest.approx(50 * STEP)
    assert rotator.unwrap(np.array([70]), np.array([start]))[0] - start == pytest.approx(-44 * STEP)


def test_rotator_needs_104_phases():
    with pytest.raises(ValueError):
        Rotator(np.zeros(103))


def test_detectors_read_short_above_the_lock_code_and_long_below():
    line = DelayLine(ideal.delayline())
    codes = np.array([60, 100, 127, 129, 200, 255])
    live = line.live[codes]
    fine, coarse = line.detectors(line.delay[codes], live, np.zeros(codes.size))
    assert fine.tolist() == [False, False, False, True, True, True]
    assert not coarse.any()


def test_coarse_reads_long_only_between_its_excess_over_t_and_2t():
    line = DelayLine(ideal.delayline(codes=(0, 255), delays=(4.2e-9, 1.2e-9)))
    delays = np.array([2.39e-9, 2.41e-9, 3.99e-9, 4.01e-9, 1.9e-9, 6.39e-9, 6.41e-9])
    _, coarse = line.detectors(delays, np.full(7, 9), np.zeros(7))
    # t5 lies half the delay after t1, so the window repeats every two periods
    assert coarse.tolist() == [False, True, True, False, False, False, True]


def test_fine_reads_right_only_between_half_a_period_and_one_and_a_half_past_the_capture():
    line = DelayLine(dataclasses.replace(ideal.delayline(), capture=200e-12))
    delays = np.array([1.19, 1.21, 1.99, 2.01, 3.19, 3.21, 3.99, 4.01]) * 1e-9
    fine, _ = line.detectors(delays, np.full(8, 9), np.zeros(8))
    # below T/2 + c t9 has fallen by the capture and t1 holds the grant; above 3T/2 + c the last t9
    # is the one before, still high
    assert fine.tolist() == [False, True, True, False, False, True, True, False]


def test_the_capture_delay_moves_the_lower_end_of_the_window():
    delays = np.array([1.1e-9, 1.3e-9])
    for capture, expected in ((0.0, [True, True]), (150e-12, [False, True]), (350e-12, [False, False])):
        line = DelayLine(dataclasses.replace(ideal.delayline(), capture=capture))
        fine, _ = line.detectors(delays, np.full(2, 9), np.zeros(2))
        assert fine.tolist() == expected, capture


def test_at_ff_cold_code_0_a_short_line_reads_coarse_short_with_its_own_excess():
    # the ff -40 C curve gives 2177 ps at code 0: long for pd_fine, and pd_coarse short when its threshold
    # is twice a 170 ps capture; with the typical file's 123 ps it read long, a different fail code
    delay = np.array([2177.14e-12])
    for excess, long in ((340e-12, False), (123e-12, True)):
        figures = dataclasses.replace(ideal.delayline(), capture=170e-12, coarse_excess=excess)
        fine, coarse = DelayLine(figures).detectors(delay, np.array([9]), np.zeros(1))
        assert not fine[0] and coarse[0] == long


def test_detector_offset_and_noise_move_the_threshold():
    figures = ideal.delayline()
    figures.detector_offset = 3e-12
    line = DelayLine(figures)
    delays = np.array([PERIOD - 2e-12, PERIOD - 4e-12, PERIOD - 4e-12])
    fine, _ = line.detectors(delays, np.full(3, 9), np.array([0.0, 0.0, 2e-12]))
    assert fine.tolist() == [False, True, False]


def test_a_dead_region_reads_long_on_both_detectors():
    line = DelayLine(ideal.delayline(dead=[(0, 37, 6), (38, 40, 8)]))
    assert line.live[[0, 37, 38, 40, 41]].tolist() == [6, 6, 8, 8, 9]
    codes = np.array([10, 39, 41])
    fine, coarse = line.detectors(np.full(3, 1.5e-9), line.live[codes], np.zeros(3))
    assert fine.tolist() == [False, False, True]
    assert not coarse.any()


def test_taps_keep_their_spacings_scaled_with_the_delay():
    figures = ideal.delayline()
    figures.spacings = np.array([240, 250, 260, 250, 245, 255, 250, 250]) * 1e-12
    line = DelayLine(figures)
    fixed, slope = line.tap_terms()
    at_lock = fixed + PERIOD * slope
    assert np.allclose(np.diff(at_lock), figures.spacings[:7])
    assert at_lock[0] == pytest.approx(figures.first_tap)
    longer = fixed + 1.1 * PERIOD * slope
    assert np.allclose(np.diff(longer), 1.1 * figures.spacings[:7])
    assert longer[0] - at_lock[0] == pytest.approx(0.1 * PERIOD / 8)


def test_settling_retains_its_share_a_period():
    line = DelayLine(ideal.delayline(settle=8e-9))
    assert line.retain == pytest.approx(np.exp(-0.25))
    with pytest.raises(ValueError):
        DelayLine(ideal.delayline(settle=0.0))


def test_pack_puts_port_0_in_the_lsb():
    assert pack([0, 1, 0, 0]) == 2
    assert clock.TAPS == 8
