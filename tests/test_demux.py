import numpy as np
import pytest

from benches.demux import (CAPTURE, RESOLVE_NS, SIMULATED_PERIODS, START_NS, WINDOW_NS, WORDS_MIN, capture_gaps,
                           capture_margin, launch_delays, launch_glitch, pwl, sampler_changes, stand_in_delays,
                           tap_source_ns, word_errors)
from benches.edges import MeasurementError
from benches.words import sample_words
from model.prbs import prbs7

VDD = 1.8


def ramp_wave(time, edges, start_level, edge_ns=0.04):
    """Full-swing wave that toggles at each edge midpoint with a linear ramp."""
    level = np.full(time.size, start_level * VDD)
    value = start_level
    for edge in edges:
        value = 1 - value
        share = np.clip((time - edge) / edge_ns + 0.5, 0, 1)
        level = np.where(time >= edge - edge_ns / 2, (1 - value) * VDD + (2 * value - 1) * VDD * share, level)
    return level


def test_word_errors_finds_alignment_and_order():
    samples = np.array(prbs7(40 * 8)).reshape(40, 8)
    words = samples[5:5 + 32].reshape(16, 16)
    assert word_errors(words, samples) == (0, 5)
    swapped = np.concatenate([words[:, 8:], words[:, :8]], axis=1)
    assert word_errors(swapped, samples)[0] > 40
    wrong = words.copy()
    wrong[3, 7] ^= 1
    wrong[9, 12] ^= 1
    assert word_errors(wrong, samples) == (2, 5)


def test_word_errors_rejects_short_or_garbled_input():
    samples = np.array(prbs7(40 * 8)).reshape(40, 8)
    with pytest.raises(MeasurementError):
        word_errors(samples[:30].reshape(15, 16), samples)
    with pytest.raises(MeasurementError):
        word_errors(np.zeros((16, 15)), samples)
    with pytest.raises(MeasurementError):
        word_errors(samples[:40].reshape(20, 16), samples[:30])


def test_launch_delays_from_falling_edges():
    time = np.arange(0, 40, 0.002)
    clock = ramp_wave(time, np.arange(2, 40, 2.0), 0)
    outputs = np.array([ramp_wave(time, np.arange(4.1, 40, 8.0), 0),
                        ramp_wave(time, np.arange(4.3, 40, 4.0), 1)])
    assert launch_delays(time, clock, outputs, VDD, 3) == pytest.approx((0.1, 0.3), abs=1e-3)
    assert launch_delays(time, clock, outputs[::-1], VDD, 3) == pytest.approx((0.1, 0.3), abs=1e-3)


def test_launch_delays_needs_a_change():
    time = np.arange(0, 20, 0.002)
    clock = ramp_wave(time, np.arange(2, 20, 2.0), 0)
    with pytest.raises(MeasurementError):
        launch_delays(time, clock, np.zeros((2, time.size)), VDD, 1)


def test_launch_glitch_ignores_real_changes():
    time = np.arange(0, 20, 0.002)
    clock = ramp_wave(time, np.arange(2, 20, 2.0), 0)
    steady = np.where((time > 4.1) & (time < 4.2), 0.3, 0.0)
    toggling = ramp_wave(time, [4.1], 0)
    assert launch_glitch(time, clock, np.array([steady, toggling]), VDD, 3) == pytest.approx(0.3)


def glitch_waves():
    time = np.arange(0, 20, 0.002)
    clock = ramp_wave(time, np.arange(2, 20, 2.0), 0)
    pulse = (time > 8.5) & (time < 8.6)
    low_up = np.where(pulse, 0.35, 0.0)
    high_down = np.where(pulse, VDD - 0.45, VDD)
    return time, clock, low_up, high_down


def test_launch_glitch_upward_on_a_low_output():
    time, clock, low_up, _ = glitch_waves()
    assert launch_glitch(time, clock, np.array([low_up]), VDD, 3) == pytest.approx(0.35)


def test_launch_glitch_downward_on_a_high_output():
    time, clock, _, high_down = glitch_waves()
    assert launch_glitch(time, clock, np.array([high_down]), VDD, 3) == pytest.approx(0.45)


def test_launch_glitch_takes_the_larger_in_either_order():
    time, clock, low_up, high_down = glitch_waves()
    assert launch_glitch(time, clock, np.array([low_up, high_down]), VDD, 3) == pytest.approx(0.45)
    assert launch_glitch(time, clock, np.array([high_down, low_up]), VDD, 3) == pytest.approx(0.45)
    assert launch_glitch(time, clock, np.array([np.full(time.size, VDD)]), VDD, 3) == 0.0


# Unequal tap delays, and a slower first period as a stand-in starting from rest would give
TAP_DELAY = {tap: 0.05 + 0.013 * tap for tap in range(1, 9)}
FIRST_PERIOD_EXTRA = 0.07


