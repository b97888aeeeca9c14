import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SLIPS = ROOT / "tests" / "slips"
PATCHES = sorted(SLIPS.glob("*.patch"))
OURS = ["words_falling_edge", "measures_doubled", "glitch_no_abs", "demux_tap_delay", "prbs_best_overlap",
        "delayline_code_range"]
BUG = "Deliberate test bug: "
CAUGHT = "Caught by: "
SOURCES = ["benches", "model", "tools", "tests", "circuits"]


def copy_sources(target):
    """The Python sources, circuits, bench models and tests, without builds, the venv or byte code."""
    ignore = shutil.ignore_patterns("__pycache__", "*.pyc", ".pytest_cache")
    for name in SOURCES:
        shutil.copytree(ROOT / name, target / name, ignore=ignore)
    (target / "channels").mkdir()
    for path in list((ROOT / "channels").glob("*.py")) + list((ROOT / "channels").glob("*.spice")):
        shutil.copy2(path, target / "channels" / path.name)
    return target


def header(patch):
    """What the slip is and the test file meant to catch it, from the first two lines."""
    lines = patch.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith(BUG) or not lines[1].startswith(CAUGHT):
        pytest.fail(f"{patch.name}: first two lines must be '{BUG}...' and '{CAUGHT}tests/...'")
    what, caught = lines[0][len(BUG):].strip(), lines[1][len(CAUGHT):].strip()
    if not what:
        pytest.fail(f"{patch.name}: says nothing about the slip")
    if not (caught.startswith("tests/test_") and caught.endswith(".py")) or caught == "tests/test_slips.py":
        pytest.fail(f"{patch.name}: caught by {caught!r}, not a test file of its own")
    if not any(line.startswith("--- a/") for line in lines) or not any(line.startswith("+++ b/") for line in lines):
        pytest.fail(f"{patch.name}: no unified diff with a/ and b/ paths")
    return what, caught


def run_tests(copy, test_file):
    # same interpreter and packages as this run
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", test_file],
                          cwd=copy, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def unpatched(tmp_path_factory):
    """Result of each test file on one clean copy, run once per file."""
    copy = copy_sources(tmp_path_factory.mktemp("unpatched"))
    results = {}

    def result(test_file):
        if test_file not in results:
            results[test_file] = run_tests(copy, test_file)
        return results[test_file]
    return result


def test_our_slips_are_there():
    names = {patch.stem for patch in PATCHES}
    assert set(OURS) <= names


def test_a_patch_without_its_header_fails(tmp_path):
    diff = "--- a/model/prbs.py\n+++ b/model/prbs.py\n@@ -1 +1 @@\n-a\n+b\n"
    for text in (diff, BUG + "flipped\n" + diff, CAUGHT + "tests/test_prbs.py\n" + diff,
                 BUG + "flipped\n" + CAUGHT + "tests/test_prbs.py\n"):
        patch = tmp_path / "bare.patch"
        patch.write_text(text)
        with pytest.raises(pytest.fail.Exception):
            header(patch)
    patch.write_text(BUG + "flipped\n" + CAUGHT + "tests/test_prbs.py\n" + diff)
    assert header(patch) == ("flipped", "tests/test_prbs.py")


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_slip_is_caught(patch, tmp_path, unpatched):
    what, caught = header(patch)
    copy = copy_sources(tmp_path)
    if not (copy / caught).is_file():
        pytest.fail(f"{patch.name}: no test file {caught}")

    # CLEAN COPY PASSES
    clean = unpatched(caught)
    assert clean.returncode == 0, f"{caught} fails without the slip:\n{clean.stdout[-3000:]}{clean.stderr[-2000:]}"

    # SLIP APPLIES
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                             cwd=copy, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}"

    # SLIP CAUGHT
    slipped = run_tests(copy, caught)
    assert slipped.returncode == 1, (f"{caught} does not catch '{what}' (exit {slipped.returncode}):\n"
                                     f"{slipped.stdout[-3000:]}{slipped.stderr[-2000:]}")
