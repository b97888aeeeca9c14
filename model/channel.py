from dataclasses import dataclass

import numpy as np

from benches.eye_measure import measure as measure_eye
from model.prbs import prbs7
from model.transmitter import HISTORY_BITS

# Eye at the sampler inputs as the eye bench takes it: PRBS7 from t = 0, one period compared
# after 20 settling bits, sampling delays up to 7 UI
EYE_SETTLE_BITS = 20
EYE_COMPARED_BITS = 127
EYE_LATENCY_BITS = 8
EYE_STEP = 1e-12
# Whole UIs of response under this share of the peak at the start of a pulse are dropped; the runs
# with and without a bit differ by up to 0.2 mV before it arrives
LEAD_SHARE = 1e-3


@dataclass
class Response:
    """Tables of one channel and mode that give the sampler input for any bit history and phase.

    The input at a place u UI after bit 0's launch, with i = floor(u - lead) and f its fraction, is
    low + sum over groups g of table[g, code(i - 8g), q] where code(j) packs line bits j-7..j
    (bit j the lsb) and q = f * per_ui, interpolated between neighbouring q.
    """

    table: np.ndarray  # (groups, 256, per_ui + 1), V
    lead: int  # whole UIs from a bit's launch to its first response
    low: float  # input with every bit 0, V
    per_ui: int  # table points a UI
    centre: float  # middle of the eye's open span at 0 V after a bit's launch, s
    eye: object  # benches.eye_measure.Eye of PRBS7 by superposition


def tables(pulse, ui, lead=None, eye=True):
    """A Response for model.figures.Pulse PULSE with bits UI apart, dropping LEAD whole UIs at the
    pulse's start (by default all that stay under LEAD_SHARE of its peak); with EYE False, no eye."""
    per_ui = int(round(ui / pulse.step))
    values = np.asarray(pulse.values, dtype=float)
    above = np.flatnonzero(np.abs(values) > LEAD_SHARE * np.max(np.abs(values)))
    if above.size == 0:
        raise ValueError(f"{pulse.channel}_{pulse.mode}: the pulse response is flat")
    lead = int(above[0] // per_ui) if lead is None else lead
    values = values[lead * per_ui:]
    spans = -(-values.size // per_ui) + 1
    groups = -(-spans // HISTORY_BITS)
    padded = np.zeros(groups * HISTORY_BITS * per_ui + per_ui + 1)
    padded[:values.size] = values

    # GROUP TABLES
    # bit j back of the newest, at fraction q / per_ui, adds pulse((j + q / per_ui) UI)
    table = np.zeros((groups, 256, per_ui + 1))
    patterns = np.arange(256)
    q = np.arange(per_ui + 1)
    for group in range(groups):
        for bit in range(HISTORY_BITS):
            back = group * HISTORY_BITS + bit
            samples = padded[back * per_ui + q]
            table[group] += ((patterns >> bit) & 1)[:, None] * samples[None, :]
    centre, eye = eye_of(pulse, ui) if eye else (None, None)
    return Response(table, lead, pulse.low, per_ui, centre, eye)


def waveform(pulse, ui, bits, time, start=0.0):
    """Sampler input at TIME for BITS launched UI apart from START, by superposition of PULSE."""
    bits = np.asarray(bits)
    time = np.asarray(time, dtype=float)
    pulse_time = np.arange(pulse.values.size) * pulse.step
    wave = np.full(time.shape, pulse.low)
    for index in np.flatnonzero(bits):
        wave += np.interp(time - start - index * ui, pulse_time, pulse.values, left=0.0, right=0.0)
    return wave


def eye_of(pulse, ui):
    """Eye of PRBS7 through PULSE as the eye bench measures it, and the middle of its open span at 0 V
    (from a bit's launch); a closed eye has its centre at the pulse's peak."""
    bits = prbs7(EYE_SETTLE_BITS + EYE_COMPARED_BITS + EYE_LATENCY_BITS)
    time = np.arange(0.0, len(bits) * ui, EYE_STEP)
    wave = waveform(pulse, ui, bits, time)
    eye = measure_eye(time, wave, bits[:EYE_SETTLE_BITS + EYE_COMPARED_BITS], ui,
                      settle_bits=EYE_SETTLE_BITS, max_delay=(EYE_LATENCY_BITS - 1) * ui, step=EYE_STEP)
    span = widest_open_span(eye.phases, eye.upper, eye.lower)
    if span is None:
        return float(np.argmax(pulse.values) * pulse.step), eye
    return 0.5 * (span[0] + span[1]), eye


def widest_open_span(phases, upper, lower):
    """First and last phase of the longest run with every 1 above 0 V and every 0 below; the earlier
    of equal runs; None when closed."""
    open_at_zero = (np.asarray(upper) > 0) & (np.asarray(lower) < 0)
    if not np.any(open_at_zero):
        return None
    edges = np.flatnonzero(np.diff(np.concatenate(([0], open_at_zero.astype(int), [0]))))
    starts, stops = edges[0::2], edges[1::2]
    widest = int(np.argmax(stops - starts))
    return phases[starts[widest]], phases[stops[widest] - 1]
