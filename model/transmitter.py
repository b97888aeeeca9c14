from dataclasses import dataclass, field

import numpy as np

from model import prbs

UI = 500e-12
START = 1e-9  # first bit's launch, as in the transistor lane
HISTORY_BITS = 8  # bits before a sampled one that the channel tables take together


class PrbsStream:
    """The bits of model.prbs.prbs(ORDER, count, SEED), handed out in blocks of any length.

    x^L + x^t + 1 squared k times is x^(L 2^k) + x^(t 2^k) + 1, so bit n is also bit n - L 2^k
    xor bit n - t 2^k once n >= L 2^k. Each numpy step makes t 2^k bits at once.
    """

    DOUBLINGS = 12

    def __init__(self, order, seed=None):
        self.length, self.tap = prbs.POLYNOMIALS[order]
        self.buffer = np.array(prbs.prbs(order, self.length, seed), dtype=np.uint8)
        self.made = self.length  # bits of the sequence made so far
        self.given = 0  # bits handed out so far

    def take(self, count):
        needed = self.given + count - self.made
        if needed > 0:
            self._extend(needed)
        begin = self.buffer.size - (self.made - self.given)
        self.given += count
        return self.buffer[begin:begin + count].copy()

    def _extend(self, count):
        old = self.buffer.size
        out = np.empty(old + count, dtype=np.uint8)
        out[:old] = self.buffer
        n = old
        while n < old + count:
            k = 0
            while k < self.DOUBLINGS and (self.length << (k + 1)) <= n:
                k += 1
            back, near = self.length << k, self.tap << k
            width = min(near, old + count - n)
            out[n:n + width] = out[n - back:n - back + width] ^ out[n - near:n - near + width]
            n += width
        self.made += count
        keep = max(self.length << self.DOUBLINGS, self.made - self.given)
        self.buffer = out[-keep:] if out.size > keep else out


@dataclass
class Link:
    """One case's transmitter: pattern, planted errors and jitter."""

    pattern: object = 7  # 7 or 31 for PRBS7 or PRBS31, or a sequence of bits sent over and over
    seed: int = None  # PRBS register at the start, all ones by default
    ppm: float = 0.0  # transmitter frequency above nominal, parts per million
    sj_uipp: float = 0.0  # sinusoidal jitter, UI peak to peak
    sj_hz: float = 1e6
    sj_phase: float = 0.0  # rad at t = 0
    rj_rms: float = 2e-12  # random jitter of each edge, s
    errors: list = field(default_factory=list)  # bit indices sent inverted
    jitter_seed: int = 1


