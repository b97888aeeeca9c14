import numpy as np
import pytest

from model import figures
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
    loaded = figures.load()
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
"""


def test_a_delay_line_file_reads_its_dead_ranges(tmp_path):
    line = figures.load_delayline(write(tmp_path, DELAYLINE))
    assert line.dead == [(0, 20, 6)]
    assert line.calibrated_code == 89
    for text in (DELAYLINE.replace("[[0, 20, 6]]", "[[0, 20]]"),
                 DELAYLINE.replace("[[0, 20, 6]]", "[[0, 300, 6]]"),
                 DELAYLINE.replace("[[0, 20, 6]]", "[[0, 20, 9]]"),
                 DELAYLINE.replace("[0, 89, 255]", "[0, 255, 89]"),
                 DELAYLINE.replace("[0, 89, 255]", "[0, 89.5, 255]"),
                 DELAYLINE.replace("settle_ns = 8.0", "settle_ns = 0.0"),
                 DELAYLINE.replace("duty_pct = [50,", "duty_pct = [100,"),
                 DELAYLINE.replace("calibrated_code = 89", "calibrated_code = 89.5")):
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
