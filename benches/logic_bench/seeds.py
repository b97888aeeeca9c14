import argparse
import concurrent.futures
import re
import sys
import tempfile
import time
from pathlib import Path

from benches import logic
from benches.logic_bench import cases as bench_cases
from benches.logic_bench.checks import BenchError, parse_log

INFO = re.compile(r"^info (\S+)@(\d+): start (\d+), ready (\w+), .*?scores short (\d+) long (\d+), "
                  r"ctle_long_at_ready (\w+),")
WORDS = 3000  # a limit: the MODE time-out at 2500 words ends any bring-up before it


def run_chunk(work, offsets, words, root):
    return logic.run_cases(work, "icarus", words=words, root=root, sweep=offsets)


def parse(text):
    """Each bring-up as {name, offset, start, ready, short, long, ctle_long, reasons} from a sweep's log; BenchError
    when a case has no info line."""
    cases, _, _ = parse_log(text)
    found = {}
    for line in text.splitlines():
        match = INFO.match(line)
        if match:
            name, offset, start, ready, short, long, ctle = match.groups()
            found[f"{name}@{offset}"] = {
                "name": name, "offset": int(offset), "start": int(start),
                "ready": None if ready == "None" else int(ready), "short": int(short), "long": int(long),
                "ctle_long": None if ctle == "None" else int(ctle)}
    missing = sorted(set(cases) - set(found))
    if missing:
        raise BenchError(f"no info line for {', '.join(missing[:4])}")
    for key, reasons in cases.items():
        found[key]["reasons"] = reasons
    return list(found.values())


def summary(bringups):
    """(wrong modes, failed bring-ups, worst bring-up in us, long less short by channel) over BRINGUPS."""
    expected = {name: name.endswith("board") for name in bench_cases.BRINGUP}
    wrong = [item for item in bringups if item["ctle_long"] is not None and item["ctle_long"] != expected[item["name"]]]
    failed = [item for item in bringups if item["reasons"]]
    times = [(item["ready"] - item["start"]) * 8e-3 for item in bringups if item["ready"] is not None]
    margins = {"board": [], "package": []}
    for item in bringups:
        margins["board" if expected[item["name"]] else "package"].append(item["long"] - item["short"])
    return wrong, failed, max(times) if times else None, margins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.logic_bench.seeds")
    parser.add_argument("--first", type=int, default=0, help="first seed offset")
    parser.add_argument("--count", type=int, default=32, help="seed offsets")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, one core each")
    parser.add_argument("--words", type=int, default=WORDS)
    parser.add_argument("--rtl", default=str(logic.ROOT), help="project folder whose rtl/ is simulated")
    parser.add_argument("--work", help="folder for the builds and logs, a temporary one by default")
    options = parser.parse_args(argv)
    if options.count < 1 or options.jobs < 1:
        parser.error("count and jobs must be positive")
    began = time.monotonic()
    offsets = list(range(options.first, options.first + options.count))
    size = -(-len(offsets) // options.jobs)
    chunks = [offsets[index:index + size] for index in range(0, len(offsets), size)]

    scratch = None if options.work else tempfile.TemporaryDirectory()
    work = Path(options.work or scratch.name)
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=options.jobs) as pool:
            futures = [pool.submit(run_chunk, work / f"offsets_{chunk[0]}_{chunk[-1]}", range(chunk[0], chunk[-1] + 1),
                                   options.words, Path(options.rtl)) for chunk in chunks]
            bringups = [item for future in futures for item in parse(future.result())]
    except BenchError as error:
        print(f"seed sweep failed: {error}", file=sys.stderr)
        return 1
    finally:
        if scratch:
            scratch.cleanup()

    wrong, failed, worst, margins = summary(bringups)
    for item in sorted(bringups, key=lambda item: (item["name"], item["offset"])):
        took = "-" if item["ready"] is None else f"{(item['ready'] - item['start']) * 8e-3:.2f} us"
        print(f"{item['name']}@{item['offset']}: short {item['short']} long {item['long']} ctle_long "
              f"{item['ctle_long']} bring-up {took}" + (f" FAIL: {'; '.join(item['reasons'])}" if item["reasons"] else ""),
              file=sys.stderr)
    for channel, values in margins.items():
        print(f"{channel}: long less short from {min(values)} to {max(values)}", file=sys.stderr)
    print(f"seed_offsets = {options.first}..{options.first + options.count - 1}")
    print(f"bringups = {len(bringups)}")
    print(f"wrong_modes = {len(wrong)}")
    print(f"failed_bringups = {len(failed)}")
    print(f"worst_bringup_us = {worst:.3f}" if worst is not None else "worst_bringup_us = none")
    print(f"wall time {time.monotonic() - began:.1f} s", file=sys.stderr)
    return 0 if not wrong and not failed and worst is not None else 1


if __name__ == "__main__":
    sys.exit(main())
