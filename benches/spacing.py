import numpy as np

from benches.edges import crossings

PERIOD = 2e-9
SPACING = PERIOD / 8


def tap_times(edges, start):
    """One rising edge per tap, t1 first at or after START, each tap the next edge after the one before.

    EDGES holds the rising-edge times of t1..t8 in order. Returns the eight tap times and the
    following t1.
    """
    if len(edges) != 8:
        raise ValueError(f"expected the edges of 8 taps, got {len(edges)}")
    times = []
    after = start
    for number, tap in enumerate(list(edges) + [edges[0]], start=1):
        tap = np.asarray(tap, dtype=float)
        later = tap[tap >= after] if not times else tap[tap > after]
        if later.size == 0:
            raise ValueError(f"tap {(number - 1) % 8 + 1} has no rising edge after {after:.4g} s")
        after = later[0]
        times.append(after)
    return np.array(times)


def spacings(edges, start):
    """The eight spacings t1->t2 ... t7->t8 and t8 -> next t1, in seconds."""
    return np.diff(tap_times(edges, start))


def worst_error(values, target=SPACING):
    """Largest |spacing - target| over all spacings."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no spacings")
    return float(np.max(np.abs(values - target)))


def spread_error(samples, target=SPACING):
    """Worst over the spacings of |mean - target| + 3 sigma, SAMPLES being one row of spacings a seed."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2 or not np.all(np.isfinite(samples)):
        raise ValueError("need two or more rows of spacings")
    mean = samples.mean(axis=0)
    sigma = samples.std(axis=0, ddof=1)
    return float(np.max(np.abs(mean - target) + 3 * sigma))


def spacing_figure(nominal, samples, target=SPACING):
    """Worst over the spacings of max(|nominal - target|, |mean - target|) + 3 sigma.

    NOMINAL is one row of spacings, SAMPLES one row a mismatch seed; sigma over the seeds, ddof=1.
    """
    nominal = np.asarray(nominal, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2 or not np.all(np.isfinite(samples)):
        raise ValueError("need two or more rows of spacings")
    if nominal.shape != samples.shape[1:] or not np.all(np.isfinite(nominal)):
        raise ValueError("the nominal row does not match the seeds' rows")
    offset = np.maximum(np.abs(nominal - target), np.abs(samples.mean(axis=0) - target))
    return float(np.max(offset + 3 * samples.std(axis=0, ddof=1)))


def duty(time, values, level):
    """High time over period, averaged over the whole periods of the waveform."""
    rises = crossings(time, values, level, rising=True)
    falls = crossings(time, values, level, rising=False)
    if rises.size < 2:
        raise ValueError("fewer than two rising edges")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise ValueError("no single falling edge within a period")
        high.append((fall[0] - first) / (second - first))
    return float(np.mean(high))


def wander(edges, period=PERIOD):
    """Peak-to-peak of each edge train about its own ideal grid (mean offset plus n*PERIOD), worst train."""
    worst = 0.0
    for train in edges:
        train = np.asarray(train, dtype=float)
        if train.size < 2 or not np.all(np.isfinite(train)):
            raise ValueError("an edge train has fewer than two edges")
        steps = np.diff(train)
        if np.any(np.abs(steps - period) > period / 4):
            raise ValueError("an edge train skips or doubles an edge")
        offset = train - period * np.arange(train.size)
        worst = max(worst, float(offset.max() - offset.min()))
    return worst
