from pathlib import Path

UI = 500e-12
EDGE = 50e-12
SWING = 0.4
COMMON = 1.1
IMPEDANCE = 50.0
RAMP_SHARE = 0.6
CLOCK_SOURCE = Path(__file__).resolve().parent.parent / "channels" / "clock_source.spice"


def nrz(bits, start, ui=UI, edge=EDGE, low=-1.0, high=1.0):
    """Corners (time, value) of a linear-edged NRZ wave: bit k spans start + k*ui, each 50 % crossing on a boundary.

    EDGE is the 20-80 % time, so a whole ramp lasts EDGE / 0.6. The first bit's level holds from t = 0.
    """
    bits = list(bits)
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty list of 0 and 1")
    ramp = edge / RAMP_SHARE
    if ramp >= ui:
        raise ValueError(f"a {ramp * 1e12:.0f} ps ramp does not fit a {ui * 1e12:.0f} ps bit")
    if start + ui - ramp / 2 <= 0:
        raise ValueError("the first edge would start before t = 0")
    level = [low, high]
    points = [(0.0, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = start + index * ui
            points.append((boundary - ramp / 2, level[bits[index - 1]]))
            points.append((boundary + ramp / 2, level[bits[index]]))
    return points


def pwl(points, per_line=6):
    pairs = [f"{time * 1e12:.4f}p {value:.6g}" for time, value in points]
    rows = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def transmitter(name, bits, outp, outn, start, ui=UI, edge=EDGE, swing=SWING, common=COMMON, impedance=IMPEDANCE):
    """SPICE lines of the bench transmitter: two PWL sources of common +- swing behind IMPEDANCE each.

    A 1 drives outp high. The open-circuit nodes are NAME_sp and NAME_sn.
    """
    positive = nrz(bits, start, ui, edge, common - swing, common + swing)
    negative = nrz(bits, start, ui, edge, common + swing, common - swing)
    return "\n".join([
        f"v{name}p {name}_sp 0 {pwl(positive)}",
        f"v{name}n {name}_sn 0 {pwl(negative)}",
        f"r{name}p {name}_sp {outp} {impedance:g}",
        f"r{name}n {name}_sn {outn} {impedance:g}",
    ]) + "\n"


def bit_centre(index, start, ui=UI):
    return start + (index + 0.5) * ui


def clock_source(out, supply, delay=0.2e-9, edge=50e-12):
    """SPICE lines of the clk_rot stand-in: a 500 MHz source behind 200 ohm and an inverter pair on SUPPLY."""
    return (f".include {CLOCK_SOURCE}\n"
            f"xclock_source {out} {supply} clock_source delay={delay * 1e9:.4g}n edge={edge * 1e12:.4g}p\n")
