import io
from dataclasses import dataclass

import numpy as np


class EyeError(ValueError):
    pass


@dataclass
class Eye:
    height: float  # inner opening at the best sampling time, V, negative when closed
    width: float  # span of sampling times with every 1 above 0 V and every 0 below, UI
    delay: float  # best sampling time of bit k, less k UI, s
    phases: np.ndarray  # sampling times searched, s
    upper: np.ndarray  # lowest 1 at each sampling time, V
    lower: np.ndarray  # highest 0 at each sampling time, V


def measure(time, diff, bits, ui, settle_bits=20, max_delay=None, step=1e-12):
    """Eye of DIFF(TIME) for BITS sent one per UI from time 0, sampled at k UI + delay.

    Height is the lowest sample of a 1 less the highest sample of a 0, at the delay that
    maximises it. Width is the longest run of delays with every 1 above 0 V and every 0
    below 0 V, in UI. Bits before SETTLE_BITS are skipped, and every delay up to MAX_DELAY
    (default: what the waveform leaves after the last bit compared) is searched; the open
    span must lie inside that search.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    bits = np.asarray(bits)
    if time.ndim != 1 or diff.shape != time.shape or time.size < 2:
        raise EyeError(f"time and waveform must be 1-D of equal length, got {time.shape} and {diff.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(diff))):
        raise EyeError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise EyeError("time is not monotonic")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise EyeError("bits must be a 1-D sequence of 0 and 1")
    if not ui > 0 or not step > 0:
        raise EyeError("UI and step must be positive")

    if max_delay is None:
        max_delay = time[-1] - len(bits) * ui
    used = np.arange(settle_bits, len(bits))
    last = used[-1] * ui + max_delay if used.size else np.inf
    if used.size < 16 or max_delay < ui or time[0] > settle_bits * ui or last > time[-1]:
        raise EyeError(f"waveform from {time[0]:.3g} s to {time[-1]:.3g} s does not cover "
                       f"{used.size} bits after {settle_bits} settling bits with {max_delay:.3g} s of delay")
    ones = bits[used] == 1
    if ones.all() or not ones.any():
        raise EyeError("bits hold no transition")

    phases = np.arange(0.0, max_delay + step / 2, step)
    samples = np.interp(phases[:, None] + used[None, :] * ui, time, diff)
    upper = np.where(ones, samples, np.inf).min(axis=1)
    lower = np.where(ones, -np.inf, samples).max(axis=1)

    opening = upper - lower
    best = int(np.argmax(opening))
    open_at_zero = (upper > 0) & (lower < 0)
    if open_at_zero[0] or open_at_zero[-1]:
        raise EyeError(f"eye still open at the end of the delays searched (0 to {max_delay:.3g} s)")
    return Eye(height=float(opening[best]), width=longest_run(open_at_zero) * step / ui,
               delay=float(phases[best]), phases=phases, upper=upper, lower=lower)


def longest_run(flags):
    best = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        best = max(best, run)
    return best


def plot(path, time, diff, eye, ui, title, settle_bits=20):
    """Fold DIFF two UI wide about the best sampling time and save a small PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    start = settle_bits * ui + eye.delay - ui
    keep = time >= start
    phase = (time[keep] - start) % (2 * ui)
    trace = np.asarray(diff)[keep]
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1

    figure, axes = plt.subplots(figsize=(4, 3), dpi=80)
    for segment_t, segment_v in zip(np.split(phase, breaks), np.split(trace, breaks)):
        axes.plot((segment_t - ui) / ui, segment_v * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.axvline(0, color="gray", linewidth=0.5)
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.set_xlabel("time from best sampling point (UI)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(title, fontsize=7)
    axes.text(0.02, 0.02, f"height {eye.height * 1e3:.0f} mV, width {eye.width:.2f} UI",
              transform=axes.transAxes, fontsize=7)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=16).save(path, optimize=True)
