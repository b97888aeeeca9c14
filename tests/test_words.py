import numpy as np
import pytest

from benches.words import sample_words, split_samples, vote_balance


def square(time, period, delay, vdd):
    return np.where(((time - delay) % period) < period / 2, vdd, 0.0)


def test_words_read_on_rising_edges():
    vdd = 1.8
    time = np.arange(0, 40e-9, 10e-12)
    clock = square(time, 4e-9, 1e-9, vdd)
    outputs = np.zeros((16, time.size))
    outputs[3] = vdd
    outputs[9] = np.where(time > 20e-9, vdd, 0.0)
    words = sample_words(time, clock, outputs, vdd, start=0.0)
    assert words.shape == (10, 16)
    assert np.all(words[:, 3] == 1)
    assert list(words[:, 9]) == [0] * 5 + [1] * 5


def test_words_read_on_the_rising_edge_not_the_falling_one():
    # Outputs change 1 ns after each rising edge, so each falling edge would read the next word
    vdd = 1.8
    time = np.arange(0, 40e-9, 10e-12)
    clock = square(time, 4e-9, 1e-9, vdd)
    pattern = {2: [1, 0, 0, 1, 1, 0, 1, 0, 1, 1], 11: [0, 1, 1, 1, 0, 0, 1, 0, 0, 1]}
    outputs = np.zeros((16, time.size))
    for output, bits in pattern.items():
        for index, bit in enumerate(bits):
            outputs[output][time >= 2e-9 + index * 4e-9] = bit * vdd
    words = sample_words(time, clock, outputs, vdd, start=0.0)
    assert words.shape == (10, 16)
    assert list(words[:, 2]) == [0, 1, 0, 0, 1, 1, 0, 1, 0, 1]
    assert list(words[:, 11]) == [0, 0, 1, 1, 1, 0, 0, 1, 0, 0]
    assert words.sum() == 9
    late = sample_words(time, clock, outputs, vdd, start=9e-9)
    assert late.shape == (8, 16)
    assert list(late[:, 2]) == [0, 0, 1, 1, 0, 1, 0, 1]


def test_words_reject_wrong_shapes():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        sample_words(time, time, np.zeros((15, time.size)), 1.8)
    with pytest.raises(ValueError):
        sample_words(time, time[:-1], np.zeros((16, time.size)), 1.8)
    with pytest.raises(ValueError):
        sample_words(time, np.zeros(time.size), np.zeros((16, time.size)), 1.8)


def test_split_keeps_time_order():
    word = np.zeros(16, dtype=int)
    word[[0, 2, 4, 6]] = [1, 0, 1, 1]
    word[[8, 10, 12, 14]] = [0, 0, 1, 0]
    word[[1, 9]] = 1
    data, edges = split_samples(word[None, :])
    assert list(data) == [1, 0, 1, 1, 0, 0, 1, 0]
    assert list(edges) == [1, 0, 0, 0, 1, 0, 0, 0]


def test_vote_balance_sign():
    data = np.array([0, 1, 0, 1, 1, 0, 0, 1])
    early_edges = data.copy()
    late_edges = np.roll(data, -1)
    assert vote_balance(data, early_edges)[0] == 1.0
    assert vote_balance(data, late_edges)[0] == -1.0


def test_vote_balance_unequal_counts():
    data = np.array([0, 1, 0, 1, 0, 1, 0])
    edges = np.array([0, 1, 0, 1, 1, 0, 0])
    balance, early, late = vote_balance(data, edges)
    assert (early, late) == (4, 2)
    assert balance == pytest.approx(1 / 3)
    balance, early, late = vote_balance(data, 1 - edges)
    assert (early, late) == (2, 4)
    assert balance == pytest.approx(-1 / 3)


def test_vote_balance_needs_transitions():
    with pytest.raises(ValueError):
        vote_balance(np.zeros(8, dtype=int), np.zeros(8, dtype=int))
    with pytest.raises(ValueError):
        vote_balance(np.zeros(8, dtype=int), np.zeros(7, dtype=int))
