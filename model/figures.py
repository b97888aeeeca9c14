import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.clock import PERIOD

PARTS = ("pulse", "rotator", "delayline", "sampler", "supply")
RUN_KEYS = {"command": str, "corner": str, "temperature": (int, float), "commit": str, "netlist": str}
NETLISTS = ("schematic", "extracted", "model")
CHANNELS = ("long", "short")
MODES = ("long", "short")


class FigureError(ValueError):
    pass


@dataclass
class Run:
    command: str
    corner: str
    temperature: float
    commit: str
    netlist: str


@dataclass
class Pulse:
    channel: str  # board trace (long) or package route (short)
    mode: str  # CTLE mode
    step: float  # s between samples
    values: np.ndarray  # differential response at the sampler inputs to one bit, from its launch, V
    low: float  # level of a long run of zeros, V


@dataclass
class PulseFigures:
    run: Run
    ui: float
    pulses: dict  # (channel, mode) -> Pulse


@dataclass
class RotatorFigures:
    run: Run
    phase: np.ndarray  # clk_rot rise after ph0's for codes 0..103, s


@dataclass
class DelayLineFigures:
    run: Run
    curve_codes: np.ndarray  # codes of the measured eight-stage delays, rising
    curve_delays: np.ndarray  # eight-stage delay at those codes, s
    dead: list  # (lowest code, highest code, last tap that still sees edges, 0..8)
    calibrated_code: int
    calibrated_delay: float  # eight-stage delay at that code, s
    first_tap: float  # clk_rot rise to t1 rise at that code, s
    spacings: np.ndarray  # t1->t2 .. t7->t8, t8->next t1 at that code, s
    spacing_sigmas: np.ndarray  # their spread over the mismatch seeds, s
    duties: np.ndarray  # high share of t1..t8
    settle: float  # time constant of the eight-stage delay after a code change, s
    detector_offset: float  # pd_fine reads short only for delays this far under one period, s
    detector_noise: float  # rms, s
    coarse_excess: float  # pd_coarse reads long for eight-stage delays this far over one period, s
    capture: float = 0.0  # detectors' capture clock after t1's rise, s; 0 for a detector that decides on t1's edge


@dataclass
class SamplerFigures:
    run: Run
    amplitudes: np.ndarray  # differential input, rising, V
    resolve: np.ndarray  # clock edge to decided output at those amplitudes, s
    aperture: float  # clock half-swing to the instant the input is taken, s


@dataclass
class SupplyFigures:
    run: Run
    shift_per_volt: np.ndarray  # tap edge movement per volt of supply, t1..t8, s/V, positive later


def _table(data, name, path):
    table = data.get(name)
    if not isinstance(table, dict):
        raise FigureError(f"{path}: no [{name}] table")
    return table


def _number(table, key, path, positive=False):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{path}: {key} is missing or not a finite number")
    if positive and value <= 0:
        raise FigureError(f"{path}: {key} must be positive")
    return float(value)


def _array(table, key, path, length=None, rising=False, positive=False):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise FigureError(f"{path}: {key} is missing or empty")
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in values):
        raise FigureError(f"{path}: {key} holds something other than numbers")
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise FigureError(f"{path}: {key} holds a non-finite number")
    if length is not None and array.size != length:
        raise FigureError(f"{path}: {key} has {array.size} values, expected {length}")
    if rising and np.any(np.diff(array) <= 0):
        raise FigureError(f"{path}: {key} must rise strictly")
    if positive and np.any(array <= 0):
        raise FigureError(f"{path}: {key} must be positive")
    return array


