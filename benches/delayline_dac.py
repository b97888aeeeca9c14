import numpy as np

from benches import line_deck
from benches.line_deck import CODES
from benches.spice import SimulationError, finish, read_wrdata, start

# STARVE CURRENT AT EVERY CODE
# The DAC's output into the PMOS starve diode, and the NMOS starve diode that mirrors it. A stage's
# delay goes as C*VT/I, so where both rise with the code at every code, the line is slowest at the
# code of least current, and the one held there in transient shows whether the slowest code still
# passes edges to t9.
CURRENTS = {
    "sum": "@m.xdl.xsum_diode.msky130_fd_pr__pfet_01v8[id]",
    "nbias": "@m.xdl.xn_diode.msky130_fd_pr__nfet_01v8[id]",
}
NAME = "delayline_dac"

# HOLDS
# Each code down from 255 in one transient of the line alone, its clock held low. A DC sweep of the
# codes needed gmin stepping at every point, even where nothing changed, and took 2.2 s of CPU a
# code (tt -40 C). A step of one code moves the starve current by one unit of the 160 + code, about
# 1.3 uA at tt -40 C, and after 8 ns it lies within 0.05 uA of its value after 20 ns (scratch decks,
# codes 128 to 125 and 96 to 94). Each hold is read as the mean over its last READ_NS.
START_NS = 20
HOLD_NS = 8
READ_NS = 2


def holds():
    return line_deck.schedule([(CODES - 1, START_NS)] + [(code, HOLD_NS) for code in range(CODES - 2, -1, -1)])


def dac_body(ctx, schedule):
    """The line alone, its clock held low, stepping through the holds of SCHEDULE."""
    lines = ["* SUPPLY", f"vdl vdd 0 {ctx.vdd}", "", line_deck.code_sources(schedule, ctx.vdd), "* CLOCK HELD LOW",
             "vclock clk_rot 0 0", "", line_deck.line_instance(line_deck.line_ports(ctx))]
    vectors = " ".join(CURRENTS.values())
    lines += [".control", "set filetype=ascii", f"save {vectors}", f"tran 1n {schedule[-1].end * 1e9:.6g}n",
              f"wrdata {NAME}.txt {vectors}", ".endc"]
    return "\n".join(lines) + "\n"


def start_sweep(ctx):
    """Start the run through every code; collect it with sweep_currents."""
    return start(ctx, NAME, dac_body(ctx, holds()))


def sweep_currents(ctx, job):
    """The currents of CURRENTS at codes 0..255, each an array, from the finished run."""
    finish(job)
    return currents(read_wrdata(ctx.dir / f"{NAME}.txt", list(CURRENTS)), holds())


def currents(data, schedule, read=READ_NS * 1e-9):
    """Each current of DATA at codes 0..255 (positive), the mean over the last READ of each hold of
    SCHEDULE, which must hold every code once."""
    if sorted(hold.code for hold in schedule) != list(range(CODES)):
        raise SimulationError("the holds do not cover every code once")
    time = np.asarray(data["time"], dtype=float)
    if time[-1] < schedule[-1].end - 1e-12:
        raise SimulationError(f"the run ends at {time[-1]:.4g} s, before its last hold's end")
    result = {}
    for name in CURRENTS:
        values = np.abs(np.asarray(data[name], dtype=float))
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"the {name} current is not finite")
        means = np.zeros(CODES)
        for hold in schedule:
            grid = np.linspace(hold.end - read, hold.end, 21)
            means[hold.code] = np.mean(np.interp(grid, time, values))
        if np.any(means == 0):
            raise SimulationError(f"the {name} current is zero at some code")
        result[name] = means
    return result


def reversals(values):
    """Codes whose current is not above the code below's."""
    return int(np.count_nonzero(np.diff(np.asarray(values, dtype=float)) <= 0))


def dead_codes(currents, held):
    """Codes whose starve current lies below the least at which a hold saw edges reach t9.

    CURRENTS maps each name of CURRENTS to its current at codes 0..255, and HELD maps held codes to
    whether t9 had edges there. Only a current that rises at every code orders the codes by speed,
    so a reversal in either current leaves the count unknown (None).
    """
    if any(reversals(values) for values in currents.values()):
        return None
    live = [code for code, alive in held.items() if alive]
    if not live:
        return CODES
    least = {name: min(values[code] for code in live) for name, values in currents.items()}
    slower = np.zeros(CODES, dtype=bool)
    for name, values in currents.items():
        slower |= values < least[name]
    return int(np.count_nonzero(slower))
