import numpy as np
import pytest

from model import sampler

AMPLITUDES = np.array([1e-3, 10e-3, 100e-3])
RESOLVE = np.array([0.5e-9, 0.3e-9, 0.1e-9])


def test_least_amplitude_interpolates_in_the_log_of_the_amplitude():
    assert sampler.least_amplitude(AMPLITUDES, RESOLVE, 0.3e-9) == pytest.approx(10e-3)
    assert sampler.least_amplitude(AMPLITUDES, RESOLVE, 0.2e-9) == pytest.approx(np.sqrt(10e-3 * 100e-3))
    assert sampler.least_amplitude(AMPLITUDES, RESOLVE, 0.05e-9) == np.inf


def test_least_amplitude_extends_the_regeneration_below_the_smallest_amplitude():
    # 0.2 ns a decade, so 0.9 ns reaches two decades under 1 mV
    assert sampler.least_amplitude(AMPLITUDES, RESOLVE, 0.9e-9) == pytest.approx(1e-5)
    assert sampler.least_amplitude(AMPLITUDES, RESOLVE, 2e-9) == 0.0


def decide_one(value, least, previous=1):
    inputs = np.full((1, 1, 8), value)
    return sampler.decide(inputs, np.zeros((1, 8)), np.zeros((1, 1, 8)), np.full(8, least),
                          np.full((1, 8), previous, dtype=np.uint8))[0, 0, 0]


def test_resolve_rule_repeats_the_previous_bit_exactly_below_the_least_amplitude():
    least = sampler.least_amplitude(AMPLITUDES, RESOLVE, 0.98e-9)
    # just above the least input a negative sample decides 0, just below it holds the previous 1
    assert decide_one(-least * 1.0001, least) == 0
    assert decide_one(-least * 0.9999, least) == 1
    assert decide_one(least * 0.9999, least, previous=0) == 0
    assert decide_one(least * 1.0001, least, previous=0) == 1


def test_a_held_bit_carries_over_periods_and_samplers_stay_apart():
    inputs = np.array([[[0.1] * 8, [0.001] * 8, [-0.1] * 8, [0.001] * 8]])
    inputs[0, 1, 3] = -0.2
    bits = sampler.decide(inputs, np.zeros((1, 8)), np.zeros_like(inputs), np.full(8, 0.01),
                          np.zeros((1, 8), dtype=np.uint8))
    assert bits[0, :, 0].tolist() == [1, 1, 0, 0]
    assert bits[0, :, 3].tolist() == [1, 0, 0, 0]


def test_a_large_offset_flips_a_known_bit():
    inputs = np.array([[[0.2, -0.2, 0.2, -0.2, 0.2, -0.2, 0.2, -0.2]]])
    offset = np.zeros((1, 8))
    offset[0, 2] = 0.3
    bits = sampler.decide(inputs, offset, np.zeros_like(inputs), np.zeros(8), np.zeros((1, 8), dtype=np.uint8))
    assert bits[0, 0].tolist() == [1, 0, 0, 0, 1, 0, 1, 0]


def test_offsets_are_drawn_from_a_fixed_seed_at_the_specified_sigma():
    draws = sampler.offsets(4000, seed=5)
    assert np.array_equal(draws, sampler.offsets(4000, seed=5))
    assert np.std(draws) == pytest.approx(12e-3, rel=0.02)
    assert not np.array_equal(draws, sampler.offsets(4000, seed=6))