class Transmitter:
    """Bits and edge jitter of N cases in blocks of BLOCK bits, indexed by bit from the first launch.

    Bit i of a case is launched at START + i UI_tx (UI_tx = UI / (1 + ppm 1e-6)), moved by its
    sinusoidal jitter and its own random jitter. Before bit 0 the line sends zeros. For the channel
    tables each bit carries GROUPS codes, code g packing line bits i - 8g - 7 .. i - 8g (bit i - 8g
    the lsb), kept as the table offset (256 g + code) * STRIDE.
    """

    def __init__(self, links, groups=1, stride=1, block=1 << 14, margin=256):
        self.links = list(links)
        self.count = len(self.links)
        self.groups, self.stride = groups, stride
        self.reach = HISTORY_BITS * groups - 1  # older line bits that a bit's codes take
        if margin < self.reach or block <= 2 * margin:
            raise ValueError(f"a block of {block} bits with a margin of {margin} is too short")
        self.block, self.margin = block, margin
        self.ui = np.array([UI / (1 + link.ppm * 1e-6) for link in self.links])
        self.sj_amplitude = np.array([link.sj_uipp / 2 * UI for link in self.links])
        self.sj_omega = np.array([2 * np.pi * link.sj_hz for link in self.links])
        self.sj_phase = np.array([float(link.sj_phase) for link in self.links])
        # a block of zeros before the first one stands for the idle line
        self.start = np.full(self.count, -margin - block, dtype=np.int64)
        self.line = np.zeros((self.count, block), dtype=np.uint8)  # bits on the line
        self.sent = np.zeros((self.count, block), dtype=np.uint8)  # pattern bits before planting
        self.history = np.zeros((groups, self.count, block), dtype=np.int64)  # table offsets of each bit
        self.jitter = np.zeros((self.count, block))  # random jitter of bit i's leading edge, in its UI
        self.streams, self.rngs, self.planted = [], [], []
        for link in self.links:
            if isinstance(link.pattern, int) and not isinstance(link.pattern, bool):
                if link.pattern not in prbs.POLYNOMIALS:
                    raise ValueError(f"no PRBS{link.pattern}")
                self.streams.append(PrbsStream(link.pattern, link.seed))
            else:
                bits = np.asarray(link.pattern, dtype=np.uint8)
                if bits.ndim != 1 or bits.size == 0 or np.any(bits > 1):
                    raise ValueError("an explicit pattern must be a non-empty sequence of 0 and 1")
                self.streams.append(bits)
            self.rngs.append(np.random.default_rng(link.jitter_seed))
            errors = np.unique(np.asarray(link.errors, dtype=np.int64))
            if errors.size and errors[0] < 0:
                raise ValueError("planted errors must lie at bit 0 or later")
            self.planted.append(errors)
        self.made = np.zeros(self.count, dtype=np.int64)  # pattern bits made so far
        for case in range(self.count):
            self._fill(case, -margin)

    def _pattern(self, case, count):
        stream = self.streams[case]
        if isinstance(stream, PrbsStream):
            return stream.take(count)
        index = (self.made[case] + np.arange(count)) % stream.size
        return stream[index]

    def _fill(self, case, first):
        """Block of CASE from bit FIRST on, taking what the old block holds and making the rest."""
        old_first, block, reach = int(self.start[case]), self.block, self.reach
        if not old_first + reach <= first <= old_first + block:
            raise RuntimeError(f"case {case}: a block from bit {first} cannot follow one from {old_first}")
        keep = old_first + block - first

        # LINE BITS FROM FIRST - REACH ON
        extended = np.zeros(block + reach, np.uint8)
        sent = np.zeros(block, np.uint8)
        jitter = np.empty(block)
        extended[:keep + reach] = self.line[case, block - keep - reach:]
        sent[:keep] = self.sent[case, block - keep:]
        jitter[:keep] = self.jitter[case, block - keep:]
        index = first + np.arange(keep, block)
        fresh = np.flatnonzero(index >= 0) + keep
        if fresh.size:
            begin = first + fresh[0]
            if begin != self.made[case]:
                raise RuntimeError(f"case {case}: pattern bit {begin} asked after {self.made[case]} were made")
            bits = self._pattern(case, fresh.size)
            self.made[case] += fresh.size
            sent[fresh] = bits
            line = bits.copy()
            errors = self.planted[case]
            inside = errors[(errors >= begin) & (errors < begin + fresh.size)]
            line[inside - begin] ^= 1
            extended[fresh + reach] = line
        jitter[keep:] = self.rngs[case].normal(0.0, self.links[case].rj_rms, block - keep) / self.ui[case]

        # HISTORY CODES
        # newest[e] packs the line bits at extended places e - 7 .. e; group g of block place p
        # takes the code 8 g bits older, at extended place p + reach - 8 g
        newest = np.zeros(block + reach, np.int64)
        for bit in range(HISTORY_BITS):
            newest[HISTORY_BITS - 1:] |= extended[HISTORY_BITS - 1 - bit:block + reach - bit].astype(np.int64) << bit
        for group in range(self.groups):
            back = reach - HISTORY_BITS * group
            self.history[group, case] = (newest[back:back + block] + 256 * group) * self.stride
        self.start[case] = first
        self.line[case], self.sent[case], self.jitter[case] = extended[reach:], sent, jitter

    def cover(self, lowest, highest):
        """Make every case's block hold bits LOWEST[c]..HIGHEST[c] (arrays of N)."""
        if highest.max() < self.start.min() + self.block and not (lowest < self.start).any():
            return
        short = np.flatnonzero((highest >= self.start + self.block) | (lowest < self.start))
        for case in short:
            if lowest[case] < self.start[case]:
                raise RuntimeError(f"case {case}: bit {lowest[case]} is older than the block kept")
            first = int(lowest[case]) - self.margin
            if highest[case] - first >= self.block:
                raise RuntimeError(f"case {case}: bits {lowest[case]}..{highest[case]} do not fit one block")
            self._fill(case, first)

    def position(self, time, delay):
        """Place of TIME (N, S) in each case's bit stream, in UI from bit 0's launch, sinusoidal jitter
        taken DELAY (the channel's) earlier."""
        moved = self.sj_amplitude[:, None] * np.sin(self.sj_omega[:, None] * (time - delay) + self.sj_phase[:, None])
        return (time - START - moved) / self.ui[:, None]
