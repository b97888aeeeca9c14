import argparse
import os
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from benches import logic_reset
from benches.logic_bench import cases as bench_cases
from benches.logic_bench import jobs
from benches.logic_bench.checks import BenchError, parse_log

ROOT = Path(__file__).resolve().parents[1]
TOP = "logic_bench_top"
WRAPPER = ROOT / "benches" / "logic_bench" / f"{TOP}.sv"
TEST_MODULE = "benches.logic_bench.bench"
WORDS = 5400  # 43.2 us, a limit: the longest cases end near word 4885
# Verilator, for comparison: timing for the wrapper's clocks, and only the ports that cocotb uses made
# public. Each lane's code is scheduled apart, about 14 MB of C++ for 43 lanes, so it is compiled at -O0.
VERILATOR_ARGS = ["--timing", "-fno-inline", "--unroll-count", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style"]
VERILATOR_OPTIMISE = "-O0"
PUBLIC = """`verilator_config
public_flat_rw -module "logic_bench_top" -var "stimulus"
public_flat_rw -module "logic_bench_top" -var "observed"
public_flat_rw -module "logic_bench_top" -var "clk125"
"""
SIMULATORS = ("verilator", "icarus")


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def parameters(chosen):
    names = [case.name for case in chosen]
    found = {"CASES": len(chosen)}
    for short, key in (("cal", "CAL_SHORT"), ("mode", "MODE_SHORT"), ("mode_second", "MODE_SECOND")):
        marked = [index for index, case in enumerate(chosen) if case.short == short]
        if len(marked) > 1:
            raise BenchError(f"more than one case shortens the {short} time-out")
        if marked:
            found[key] = marked[0]
    other = [index for index, case in enumerate(chosen) if case.other_pairing]
    if len(other) > 1:
        raise BenchError("more than one case pairs the demux words the other way")
    if other:
        found["OTHER_PAIRING"] = other[0]
    found["CAL_SHORT_TIMEOUT"] = bench_cases.CAL_SHORT_TIMEOUT
    found["MODE_SHORT_TIMEOUT"] = bench_cases.MODE_SHORT_TIMEOUT
    found["MODE_SECOND_TIMEOUT"] = bench_cases.MODE_SECOND_TIMEOUT
    return found, names


def build_verilator(sources, given, build_dir, log_path, optimise=VERILATOR_OPTIMISE):
    """Verilate and compile the bench, without cocotb's runner, which makes every signal public."""
    from cocotb_tools import config

    build_dir.mkdir(parents=True, exist_ok=True)
    control = build_dir / "public.vlt"
    control.write_text(PUBLIC)
    libs = config.libs_dir
    main_file = config.share_dir / "lib" / "verilator" / "verilator.cpp"
    commands = [
        ["verilator", "-cc", "--exe", "-Mdir", str(build_dir), "--top-module", TOP, "--vpi", "--prefix", "Vtop",
         "-o", TOP, "-LDFLAGS", f"-Wl,-rpath,{libs} -L{libs} -lcocotbvpi_verilator", *VERILATOR_ARGS,
         *[f"-G{name}={value}" for name, value in given.items()], str(main_file), str(control), *sources],
        ["make", "-j", "2", "-C", str(build_dir), "-f", "Vtop.mk", f"OPT_FAST={optimise}", f"OPT_SLOW={optimise}",
         f"OPT_GLOBAL={optimise}"],
    ]
    with open(log_path, "w") as log:
        for command in commands:
            try:
                done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=1800)
            except (FileNotFoundError, subprocess.TimeoutExpired) as error:
                raise BenchError(f"verilator build: {error}") from None
            if done.returncode != 0:
                raise BenchError(f"verilator build: {command[0]} exited with {done.returncode} (see {log_path})")


