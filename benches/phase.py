import numpy as np

from benches.edges import MeasurementError


def last_edges(edges, starts, ends):
    """The last edge inside each window [start, end); a window without one raises."""
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    ends = np.broadcast_to(np.asarray(ends, dtype=float), starts.shape)
    picked = []
    for start, end in zip(starts, ends):
        inside = edges[(edges >= start) & (edges < end)]
        if inside.size == 0:
            raise MeasurementError(f"no edge in the window at {start:.4g}")
        picked.append(inside[-1])
    return np.array(picked)


def edge_phases(edges, reference_edges, period):
    """Delay of each edge after the latest reference edge, folded into [0, period)."""
    edges = np.asarray(edges, dtype=float)
    reference_edges = np.sort(np.asarray(reference_edges, dtype=float))
    if period <= 0:
        raise MeasurementError("period must be positive")
    if reference_edges.size == 0:
        raise MeasurementError("no reference edge")
    index = np.searchsorted(reference_edges, edges, side="right") - 1
    if np.any(index < 0):
        raise MeasurementError("an edge comes before the first reference edge")
    return np.mod(edges - reference_edges[index], period)


def unwrap_table(phases, period):
    """Phase per code made continuous, and the steps from each code to the next, the wrap included.

    A step is folded into (-period/2, period/2], so a backward step stays negative. The steps of a
    full turn must add up to exactly one period.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2:
        raise MeasurementError(f"phase table needs at least two codes, got shape {phases.shape}")
    if not np.all(np.isfinite(phases)):
        raise MeasurementError("phase table holds a non-finite value")
    if period <= 0:
        raise MeasurementError("period must be positive")
    following = np.roll(phases, -1)
    steps = np.mod(following - phases + period / 2, period) - period / 2
    steps[steps == -period / 2] = period / 2
    turn = steps.sum()
    if abs(turn - period) > 1e-6 * period:
        raise MeasurementError(f"phase table turns {turn / period:.3g} periods, not one")
    continuous = phases[0] + np.concatenate(([0.0], np.cumsum(steps[:-1])))
    return continuous, steps


def rotator_figures(phases, period):
    """Smallest and largest step (in the unit of PERIOD) and INL in degrees.

    INL is the largest deviation from the ideal period/N per code once the mean offset is
    removed, in degrees of one period.
    """
    continuous, steps = unwrap_table(phases, period)
    codes = np.arange(continuous.size)
    error = continuous - codes * period / continuous.size
    error -= error.mean()
    return {
        "min_step": float(steps.min()),
        "max_step": float(steps.max()),
        "inl_deg": float(np.abs(error).max() * 360.0 / period),
    }


def duty_cycle(rises, falls, period):
    """High share of the period that ends at each rise, taken from the latest fall before it."""
    rises = np.asarray(rises, dtype=float)
    falls = np.sort(np.asarray(falls, dtype=float))
    if period <= 0:
        raise MeasurementError("period must be positive")
    index = np.searchsorted(falls, rises, side="left") - 1
    if rises.size == 0 or np.any(index < 0):
        raise MeasurementError("a rise has no falling edge before it")
    low = rises - falls[index]
    if np.any(low >= period):
        raise MeasurementError("a low phase lasts a whole period or more")
    return 1.0 - low / period