def stand_in_waves(time):
    waves = {}
    for tap, delay in TAP_DELAY.items():
        rises = [tap_source_ns(tap, period) + delay + (FIRST_PERIOD_EXTRA if period == 0 else 0.0)
                 for period in range(4)]
        edges = sorted(rises + [rise + 0.9 for rise in rises])
        waves[f"t{tap}"] = ramp_wave(time, edges, 0)
    waves["s1"] = ramp_wave(time, [3.03, 5.02], 0)
    return waves


def test_stand_in_delays_per_tap_from_period_one():
    time = np.arange(0, 8, 0.002)
    delay, path_delay = stand_in_delays(time, stand_in_waves(time), VDD)
    assert sorted(delay) == list(range(1, 9))
    for tap in range(1, 9):
        assert delay[tap] == pytest.approx(TAP_DELAY[tap], abs=1e-6)
    assert path_delay[1] == pytest.approx(0.03, abs=1e-6)
    assert path_delay[0] == pytest.approx(0.02, abs=1e-6)


def test_stand_in_delays_need_every_tap_to_rise():
    time = np.arange(0, 8, 0.002)
    waves = stand_in_waves(time)
    waves["t5"] = np.zeros(time.size)
    with pytest.raises(MeasurementError):
        stand_in_delays(time, waves, VDD)
    waves = stand_in_waves(time)
    waves["t3"] = ramp_wave(time, [tap_source_ns(3, 0) + 0.1], 0)
    with pytest.raises(MeasurementError):
        stand_in_delays(time, waves, VDD)


def test_stand_in_delays_need_one_sampler_edge_each_way():
    time = np.arange(0, 8, 0.002)
    waves = stand_in_waves(time)
    waves["s1"] = np.zeros(time.size)
    with pytest.raises(MeasurementError):
        stand_in_delays(time, waves, VDD)
    waves["s1"] = ramp_wave(time, [3.03, 5.02, 6.0, 7.0], 0)
    with pytest.raises(MeasurementError):
        stand_in_delays(time, waves, VDD)


def test_capture_margin_picks_the_worse_side():
    assert capture_margin(0.1, 0.3, 2.0) == pytest.approx(1.7)
    assert capture_margin(-1.9, 0.3, 2.0) == pytest.approx(0.1)
    with pytest.raises(MeasurementError):
        capture_margin(0.3, 0.1, 2.0)


def test_capture_gaps_setup_and_hold():
    time = np.arange(0, 20, 0.002)
    clock = ramp_wave(time, np.arange(1, 20, 1.0), 0)
    early = ramp_wave(time, np.arange(2.7, 20, 2.0), 0)
    late = ramp_wave(time, np.arange(3.2, 20, 2.0), 0)
    assert capture_gaps(time, clock, [early], VDD, 2, 16) == pytest.approx((0.3, 1.7), abs=1e-3)
    assert capture_gaps(time, clock, [late], VDD, 2, 16) == pytest.approx((1.8, 0.2), abs=1e-3)
    assert capture_gaps(time, clock, [late, early], VDD, 2, 16) == pytest.approx((0.3, 0.2), abs=1e-3)


def test_capture_gaps_needs_data():
    time = np.arange(0, 20, 0.002)
    clock = ramp_wave(time, np.arange(1, 20, 1.0), 0)
    with pytest.raises(MeasurementError):
        capture_gaps(time, clock, [np.zeros(time.size)], VDD, 2, 16)


def test_sampler_changes_normal_and_window():
    samples = np.array([[1, 0, 0, 0, 1, 0, 0, 0], [0, 0, 0, 0, 1, 0, 0, 0]])
    delay = {tap: 0.1 for tap in range(1, 9)}
    normal = sampler_changes(samples, 5, delay, {0: 0.02, 1: 0.01}, window=False)
    assert normal[0] == (pytest.approx(1.0 + 1.0 + 0.1 + RESOLVE_NS - 0.01), 1)
    window = sampler_changes(samples, 5, delay, {0: 0.02, 1: 0.01}, window=True)
    tap, later = CAPTURE[5]
    edge = 1.0 + later * 2.0 + (tap - 1) * 0.25 + 0.1
    assert window[:2] == [(pytest.approx(edge - WINDOW_NS - 0.01), 1), (pytest.approx(edge + WINDOW_NS - 0.02), 0)]
    assert CAPTURE[1] == (8, 0) and CAPTURE[8] == (4, 1)


def test_pwl_skips_repeated_levels():
    text = pwl([(1.0, 1), (2.0, 1), (3.0, 0)], VDD, 0)
    values = [float(item) for item in text.replace("n", "").split()]
    assert len(values) == 2 * 5
    assert values[1::2] == [0.0, 0.0, 1.8, 1.8, 0.0]


@pytest.mark.parametrize("first_rise", [5.32, 7.32])
def test_run_reads_enough_words_in_either_divider_phase(first_rise):
    stop = tap_source_ns(1, SIMULATED_PERIODS)
    time = np.arange(0, stop, 0.002)
    clock = ramp_wave(time, np.arange(first_rise, stop, 2.0), 0)
    words = sample_words(time, clock, np.zeros((16, time.size)), VDD, start=START_NS)
    assert words.shape[0] == 17
    assert words.shape[0] >= WORDS_MIN and words.size >= 256