def run_cases(work, simulator="icarus", names=None, words=WORDS, root=ROOT, optimise=VERILATOR_OPTIMISE, sweep=None,
              job=None):
    """Build the wrapper with the RTL under ROOT, run the cocotb bench and return its log's text. SWEEP, a range of
    seed offsets, runs the bring-up group at each of them instead of the cases; JOB, a job file, its lanes."""
    from cocotb_tools import runner as cocotb_runner

    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 2
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    if job is not None:
        if names or sweep is not None:
            raise BenchError("a job takes no case names or sweep")
        chosen = jobs.build(jobs.read(job))
    elif sweep is not None:
        if names or not len(sweep) or list(sweep) != list(range(sweep[0], sweep[0] + len(sweep))):
            raise BenchError("a sweep takes consecutive seed offsets and no case names")
        chosen = bench_cases.sweep(sweep)
    else:
        chosen = bench_cases.build()
        if names:
            chosen = [case for case in chosen if case.name in names]
            if len(chosen) != len(names):
                raise BenchError(f"unknown cases among {', '.join(names)}")
    given, chosen_names = parameters(chosen)
    if job is not None:
        extra = {"LOGIC_BENCH_JOB": str(Path(job).resolve())}
    elif sweep is not None:
        extra = {"LOGIC_BENCH_SWEEP": f"{sweep[0]}:{len(sweep)}"}
    else:
        extra = {"LOGIC_BENCH_CASES": ",".join(chosen_names)}
    sources = [*map(str, logic_reset.rtl_sources(root)), str(WRAPPER)]
    build_dir = work / f"build_{simulator}"
    log = work / "logic_bench.log"
    log.unlink(missing_ok=True)
    runner = cocotb_runner.get_runner(simulator)
    try:
        if simulator == "verilator":
            build_verilator(sources, given, build_dir, work / "build_verilator.log", optimise)
        else:
            runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, parameters=given, always=True,
                         timescale=("1ps", "1ps"), log_file=work / f"build_{simulator}.log")
        results = runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                              build_dir=build_dir, test_dir=work,
                              extra_env={"LOGIC_BENCH_LOG": str(log), "LOGIC_BENCH_WORDS": str(words), **extra},
                              log_file=work / f"sim_{simulator}.log", results_xml=str(work / "results.xml"))
    except (SystemExit, Exception) as error:
        raise BenchError(f"{simulator}: {error}") from None
    total, failed = cocotb_runner.get_results(results)
    if total != 1 or failed:
        raise BenchError(f"{simulator}: the cocotb test did not finish (see {work / f'sim_{simulator}.log'})")
    if not log.is_file():
        raise BenchError(f"{simulator}: the bench wrote no log")
    return log.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.logic")
    parser.add_argument("--simulator", choices=SIMULATORS, default="icarus")
    parser.add_argument("--cases", help="comma-separated case names, all by default")
    parser.add_argument("--words", type=int, default=WORDS)
    parser.add_argument("--optimise", default=VERILATOR_OPTIMISE, help="C++ optimisation of the Verilator build")
    parser.add_argument("--rtl", default=str(ROOT), help="project folder whose rtl/ is simulated")
    parser.add_argument("--work", help="folder for the builds and logs, SIGNOFF_DIR/logic or a temporary one")
    options = parser.parse_args(argv)
    names = options.cases.split(",") if options.cases else None
    began = time.monotonic()

    folder = options.work or (str(Path(os.environ["SIGNOFF_DIR"]) / "logic") if os.environ.get("SIGNOFF_DIR") else None)
    scratch = None if folder else tempfile.TemporaryDirectory()
    work = Path(folder or scratch.name)
    try:
        unknown = logic_reset.reset_unknowns(work / "logic_reset", root=Path(options.rtl))
        text = run_cases(work / "bench", options.simulator, names, options.words, Path(options.rtl), options.optimise)
        cases, figures, words = parse_log(text)
    except (BenchError, logic_reset.ResetTestError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        if scratch:
            scratch.cleanup()

    for line in text.splitlines():
        if line.startswith(("info ", "case ")):
            print(line, file=sys.stderr)
    for name, reasons in cases.items():
        if reasons:
            print(f"failed case {name}: " + "; ".join(reasons), file=sys.stderr)
    print(f"reset_unknowns = {unknown}")
    print(f"failures = {sum(1 for reasons in cases.values() if reasons)}")
    print(f"cases = {len(cases)}")
    print(f"words = {words}")
    for name in ("bringup_us", "lock_us", "track_error_ps", "phase_error_ps", "tracking_words", "loop_newest_ns",
                 "loop_oldest_ns"):
        if name in figures:
            print(f"{name} = {figures[name]:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall time {time.monotonic() - began:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
