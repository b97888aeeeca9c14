import csv
import subprocess
import sys
from pathlib import Path

from benches.logic_bench import typical

ROOT = Path(__file__).resolve().parents[2]
SWEEP_FILE = "delayline_sweep.csv"

# RUNS
# condition: (command, corner, temperature, the run's folder of that corner and temperature). Each
# curve is the sweep of every code of make delayline-sweep, nominal draw, on the clock stand-in with
# the gate stand-ins on the taps.
SWEEP = ("make delayline-sweep (signoff sim signoff/outside/lane.toml delayline_sweep --corner tt,ss,ff "
         "--at temp=-40,125 --out build/signoff/delayline-sweep)")
CROSSED = ("make delayline-sweep (signoff sim signoff/outside/crossed.toml delayline_sweep --corner ff_high_rc "
           "--out build/signoff/delayline-sweep-crossed)")
FOLDER = "build/signoff/delayline-sweep/spec/delayline_sweep"
RUNS = {
    f"{corner}_{temp}": (SWEEP, corner, temp, f"{FOLDER}/{corner}_temp_{temp}.0")
    for corner in ("tt", "ss", "ff") for temp in ("-40", "125")
}
RUNS["ff_1v89_high_rc_125"] = (CROSSED, "ff_high_rc", "125",
                               "build/signoff/delayline-sweep-crossed/spec/delayline_sweep/ff_high_rc")


def rows(path):
    """(code, delay in ps, t9 alive) of every code in a sweep file of the delayline bench."""
    with open(path, newline="") as handle:
        table = list(csv.DictReader(handle))
    if not table or not {"code", "delay_ps", "t9_alive"} <= set(table[0]):
        raise ValueError(f"{path}: not a sweep of the delayline bench")
    out = []
    for row in table:
        code, alive = int(row["code"]), int(row["t9_alive"])
        if alive != 1 or not row["delay_ps"]:
            raise ValueError(f"{path}: code {code} passes no edge to t9, and a curve holds a delay for every code")
        out.append((code, float(row["delay_ps"]), alive))
    if [code for code, _, _ in out] != list(range(256)):
        raise ValueError(f"{path}: the sweep does not hold codes 0 to 255 once each, in order")
    return out


def curve(command, corner, temperature, folder, root=ROOT):
    source = Path(root) / folder / SWEEP_FILE
    lines = [
        f"# Written by python3 -m benches.logic_bench.delay_curves from {folder}/{SWEEP_FILE}",
        f"# Measured by {command} ({corner}, temp={temperature}), schematic, nominal draw:",
        "# every code held in turn, the line clocked by the bench's clock source in place of the rotator",
        "code,delay_ps,t9_alive",
    ]
    lines += [f"{code},{delay:.2f},{alive}" for code, delay, alive in rows(source)]
    return "\n".join(lines) + "\n"


def main(names=None, folder=typical.FOLDER):
    """Write the curves of NAMES (every run by default) into FOLDER, each with the present circuits' hash, on which
    the sweeps must have been run."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    written = []
    for condition in names or RUNS:
        path = Path(folder) / f"delay_curve_{condition}.csv"
        path.write_text(curve(*RUNS[condition]))
        written.append(path.name)
    typical.record(written, commit.stdout.strip() or "unknown", folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
