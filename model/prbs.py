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


def check(sent, received, most_errors=0.25, least_bits=32):
    """Errors over every received bit at the one lag where received[i] = sent[i + lag] fits best.

    Returns (errors, compared, lag) with compared equal to the number of bits received. The whole record
    must lie inside the sent bits; ValueError when it is shorter than LEAST_BITS, longer than the sent bits,
    or its best fit has more than a MOST_ERRORS share of wrong bits.
    """
    sent, received = _checked(sent, "sent"), _checked(received, "received")
    if received.size < least_bits:
        raise ValueError(f"{received.size} received bits, need {least_bits} to trust a fit")
    if received.size > sent.size:
        raise ValueError(f"{received.size} received bits cannot lie inside {sent.size} sent")
    # EVERY LAG WITH THE WHOLE RECORD INSIDE
    # Lags one period apart over a repeating PRBS compare the same bits and give the same count,
    # so a tie among them is harmless; the smallest such lag is returned.
    counts = [int(np.count_nonzero(received != sent[lag:lag + received.size]))
              for lag in range(sent.size - received.size + 1)]
    lag = int(np.argmin(counts))
    if counts[lag] > most_errors * received.size:
        raise ValueError(f"received bits fit the sent pattern at no lag: best {counts[lag]} wrong "
                         f"of {received.size} at lag {lag}")
    return counts[lag], int(received.size), lag
