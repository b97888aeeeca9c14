import numpy as np

from model import figures
from model.clock import PERIOD
from model.rotator_map import CODES

RUN = figures.Run("model.ideal", "none", 27.0, "none", "model")
STEP = 5e-12
UI = 500e-12


def trapezoid(amplitude=0.4, ramp=100e-12, delay=1e-9, length=12.5e-9, step=STEP, ui=UI):
    """A pulse with no ISI: up over RAMP from DELAY, flat, down over RAMP from DELAY + UI."""
    time = np.arange(0.0, length, step)
    return amplitude * (np.clip((time - delay) / ramp, 0, 1) - np.clip((time - delay - ui) / ramp, 0, 1))


def pulses(values=None, low=-0.2):
    values = trapezoid() if values is None else np.asarray(values, dtype=float)
    table = {(channel, mode): figures.Pulse(channel, mode, STEP, values, low)
             for channel in figures.CHANNELS for mode in figures.MODES}
    return figures.PulseFigures(RUN, UI, table)


def rotator(origin=300e-12):
    """Phases exactly T / 104 apart."""
    return figures.RotatorFigures(RUN, np.mod(origin + np.arange(CODES) * PERIOD / CODES, PERIOD))


def delayline(codes=(0, 255), delays=(2.64e-9, 1.365e-9), dead=(), settle=8e-9, sigma=0.0, detector_noise=0.0):
    """A line whose eight-stage delay falls by 5 ps a code from 2.64 ns, one period at code 128."""
    spacing = np.full(8, PERIOD / 8)
    return figures.DelayLineFigures(
        run=RUN, curve_codes=np.asarray(codes), curve_delays=np.asarray(delays, dtype=float), dead=list(dead),
        calibrated_code=128, calibrated_delay=PERIOD, first_tap=320e-12, spacings=spacing,
        spacing_sigmas=np.full(8, sigma), duties=np.full(8, 0.5), settle=settle, detector_offset=0.0,
        detector_noise=detector_noise, coarse_excess=400e-12)


def sampler(amplitudes=(1e-3, 10e-3, 100e-3), resolve=(0.5e-9, 0.3e-9, 0.1e-9), aperture=0.0):
    return figures.SamplerFigures(RUN, np.asarray(amplitudes), np.asarray(resolve), aperture)


def supply(shift=0.0):
    return figures.SupplyFigures(RUN, np.full(8, shift))


def ideal(**parts):
    """Figures with known answers; PARTS replaces any of pulse, rotator, delayline, sampler, supply."""
    made = {"pulse": pulses(), "rotator": rotator(), "delayline": delayline(), "sampler": sampler(),
            "supply": supply()}
    made.update(parts)
    return figures.Figures(**made)
