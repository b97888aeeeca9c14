import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
MODULES = {"lane_logic", "deser2", "cdr_filter", "rotator_map", "dl_cal", "prbs", "sequencer", "regs"}


def run(command, **options):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600, **options)


def test_every_block_has_its_file():
    assert MODULES <= {source.stem for source in SOURCES}
    for source in SOURCES:
        assert re.search(rf"^module {source.stem}\b", source.read_text(), re.M), source.name


@pytest.mark.parametrize("options", [[], ["-GK_DEFAULT=1", "-GSAMPLES=8", "-GMAJORITY=5", "-GLOCK_WINDOW=32", "-GSCAN_REPEATS=1"]])
def test_verilator_lint_is_clean(options):
    done = run(["verilator", "--lint-only", "-Wall", "--top-module", "lane_logic", *options, *map(str, SOURCES)])
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


def test_yosys_synthesis_has_no_latch_and_no_warning(tmp_path):
    log = tmp_path / "yosys.log"
    script = f"read_slang {' '.join(map(str, SOURCES))} --top lane_logic; synth -top lane_logic; stat"
    done = run(["yosys", "-q", "-l", str(log), "-p", script], env=dict(os.environ, TMPDIR="/tmp"))
    assert done.returncode == 0, done.stdout + done.stderr
    text = log.read_text()
    assert "Build succeeded: 0 errors, 0 warnings" in text
    # Yosys's own warnings start the line; ABC's "network is combinational" note is not one of them.
    assert [line for line in text.splitlines() if line.startswith("Warning")] == []
    assert "Latch inferred" not in text
    statistics = text[text.rindex("Printing statistics"):]
    assert not re.search(r"latch", statistics, re.I)
    assert int(re.search(r"^\s+(\d+) cells$", statistics, re.M).group(1)) > 1000
