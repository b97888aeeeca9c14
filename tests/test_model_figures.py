import dataclasses

import numpy as np
import pytest

from benches.logic_bench import typical as bench_figures
from model import figures, ideal
from model.figures import FigureError

RUN = """[run]
command = "signoff sim signoff/lane.toml rotator --corner tt --at temp=27"
corner = "tt"
temperature = 27
commit = "0000000"
netlist = "schematic"
"""


def write(tmp_path, text, name="figures.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def rotator_text(values=None):
    values = values if values is not None else [f"{(100 + 19.23 * code) % 2000:.2f}" for code in range(104)]
    return RUN + "[rotator]\nphase_ps = [" + ", ".join(values) + "]\n"


def test_every_typical_file_loads_and_names_its_run():
    loaded = bench_figures.load()
    for part in (loaded.pulse, loaded.rotator, loaded.delayline, loaded.sampler, loaded.supply):
        assert part.run.corner == "tt"
        assert part.run.netlist == "schematic"
        assert part.run.command.startswith(("signoff sim", "scratch"))
        assert len(part.run.commit) >= 7
    assert set(loaded.pulse.pulses) == {(c, m) for c in figures.CHANNELS for m in figures.MODES}


def test_a_good_file_reads(tmp_path):
    rotator = figures.load_rotator(write(tmp_path, rotator_text()))
    assert rotator.phase[1] - rotator.phase[0] == pytest.approx(19.23e-12)
    assert rotator.run.temperature == 27.0


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FigureError):
        figures.load_rotator(tmp_path / "none.toml")
    with pytest.raises(FigureError):
        figures.load({"supply": tmp_path / "none.toml"})


@pytest.mark.parametrize("text", [
    "[run\ncommand = 1\n",  # not TOML
    rotator_text().replace('netlist = "schematic"\n', ""),  # run lacks a key
    rotator_text().replace('netlist = "schematic"', 'netlist = "guess"'),
    rotator_text().replace('commit = "0000000"', 'commit = ""'),
    rotator_text([f"{v}" for v in range(103)]),  # one code short
    rotator_text(["nan"] + [f"{v}" for v in range(1, 104)]),
    rotator_text(["2500.0"] + [f"{v}" for v in range(1, 104)]),  # outside one period
    rotator_text(['"1.0"'] + [f"{v}" for v in range(1, 104)]),
    RUN,  # no [rotator] table
])
def test_a_garbled_rotator_file_fails(tmp_path, text):
    with pytest.raises(FigureError):
        figures.load_rotator(write(tmp_path, text))


SAMPLER = RUN + """[sampler]
amplitude_mv = [1.0, 10.0, 100.0]
resolve_ns = [0.5, 0.3, 0.1]
aperture_ps = 15.5
"""


def test_a_sampler_file_reads_and_rejects_a_resolve_time_that_grows(tmp_path):
    good = figures.load_sampler(write(tmp_path, SAMPLER))
    assert good.aperture == pytest.approx(15.5e-12)
    assert np.allclose(good.resolve, [0.5e-9, 0.3e-9, 0.1e-9])
    for text in (SAMPLER.replace("[0.5, 0.3, 0.1]", "[0.3, 0.5, 0.1]"),
                 SAMPLER.replace("[1.0, 10.0, 100.0]", "[10.0, 1.0, 100.0]"),
                 SAMPLER.replace("[0.5, 0.3, 0.1]", "[0.5, 0.3]"),
                 SAMPLER.replace("aperture_ps = 15.5", "")):
        with pytest.raises(FigureError):
            figures.load_sampler(write(tmp_path, text))


DELAYLINE = RUN + """[delayline]
curve_code = [0, 89, 255]
curve_delay_ps = [2600.0, 2000.0, 1400.0]
dead = [[0, 20, 6]]
calibrated_code = 89
calibrated_delay_ps = 2000.0
first_tap_ps = 330.0
spacing_ps = [250, 250, 250, 250, 250, 250, 250, 250]
sigma_spacing_ps = [3, 3, 3, 3, 3, 3, 3, 3]
duty_pct = [50, 50, 50, 50, 50, 50, 50, 50]
settle_ns = 8.0
detector_offset_ps = 2.0
detector_noise_ps = 1.0
coarse_excess_ps = 123.0
capture_ps = 210.0
"""


def test_a_delay_line_file_reads_its_dead_ranges(tmp_path):
    line = figures.load_delayline(write(tmp_path, DELAYLINE))
    assert line.dead == [(0, 20, 6)]
    assert line.calibrated_code == 89
    assert line.capture == pytest.approx(210e-12)
    for text in (DELAYLINE.replace("[[0, 20, 6]]", "[[0, 20]]"),
                 DELAYLINE.replace("[[0, 20, 6]]", "[[0, 300, 6]]"),
                 DELAYLINE.replace("[[0, 20, 6]]", "[[0, 20, 9]]"),
                 DELAYLINE.replace("[0, 89, 255]", "[0, 255, 89]"),
                 DELAYLINE.replace("[0, 89, 255]", "[0, 89.5, 255]"),
                 DELAYLINE.replace("settle_ns = 8.0", "settle_ns = 0.0"),
                 DELAYLINE.replace("duty_pct = [50,", "duty_pct = [100,"),
                 DELAYLINE.replace("calibrated_code = 89", "calibrated_code = 89.5"),
                 DELAYLINE.replace("capture_ps = 210.0\n", ""),
                 DELAYLINE.replace("capture_ps = 210.0", "capture_ps = -1.0"),
                 DELAYLINE.replace("capture_ps = 210.0", "capture_ps = 1000.0")):
        with pytest.raises(FigureError):
            figures.load_delayline(write(tmp_path, text))


