from dataclasses import dataclass, field

import numpy as np

from model import channel, clock, sampler, supply
from model.figures import CHANNELS, MODES
from model.transmitter import START, Link, Transmitter

PERIODS = 4  # clk_rot periods a clk125 word
DATA_TAPS = (0, 2, 4, 6)  # t1, t3, t5, t7
# Controls registered on clk125 reach the rotator and the delay line after clk_rot's edge for the
# word's first period has left (clk125 rises on t8, one delay-line buffer after that edge), so the
# first period of a word still runs on the word before's controls.
CONTROL_LAG = 1


@dataclass
class Case:
    channel: str = "long"  # board trace (long) or package route (short)
    link: Link = field(default_factory=Link)
    sampler_seed: int = 1  # offsets of the eight samplers
    mismatch_seed: int = 1  # tap offsets of the delay line
    noise_seed: int = 1  # sampler and detector noise
    supply_seed: int = 1  # the neighbours' data
    supply_noise: bool = True
    sampler_offsets: bool = True  # offsets drawn from sampler_seed, or every sampler at 0
    tap_mismatch: bool = True  # tap offsets drawn from mismatch_seed, or none
    delayline: object = None  # model.figures.DelayLineFigures of this case's line, the figures' own by default


@dataclass
class Word:
    """What one call of Core.step gives, for N cases."""

    d250: np.ndarray  # (N, 2) demux words of periods 0 and 1, and 2 and 3, for the next word's two clk250 edges
    clk250: np.ndarray  # (N,) t8 ran through the whole word
    pd_fine: np.ndarray  # (N,) 1 when the eight-stage delay is short of one period
    pd_coarse: np.ndarray  # (N,)
    t9_div: np.ndarray  # (N,)
    samples: np.ndarray  # (N, 4, 8) decisions of t1..t8 in each period
    inputs: np.ndarray  # (N, 4, 8) differential sampler inputs at the sampling instants, V
    times: np.ndarray  # (N, 4, 8) sampling instants, s
    bit: np.ndarray  # (N, 16) transmitted bit index that each data sample takes
    line: np.ndarray  # (N, 16) that bit on the line, planted errors included
    sent: np.ndarray  # (N, 16) that bit of the pattern
    phase: np.ndarray  # (N, 16) sampling instant less that bit's eye centre, s
    track: np.ndarray  # (N, 16) the same without random jitter, supply shift and tap mismatch: the CDR's own error
    valid: np.ndarray  # (N, 16) the data sample was clocked, the demux ran, and the bit was sent
    code: np.ndarray  # (N,) rotator code decoded from the controls
    shifted: object = None  # Shifted, when the data samplers' instants are also taken shifted


@dataclass
class Shifted:
    """The data samples taken again at instants shifted by each of K fixed phases, for N cases. They judge the
    same bits as the unshifted samples and never reach the demux, so the loop does not see them."""

    samples: np.ndarray  # (N, K, 16) decisions
    levels: np.ndarray  # (N, K, 16) sampler inputs less the sampler's offset, noise left out, V


