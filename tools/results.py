import argparse
import re
import sys
from pathlib import Path

BEGIN = "<!-- results: written by tools/results.py from signoff's spec/table.md -->"
END = "<!-- results end -->"


def section(table, run):
    rows = [line for line in table.splitlines() if line.startswith("|")]
    if len(rows) < 3 or not rows[0].startswith("| Row |"):
        raise ValueError("the table has no header row and no rows")
    return f"{BEGIN}\n{run}\n\n" + "\n".join(rows) + f"\n{END}"


def main():
    parser = argparse.ArgumentParser(description="Put signoff's table of rows into the README")
    parser.add_argument("table", type=Path)
    parser.add_argument("--run", required=True, help="sentence naming the run that made the table")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    args = parser.parse_args()
    text = args.readme.read_text()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.DOTALL)
    if not pattern.search(text):
        sys.exit(f"{args.readme} has no results section")
    new = section(args.table.read_text(), args.run)
    args.readme.write_text(pattern.sub(lambda _: new, text))


if __name__ == "__main__":
    main()
