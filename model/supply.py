from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.signal import lfilter

from model.transmitter import UI, PrbsStream


@dataclass
class Package:
    """Supply of four neighbouring lanes through one package path, and what the three neighbours draw.

    The rail is an ideal supply behind R and L (one bond wire and package lead, about 1 nH a
    millimetre) with C on the die (the four lanes' decoupling, 100 pF a lane as planned for the
    clock rail). Each neighbour draws CHARGE at every transition of its own data: the samplers' and
    the demux's whole power at tt (0.409 and 0.588 mW in the lane bench's power table) taken as
    data-dependent at one transition a ns. Their clock paths draw the same charge every period, in
    step with this lane's own clock, and leave a fixed offset that the loop absorbs, so they are left
    out. The steady drop (R times the mean current) is left out as well.
    """

    resistance: float = 0.2  # ohm
    inductance: float = 1e-9  # H
    capacitance: float = 400e-12  # F
    neighbours: int = 3
    charge: float = 0.55e-12  # C per data transition of one neighbour

    def filter(self, step=UI):
        """Numerator and denominator of the rail's drop for a current held over each STEP (exact)."""
        r, l, c = self.resistance, self.inductance, self.capacitance
        # states: inductor current and rail voltage, input: load current
        a = np.array([[-r / l, -1 / l], [1 / c, 0.0]])
        b = np.array([[0.0], [-1 / c]])
        block = np.zeros((3, 3))
        block[:2, :2], block[:2, 2:] = a, b
        discrete = expm(block * step)
        ad, bd = discrete[:2, :2], discrete[:2, 2]
        # rail voltage v[n] from the currents held before it: out (zI - ad)^-1 bd, adj(M) = tr(M) I - M
        trace, det = np.trace(ad), np.linalg.det(ad)
        out = np.array([0.0, 1.0])
        first = out @ bd
        second = out @ (ad - trace * np.eye(2)) @ bd
        return np.array([0.0, first, second]), np.array([1.0, -trace, det])


class Neighbours:
    """Rail voltage (V, deviation from the steady level) on a grid of one UI, for one case a seed."""

    def __init__(self, seeds, package=None, block=1 << 16):
        self.package = package or Package()
        count = self.count = len(seeds)
        self.block = block
        self.numerator, self.denominator = self.package.filter(UI)
        self.state = np.zeros((count, 2))
        # each case's neighbours send PRBS31 from registers of their own
        self.streams = [[PrbsStream(31, (seed * 7919 + lane * 104729 + 1) % ((1 << 31) - 1) + 1)
                         for lane in range(self.package.neighbours)] for seed in seeds]
        self.last = np.zeros((count, self.package.neighbours), dtype=np.uint8)
        # the rail over two blocks, the older first
        self.start = -2 * block  # UI of the first column
        self.rail = np.zeros((count, 2 * block))
        self.rows = np.arange(count)[:, None] * 2 * block
        self._advance()

    def current(self):
        """Every case's neighbours' current over the next block (count, block), less its mean, A."""
        charge, lanes = self.package.charge, self.package.neighbours
        total = np.zeros((self.count, self.block))
        for case in range(self.count):
            for lane in range(lanes):
                bits = self.streams[case][lane].take(self.block)
                changes = np.diff(np.concatenate(([self.last[case, lane]], bits))) != 0
                self.last[case, lane] = bits[-1]
                total[case] += changes * (charge / UI)
        return total - lanes * charge / UI / 2

    def _advance(self):
        rail, self.state = lfilter(self.numerator, self.denominator, self.current(), axis=1, zi=self.state)
        self.rail[:, :self.block] = self.rail[:, self.block:]
        self.rail[:, self.block:] = rail
        self.start += self.block

    def at(self, time):
        """Rail voltage at TIME (count, S), held over each UI from t = 0."""
        index = (np.asarray(time) * (1 / UI)).astype(np.int64) - self.start
        while index.max() >= 2 * self.block:
            index -= self.block
            self._advance()
        if index.min() < 0:
            raise RuntimeError("a sample time lies before the supply blocks kept")
        return self.rail.ravel()[self.rows + index]
