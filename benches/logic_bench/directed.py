import re
import subprocess
from pathlib import Path

from benches.logic_bench.checks import BenchError

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
WATCHDOG = re.compile(r"^watchdog_sweep runs=(\d+) done=(\d+) failed=(\d+) hung=(\d+) misplaced=(\d+) events=(\d+)$")
SCAN = re.compile(r"^scan_offset lane=(\d) centre=(-?\d+) checks=(\d+) wrong=(\d+) widest=(\d+) state=(\d+) "
                  r"reason=(\d+)$")


def simulate(testbench, top, sources, work, parameters=None):
    """Compile TESTBENCH with SOURCES in Icarus, run it and return its output; BenchError on any failure."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    options = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    commands = (["iverilog", "-g2012", "-s", top, *options, "-o", str(image), str(testbench), *map(str, sources)],
                ["vvp", "-n", str(image)])
    for command in commands:
        try:
            done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=600)
        except (FileNotFoundError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]}: {error}") from None
        (work / f"{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{command[0]} exited with {done.returncode}: {(done.stderr or done.stdout).strip()[-400:]}")
    return done.stdout


def rtl(root=ROOT):
    sources = sorted((Path(root) / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {Path(root) / 'rtl'}")
    return sources


def parse_watchdog(text):
    """{runs, done, failed, hung, misplaced, events} from the watchdog testbench's output."""
    found = [WATCHDOG.match(line.strip()) for line in text.splitlines() if line.startswith("watchdog_sweep runs")]
    if len(found) != 1 or found[0] is None or "watchdog_sweep done" not in text:
        raise BenchError("the watchdog sweep printed no single summary")
    values = dict(zip(("runs", "done", "failed", "hung", "misplaced", "events"), map(int, found[0].groups())))
    if values["runs"] == 0 or values["runs"] != values["done"] + values["failed"] + values["hung"]:
        raise BenchError(f"the watchdog sweep's counts do not add up: {values}")
    return values


def watchdog_sweep(work, root=ROOT):
    """Two dead search trials in a row over death lags and tick phases: the testbench's counts."""
    return parse_watchdog(simulate(HERE / "watchdog_tb.sv", "watchdog_tb", rtl(root), work))


def parse_scan(text):
    """[{lane, centre, checks, wrong, widest, state, reason}] from the scan testbench's output."""
    found = [SCAN.match(line.strip()) for line in text.splitlines() if line.startswith("scan_offset lane")]
    if len(found) != 2 or None in found or "scan_offset done" not in text:
        raise BenchError("the scan testbench printed no summary for each lane")
    names = ("lane", "centre", "checks", "wrong", "widest", "state", "reason")
    return [dict(zip(names, map(int, match.groups()))) for match in found]


def scan_offsets(work, scan_max, root=ROOT):
    """The sequencer's walk targets up to SCAN_MAX with the dither centre at -3 and +3."""
    sources = [path for path in rtl(root) if path.stem == "sequencer"]
    return parse_scan(simulate(HERE / "scan_offset_tb.sv", "scan_offset_tb", sources, work, {"SCAN_MAX": scan_max}))


SLEW = re.compile(r"^slew_lock words=(\d+) steps=(-?\d+) slew_locked=(\d+) dither_locked=(\d+)$")


def parse_slew(text):
    """{words, steps, slew_locked, dither_locked} from the slew testbench's output."""
    found = [SLEW.match(line.strip()) for line in text.splitlines() if line.startswith("slew_lock words")]
    if len(found) != 1 or found[0] is None or "slew_lock done" not in text:
        raise BenchError("the slew testbench printed no single summary")
    values = dict(zip(("words", "steps", "slew_locked", "dither_locked"), map(int, found[0].groups())))
    if values["words"] == 0:
        raise BenchError("the slew testbench ran no word")
    return values


def slew_lock(work, root=ROOT):
    """The loop filter slewing on noisy votes and then dithering: the testbench's counts."""
    sources = [path for path in rtl(root) if path.stem == "cdr_filter"]
    return parse_slew(simulate(HERE / "slew_lock_tb.sv", "slew_lock_tb", sources, work))
