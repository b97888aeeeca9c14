import numpy as np
import pytest

from model import prbs
from model.transmitter import START, UI, Link, PrbsStream, Transmitter


@pytest.mark.parametrize("order, seed", [(7, None), (7, 0x15), (31, None), (31, 0x2468ACE)])
def test_stream_gives_the_bits_of_prbs_in_any_blocks(order, seed):
    stream = PrbsStream(order, seed)
    got = np.concatenate([stream.take(count) for count in (1, 30, 5000, 70001, 2, 140000)])
    assert np.array_equal(got, prbs.prbs(order, got.size, seed))


def test_stream_rejects_a_bad_seed():
    with pytest.raises(ValueError):
        PrbsStream(7, 0)


def covered(tx, first, last):
    tx.cover(np.full(tx.count, first), np.full(tx.count, last))
    offset = np.arange(first, last + 1) - tx.start[:, None]
    return offset


def test_planted_errors_land_on_the_stated_bits_across_blocks():
    errors = [0, 5, 4095, 4096, 10000]
    tx = Transmitter([Link(pattern=31, errors=errors)], groups=2, block=4096, margin=64)
    line, sent = [], []
    for first in range(0, 12000, 3000):
        offset = covered(tx, first, first + 2999)[0]
        line.append(tx.line[0, offset])
        sent.append(tx.sent[0, offset])
    line, sent = np.concatenate(line), np.concatenate(sent)
    assert np.array_equal(sent, prbs.prbs31(12000))
    assert np.flatnonzero(line != sent).tolist() == errors


def test_history_codes_pack_the_older_line_bits():
    tx = Transmitter([Link(pattern=7, errors=[3])], groups=3, stride=3, block=1024, margin=64)
    bits = np.array(prbs.prbs7(3000))
    bits[3] ^= 1
    padded = np.concatenate([np.zeros(24, np.uint8), bits])
    for first in (0, 900, 1900):
        offset = covered(tx, first, first + 99)[0]
        for index, where in zip(range(first, first + 100), offset):
            for group in range(3):
                expected = sum(int(padded[24 + index - 8 * group - bit]) << bit for bit in range(8))
                assert tx.history[group, 0, where] == (256 * group + expected) * 3


def test_the_idle_line_before_bit_0_sends_zeros():
    tx = Transmitter([Link(pattern=[1])], block=1024, margin=64)
    offset = covered(tx, -40, 10)[0]
    assert tx.line[0, offset].tolist() == [0] * 40 + [1] * 11


def test_random_jitter_has_its_rms_and_a_fixed_seed():
    links = [Link(rj_rms=2e-12, jitter_seed=7), Link(rj_rms=2e-12, jitter_seed=7), Link(rj_rms=0.0)]
    tx = Transmitter(links, block=1 << 16, margin=256)
    draws = tx.jitter[:, 256:]
    assert np.std(draws[0]) * UI == pytest.approx(2e-12, rel=0.02)
    assert np.array_equal(draws[0], draws[1])
    assert not draws[2].any()


def test_position_follows_the_offset_and_the_sinusoidal_jitter():
    links = [Link(ppm=300), Link(ppm=-300), Link(sj_uipp=0.3, sj_hz=1e6, sj_phase=np.pi / 2)]
    tx = Transmitter(links)
    time = START + np.arange(0, 2001) * 1e-9
    place = tx.position(np.tile(time, (3, 1)), 0.0)
    assert place[0, -1] == pytest.approx(2e-6 / UI * (1 + 300e-6))
    assert place[1, -1] == pytest.approx(2e-6 / UI * (1 - 300e-6))
    moved = time / UI - START / UI - place[2]
    # 0.3 UI peak to peak; a cosine at 1 MHz from t = 0
    assert moved.max() - moved.min() == pytest.approx(0.3, abs=1e-4)
    assert moved[0] == pytest.approx(0.15 * np.cos(2 * np.pi * 1e6 * START), abs=1e-9)


def test_a_block_that_cannot_follow_fails():
    tx = Transmitter([Link()], block=1024, margin=64)
    with pytest.raises(RuntimeError):
        tx.cover(np.array([-200]), np.array([0]))
    with pytest.raises(RuntimeError):
        tx.cover(np.array([100]), np.array([2000]))


def test_a_bad_pattern_fails():
    with pytest.raises(ValueError):
        Transmitter([Link(pattern=9)])
    with pytest.raises(ValueError):
        Transmitter([Link(pattern=[0, 2])])
    with pytest.raises(ValueError):
        Transmitter([Link(errors=[-1])])
