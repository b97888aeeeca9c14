import numpy as np

POLYNOMIALS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=None):
    """COUNT bits of the maximal-length sequence x^order + x^tap + 1, from an all-ones register by default."""
    length, tap = POLYNOMIALS[order]
    state = (1 << length) - 1 if seed is None else seed
    if not 0 < state < (1 << length):
        raise ValueError(f"seed {seed} does not fit a {length}-bit register or is zero")
    bits = []
    for _ in range(count):
        bit = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & ((1 << length) - 1)
        bits.append(bit)
    return bits


def prbs7(count, seed=None):
    return prbs(7, count, seed)


def prbs31(count, seed=None):
    return prbs(31, count, seed)


def _checked(bits, name):
    bits = np.asarray(list(bits))
    if bits.size and not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{name} holds something other than bits 0 and 1")
    return bits.astype(np.int8)


def overlap(sent, received, lag):
    """Number of received bits that have a sent bit at received[i] = sent[i + lag]."""
    return max(0, min(len(received), len(sent) - lag) - max(0, -lag))


def _mismatches(sent, received, lag):
    start, stop = max(0, -lag), min(len(received), len(sent) - lag)
    return int(np.count_nonzero(received[start:stop] != sent[start + lag:stop + lag])) if stop > start else 0


def count_errors(sent, received, lag):
    """Mismatches between received[i] and sent[i + lag] over their overlap."""
    return _mismatches(_checked(sent, "sent"), _checked(received, "received"), lag)


def align(sent, received, least_overlap=32, most_errors=0.25):
    """The lag with received[i] = sent[i + lag] that fits best; ValueError when none fits.

    A PRBS repeats, so of equal fits the one with the longest overlap and then the smallest lag wins.
    The search tries every lag, so a long record is aligned on its first few hundred bits.
    """
    sent, received = _checked(sent, "sent"), _checked(received, "received")
    best = None
    for lag in range(-len(received) + least_overlap, len(sent) - least_overlap + 1):
        compared = overlap(sent, received, lag)
        if compared < least_overlap:
            continue
        score = (_mismatches(sent, received, lag) / compared, -compared, abs(lag), lag)
        best = score if best is None else min(best, score)
    if best is None or best[0] > most_errors:
        raise ValueError("received bits match the sent pattern at no lag")
    return best[-1]
