import numpy as np

OFFSET_SIGMA = 12e-3  # the specification's 3-sigma bound of 36 mV
NOISE = 1e-3  # rms, as the specification assumes


def least_amplitude(amplitudes, resolve, high):
    """Smallest input that a sampler decides within HIGH (s) of its clock edge.

    The resolve time is interpolated in the log of the amplitude, and below the smallest amplitude
    measured it is extended along the last two points, the latch's regeneration. Zero when even
    that extension stays within HIGH at any amplitude above a microvolt.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    resolve = np.asarray(resolve, dtype=float)
    logs = np.log(amplitudes)
    if high >= resolve[0]:
        slope = (resolve[1] - resolve[0]) / (logs[1] - logs[0])
        if slope >= 0:
            return 0.0
        amplitude = float(np.exp(logs[0] + (high - resolve[0]) / slope))
        return amplitude if amplitude > 1e-6 else 0.0
    if high <= resolve[-1]:
        return np.inf
    # resolve falls with amplitude: interpolate on the reversed arrays
    return float(np.exp(np.interp(high, resolve[::-1], logs[::-1])))


def offsets(count, seed, sigma=OFFSET_SIGMA):
    """Offsets of eight samplers for COUNT cases, (count, 8), drawn from SEED."""
    return np.random.default_rng(seed).normal(0.0, sigma, (count, 8))


def decide(inputs, offset, noise, least, previous):
    """Decisions of the samplers of successive periods, each holding its last bit when undecided.

    INPUTS and NOISE are (N, periods, 8) in V, OFFSET (N, 8), LEAST the smallest input decided in the
    clock's high phase, (8,) or (N, periods, 8) and infinite where a tap has no edge, PREVIOUS (N, 8)
    the bits of the period before. Returns the bits (N, periods, 8).
    """
    seen = inputs - offset[:, None, :] + noise
    bits = (seen > 0).view(np.uint8)
    decided = np.abs(seen) >= least
    if decided.all():
        return bits

    # UNDECIDED SAMPLERS HOLD
    periods = seen.shape[1]
    latest = np.maximum.accumulate(np.where(decided, np.arange(1, periods + 1)[None, :, None], 0), axis=1)
    held = np.concatenate([previous[:, None, :], bits], axis=1)
    return np.take_along_axis(held, latest, axis=1)
