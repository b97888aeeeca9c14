import atexit
import contextlib
import fcntl
import os
import re
import resource
import subprocess
import tempfile
import threading
import time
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


# NGSPICE SLOTS
# signoff gives each bench one core, and a bench runs several ngspice decks side by side, so a whole
# run can hold twice as many simulations as cores. Sixteen copies of one deck on eight cores took
# 1.4 times the CPU of eight copies (23.4 against 17.1 s each), so every run of every bench takes one
# of the machine's slots, a lock file a core, for its whole life. Waiting runs queue in the order in
# which they asked, and runs of an urgent bench (the lane, the longest chain; the model bench, whose
# block figures start minutes of logic simulation; the demux, which signoff starts late; and the
# rotator, whose short decks come one after another) ahead of the others.
POLL_S = 0.2


class Slots:
    """One lock file a core in FOLDER, shared by every bench on the machine, and a queue of waiters."""

    def __init__(self, folder=None, count=None):
        self.folder = Path(folder or Path(tempfile.gettempdir()) / "lemur-rotator-ngspice-slots")
        self.count = count or len(os.sched_getaffinity(0))

    def _head(self):
        """The name of the first live waiter; markers of ended processes are removed."""
        for marker in sorted(self.folder.glob("wait-*")):
            try:
                with open(marker, "a") as handle:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return marker.name
            except FileNotFoundError:
                continue
            with contextlib.suppress(FileNotFoundError):
                marker.unlink()
        return None

    def _try(self):
        for index in range(self.count):
            handle = open(self.folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        return None

    @contextlib.contextmanager
    def hold(self, urgent=False):
        """Wait in the queue for a free slot and hold it until the block ends."""
        self.folder.mkdir(parents=True, exist_ok=True)
        name = f"wait-{0 if urgent else 1}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
        # Locked before it takes its name, so that no other waiter takes it for an ended run's marker.
        marker = open(self.folder / f"new-{name}", "a")
        fcntl.flock(marker, fcntl.LOCK_EX)
        os.rename(self.folder / f"new-{name}", self.folder / name)
        try:
            while True:
                slot = self._try() if self._head() == name else None
                if slot:
                    break
                time.sleep(POLL_S)
        finally:
            with contextlib.suppress(FileNotFoundError):
                os.unlink(self.folder / name)
            marker.close()
        try:
            yield
        finally:
            slot.close()


SLOTS = Slots()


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
        # the lane and demux benches set this, so that their runs take free slots first
        self.urgent = False
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        (self.dir / ".spiceinit").write_text(SPICEINIT)
        # CPU OF THE WHOLE BENCH RUN, FOR THE CI TIME TABLE
        atexit.unregister(report_cpu)
        atexit.register(report_cpu)

    def preamble(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def write_deck(ctx, name, body):
    """Deck NAME.sp from BODY after the corner's models and cells; its path and its log's."""
    deck = ctx.dir / f"{name}.sp"
    deck.write_text(f"* {name}\n" + ctx.preamble() + body.rstrip() + "\n.end\n")
    return deck, ctx.dir / f"{name}.log"


def simulate(ctx, deck, log, timeout):
    """ngspice on DECK into LOG once a slot is free; its exit code."""
    with SLOTS.hold(getattr(ctx, "urgent", False)), open(log, "w") as out:
        try:
            return subprocess.run(["ngspice", "-b", str(deck)], cwd=ctx.dir, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{log} still running after {timeout} s") from None


def run(ctx, name, body, timeout=3600):
    """Write deck NAME.sp from BODY, run it, return its log."""
    deck, log = write_deck(ctx, name, body)
    code = simulate(ctx, deck, log, timeout)
    text = log.read_text(errors="replace")
    check_log(text, code, log)
    return text


class Job(threading.Thread):
    """One deck run in the background: it waits for a slot, runs, and keeps its exit code or error."""

    def __init__(self, ctx, deck, log, timeout):
        super().__init__(daemon=True)
        self.ctx, self.deck, self.log, self.timeout = ctx, deck, log, timeout
        self.code, self.error = None, None

    def run(self):
        try:
            self.code = simulate(self.ctx, self.deck, self.log, self.timeout)
        except OSError as error:
            self.error = SimulationError(f"ngspice did not start: {error}")
        except SimulationError as error:
            self.error = error


def start(ctx, name, body, timeout=7200):
    """Start a deck without waiting (it runs once a slot is free); finish() collects it."""
    job = Job(ctx, *write_deck(ctx, name, body), timeout)
    job.start()
    return job


def finish(job):
    job.join()
    if job.error:
        raise job.error
    text = job.log.read_text(errors="replace")
    check_log(text, job.code, job.log)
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
