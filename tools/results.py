import argparse
import csv
import re
import sys
from pathlib import Path

from tools import cpu_table

BEGIN = "<!-- results: written by tools/results.py from signoff's spec/table.md -->"
END = "<!-- results end -->"
FIGURES_BEGIN = "<!-- figures: written by tools/results.py from signoff's spec/values.csv -->"
FIGURES_END = "<!-- figures end -->"
POWER_BEGIN = "<!-- power: written by tools/results.py from the lane bench's log at tt -->"
POWER_END = "<!-- power end -->"
CPU_BEGIN = "<!-- cpu: written by tools/results.py from the bench logs of the run -->"
CPU_END = "<!-- cpu end -->"
CONDITIONS = ["tt temp=-40", "tt temp=125", "ss temp=-40", "ss temp=125", "ff temp=-40", "ff temp=125",
              "tt", "ss", "ff"]


def table_rows(table):
    rows = [line for line in table.splitlines() if line.startswith("|")]
    if len(rows) < 3 or not rows[0].startswith("| Row |"):
        raise ValueError("the table has no header row and no rows")
    return "\n".join(rows)


def figures(values_csv):
    """Rows against conditions, from signoff's values.csv; mismatch and one-corner rows go in their own column."""
    reader = csv.DictReader(values_csv.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise ValueError("values.csv lacks its row, where, value and unit columns")
    table, units, other = {}, {}, {}
    for record in reader:
        value = float(record["value"])
        units[record["row"]] = record["unit"]
        if record["where"] in CONDITIONS:
            table.setdefault(record["row"], {})[record["where"]] = value
        else:
            other.setdefault(record["row"], []).append(f"{value:.4g} ({record['where']})")
    if not table and not other:
        raise ValueError("values.csv holds no figure")
    used = [c for c in CONDITIONS if any(c in row for row in table.values())]
    lines = ["| Row | Unit | " + " | ".join(used) + " | Other |", "|---|---|" + "---|" * (len(used) + 1)]
    for row in list(dict.fromkeys(list(table) + list(other))):
        cells = [f"{table.get(row, {})[c]:.4g}" if c in table.get(row, {}) else "" for c in used]
        lines.append(f"| {row} | {units[row]} | " + " | ".join(cells) + " | " + "; ".join(other.get(row, [])) + " |")
    return "\n".join(lines)


def power(log):
    found = re.findall(r"^power_(\w+?)_mw = ([-+0-9.eE]+)$", log, re.MULTILINE)
    blocks = [(name, float(value)) for name, value in found if name not in ("long", "short")]
    if not blocks:
        raise ValueError("the lane log holds no power of a block")
    lines = ["| Block | Power at tt (mW) |", "|---|---|"]
    lines += [f"| {name} | {value:.3f} |" for name, value in blocks]
    lines.append(f"| total | {sum(value for _, value in blocks):.3f} |")
    return "\n".join(lines)


def replace(text, begin, end, body, run=None):
    """TEXT with BODY between BEGIN and END, after the sentence RUN where given (a document names its run once)."""
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.DOTALL)
    if not pattern.search(text):
        raise ValueError(f"no section {begin}")
    head = f"{run}\n\n" if run else ""
    return pattern.sub(lambda _: f"{begin}\n{head}{body}\n{end}", text)


def main():
    parser = argparse.ArgumentParser(description="Put a signoff run's figures into the README and the datasheet")
    parser.add_argument("run_folder", type=Path, help="signoff's output folder, such as build/signoff/lane")
    parser.add_argument("--run", required=True, help="sentence naming the run")
    args = parser.parse_args()
    spec = args.run_folder / "spec"
    try:
        readme = Path("README.md")
        text = replace(readme.read_text(), BEGIN, END, table_rows((spec / "table.md").read_text()), args.run)
        cpu = cpu_table.table(cpu_table.bench_runs(args.run_folder)) + "\n\n" \
            + cpu_table.rate_table(cpu_table.model_rates(args.run_folder))
        readme.write_text(replace(text, CPU_BEGIN, CPU_END, cpu))
        sheet = Path("doc/datasheet.md")
        text = replace(sheet.read_text(), FIGURES_BEGIN, FIGURES_END, figures((spec / "values.csv").read_text()), args.run)
        text = replace(text, POWER_BEGIN, POWER_END, power((spec / "lane/tt/command.log").read_text()))
        sheet.write_text(text)
    except (OSError, ValueError) as error:
        sys.exit(f"results: {error}")


if __name__ == "__main__":
    main()
