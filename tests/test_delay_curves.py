import pytest

from benches.logic_bench import curves, delay_curves, typical
from model import figures


def sweep_file(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["code,delay_ps,t9_alive,last_live_tap,pd_fine,pd_coarse"]
    lines += [f"{code},{delay},{alive},9,0,0" for code, delay, alive in rows]
    (folder / delay_curves.SWEEP_FILE).write_text("\n".join(lines) + "\n")


def test_curve_takes_every_code_of_a_sweep_and_names_its_run(tmp_path):
    sweep_file(tmp_path / "run", [(code, f"{2600 - 4.5 * code:.2f}", 1) for code in range(256)])
    text = delay_curves.curve("signoff sim x", "ff", "-40", "run", root=tmp_path)
    lines = text.splitlines()
    assert lines[0].startswith("# Written by python3 -m benches.logic_bench.delay_curves from run/")
    assert "signoff sim x (ff, temp=-40)" in lines[1]
    assert lines[3] == "code,delay_ps,t9_alive"
    assert lines[4] == "0,2600.00,1" and lines[-1] == "255,1452.50,1"
    path = tmp_path / "delay_curve_ff_-40.csv"
    path.write_text(text)
    read = curves.read(path)
    assert not read.stand_in and read.dead == []
    assert read.delays[100] == pytest.approx(2150e-12)


def test_curve_of_a_short_dead_or_garbled_sweep_fails(tmp_path):
    rows = [(code, "2000.00", 1) for code in range(256)]
    sweep_file(tmp_path / "short", rows[1:])
    sweep_file(tmp_path / "dead", [(0, "", 0)] + rows[1:])
    sweep_file(tmp_path / "swapped", [rows[1], rows[0]] + rows[2:])
    for folder in ("short", "dead", "swapped", "missing"):
        with pytest.raises((ValueError, FileNotFoundError)):
            delay_curves.curve("signoff sim x", "tt", "27", folder, root=tmp_path)
    (tmp_path / "garbled").mkdir()
    (tmp_path / "garbled" / delay_curves.SWEEP_FILE).write_text("code;delay\n0;2000\n")
    with pytest.raises(ValueError):
        delay_curves.curve("signoff sim x", "tt", "27", "garbled", root=tmp_path)


def test_the_benchs_curves_are_measured_and_name_their_runs():
    found = {curve.name: curve for curve in curves.found()}
    assert set(delay_curves.RUNS) <= set(found)
    for name in delay_curves.RUNS:
        assert not found[name].stand_in
        assert any("signoff sim" in line for line in found[name].header)
        assert found[name].codes.tolist() == list(range(256))


# CIRCUITS UNDER THE TYPED-IN FIGURES
def circuits(root, text="* cell\n.subckt a x\n.ends\n"):
    (root / "circuits").mkdir(parents=True, exist_ok=True)
    (root / "circuits" / "a.spice").write_text(text)
    (root / "circuits" / "b.spice").write_text("* other\n")
    return typical.circuits_hash(root)


def test_the_hash_follows_every_byte_and_name_under_circuits(tmp_path):
    first = circuits(tmp_path)
    assert len(first) == 64 and circuits(tmp_path) == first
    assert circuits(tmp_path, "* cell\n.subckt a x \n.ends\n") != first
    circuits(tmp_path)
    (tmp_path / "circuits" / "b.spice").rename(tmp_path / "circuits" / "c.spice")
    assert typical.circuits_hash(tmp_path) != first
    with pytest.raises(typical.StaleError):
        typical.circuits_hash(tmp_path / "none")


def test_the_benchs_figures_were_measured_on_the_present_circuits():
    # Fails when circuits/ changes under the typed-in figures: they must be measured again
    # (python3 -m benches.logic_bench.typical adopt FOLDER, and benches.logic_bench.delay_curves).
    assert typical.stale() == []


def test_adopted_figures_are_fresh_until_a_circuit_changes(tmp_path):
    circuits(tmp_path / "root")
    loaded = typical.load()
    for kind in figures.KINDS:
        getattr(loaded, kind).run.temperature = 27.0
        getattr(loaded, kind).run.corner = "tt"
    source = tmp_path / "run" / "figures"
    figures.dump_all(loaded, source)
    folder = tmp_path / "bench"
    folder.mkdir()
    written = typical.adopt(source, folder, tmp_path / "root")
    assert sorted(path.name for path in written) == sorted(path.name for path in typical.PATHS.values())
    assert typical.stale(folder, tmp_path / "root") == []
    assert typical.load(folder).rotator.phase.size == 104
    circuits(tmp_path / "root", "* changed\n")
    assert len(typical.stale(folder, tmp_path / "root")) == len(written)


def test_adopt_names_the_run_given(tmp_path):
    circuits(tmp_path / "root")
    loaded = typical.load()
    for kind in figures.KINDS:
        getattr(loaded, kind).run.temperature = 27.0
        getattr(loaded, kind).run.corner = "tt"
    source = tmp_path / "figures"
    figures.dump_all(loaded, source)
    typical.adopt(source, tmp_path, tmp_path / "root", command="signoff sim x --corner tt")
    adopted = typical.load(tmp_path)
    assert {getattr(adopted, kind).run.command for kind in figures.KINDS} == {"signoff sim x --corner tt"}
    assert (tmp_path / "tt_rotator.toml").read_text().startswith("# Written by python3 -m benches.logic_bench.typical")


def test_adopt_refuses_figures_of_another_corner(tmp_path):
    circuits(tmp_path / "root")
    loaded = typical.load()
    loaded.sampler.run.corner = "ss"
    source = tmp_path / "figures"
    figures.dump_all(loaded, source)
    with pytest.raises(typical.StaleError):
        typical.adopt(source, tmp_path, tmp_path / "root")


@pytest.mark.parametrize("manifest", [None, "[files]\n", "[files]\n\"tt_rotator.toml\" = { circuits = \"ab\" }\n",
                                      "[files]\n\"gone.toml\" = { circuits = \"ab\", commit = \"c\" }\n", "[files\n"])
def test_a_missing_or_garbled_manifest_fails(tmp_path, manifest):
    (tmp_path / "tt_rotator.toml").write_text("x")
    if manifest is not None:
        (tmp_path / typical.MANIFEST).write_text(manifest)
    with pytest.raises(typical.StaleError):
        typical.read_manifest(tmp_path)


def test_a_figure_file_without_a_hash_fails(tmp_path):
    (tmp_path / "tt_rotator.toml").write_text("x")
    (tmp_path / "delay_curve_tt_27.csv").write_text("x")
    (tmp_path / typical.MANIFEST).write_text("[files]\n\"tt_rotator.toml\" = { circuits = \"ab\", commit = \"c\" }\n")
    with pytest.raises(typical.StaleError):
        typical.read_manifest(tmp_path)
    assert set(typical.read_manifest(tmp_path, complete=False)) == {"tt_rotator.toml"}