def test_a_pulse_file_needs_every_channel_and_mode(tmp_path):
    parts = [RUN, "[channel]\nui_ps = 500.0\n"]
    for channel in figures.CHANNELS:
        for mode in figures.MODES:
            parts.append(f"[{channel}_{mode}]\nstep_ps = 10.0\nlow_mv = -420.0\nvalues_mv = ["
                         + ", ".join(["0.0"] * 20 + ["300.0"] * 50 + ["0.0"] * 20) + "]\n")
    text = "".join(parts)
    pulses = figures.load_pulses(write(tmp_path, text))
    assert pulses.pulses[("short", "long")].low == pytest.approx(-0.42)
    for bad in (text.replace("[short_short]", "[short_other]"), text.replace("step_ps = 10.0", "step_ps = 30.0", 1),
                text.replace("ui_ps = 500.0", "ui_ps = -500.0")):
        with pytest.raises(FigureError):
            figures.load_pulses(write(tmp_path, bad))


def test_a_supply_file_needs_eight_shifts(tmp_path):
    text = RUN + "[supply]\nshift_ps_per_mv = [-1.0, -1.1, -1.2, -1.3, -1.4, -1.5, -1.6, -1.7]\n"
    assert figures.load_supply(write(tmp_path, text)).shift_per_volt[0] == pytest.approx(-1e-9)
    with pytest.raises(FigureError):
        figures.load_supply(write(tmp_path, text.replace("-1.7]", "]").replace(", ]", "]")))


# WRITERS
def same(first, second):
    """Every field of two figures objects equal, arrays and floats to 1e-11."""
    assert type(first) is type(second)
    for field in dataclasses.fields(first):
        a, b = getattr(first, field.name), getattr(second, field.name)
        if field.name == "pulses":
            assert set(a) == set(b)
            for key in a:
                same(a[key], b[key])
        elif isinstance(a, np.ndarray) or isinstance(a, float):
            assert np.allclose(a, b, rtol=1e-11, atol=0), field.name
        else:
            assert a == b, field.name


def test_every_typical_file_round_trips_through_its_writer(tmp_path):
    loaded = bench_figures.load()
    paths = figures.dump_all(loaded, tmp_path / "written", note="a test of the writers")
    assert set(paths) == {"pulse", "rotator", "delayline", "sampler", "supply"}
    again = figures.load(paths)
    for kind in paths:
        same(getattr(loaded, kind), getattr(again, kind))
    assert paths["rotator"].read_text().startswith("# a test of the writers\n")


def test_the_writer_keeps_units_and_dead_ranges(tmp_path):
    line = dataclasses.replace(ideal.delayline(dead=[(0, 20, 6), (30, 31, 8)]), capture=170e-12,
                               coarse_excess=345e-12, settle=7.5e-9)
    path = tmp_path / "line.toml"
    read = figures.dump(line, path)
    text = path.read_text()
    assert "capture_ps = 170.0" in text and "coarse_excess_ps = 345.0" in text and "settle_ns = 7.5" in text
    assert "dead = [[0, 20, 6], [30, 31, 8]]" in text
    assert "calibrated_delay_ps = 2000.0" in text and "duty_pct = [50.0," in text
    same(line, read)
    assert figures.load_delayline(path).capture == pytest.approx(170e-12)
    supply = figures.dump(ideal.supply(-1.25e-9), tmp_path / "supply.toml")
    assert "shift_ps_per_mv = [-1.25," in (tmp_path / "supply.toml").read_text()
    assert supply.shift_per_volt[7] == pytest.approx(-1.25e-9)


def test_the_writer_refuses_what_its_loader_would(tmp_path):
    line = ideal.delayline()
    for bad in (dataclasses.replace(line, capture=1.2e-9),  # past half a period
                dataclasses.replace(line, first_tap=float("nan")),
                dataclasses.replace(line, duties=np.full(8, 1.2)),
                dataclasses.replace(line, run=None)):
        with pytest.raises(FigureError):
            figures.dump(bad, tmp_path / "line.toml")
    with pytest.raises(FigureError):
        figures.dump(object(), tmp_path / "x.toml")
    pulses = ideal.pulses()
    del pulses.pulses[("long", "short")]
    with pytest.raises(FigureError):
        figures.dump(pulses, tmp_path / "pulse.toml")


def test_a_run_with_quotes_in_its_command_round_trips(tmp_path):
    run = figures.Run('signoff sim "a b" --at temp=-40 \\ x', "ss", -40.0, "abcdef0", "schematic")
    rotator = figures.RotatorFigures(run, ideal.rotator().phase)
    read = figures.dump(rotator, tmp_path / "rotator.toml")
    assert read.run == run
