import numpy as np

DATA_TAPS = (1, 3, 5, 7)


def sample_words(time, clock, outputs, vdd, start=0.0):
    """16-bit words read on each rising clk250 edge after START: an array of shape (words, 16)."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if time.ndim != 1 or clock.shape != time.shape or outputs.ndim != 2 or outputs.shape[1] != time.size:
        raise ValueError("clock and outputs must share the time axis, outputs as (16, samples)")
    if outputs.shape[0] != 16:
        raise ValueError(f"expected 16 outputs, got {outputs.shape[0]}")
    if not np.all(np.isfinite(outputs)) or not np.all(np.isfinite(clock)):
        raise ValueError("waveforms hold non-finite values")
    high = clock > vdd / 2
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    rising = rising[time[rising] >= start]
    if rising.size == 0:
        raise ValueError("no rising clk250 edge after the start")
    return (outputs[:, rising] > vdd / 2).T.astype(int)


def split_samples(words):
    """Data and edge bits in time order from demux words (d[8p + k - 1] is tap k of period p)."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 16:
        raise ValueError("words must be an array of shape (n, 16)")
    periods = words.reshape(-1, 8)
    data = periods[:, [k - 1 for k in DATA_TAPS]].reshape(-1)
    edges = periods[:, [k for k in DATA_TAPS]].reshape(-1)
    return data, edges


def vote_balance(data, edges):
    """Edge votes over data transitions: (early - late) / (early + late).

    Edge sample i lies between data bits i and i + 1. Where they differ, an edge equal to
    bit i means the transition came after the edge clock, so the clock is early.
    """
    data = np.asarray(data)
    edges = np.asarray(edges)
    if data.shape != edges.shape or data.ndim != 1:
        raise ValueError("data and edge samples must be equal 1-D arrays")
    before, after, edge = data[:-1], data[1:], edges[:-1]
    transition = before != after
    early = int(np.sum(transition & (edge == before)))
    late = int(np.sum(transition & (edge == after)))
    if early + late == 0:
        raise ValueError("no data transition to vote on")
    return (early - late) / (early + late), early, late
