import argparse
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/crossed/lane.toml"
OUT = Path("build/signoff/crossed")
DOC = Path("doc/crossed-corners.md")
BLOCK_BENCHES = ["ctle", "sampler", "demux", "rotator", "delayline", "startup"]

# CROSSED RUNS
# name: (benches, corner, extra arguments)
RUNS = {
    "ss_cold": (BLOCK_BENCHES, "ss_cold", ["--at", "temp=-40"]),
    "ff_hot_low": (BLOCK_BENCHES, "ff_hot_low", ["--at", "temp=125"]),
    "ss_low_rc": (BLOCK_BENCHES, "ss_low_rc", []),
    "ff_high_rc": (BLOCK_BENCHES, "ff_high_rc", []),
    "lane_ss_cold": (["lane"], "ss_cold", []),
    "lane_ff_hot_low": (["lane"], "ff_hot_low", []),
    # benches mended after a block run had failed on them
    "ss_cold_startup": (["startup"], "ss_cold", ["--at", "temp=-40"]),
    "ff_hot_low_startup": (["startup"], "ff_hot_low", ["--at", "temp=125"]),
    "ss_low_rc_startup": (["startup"], "ss_low_rc", []),
    "ff_high_rc_startup": (["startup"], "ff_high_rc", []),
    "ff_hot_low_delayline": (["delayline"], "ff_hot_low", ["--at", "temp=125"]),
    "ss_low_rc_delayline": (["delayline"], "ss_low_rc", ["--at", "temp=-40"]),
}
GROUPS = {"blocks": ["ss_cold", "ff_hot_low", "ss_low_rc", "ff_high_rc"], "lane": ["lane_ss_cold", "lane_ff_hot_low"],
          "reruns": ["ss_cold_startup", "ff_hot_low_startup", "ss_low_rc_startup", "ff_high_rc_startup",
                     "ff_hot_low_delayline", "ss_low_rc_delayline"]}
CORNERS = {
    "ss_cold": "ss, 1.71 V, -40 °C, high resistors and capacitors",
    "ff_hot_low": "ff, 1.71 V, 125 °C, low resistors and capacitors",
    "ss_low_rc": "ss, 1.71 V, low resistors and capacitors, -40 and 125 °C",
    "ff_high_rc": "ff, 1.89 V, high resistors and capacitors, -40 and 125 °C",
}


def command(name):
    benches, corner, extra = RUNS[name]
    return ["signoff", "sim", CONFIG] + benches + ["--corner", corner] + extra


def table_rows(table):
    """The rows of a signoff spec/table.md, without its header."""
    rows = [line for line in table.splitlines() if line.startswith("|")]
    if len(rows) < 3 or not rows[0].startswith("| Row |"):
        raise ValueError("the table has no header row and no rows")
    return rows[2:]


def section(name, folder):
    table = folder / "spec" / "table.md"
    shown = " ".join(command(name))
    if not table.is_file():
        return f"### {name}\n\n`{shown}` left no results table ({table} missing): the run failed or was not made.\n"
    rows = table_rows(table.read_text())
    benches, _, _ = RUNS[name]
    ran = sorted(path.name for path in (folder / "spec").iterdir() if path.is_dir())
    missing = [bench for bench in benches if bench not in ran]
    note = f"Benches in this run: {', '.join(ran)}." + (f" Not run: {', '.join(missing)}." if missing else "")
    return (f"### {name}\n\n`{shown}`\n\n{note}\n\n"
            "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
            "|---|---|---|---|---|---|---|---|\n" + "\n".join(rows) + "\n")


def document(names):
    corners = "\n".join(f"| {corner} | {words} |" for corner, words in CORNERS.items())
    sections = "\n".join(section(name, OUT / name) for name in names)
    return ("# Crossed corners\n\n"
            "Written by tools/crossed.py from the runs named below (`make crossed` and `make lane-crossed`, "
            "outside CI, schematic). The locked corners of CI stay as they are. These runs cross slow and "
            "cold, fast and hot at low supply, and the kit's resistor and capacitor corners against the "
            "transistor corner.\n\n"
            "| Corner | Process, supply, temperature, passives |\n|---|---|\n" + corners + "\n\n" + sections)


def main():
    parser = argparse.ArgumentParser(description="Run the crossed corners and write their tables into doc/")
    parser.add_argument("groups", nargs="*", help="runs to make before writing: " + " ".join(GROUPS))
    args = parser.parse_args()
    unknown = [group for group in args.groups if group not in GROUPS]
    if unknown:
        parser.error("unknown group " + ", ".join(unknown))
    status = 0
    for group in args.groups:
        for name in GROUPS[group]:
            result = subprocess.run(command(name) + ["--out", str(OUT / name)])
            status = status or result.returncode
    DOC.write_text(document([name for group in GROUPS.values() for name in group]))
    return status


if __name__ == "__main__":
    sys.exit(main())
