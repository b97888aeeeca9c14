import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
OWN = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)
RATE = re.compile(r"^cpu_s_per_mbit = ([0-9.eE+-]+)\s*$", re.MULTILINE)
RATE_BENCH = "model"


def run_seconds(folder):
    """CPU seconds of one bench run: the bench's own cpu_s figure, or else ngspice's analysis time of its deck."""
    command = folder / "command.log"
    if command.is_file():
        found = OWN.findall(command.read_text(errors="replace"))
        if len(found) != 1:
            raise ValueError(f"{command}: {len(found)} cpu_s lines, expected one")
        return float(found[0])
    deck = folder / "run.log"
    if deck.is_file():
        found = ANALYSIS.findall(deck.read_text(errors="replace"))
        if len(found) != 1:
            raise ValueError(f"{deck}: {len(found)} analysis-time lines, expected one")
        return float(found[0])
    raise ValueError(f"{folder}: neither command.log nor run.log")


def bench_runs(run):
    """CPU seconds of every bench run under a signoff output folder (spec/BENCH/CONDITION), by bench name.

    A fault's runs, under faults/NAME/, are named after the fault.
    """
    runs = {}
    folders = sorted({log.parent for log in run.rglob("*.log.cmd")})
    for folder in folders:
        parts = folder.relative_to(run).parts
        if len(parts) < 3 or parts[-3] != "spec":
            continue
        bench = parts[-2]
        if parts[0] == "faults" and len(parts) > 3:
            bench = f"{bench} (fault {parts[1]})"
        elif len(parts) != 3:
            raise ValueError(f"{folder}: a bench run folder outside spec/ and faults/")
        runs.setdefault(bench, []).append(run_seconds(folder))
    if not runs:
        raise ValueError(f"no bench run under {run}")
    return runs


def table(runs):
    lines = ["| Bench | Runs | CPU minutes | Largest run (minutes) |", "|---|---|---|---|"]
    total = 0.0
    for bench, seconds in sorted(runs.items(), key=lambda item: -sum(item[1])):
        total += sum(seconds)
        lines.append(f"| {bench} | {len(seconds)} | {sum(seconds) / 60:.1f} | {max(seconds) / 60:.1f} |")
    lines.append(f"| all benches | {sum(len(s) for s in runs.values())} | {total / 60:.1f} | |")
    return "\n".join(lines)


def model_rates(run):
    """CPU seconds per 10^6 bits of the model bench's counts, by condition, from the spec runs of RUN."""
    rates = {}
    for log in sorted((run / "spec" / RATE_BENCH).glob("*/command.log")):
        found = RATE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise ValueError(f"{log}: {len(found)} cpu_s_per_mbit lines, expected one")
        rates[log.parent.name] = float(found[0])
    if not rates:
        raise ValueError(f"no run of bench {RATE_BENCH} under {run}")
    return rates


def rate_table(rates):
    lines = ["| Model bench condition | CPU seconds per 10^6 bits counted |", "|---|---|"]
    for condition in sorted(rates):
        lines.append(f"| {condition} | {rates[condition]:.2f} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_table.py SIGNOFF_OUTPUT_FOLDER")
    try:
        run = Path(sys.argv[1])
        print(table(bench_runs(run)))
        print()
        print(rate_table(model_rates(run)))
    except (OSError, ValueError) as error:
        sys.exit(f"cpu table: {error}")


if __name__ == "__main__":
    main()
