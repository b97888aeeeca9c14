import csv
import subprocess
import sys
from pathlib import Path

from benches.logic_bench import typical

ROOT = Path(__file__).resolve().parents[2]
SWEEP_FILE = "delayline_sweep.csv"

# RUNS
# condition: (command, corner, temperature, the run's folder of that corner and temperature). Each
# curve is the delayline bench's sweep of every code, nominal draw, on the clock stand-in with the
# gate stand-ins on the taps. The dl2 runs were made on the same circuit with the sweep's earlier
# holds (3 ns past the settling, not 1 ns) and a 20 ps step, not 40 ps.
# The commands are those of the delayline bench of that time; the sweep is now make delayline-sweep.
SIM = "signoff sim signoff/lane.toml delayline"
RUNS = {
    "tt_-40": (f"DELAYLINE_SWEEP=every {SIM} --corner tt --out build/signoff/dl2-5", "tt", "-40",
               "build/signoff/dl2-5/spec/delayline/tt_temp_-40"),
    "tt_125": (f"DELAYLINE_SWEEP=every {SIM} --corner tt --out build/signoff/dl2-5", "tt", "125",
               "build/signoff/dl2-5/spec/delayline/tt_temp_125"),
    "ss_-40": (f"DELAYLINE_SWEEP=every {SIM} --corner ss --out build/signoff/dl2-2", "ss", "-40",
               "build/signoff/dl2-2/spec/delayline/ss_temp_-40"),
    "ss_125": (f"DELAYLINE_SWEEP=every {SIM} --corner ss --at temp=125 --out build/signoff/dl2-3", "ss", "125",
               "build/signoff/dl2-3/spec/delayline/ss_temp_125.0"),
    "ff_-40": (f"DELAYLINE_SWEEP=every {SIM} --corner ff --out build/signoff/dl2-1", "ff", "-40",
               "build/signoff/dl2-1/spec/delayline/ff_temp_-40"),
    "ff_125": (f"DELAYLINE_SWEEP=every {SIM} --corner ff --out build/signoff/dl2-1", "ff", "125",
               "build/signoff/dl2-1/spec/delayline/ff_temp_125"),
    "ff_1v89_high_rc_125": ("signoff sim signoff/crossed/lane.toml delayline --corner ff_high_rc --at temp=125 "
                            "--out build/signoff/lead-x1", "ff_high_rc", "125",
                            "build/signoff/lead-x1/spec/delayline/ff_high_rc_temp_125.0"),
}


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
