import os
import sys
from pathlib import Path

import numpy as np

CHANNELS = ("long", "short")


def read_columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no data file {path}")
    if path.stat().st_size == 0:
        raise ValueError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] != count or len(data) < 16:
        raise ValueError(f"{path}: expected {count} columns and at least 16 rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not finite")
    return data


def read_s21(path):
    """Frequency and complex S21 of each channel from the wrdata file of the .ac."""
    data = read_columns(path, 2 * 3)
    frequency = data[:, 0]
    if not np.array_equal(frequency, data[:, 3]):
        raise ValueError(f"{path}: the channels were written on different frequencies")
    return frequency, {name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index, name in enumerate(CHANNELS)}


def read_pulses(path):
    """Time, open-circuit source and far-end waves of each channel from the wrdata file of the transient."""
    data = read_columns(path, 2 * 2 * len(CHANNELS))
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, {name: (data[:, 4 * index + 1], data[:, 4 * index + 3]) for index, name in enumerate(CHANNELS)}


def far_end(frequency, s21, time, source):
    """Far-end wave from S21 and the open-circuit source wave, on the grid of the S21's inverse FFT.

    Between 50 ohm terminations the load sees S21 / 2 of the open-circuit source. The source's first value
    is taken as its baseline, so the wave returned is the change from the settled state.
    """
    frequency = np.asarray(frequency, dtype=float)
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or step <= 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6, atol=0):
        raise ValueError("S21 must be sampled on uniform steps from 0 Hz")
    count = 2 * (len(frequency) - 1)
    grid = time[0] + np.arange(count) / (count * step)
    if grid[-1] > time[-1]:
        raise ValueError(f"the record ends at {time[-1]:.4g} s, short of the {count / (count * step):.4g} s that the S21 spans")
    wave = np.interp(grid, time, source)
    spectrum = np.fft.rfft(wave - wave[0])
    return grid, np.fft.irfft(0.5 * np.asarray(s21) * spectrum, count)


def pulse_error(frequency, s21, time, source, far):
    """Largest difference between the transient far end and the S21 prediction, in percent of the pulse peak.

    The delay runs from the centre of the sent pulse to the peak at the far end.
    """
    grid, predicted = far_end(frequency, s21, time, source)
    measured = np.interp(grid, time, far)
    measured = measured - measured[0]
    sent = np.interp(grid, time, source)
    sent = sent - sent[0]
    peak = np.max(np.abs(measured))
    if peak == 0 or not np.any(sent):
        raise ValueError("the source or the far end never moves")
    peak_time = grid[np.argmax(np.abs(measured))]
    return {"error_pct": 100 * np.max(np.abs(measured - predicted)) / peak, "peak": peak,
            "peak_time": peak_time, "delay": peak_time - np.sum(grid * sent) / np.sum(sent)}


def worst(errors):
    name = max(errors, key=lambda key: errors[key]["error_pct"])
    return name, errors[name]["error_pct"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    frequency, s21 = read_s21(folder / "channel_ac.txt")
    time, pulses = read_pulses(folder / "channel_tran.txt")
    errors = {name: pulse_error(frequency, s21[name], time, *pulses[name]) for name in CHANNELS}
    for name, error in errors.items():
        print(f"pulse_error_{name}_pct = {error['error_pct']:.4g}")
        print(f"pulse_peak_{name}_mv = {1e3 * error['peak']:.4g}")
        print(f"pulse_delay_{name}_ns = {1e9 * error['delay']:.4g}")
    print(f"pulse_error_pct = {worst(errors)[1]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