def read(path):
    """The TOML figure file at PATH and its [run] table, which must name the run that made it."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no figure file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: {error}") from None
    table = _table(data, "run", path)
    for key, kind in RUN_KEYS.items():
        if not isinstance(table.get(key), kind) or isinstance(table.get(key), bool) or table.get(key) == "":
            raise FigureError(f"{path}: [run] lacks {key}")
    if table["netlist"] not in NETLISTS:
        raise FigureError(f"{path}: netlist must be one of {', '.join(NETLISTS)}")
    run = Run(table["command"], table["corner"], float(table["temperature"]), table["commit"], table["netlist"])
    return data, run


def load_pulses(path):
    data, run = read(path)
    pulses = {}
    for channel in CHANNELS:
        for mode in MODES:
            name = f"{channel}_{mode}"
            table = _table(data, name, path)
            step = _number(table, "step_ps", path, positive=True) * 1e-12
            values = _array(table, "values_mv", path) * 1e-3
            if values.size < 16:
                raise FigureError(f"{path}: {name} holds {values.size} samples, too short for a pulse")
            pulses[(channel, mode)] = Pulse(channel, mode, step, values, _number(table, "low_mv", path) * 1e-3)
    ui = _number(_table(data, "channel", path), "ui_ps", path, positive=True) * 1e-12
    for pulse in pulses.values():
        per_ui = ui / pulse.step
        if abs(per_ui - round(per_ui)) > 1e-9:
            raise FigureError(f"{path}: {pulse.channel}_{pulse.mode} step does not divide one UI")
    return PulseFigures(run, ui, pulses)


def load_rotator(path):
    data, run = read(path)
    phase = _array(_table(data, "rotator", path), "phase_ps", path, length=104) * 1e-12
    if np.any((phase < 0) | (phase >= 2e-9)):
        raise FigureError(f"{path}: a phase lies outside one 2 ns period")
    return RotatorFigures(run, phase)


def load_delayline(path):
    data, run = read(path)
    table = _table(data, "delayline", path)
    codes = _array(table, "curve_code", path, rising=True)
    delays = _array(table, "curve_delay_ps", path, length=codes.size, positive=True) * 1e-12
    if np.any(codes < 0) or np.any(codes > 255) or np.any(codes != np.round(codes)):
        raise FigureError(f"{path}: curve_code must hold whole codes in 0..255")
    dead = []
    for entry in table.get("dead", []):
        if (not isinstance(entry, list) or len(entry) != 3
                or any(isinstance(v, bool) or not isinstance(v, int) for v in entry)):
            raise FigureError(f"{path}: a dead range must be [lowest code, highest code, last live tap]")
        low, high, live = entry
        if not 0 <= low <= high <= 255 or not 0 <= live <= 8:
            raise FigureError(f"{path}: dead range {entry} lies outside codes 0..255 or taps 0..8")
        dead.append((low, high, live))
    code = _number(table, "calibrated_code", path)
    if code != round(code) or not 0 <= code <= 255:
        raise FigureError(f"{path}: calibrated_code must be a code in 0..255")
    figures = DelayLineFigures(
        run=run, curve_codes=codes.astype(int), curve_delays=delays, dead=dead, calibrated_code=int(code),
        calibrated_delay=_number(table, "calibrated_delay_ps", path, positive=True) * 1e-12,
        first_tap=_number(table, "first_tap_ps", path, positive=True) * 1e-12,
        spacings=_array(table, "spacing_ps", path, length=8, positive=True) * 1e-12,
        spacing_sigmas=_array(table, "sigma_spacing_ps", path, length=8) * 1e-12,
        duties=_array(table, "duty_pct", path, length=8, positive=True) / 100,
        settle=_number(table, "settle_ns", path, positive=True) * 1e-9,
        detector_offset=_number(table, "detector_offset_ps", path) * 1e-12,
        detector_noise=_number(table, "detector_noise_ps", path) * 1e-12,
        coarse_excess=_number(table, "coarse_excess_ps", path, positive=True) * 1e-12,
        capture=_number(table, "capture_ps", path) * 1e-12)
    if np.any(figures.spacing_sigmas < 0) or figures.detector_noise < 0:
        raise FigureError(f"{path}: a sigma is negative")
    if not 0 <= figures.capture < PERIOD / 2:
        raise FigureError(f"{path}: capture_ps must lie in 0 to half a period")
    if np.any(figures.duties >= 1):
        raise FigureError(f"{path}: a duty is 100 % or more")
    return figures


def load_sampler(path):
    data, run = read(path)
    table = _table(data, "sampler", path)
    amplitudes = _array(table, "amplitude_mv", path, rising=True, positive=True) * 1e-3
    resolve = _array(table, "resolve_ns", path, length=amplitudes.size, positive=True) * 1e-9
    if amplitudes.size < 2:
        raise FigureError(f"{path}: the resolve curve needs two amplitudes or more")
    if np.any(np.diff(resolve) > 0):
        raise FigureError(f"{path}: resolve time must not grow with amplitude")
    return SamplerFigures(run, amplitudes, resolve, _number(table, "aperture_ps", path) * 1e-12)


def load_supply(path):
    data, run = read(path)
    table = _table(data, "supply", path)
    return SupplyFigures(run, _array(table, "shift_ps_per_mv", path, length=8) * 1e-12 / 1e-3)


@dataclass
class Figures:
    pulse: PulseFigures
    rotator: RotatorFigures
    delayline: DelayLineFigures
    sampler: SamplerFigures
    supply: SupplyFigures


def load(paths):
    """Every figure the core needs; PATHS maps each kind (PARTS) to its file."""
    missing = [kind for kind in PARTS if kind not in (paths or {})]
    if missing:
        raise FigureError(f"no figure file given for {', '.join(missing)}")
    return Figures(load_pulses(paths["pulse"]), load_rotator(paths["rotator"]), load_delayline(paths["delayline"]),
                   load_sampler(paths["sampler"]), load_supply(paths["supply"]))


# WRITERS
KINDS = {"pulse": PulseFigures, "rotator": RotatorFigures, "delayline": DelayLineFigures, "sampler": SamplerFigures,
         "supply": SupplyFigures}
LOADERS = {"pulse": load_pulses, "rotator": load_rotator, "delayline": load_delayline, "sampler": load_sampler,
           "supply": load_supply}
PER_LINE = 12
DIGITS = 12  # significant digits written, far past any measurement's


def _value(value):
    """VALUE as TOML: a string, a whole number, a float to DIGITS significant digits, or a list of these."""
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, (bool, np.bool_)):
        raise FigureError("a figure cannot be a truth value")
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (list, tuple, np.ndarray)):
        items = [_value(item) for item in value]
        if len(items) <= PER_LINE:
            return "[" + ", ".join(items) + "]"
        rows = [", ".join(items[start:start + PER_LINE]) for start in range(0, len(items), PER_LINE)]
        return "[\n" + "".join(f"    {row},\n" for row in rows) + "]"
    number = float(value)
    if not math.isfinite(number):
        raise FigureError(f"a figure is not finite ({number})")
    return repr(float(f"{number:.{DIGITS}g}"))


def _scaled(values, scale):
    return [float(value) / scale for value in np.asarray(values, dtype=float).ravel()]


def _tables(part):
    """The tables of PART, a figures object, each as (name, {key: value}), in its loader's units."""
    if isinstance(part, PulseFigures):
        tables = [("channel", {"ui_ps": part.ui / 1e-12})]
        for channel in CHANNELS:
            for mode in MODES:
                pulse = part.pulses.get((channel, mode))
                if pulse is None:
                    raise FigureError(f"no pulse for the {channel} channel in {mode} mode")
                tables.append((f"{channel}_{mode}", {"step_ps": pulse.step / 1e-12, "low_mv": pulse.low / 1e-3,
                                                     "values_mv": _scaled(pulse.values, 1e-3)}))
        return tables
    if isinstance(part, RotatorFigures):
        return [("rotator", {"phase_ps": _scaled(part.phase, 1e-12)})]
    if isinstance(part, DelayLineFigures):
        return [("delayline", {
            "curve_code": [int(code) for code in np.asarray(part.curve_codes).ravel()],
            "curve_delay_ps": _scaled(part.curve_delays, 1e-12),
            "dead": [[int(low), int(high), int(live)] for low, high, live in part.dead],
            "calibrated_code": int(part.calibrated_code),
            "calibrated_delay_ps": part.calibrated_delay / 1e-12,
            "first_tap_ps": part.first_tap / 1e-12,
            "spacing_ps": _scaled(part.spacings, 1e-12),
            "sigma_spacing_ps": _scaled(part.spacing_sigmas, 1e-12),
            "duty_pct": _scaled(part.duties, 1e-2),
            "settle_ns": part.settle / 1e-9,
            "detector_offset_ps": part.detector_offset / 1e-12,
            "detector_noise_ps": part.detector_noise / 1e-12,
            "coarse_excess_ps": part.coarse_excess / 1e-12,
            "capture_ps": part.capture / 1e-12,
        })]
    if isinstance(part, SamplerFigures):
        return [("sampler", {"amplitude_mv": _scaled(part.amplitudes, 1e-3), "resolve_ns": _scaled(part.resolve, 1e-9),
                             "aperture_ps": part.aperture / 1e-12})]
    if isinstance(part, SupplyFigures):
        return [("supply", {"shift_ps_per_mv": _scaled(part.shift_per_volt, 1e-12 / 1e-3)})]
    raise FigureError(f"no writer for {type(part).__name__}")


