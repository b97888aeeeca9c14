import argparse
import dataclasses
import hashlib
import subprocess
import sys
import tomllib
from pathlib import Path

from model import figures as model_figures

ROOT = Path(__file__).resolve().parents[2]
FOLDER = Path(__file__).resolve().parent / "figures"
MANIFEST = "circuits.toml"
CIRCUITS = "circuits"
PATHS = {kind: FOLDER / f"tt_{kind}.toml" for kind in model_figures.KINDS}
CORNER, TEMPERATURE = "tt", 27.0
NOTE = ("Written by python3 -m benches.logic_bench.typical adopt from a block-figure run at tt, 27 C (make",
        "typical-figures); the logic bench runs on these figures at no corner.")


class StaleError(ValueError):
    pass


# HASH OF THE CIRCUITS
def _digest(files):
    """sha256 over (path, contents) pairs in path order."""
    digest = hashlib.sha256()
    for name, data in sorted(files):
        digest.update(name.encode() + b"\0" + len(data).to_bytes(8, "little") + data)
    return digest.hexdigest()


def circuits_hash(root=ROOT, commit=None):
    """Hash of every file under circuits/, in the working tree under ROOT or at COMMIT of its repository."""
    root = Path(root)
    if commit is None:
        folder = root / CIRCUITS
        files = [(path.relative_to(root).as_posix(), path.read_bytes()) for path in folder.rglob("*") if path.is_file()]
    else:
        listed = subprocess.run(["git", "ls-tree", "-r", "--name-only", commit, CIRCUITS], cwd=root,
                                capture_output=True, text=True)
        if listed.returncode != 0:
            raise StaleError(f"git ls-tree {commit}: {listed.stderr.strip()}")
        files = []
        for name in listed.stdout.split():
            shown = subprocess.run(["git", "show", f"{commit}:{name}"], cwd=root, capture_output=True)
            if shown.returncode != 0:
                raise StaleError(f"git show {commit}:{name} failed")
            files.append((name, shown.stdout))
    if not files:
        raise StaleError(f"no file under {CIRCUITS}/" + (f" at {commit}" if commit else f" in {root}"))
    return _digest(files)


# MANIFEST
def read_manifest(folder=FOLDER, complete=True):
    """{file name: {"circuits": hash, "commit": commit}} of the figure files in FOLDER; with COMPLETE, every file
    there must be listed."""
    path = Path(folder) / MANIFEST
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StaleError(f"{path}: {error}") from None
    files = data.get("files")
    if not isinstance(files, dict) or not files:
        raise StaleError(f"{path}: no [files] table")
    for name, entry in files.items():
        if not isinstance(entry, dict) or set(entry) != {"circuits", "commit"} \
                or not all(isinstance(value, str) and value for value in entry.values()):
            raise StaleError(f"{path}: {name} needs a circuits hash and a commit")
        if not (Path(folder) / name).is_file():
            raise StaleError(f"{path}: {name} is listed but missing")
    for path_found in Path(folder).iterdir() if complete else ():
        if path_found.name != MANIFEST and path_found.is_file() and path_found.name not in files:
            raise StaleError(f"{path_found.name} has no circuits hash in {MANIFEST}")
    return files


def write_manifest(files, folder=FOLDER):
    lines = ["# Hash of every file under circuits/ (benches.logic_bench.typical.circuits_hash) that each figure",
             "# file here was measured on, and the commit named in its run.", "", "[files]"]
    for name in sorted(files):
        entry = files[name]
        lines.append(f'"{name}" = {{ circuits = "{entry["circuits"]}", commit = "{entry["commit"]}" }}')
    (Path(folder) / MANIFEST).write_text("\n".join(lines) + "\n")


def stale(folder=FOLDER, root=ROOT):
    """Figure files in FOLDER measured on circuits other than those under ROOT: [(name, commit)]."""
    present = circuits_hash(root)
    return [(name, entry["commit"]) for name, entry in sorted(read_manifest(folder).items())
            if entry["circuits"] != present]


# FIGURES
def load(folder=FOLDER):
    """The logic bench's typical figures, which it runs on at no corner."""
    return model_figures.load({kind: Path(folder) / path.name for kind, path in PATHS.items()})


def adopt(source, folder=FOLDER, root=ROOT, command=None):
    """Take the figure files of a block-figure run (SOURCE/KIND.toml, as model.figures.dump_all writes them at tt,
    27 C) into FOLDER, each run named COMMAND where given, and record the present circuits' hash for each; the
    list of files written."""
    source = Path(source)
    loaded = model_figures.load({kind: source / f"{kind}.toml" for kind in model_figures.KINDS})
    for kind in model_figures.KINDS:
        run = getattr(loaded, kind).run
        if run.corner != CORNER or run.temperature != TEMPERATURE:
            raise StaleError(f"{kind}: a run at {run.corner} {run.temperature} C, the bench's are at {CORNER} "
                             f"{TEMPERATURE:g} C")
    files = read_manifest(folder, complete=False) if (Path(folder) / MANIFEST).is_file() else {}
    present = circuits_hash(root)
    written = []
    for kind, path in PATHS.items():
        target = Path(folder) / path.name
        part = getattr(loaded, kind)
        if command:
            part = dataclasses.replace(part, run=dataclasses.replace(part.run, command=command))
        model_figures.dump(part, target, note=NOTE)
        files[target.name] = {"circuits": present, "commit": part.run.commit}
        written.append(target)
    write_manifest(files, folder)
    return written


def record(names, commit, folder=FOLDER, root=ROOT, at_commit=False):
    """Record for NAMES (files in FOLDER) the hash of the present circuits, or of those at COMMIT with AT_COMMIT."""
    files = read_manifest(folder, complete=False) if (Path(folder) / MANIFEST).is_file() else {}
    value = circuits_hash(root, commit if at_commit else None)
    for name in names:
        if not (Path(folder) / name).is_file():
            raise StaleError(f"no figure file {name} in {folder}")
        files[name] = {"circuits": value, "commit": commit}
    write_manifest(files, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.logic_bench.typical")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("check", help="list the figure files measured on other circuits")
    taking = commands.add_parser("adopt", help="take the five figure files of a block-figure run at tt 27 C")
    taking.add_argument("source", help="folder with pulse.toml, rotator.toml, delayline.toml, sampler.toml, supply.toml")
    taking.add_argument("--command", dest="run_command", help="the command of the run, named in each file's [run] table")
    options = parser.parse_args(argv)
    try:
        if options.command == "adopt":
            for path in adopt(options.source, command=options.run_command):
                print(f"wrote {path}")
            return 0
        old = stale()
    except (StaleError, model_figures.FigureError) as error:
        print(f"typical figures: {error}", file=sys.stderr)
        return 1
    for name, commit in old:
        print(f"{name}: measured on the circuits of {commit}, not on the present ones")
    return 1 if old else 0


if __name__ == "__main__":
    sys.exit(main())
