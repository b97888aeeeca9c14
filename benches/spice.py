import atexit
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    """User and system CPU of this process and the simulations it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report_cpu():
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)


class Context:
    """Corner, models and cells of one signoff run, taken from its environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER") if not env.get(k)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.dir = Path(env["SIGNOFF_DIR"])
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.corner = env["SIGNOFF_CORNER"]
        self.process = env.get("SIGNOFF_PROCESS", "tt")
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.seed = env.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        (self.dir / ".spiceinit").write_text(SPICEINIT)
        # CPU OF THE WHOLE BENCH RUN, FOR THE CI TIME TABLE
        atexit.unregister(report_cpu)
        atexit.register(report_cpu)

    def preamble(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def run(ctx, name, body, timeout=3600):
    """Write deck NAME.sp from BODY after the corner's models and cells, run it, return its log."""
    deck = ctx.dir / f"{name}.sp"
    deck.write_text(f"* {name}\n" + ctx.preamble() + body.rstrip() + "\n.end\n")
    log = ctx.dir / f"{name}.log"
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=ctx.dir, stdout=out,
                              stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    check_log(text, proc.returncode, log)
    return text


def start(ctx, name, body):
    """Start a deck without waiting; finish() collects it."""
    deck = ctx.dir / f"{name}.sp"
    deck.write_text(f"* {name}\n" + ctx.preamble() + body.rstrip() + "\n.end\n")
    log = ctx.dir / f"{name}.log"
    out = open(log, "w")
    proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=ctx.dir, stdout=out, stderr=subprocess.STDOUT)
    return proc, out, log


def finish(job, timeout=7200):
    proc, out, log = job
    code = proc.wait(timeout=timeout)
    out.close()
    text = log.read_text(errors="replace")
    check_log(text, code, log)
    return text


FATAL = re.compile(r"^(Error|.*fatal|.*could not find a valid modelname|.*simulation\(s\) aborted|.*Timestep too small)",
                   re.IGNORECASE | re.MULTILINE)


def check_log(text, code, log):
    if code != 0:
        raise SimulationError(f"ngspice exit {code}, see {log}")
    match = FATAL.search(text)
    if match:
        raise SimulationError(f"ngspice: {match.group(0).strip()} (see {log})")


def measures(text):
    """Values of .meas lines in a log, by lower-case name."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file: time and one value per vector, as named."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: expected {2 * len(columns)} columns, found {data.shape}")
    out = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        out[name] = data[:, 2 * index + 1]
    return out
