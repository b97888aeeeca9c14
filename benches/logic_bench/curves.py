import dataclasses
from pathlib import Path

import numpy as np

from model.clock import DL_CODES, PERIOD

FOLDER = Path(__file__).resolve().parent / "figures"
PATTERN = "delay_curve_*.csv"
COLUMNS = ["code", "delay_ps", "t9_alive"]


class CurveError(ValueError):
    pass


@dataclasses.dataclass
class Curve:
    name: str  # the condition, from the file's name
    header: list  # the comment lines, which name the run
    codes: np.ndarray
    delays: np.ndarray  # s
    dead: list  # (lowest code, highest code, 8): t9 passes no edge there, t8 still does

    @property
    def stand_in(self):
        return any("stand-in" in line.lower() for line in self.header)


def read(path):
    """A delay-versus-code curve: comment lines naming the run, the columns code, delay_ps, t9_alive,
    then one row a code with codes rising. t9_alive 0 marks a code where t9 sees no edge; the lane's
    clock, from t8, is taken to run there."""
    path = Path(path)
    name = path.stem.removeprefix("delay_curve_")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    header = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    rows = [line for line in lines if not line.startswith("#")]
    if not header:
        raise CurveError(f"{path}: no header naming the run")
    if not rows or [column.strip() for column in rows[0].split(",")] != COLUMNS:
        raise CurveError(f"{path}: the first row must name the columns {', '.join(COLUMNS)}")
    values = []
    for row in rows[1:]:
        fields = [field.strip() for field in row.split(",")]
        try:
            code, delay, alive = int(fields[0]), float(fields[1]), int(fields[2])
        except (ValueError, IndexError):
            raise CurveError(f"{path}: unreadable row {row!r}") from None
        if len(fields) != 3 or not 0 <= code < DL_CODES or not np.isfinite(delay) or delay <= 0 or alive not in (0, 1):
            raise CurveError(f"{path}: row {row!r} out of range")
        values.append((code, delay, alive))
    if len(values) < 2:
        raise CurveError(f"{path}: a curve needs two codes or more")
    codes = np.array([value[0] for value in values])
    if np.any(np.diff(codes) <= 0):
        raise CurveError(f"{path}: codes must rise")
    delays = np.array([value[1] for value in values]) * 1e-12
    alive = np.array([value[2] for value in values])
    return Curve(name, header, codes, delays, dead_ranges(codes, alive))


def dead_ranges(codes, alive):
    """Ranges of codes with t9 dead: each listed dead code, and the codes between two listed dead neighbours."""
    ranges = []
    for index in np.flatnonzero(alive == 0):
        low = high = int(codes[index])
        if ranges and index > 0 and alive[index - 1] == 0 and ranges[-1][1] == int(codes[index - 1]):
            ranges[-1] = (ranges[-1][0], high, 8)
        else:
            ranges.append((low, high, 8))
    return ranges


def found(folder=FOLDER):
    """Every curve in FOLDER, by name."""
    return [read(path) for path in sorted(Path(folder).glob(PATTERN))]


def line_figures(typical, curve):
    """Delay-line figures of TYPICAL with CURVE's delays and dead codes."""
    return dataclasses.replace(typical, curve_codes=curve.codes, curve_delays=curve.delays, dead=list(curve.dead))


def crossing(figures):
    """Highest live code whose eight-stage delay is one period or more (the highest code reading long), from
    delay-line FIGURES as the model interpolates them; None when no live code is that long."""
    codes = np.arange(DL_CODES)
    delay = np.interp(codes, figures.curve_codes, figures.curve_delays)
    live = np.ones(DL_CODES, dtype=bool)
    for low, high, _ in figures.dead:
        live[low:high + 1] = False
    long = np.flatnonzero(live & (delay >= PERIOD - 1e-15))
    return int(long.max()) if long.size else None
