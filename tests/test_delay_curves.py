import importlib.util

import pytest

from benches.logic_bench import curves

SPEC = importlib.util.spec_from_file_location("delay_curves", curves.CASES / "delay_curves.py")
delay_curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(delay_curves)


def sweep_file(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["code,delay_ps,t9_alive,last_live_tap,pd_fine,pd_coarse"]
    lines += [f"{code},{delay},{alive},9,0,0" for code, delay, alive in rows]
    (folder / delay_curves.SWEEP_FILE).write_text("\n".join(lines) + "\n")


def test_curve_takes_every_code_of_a_sweep_and_names_its_run(tmp_path):
    sweep_file(tmp_path / "run", [(code, f"{2600 - 4.5 * code:.2f}", 1) for code in range(256)])
    text = delay_curves.curve("signoff sim x", "ff", "-40", "run", root=tmp_path)
    lines = text.splitlines()
    assert lines[0].startswith("# Written by python3 tests/cases/delay_curves.py from run/")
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


def test_committed_curves_are_measured_and_name_their_runs():
    found = {curve.name: curve for curve in curves.found()}
    assert set(delay_curves.RUNS) <= set(found)
    for name in delay_curves.RUNS:
        assert not found[name].stand_in
        assert any("signoff sim" in line for line in found[name].header)
        assert found[name].codes.tolist() == list(range(256))
