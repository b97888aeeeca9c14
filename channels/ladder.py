import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

IMPEDANCE = 50.0
NEPER_DB = 20 / np.log(10)
GIGAHERTZ = 1e9
POLES = np.logspace(np.log10(30e6), np.log10(95e9), 8)
FOLDER = Path(__file__).resolve().parent

CHANNELS = {
    "long": {"about": "board trace", "loss_db": 14.25, "skin_db": 7.0, "dielectric_db": 7.0,
             "dc_ohm": 8.0, "delay": 1.0e-9, "ladder_delay": 40e-12, "sections": 8},
    "short": {"about": "package route", "loss_db": 4.25, "skin_db": 3.0, "dielectric_db": 1.25,
              "dc_ohm": 2.0, "delay": 0.2e-9, "ladder_delay": 20e-12, "sections": 4},
}


def branch_impedance(frequency, resistance, pole):
    """Parallel R-L with corner R/(2 pi L) at pole."""
    ratio = 1j * np.asarray(frequency)[:, None] / pole
    return resistance * ratio / (1 + ratio)


def fit_branches(skin_db, dielectric_db):
    """Branch resistances whose series real part follows Z0 (a sqrt(f) + b f) / 8.686 over the whole line."""
    frequency = np.logspace(np.log10(50e6), np.log10(40e9), 300)
    target = IMPEDANCE / NEPER_DB * (skin_db * np.sqrt(frequency / GIGAHERTZ) + dielectric_db * frequency / GIGAHERTZ)
    basis = branch_impedance(frequency, np.ones_like(POLES), POLES).real
    resistance, _ = nnls(basis / target[:, None], np.ones_like(target))
    return resistance


def elements(channel, scale=1.0):
    """Per-section values: series L, R, branch R and L; shunt C and dual branch R and C (Z = Z0^2 Y)."""
    sections = channel["sections"]
    branch_r = scale * fit_branches(channel["skin_db"], channel["dielectric_db"]) / sections
    branch_l = branch_r / (2 * np.pi * POLES)
    inductance = IMPEDANCE * channel["ladder_delay"] / sections
    return {
        "series_l": inductance,
        "series_r": channel["dc_ohm"] / sections,
        "branch_r": branch_r,
        "branch_l": branch_l,
        "shunt_c": inductance / IMPEDANCE**2,
        "dual_r": IMPEDANCE**2 / branch_r,
        "dual_c": branch_l / IMPEDANCE**2,
        "line_delay": channel["delay"] - channel["ladder_delay"],
    }


def s21(channel, frequency, scale=1.0):
    """Insertion gain of one side between 50 ohm terminations, from the chain matrix of the ladder and line."""
    values = elements(channel, scale)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * np.pi * frequency
    series = (values["series_r"] + 1j * omega * values["series_l"]
              + branch_impedance(frequency, values["branch_r"], POLES).sum(axis=1))
    shunt = (1j * omega * values["shunt_c"]
             + (1j * omega[:, None] * values["dual_c"] / (1 + 1j * omega[:, None] * values["dual_r"] * values["dual_c"])).sum(axis=1))
    one, zero = np.ones_like(series), np.zeros_like(series)
    chain = np.array([[one, zero], [zero, one]]).transpose(2, 0, 1)
    section = np.array([[1 + series * shunt, series], [shunt, one]]).transpose(2, 0, 1)
    for _ in range(channel["sections"]):
        chain = chain @ section
    angle = omega * values["line_delay"]
    line = np.array([[np.cos(angle), 1j * IMPEDANCE * np.sin(angle)], [1j * np.sin(angle) / IMPEDANCE, np.cos(angle)]]).transpose(2, 0, 1)
    chain = chain @ line
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    return 2 / (a + b / IMPEDANCE + c * IMPEDANCE + d)


def loss_db(channel, frequency, scale=1.0):
    return -20 * np.log10(np.abs(s21(channel, frequency, scale)))


def fitted_scale(channel):
    return brentq(lambda scale: loss_db(channel, GIGAHERTZ, scale)[0] - channel["loss_db"], 0.3, 3.0)


def number(value):
    return f"{value:.4g}"


def subcircuit(name, channel):
    scale = fitted_scale(channel)
    values = elements(channel, scale)
    side, section = f"channel_{name}_side", f"channel_{name}_section"
    count = channel["sections"]
    lines = [f".subckt channel_{name} inp inn outp outn",
             f"* {channel['about']}, {channel['loss_db']} dB at 1 GHz between 50 ohm terminations",
             f"xp inp outp {side}",
             f"xn inn outn {side}",
             f".ends channel_{name}",
             "",
             f".subckt {side} a b",
             "* FITTED LADDER (values from ladder.py)"]
    nodes = ["a"] + [f"n{index}" for index in range(1, count + 1)]
    lines += [f"x{index} {nodes[index - 1]} {nodes[index]} {section}" for index in range(1, count + 1)]
    lines += ["* BULK DELAY",
              "* rel=10 relaxes the breakpoints that the line sets from bends in its input",
              f"t1 {nodes[-1]} 0 b 0 z0=50 td={number(values['line_delay'])} rel=10",
              f".ends {side}",
              "",
              f".subckt {section} a b",
              "* Each shunt branch is the dual of a series branch (Z = 50^2 Y), so the ladder stays a",
              "* 50 ohm line however little delay it keeps, and the branch loss splits evenly between them.",
              "* SERIES",
              f"rdc a s0 {number(values['series_r'])}",
              f"lext s0 s1 {number(values['series_l'])}"]
    nodes = [f"s{index}" for index in range(1, len(POLES) + 1)] + ["b"]
    lines.append("* SKIN BRANCHES")
    for index, (resistance, inductance) in enumerate(zip(values["branch_r"], values["branch_l"])):
        lines.append(f"rs{index + 1} {nodes[index]} {nodes[index + 1]} {number(resistance)}")
        lines.append(f"ls{index + 1} {nodes[index]} {nodes[index + 1]} {number(inductance)}")
    lines += ["* SHUNT", f"cext b 0 {number(values['shunt_c'])}", "* DIELECTRIC BRANCHES"]
    for index, (resistance, capacitance) in enumerate(zip(values["dual_r"], values["dual_c"])):
        lines.append(f"rd{index + 1} b d{index + 1} {number(resistance)}")
        lines.append(f"cd{index + 1} d{index + 1} 0 {number(capacitance)}")
    lines.append(f".ends {section}")
    return "\n".join(lines) + "\n"


def main():
    for name, channel in CHANNELS.items():
        (FOLDER / f"{name}.spice").write_text(subcircuit(name, channel))
        scale = fitted_scale(channel)
        print(f"{name}: scale {scale:.3f}, loss at 1 GHz {loss_db(channel, GIGAHERTZ, scale)[0]:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
