import pytest

from model import prbs


def test_prbs7_follows_its_polynomial_and_repeats_every_127():
    bits = prbs.prbs7(400)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64
    assert all(bits[:period] != bits[period:2 * period] for period in (7, 63, 126))


def test_prbs31_follows_its_polynomial():
    bits = prbs.prbs31(3000)
    assert all(bits[n] == bits[n - 28] ^ bits[n - 31] for n in range(31, len(bits)))
    assert not all(bits[n] == bits[n - 3] ^ bits[n - 31] for n in range(31, len(bits)))


def test_seed_sets_the_start():
    assert prbs.prbs7(127, seed=0x40) != prbs.prbs7(127)
    assert sorted(prbs.prbs7(127, seed=0x40)) == sorted(prbs.prbs7(127))
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=1 << 7)


def test_align_finds_the_lag_and_counts_errors():
    sent = prbs.prbs31(600)
    received = sent[37:437]
    for index in (5, 100, 399):
        received[index] ^= 1
    assert prbs.align(sent, received) == 37
    assert prbs.count_errors(sent, received, 37) == 3
    assert prbs.overlap(sent, received, 37) == 400
    assert prbs.count_errors(sent, received, 36) > 40


def test_align_takes_a_received_stream_that_starts_early():
    sent = prbs.prbs31(300)
    received = [1, 0, 1, 1, 0] + sent[:200]
    assert prbs.align(sent, received) == -5
    assert prbs.count_errors(sent, received, -5) == 0
    assert prbs.overlap(sent, received, -5) == 200


def test_align_prefers_the_smallest_full_lag_of_a_repeating_prbs7():
    sent = prbs.prbs7(700)
    received = sent[30:530]
    assert prbs.align(sent, received) == 30


def test_align_rejects_garbage_and_non_bits():
    sent = prbs.prbs31(400)
    with pytest.raises(ValueError):
        prbs.align(sent, [1 - bit for bit in sent[10:300]])
    with pytest.raises(ValueError):
        prbs.align(sent, [0, 1, 2] * 50)
    with pytest.raises(ValueError):
        prbs.count_errors(sent, [0.5] * 40, 0)


def test_align_rejects_a_record_too_short_to_trust():
    with pytest.raises(ValueError):
        prbs.align(prbs.prbs7(200), prbs.prbs7(20))
