import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "logic_reset_tb.sv"
TOP = "logic_reset_tb"
# 215 words cover the sequencer's hold of 125 words for the starve bias and five steps of the
# delay-line search at 18 words a step
CHECK_CYCLES = 215
SUMMARY = re.compile(r"^reset_test checks=(\d+) clk125_edges=(\d+) unknown_bits=(\d+)$")
DONE = "reset_test done"


class ResetTestError(Exception):
    pass


def rtl_sources(root=ROOT):
    sources = sorted((root / "rtl").glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no SystemVerilog sources in {root / 'rtl'}")
    return sources


def parse_log(text, cycles=CHECK_CYCLES):
    """Unknown output bits from the testbench's log; a log without its summary, or short of CYCLES, raises."""
    lines = [line.strip() for line in text.splitlines()]
    summaries = [SUMMARY.match(line) for line in lines if line.startswith("reset_test checks")]
    if len(summaries) != 1 or summaries[0] is None:
        raise ResetTestError(f"expected one summary line, found {len(summaries)} or a garbled one")
    if DONE not in lines:
        raise ResetTestError("the testbench did not finish")
    checks, edges, unknown = (int(value) for value in summaries[0].groups())
    if checks == 0:
        raise ResetTestError("no output was checked")
    if edges < cycles:
        raise ResetTestError(f"clk125 ran {edges} of the {cycles} cycles checked")
    return unknown


def run(command, work_dir, what):
    try:
        done = subprocess.run(command, cwd=work_dir, capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise ResetTestError(f"{what}: {error}") from None
    except subprocess.TimeoutExpired:
        raise ResetTestError(f"{what} did not finish in 300 s") from None
    (Path(work_dir) / f"{what}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ResetTestError(f"{what} exited with {done.returncode}: {(done.stderr or done.stdout).strip()[-500:]}")
    return done.stdout


def reset_unknowns(work_dir, cycles=CHECK_CYCLES, root=ROOT):
    """Compile the RTL with the reset testbench in Icarus, run it and count unknown output bits."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / "logic_reset.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", TOP, f"-P{TOP}.CHECK_CYCLES={cycles}", "-o", str(image),
         str(TESTBENCH), *map(str, rtl_sources(root))], work_dir, "iverilog")
    log = run(["vvp", "-n", str(image)], work_dir, "vvp")
    return parse_log(log, cycles)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            unknown = reset_unknowns(Path(folder) / "logic_reset")
        else:
            with tempfile.TemporaryDirectory() as scratch:
                unknown = reset_unknowns(scratch)
    except ResetTestError as error:
        print(f"logic reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
