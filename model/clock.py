import numpy as np

from model.rotator_map import CODES, UNITS, rotator_map

PERIOD = 2e-9  # die phases, exactly
DIE_ORIGIN = 100e-12  # ph0's first rise in the transistor benches
TAPS = 8
DL_CODES = 256


class ControlError(ValueError):
    pass


def pack(bits):
    return sum(int(bit) << index for index, bit in enumerate(bits))


class Rotator:
    """clk_rot's rise for each rotator control state, from the measured phase of each code.

    A state is decoded to the code it equals electrically: a side that carries no unit may have any
    select, and the weights must be a thermometer code. The phase is unwrapped: of the edges that the
    new code's table phase allows (one a period), the nearest to the last one is taken, so a step
    from code 103 to 0 moves clk_rot one step later.
    """

    def __init__(self, phase):
        self.phase = np.asarray(phase, dtype=float)
        if self.phase.shape != (CODES,):
            raise ValueError(f"the rotator needs {CODES} phases")
        self.units = np.full(1 << UNITS, -1, dtype=np.int16)
        for count in range(UNITS + 1):
            self.units[(1 << count) - 1] = count
        self.codes = np.full((16, 16, UNITS + 2), -1, dtype=np.int16)
        for code in range(CODES):
            sa, sb, w = rotator_map(code)
            on_b = sum(w)
            selects_a = [pack(sa)] if on_b < UNITS else range(16)
            selects_b = [pack(sb)] if on_b > 0 else range(16)
            for a in selects_a:
                for b in selects_b:
                    if self.codes[a, b, on_b] >= 0:
                        raise RuntimeError(f"codes {self.codes[a, b, on_b]} and {code} share a control state")
                    self.codes[a, b, on_b] = code
        # every (sa, sb, w) as one key, sa in bits 17..20, sb in 13..16, w in 0..12
        key = np.arange(1 << 21)
        units = self.units[key & ((1 << UNITS) - 1)]
        self.by_key = self.codes[key >> 17, (key >> 13) & 15, units]

    def decode(self, sa, sb, w):
        """Codes of control states given as integers (bit i of sa is port sa_i); ControlError names
        the cases whose state equals no code."""
        sa, sb, w = (np.asarray(value, dtype=np.int64) for value in (sa, sb, w))
        # a negative control shifts to -1, so it fails here too
        if (((sa | sb) >> 4) | (w >> UNITS)).any():
            raise ControlError("a rotator control lies outside its width")
        code = self.by_key[(sa << 17) | (sb << 13) | w]
        if code.min() < 0:
            bad = np.flatnonzero(code < 0)
            raise ControlError("rotator state equals no code in cases " + ", ".join(str(case) for case in bad[:8])
                               + f" (sa {sa[bad[0]]:#x}, sb {sb[bad[0]]:#x}, w {w[bad[0]]:#06x})")
        return code

    def unwrap(self, code, last):
        """Phase of CODE (s after ph0's rise, unwrapped) nearest the phase LAST."""
        base = self.phase[code]
        return base + PERIOD * np.round((last - base) / PERIOD)


class DelayLine:
    """Eight-stage delay against code, its settling, its detectors and the taps it gives.

    Between measured codes the delay is interpolated, beyond them held. Tap k rises at clk_rot plus
    first_tap + (D - D_cal) / 8 + (D / D_cal) * (t_k - t_1 at the calibrated code), so the taps keep
    their measured spacings, scaled with the eight-stage delay D.
    """

    def __init__(self, figures):
        if figures.settle <= 0:
            raise ValueError("the delay line needs a positive settling time")
        self.figures = figures
        codes = np.arange(DL_CODES)
        self.delay = np.interp(codes, figures.curve_codes, figures.curve_delays)
        self.live = np.full(DL_CODES, TAPS + 1, dtype=np.int16)  # last tap with edges, 9 for t9
        for low, high, live in figures.dead:
            self.live[low:high + 1] = np.minimum(self.live[low:high + 1], live)
        self.retain = np.exp(-PERIOD / figures.settle)  # share of a delay error left after a period
        self.offsets = np.concatenate(([0.0], np.cumsum(figures.spacings[:TAPS - 1])))

    def tap_terms(self):
        """FIXED and SLOPE (8 each) with tap k rising FIXED[k] + D * SLOPE[k] after clk_rot."""
        figures = self.figures
        return figures.first_tap - figures.calibrated_delay / TAPS, 1 / TAPS + self.offsets / figures.calibrated_delay

    def detectors(self, delay, live, noise):
        """pd_fine and pd_coarse for eight-stage delays DELAY with LIVE taps and detector NOISE (s)."""
        figures = self.figures
        return detect(delay, live, noise, figures.detector_offset, figures.coarse_excess, figures.capture)


def detect(delay, live, noise, offset, excess, capture):
    """pd_fine and pd_coarse of lines with eight-stage delays DELAY, LIVE taps, detector NOISE, detector
    OFFSET, coarse EXCESS and CAPTURE delay (s, each a number or one a line).

    Each detector's arbiter grants whichever of its two taps rose first, hands the grant over when the
    winner falls while the other is still high, and is read a CAPTURE delay after t1's rise. pd_fine so
    reads short only while t9's last rise before t1 is still high at the capture, which is right for an
    eight-stage delay between T/2 + CAPTURE and 3T/2 + CAPTURE and repeats every period. pd_coarse
    compares t5, half the delay after t1, so its window repeats every two periods: it reads long from
    T + EXCESS to 2T.
    """
    alive = live > TAPS
    fine = alive & (np.mod(delay + noise + offset, PERIOD) >= PERIOD / 2 + capture)
    coarse = alive & (np.mod(delay, 2 * PERIOD) > PERIOD + excess)
    return fine, coarse