def kind_of(part):
    for kind, cls in KINDS.items():
        if isinstance(part, cls):
            return kind
    raise FigureError(f"no writer for {type(part).__name__}")


def dump(part, path, note=()):
    """Write PART (pulse, rotator, delay-line, sampler or supply figures with its run) to the TOML file PATH
    in its loader's format, NOTE's lines first as comments, and read it back; FigureError if it does not load."""
    kind = kind_of(part)
    run = part.run
    if not isinstance(run, Run):
        raise FigureError(f"the {kind} figures name no run")
    lines = [f"# {line}".rstrip() for text in ([note] if isinstance(note, str) else note) for line in text.splitlines()]
    if lines:
        lines.append("")
    lines.append("[run]")
    for key in RUN_KEYS:
        value = getattr(run, key)
        lines.append(f"{key} = {_value(float(value) if key == 'temperature' else value)}")
    for name, table in _tables(part):
        lines += ["", f"[{name}]"]
        lines += [f"{key} = {_value(value)}" for key, value in table.items()]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return LOADERS[kind](path)


def dump_all(figures, folder, note=()):
    """Write every part of FIGURES into FOLDER, one file a kind; {kind: path}, which load() reads back."""
    folder = Path(folder)
    paths = {}
    for kind in KINDS:
        paths[kind] = folder / f"{kind}.toml"
        dump(getattr(figures, kind), paths[kind], note)
    return paths