class Core:
    """Receiver lane of N cases from sampler inputs to demux words, one clk125 word a step.

    Word n is clk_rot's periods 4n to 4n + 3, whose edges follow the die phases' rises at
    DIE_ORIGIN + (4n + j) T, and clk250 rises on t8 of periods 4n + 1 and 4n + 3, clk125 with the
    latter. The controls given for word n reach the rotator and the delay line from its period
    CONTROL_LAG on. The demux holds a pair of periods from the t8 rise that ends it and launches it
    after the next falling clk250 edge, so the logic takes word n's first pair at the clk250 edge that
    starts word n + 1 and its second pair at the one in the middle of word n + 1: one clk250 cycle
    after each pair's last sample. The two d250 words that step n returns are for those two edges.
    """

    def __init__(self, figures, cases, control_lag=CONTROL_LAG, package=None):
        self.figures = figures
        self.cases = list(cases)
        count = self.count = len(self.cases)
        if not 0 <= control_lag < PERIODS:
            raise ValueError(f"control lag of {control_lag} periods")
        self.lag = control_lag
        for case in self.cases:
            if case.channel not in CHANNELS:
                raise ValueError(f"no channel {case.channel!r}")

        # CHANNEL AND MODE TABLES, STACKED
        # Laid out as (channel and mode, group, pattern, point), so that the two points that a sample
        # interpolates between lie together. Every table drops the same whole UIs at the pulse's
        # start, and group 0 carries the low level.
        ui = figures.pulse.ui
        order = [(name, mode) for name in CHANNELS for mode in MODES]
        self.responses = {key: channel.tables(figures.pulse.pulses[key], ui) for key in order}
        self.lead = min(response.lead for response in self.responses.values())
        tables = [channel.tables(figures.pulse.pulses[key], ui, self.lead, eye=False).table for key in order]
        per_ui = {response.per_ui for response in self.responses.values()}
        if len(per_ui) != 1:
            raise ValueError("every pulse response must have the same step")
        self.per_ui = per_ui.pop()
        self.groups = groups = max(table.shape[0] for table in tables)
        stacked = np.zeros((len(order), groups, 256, self.per_ui + 1))
        for index, (key, table) in enumerate(zip(order, tables)):
            stacked[index, :table.shape[0]] = table
            stacked[index, 0] += self.responses[key].low
        self.table = stacked.ravel()
        self.combo_stride = groups * 256 * (self.per_ui + 1)
        self.centre = np.array([self.responses[key].centre for key in order]) / ui
        self.combo_base = np.array([CHANNELS.index(case.channel) * len(MODES) for case in self.cases])

        # BLOCKS
        # Each case may have a line of its own, so the line's tables are stacked by case.
        self.rotator = clock.Rotator(figures.rotator.phase)
        self.line = clock.DelayLine(figures.delayline)
        lines = {}
        for case in self.cases:
            key = id(case.delayline)
            if key not in lines:
                lines[key] = self.line if case.delayline is None else clock.DelayLine(case.delayline)
        self.lines = [lines[id(case.delayline)] for case in self.cases]
        self.delay_table = np.stack([line.delay for line in self.lines])
        self.live_table = np.stack([line.live for line in self.lines])
        self.detector_offset = np.array([line.figures.detector_offset for line in self.lines])
        self.coarse_excess = np.array([line.figures.coarse_excess for line in self.lines])
        self.capture = np.array([line.figures.capture for line in self.lines])
        self.detector_sigma = np.array([line.figures.detector_noise for line in self.lines])
        self.rows = np.arange(count)
        self.transmitter = Transmitter([case.link for case in self.cases], groups, self.per_ui + 1)
        self.neighbours = supply.Neighbours([case.supply_seed for case in self.cases], package)
        supply_on = np.array([case.supply_noise for case in self.cases], dtype=float)
        self.supplied = supply_on.any() and figures.supply.shift_per_volt.any()
        self.supply_shift = supply_on[:, None] * np.tile(figures.supply.shift_per_volt, PERIODS)[None, :]

        # SAMPLERS AND TAPS OF EACH CASE
        self.offset = np.array([sampler.offsets(1, case.sampler_seed)[0] if case.sampler_offsets
                                else np.zeros(clock.TAPS) for case in self.cases])
        mismatch = np.array([np.random.default_rng(case.mismatch_seed).normal(
            0.0, np.sqrt(np.mean(line.figures.spacing_sigmas ** 2) / 2), clock.TAPS) if case.tap_mismatch
            else np.zeros(clock.TAPS) for case, line in zip(self.cases, self.lines)])
        fixed, slope = (np.stack([np.broadcast_to(term, clock.TAPS) for term in terms])
                        for terms in zip(*(line.tap_terms() for line in self.lines)))
        self.tap_fixed = (fixed + mismatch + figures.sampler.aperture)[:, None, :]
        self.tap_nominal = (fixed + figures.sampler.aperture)[:, None, :]
        self.tap_slope = slope[:, None, :]
        self.rngs = [np.random.default_rng(case.noise_seed) for case in self.cases]
        highs = figures.delayline.duties * clock.PERIOD
        self.least = np.array([sampler.least_amplitude(figures.sampler.amplitudes, figures.sampler.resolve, high)
                               for high in highs])

        # CONSTANTS OF THE STEP
        self.noise_words = 1024
        self.noise_next = self.noise_words
        self.old = (np.arange(PERIODS) < self.lag).astype(np.int64)
        retain = np.array([line.retain for line in self.lines])[:, None]
        self.retain_last = retain ** np.arange(1, PERIODS + 1)
        self.retain_step = np.where(self.old, 1.0, retain ** (np.arange(PERIODS) - self.lag + 1))
        self.period_times = clock.DIE_ORIGIN + np.arange(PERIODS) * clock.PERIOD
        self.weights = 1 << np.arange(16, dtype=np.int64)
        self.block_rows = np.arange(count)[:, None] * self.transmitter.block
        self.tap_numbers = np.arange(1, clock.TAPS + 1)
        self.group_rows = (np.arange(self.groups) * count * self.transmitter.block)[:, None, None]
        self.reach = int(max(self.lead, np.ceil(self.centre.max()))) + 2
        self.sample_periods = np.repeat(np.arange(PERIODS), clock.TAPS)
        self.data_columns = np.array([clock.TAPS * p + k for p in range(PERIODS) for k in DATA_TAPS])
        self.data_periods = np.repeat(np.arange(PERIODS), len(DATA_TAPS))
        self.jittered = any(case.link.rj_rms > 0 for case in self.cases)
        self.sinusoidal = any(case.link.sj_uipp > 0 for case in self.cases)
        # sinusoidal jitter is taken a channel delay (the long mode's eye centre) before it is received
        self.sj_phase = (self.transmitter.sj_phase - self.transmitter.sj_omega * self.centre[self.combo_base]
                         * self.transmitter.ui)[:, None]
        self.sj_omega = self.transmitter.sj_omega[:, None]
        self.sj_amplitude = self.transmitter.sj_amplitude[:, None]
        self.inverse_ui = 1 / self.transmitter.ui[:, None]

        # SHIFTED DATA SAMPLES AND RAMPED JITTER, OFF UNLESS ASKED FOR
        self.shifts = None
        self.jitter_start = None

        # STATE
        self.word = 0
        self.last_bits = np.zeros((count, clock.TAPS), dtype=np.uint8)
        self.last_d250 = np.zeros((count, 2), dtype=np.int64)
        self.t9_edges = np.zeros(count, dtype=np.int64)

    def shift_data_samplers(self, shifts):
        """Take every data sample again at its instant plus each of SHIFTS (K rising phases, s) from the next step
        on; Word.shifted holds them."""
        shifts = np.asarray(shifts, dtype=float).ravel()
        if not shifts.size or not np.all(np.isfinite(shifts)) or np.any(np.diff(shifts) <= 0) \
                or np.abs(shifts).max() > self.transmitter.ui.min():
            raise ValueError("shifts must rise and lie within a UI either way")
        self.shifts = shifts
        self.shifted_last = np.zeros((self.count, shifts.size, len(DATA_TAPS)), dtype=np.uint8)

    def hold_jitter(self, held):
        """Keep the sinusoidal jitter of the cases marked in HELD (N,) at zero until start_jitter ramps it in."""
        held = np.asarray(held, dtype=bool).reshape(self.count)
        self.jitter_start = np.where(held, np.inf, -np.inf)
        self.jitter_ramp = np.ones(self.count)

    def start_jitter(self, index, time, ramp):
        """Ramp the sinusoidal jitter of case INDEX linearly from zero at TIME to its full amplitude RAMP later (s)."""
        if self.jitter_start is None or ramp <= 0:
            raise ValueError("start_jitter needs hold_jitter first and a ramp longer than zero")
        self.jitter_start[index] = time
        self.jitter_ramp[index] = ramp

    def _jitter_amplitude(self, times):
        """Sinusoidal jitter amplitude of each case at TIMES (N, S), s."""
        if self.jitter_start is None:
            return self.sj_amplitude
        return self.sj_amplitude * np.clip((times - self.jitter_start[:, None]) / self.jitter_ramp[:, None], 0.0, 1.0)

    def _noise(self):
        """This word's sampler noise (N, 4, 8) and detector noise (N,), in V and s."""
        if self.noise_next == self.noise_words:
            self.sampler_noise = np.stack([rng.normal(0.0, sampler.NOISE, (self.noise_words, PERIODS, clock.TAPS))
                                           for rng in self.rngs], axis=1)
            self.detector_noise = np.stack([rng.normal(0.0, 1.0, self.noise_words) for rng in self.rngs], axis=1) \
                * self.detector_sigma
            self.noise_next = 0
        index = self.noise_next
        self.noise_next += 1
        return self.sampler_noise[index], self.detector_noise[index]

    def step(self, sa, sb, w, dl_code, ctle_long):
        """One clk125 word for every case, under the logic's controls for this word (arrays of N)."""
        return self.step_code(self.rotator.decode(sa, sb, w), dl_code, ctle_long)

    def step_code(self, code, dl_code, ctle_long):
        """Core.step with the rotator state given as its code (int64 array of N, each 0..103)."""
        count = self.count
        dl = np.asarray(dl_code, dtype=np.int64).reshape(count)
        mode = np.asarray(ctle_long, dtype=np.int64).reshape(count)
        if ((dl >> 8) | (mode >> 1)).any():
            raise clock.ControlError("dl_code outside 0..255 or ctle_long not 0 or 1")
        target, live_now = self.delay_table[self.rows, dl], self.live_table[self.rows, dl]
        combo_now = self.combo_base + 1 - mode
        if self.word == 0:
            self.last_phase, self.last_delay, self.last_target = self.rotator.phase[code], target, target
            self.last_live, self.last_combo = live_now, combo_now

        # CLOCK OF EACH PERIOD
        # period j runs on the word before's controls where old[j]
        old = self.old
        phase = self.rotator.unwrap(code, self.last_phase)
        phases = phase[:, None] + (self.last_phase - phase)[:, None] * old
        delays = target[:, None] + (self.last_delay - self.last_target)[:, None] * self.retain_last \
            + (self.last_target - target)[:, None] * self.retain_step
        live = live_now[:, None] + (self.last_live - live_now)[:, None] * old
        combo = combo_now[:, None] + (self.last_combo - combo_now)[:, None] * old
        edges = (self.word * PERIODS * clock.PERIOD + self.period_times) + phases
        times = (edges[..., None] + delays[..., None] * self.tap_slope + self.tap_fixed).reshape(count, -1)
        if self.supplied:
            times += self.neighbours.at(times) * self.supply_shift

        # SAMPLER INPUTS AND DECISIONS
        inputs, place = self._inputs(times, combo)
        noise, detector = self._noise()
        everywhere = live.min() > clock.TAPS
        clocked = True if everywhere else self.tap_numbers <= live[..., None]
        least = self.least if everywhere else np.where(clocked, self.least, np.inf)
        bits = sampler.decide(inputs.reshape(count, PERIODS, clock.TAPS), self.offset, noise, least, self.last_bits)
        self.last_bits = bits[:, -1]

        # DEMUX
        words = bits.reshape(count, 2, 16) @ self.weights
        if everywhere:
            running = np.ones(count, dtype=bool)
            d250 = words
        else:
            running = live.min(axis=1) >= clock.TAPS
            d250 = np.where(running[:, None], words, self.last_d250)
        self.last_d250 = d250

        # DETECTORS AT THE WORD'S END
        fine, coarse = clock.detect(delays[:, -1], live[:, -1], detector, self.detector_offset, self.coarse_excess,
                                    self.capture)
        self.t9_edges += (live > clock.TAPS).sum(axis=1)

        # DATA SAMPLES AGAINST THE BITS SENT
        tx = self.transmitter
        centre = self.centre[combo][:, self.data_periods]
        offset = place[:, self.data_columns] - centre
        bit = np.rint(offset).astype(np.int64)

        # The CDR's own error: the data taps' nominal instants against the received bits' centres, which move
        # with the transmitter's frequency and sinusoidal jitter only
        own = (edges[..., None] + delays[..., None] * self.tap_slope + self.tap_nominal).reshape(count, -1)
        own = own[:, self.data_columns]
        if self.sinusoidal:
            own = own - self._jitter_amplitude(own) * np.sin(self.sj_omega * own + self.sj_phase)
        track = ((own - START) * self.inverse_ui - centre - bit) * tx.ui[:, None]
        where = (self.block_rows - tx.start[:, None]) + bit
        valid = bit >= 0
        if not everywhere:
            valid &= clocked.reshape(count, -1)[:, self.data_columns] & running[:, None]
        shifted = None if self.shifts is None else self._shifted(times, combo, noise, least)

        self.last_phase, self.last_delay, self.last_target = phase, delays[:, -1], target
        self.last_live, self.last_combo = live_now, combo_now
        self.word += 1
        return Word(d250=d250, clk250=running, pd_fine=fine, pd_coarse=coarse, t9_div=(self.t9_edges & 8) > 0,
                    samples=bits, inputs=inputs.reshape(count, PERIODS, clock.TAPS),
                    times=times.reshape(count, PERIODS, clock.TAPS), bit=bit, line=tx.line.ravel()[where],
                    sent=tx.sent.ravel()[where], phase=(offset - bit) * tx.ui[:, None], track=track, valid=valid,
                    code=code, shifted=shifted)

    def _shifted(self, times, combo, noise, least):
        """The data samples at their instants in TIMES (N, 32) plus each shift, with the data samplers' own
        offsets, noise and resolve limits LEAST; each shift's samplers hold their own last bits."""
        count, kept, taps = self.count, self.shifts.size, list(DATA_TAPS)
        moved = (times[:, self.data_columns][:, None, :] + self.shifts[None, :, None]).reshape(count, -1)
        inputs, _ = self._inputs(moved, combo, np.tile(self.data_periods, kept))
        inputs = inputs.reshape(count * kept, PERIODS, len(taps))
        offset = np.repeat(self.offset[:, taps], kept, axis=0)
        noise = np.repeat(noise[:, :, taps], kept, axis=0)
        least = least[taps] if np.ndim(least) == 1 else np.repeat(least[:, :, taps], kept, axis=0)
        bits = sampler.decide(inputs, offset, noise, least, self.shifted_last.reshape(count * kept, len(taps)))
        self.shifted_last = bits[:, -1].reshape(count, kept, len(taps))
        levels = inputs - offset[:, None, :]
        return Shifted(samples=bits.reshape(count, kept, -1), levels=levels.reshape(count, kept, -1))

    def _inputs(self, times, combo, periods=None):
        """Sampler inputs (N, S) at TIMES under channel-and-mode tables COMBO (N, 4), and each time's
        place in the bit stream (UI from bit 0's launch, random jitter included). PERIODS gives each
        time's period, the eight taps of each of four by default; the first time must be the earliest
        and the last the latest."""
        tx = self.transmitter
        periods = self.sample_periods if periods is None else periods
        if self.sinusoidal:
            place = (times - (START + self._jitter_amplitude(times) * np.sin(self.sj_omega * times
                                                                              + self.sj_phase))) * self.inverse_ui
        else:
            place = (times - START) * self.inverse_ui
        nearest = np.rint(place).astype(np.int64)
        # a word's first and last samples lie within a bit of its oldest and newest
        tx.cover(nearest[:, 0] - self.reach, nearest[:, -1] + 2)
        rows = self.block_rows - tx.start[:, None]
        if self.jittered:
            place -= tx.jitter.ravel()[rows + nearest]

        # BIT HISTORY AND PHASE
        shifted = place - self.lead
        newest = np.floor(shifted)
        fraction = (shifted - newest) * self.per_ui
        point = np.minimum(fraction.astype(np.int64), self.per_ui - 1)
        offsets = tx.history.ravel()[self.group_rows + (rows + newest.astype(np.int64))]
        index = offsets + (combo[:, periods] * self.combo_stride + point)
        low = np.add.reduce(self.table[index], axis=0)
        high = np.add.reduce(self.table[index + 1], axis=0)
        return low + (high - low) * (fraction - point), place
