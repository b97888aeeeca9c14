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


def review_case():
    sent = prbs.prbs7(360)
    received = sent[80:360]
    return sent, received


def test_check_counts_every_bit_of_a_record_that_a_partial_overlap_hides():
    sent, received = review_case()
    received[10] ^= 1
    assert prbs.check(sent, received) == (1, 280, 80)


def test_check_counts_errors_in_the_first_bits():
    sent, received = review_case()
    for index in (0, 1, 2):
        received[index] ^= 1
    assert prbs.check(sent, received) == (3, 280, 80)


def test_check_counts_errors_in_the_last_bits():
    sent, received = review_case()
    for index in (277, 279):
        received[index] ^= 1
    assert prbs.check(sent, received) == (2, 280, 80)


def test_check_takes_the_smallest_of_lags_a_period_apart():
    sent = prbs.prbs7(700)
    received = sent[157:557]
    received[200] ^= 1
    assert prbs.check(sent, received) == (1, 400, 30)


def test_check_finds_a_lag_in_prbs31():
    sent = prbs.prbs31(600)
    received = sent[37:437]
    for index in (5, 100, 399):
        received[index] ^= 1
    assert prbs.check(sent, received) == (3, 400, 37)
    assert prbs.check(sent, sent[:400]) == (0, 400, 0)
    assert prbs.check(sent, sent) == (0, 600, 0)


def test_check_rejects_a_record_longer_than_the_sent_bits():
    sent = prbs.prbs7(300)
    with pytest.raises(ValueError):
        prbs.check(sent, prbs.prbs7(301))
    with pytest.raises(ValueError):
        prbs.check(sent[80:], sent)


def test_check_rejects_non_bits():
    sent = prbs.prbs7(300)
    with pytest.raises(ValueError):
        prbs.check(sent, [0, 1, 2] * 50)
    with pytest.raises(ValueError):
        prbs.check(sent, [0.5] * 40)
    with pytest.raises(ValueError):
        prbs.check([2] * 300, sent[:100])


def test_check_rejects_a_record_with_no_fit():
    sent = prbs.prbs31(400)
    with pytest.raises(ValueError):
        prbs.check(sent, [1 - bit for bit in sent[10:300]])
    with pytest.raises(ValueError):
        prbs.check(sent, prbs.prbs31(200, seed=0x12345))


def test_check_rejects_a_record_too_short_to_trust():
    with pytest.raises(ValueError):
        prbs.check(prbs.prbs7(200), prbs.prbs7(20))
    with pytest.raises(ValueError):
        prbs.check(prbs.prbs7(200), [])
