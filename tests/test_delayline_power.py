import shutil
import subprocess

import numpy as np
import pytest

from benches import delayline_power
from benches.delayline_power import (average, check_sum, elements, folder_context, part_powers, read_window,
                                     split_line)
from benches.line_deck import Hold
from benches.spice import ROOT, SimulationError, read_wrdata

# A LINE OF KNOWN CURRENTS
# Each chopper draws (vdd - v(node)) / r from its supply, with node a square wave between 0 and vdd at
# half duty: vdd / 2r of current on average, 1.62 mW for 1 kohm at 1.8 V.
FAKE_LINE = """* fake line
.subckt chopper vdd vss r=1k
rpull vdd node {r}
vchop node vss pulse(0 1.8 0 10p 10p 990p 2n)
.ends chopper

.subckt delayline in out
+ vdd vss
xstage1 vdd vss chopper r=1k
xstage2 vdd vss
+ chopper r=1k
xdriver1 vdd vss chopper r=2k
rload out vss 10k
rsense_load vdd vss 4k
* a comment about vdd
.ends delayline
"""
FAKE_PARTS = {"stages": r"xstage\d+", "drivers": r"xdriver\d+", "reference": r"rsense_load"}
VDD = 1.8


def test_split_line_moves_only_supplies():
    text, parts = split_line(FAKE_LINE, FAKE_PARTS)
    assert parts == ["stages", "drivers", "reference"]
    assert text.startswith(".subckt delayline_parts in out vdd vss vdd_stages vdd_drivers vdd_reference\n")
    assert "xstage1 vdd_stages vss chopper r=1k" in text
    assert "xstage2 vdd_stages vss chopper r=1k" in text
    assert "xdriver1 vdd_drivers vss chopper r=2k" in text
    assert "rsense_load vdd_reference vss 4k" in text
    assert "rload out vss 10k" in text
    assert "* a comment about vdd" in text
    assert text.strip().endswith(".ends delayline_parts")
    assert ".subckt chopper" not in text


def test_split_line_keeps_every_element_of_the_line():
    text, parts = split_line((ROOT / "circuits" / "delayline.spice").read_text())
    before = elements((ROOT / "circuits" / "delayline.spice").read_text(), "delayline")
    after = elements(text, "delayline_parts")
    assert len(before) == len(after) > 100
    members = {part: [] for part in parts}
    for old, new in zip(before, after):
        assert len(old) == len(new) and old[0] == new[0]
        changed = [(a, b) for a, b in zip(old, new) if a != b]
        assert all(a == "vdd" and b.startswith("vdd_") for a, b in changed)
        assert "vdd" not in new
        if changed:
            assert len({b for _, b in changed}) == 1
            members[changed[0][1][4:]].append(new[0])
    assert all(members.values())
    assert members["stages"] == [f"xstage{k}" for k in range(1, 10)] + ["xend"]
    assert members["reference"] == ["xsense_load", "xmirror", "xfeed"]
    assert members["reference_output"] == ["xout", "xref_diode"]
    assert members["dac"] == ["xbase", "xspill_diode", "xsum_diode"]
    assert members["nmos_mirror"] == ["xmirror_p"]
    assert "xdriver9" in members["drivers"] and "xdriver9" not in members["divider"]
    assert "xdivide16" in members["divider"] and "xfine" in members["detectors"]


def test_split_line_fails_on_an_unclaimed_or_missing_part():
    with pytest.raises(ValueError, match="belongs to no part"):
        split_line(FAKE_LINE.replace("rsense_load", "rnew"), FAKE_PARTS)
    with pytest.raises(ValueError, match="no element on vdd"):
        split_line(FAKE_LINE, FAKE_PARTS | {"divider": r"xdivide\d+"})
    with pytest.raises(ValueError, match="matches the parts"):
        split_line(FAKE_LINE, FAKE_PARTS | {"all": r"x\w+"})


def test_split_line_needs_one_whole_line_with_a_supply():
    with pytest.raises(ValueError):
        split_line(FAKE_LINE.replace(".subckt delayline ", ".subckt delayline_other "), FAKE_PARTS)
    with pytest.raises(ValueError):
        split_line(FAKE_LINE + FAKE_LINE[FAKE_LINE.index(".subckt delayline"):], FAKE_PARTS)
    with pytest.raises(ValueError):
        split_line(FAKE_LINE.replace(".ends delayline", ""), FAKE_PARTS)
    with pytest.raises(ValueError):
        split_line(FAKE_LINE.replace("+ vdd vss", "+ supply vss"), FAKE_PARTS)


# A RUN OF THE SPLIT LINE

def fake_run(tmp_path, name, split):
    """A 20 ns transient of the fake line, whole or split, and its waves."""
    text, parts = split_line(FAKE_LINE, FAKE_PARTS)
    if split:
        body = text + delayline_power.supplies(parts, VDD) + "xdl in out vdd 0 " + " ".join(
            f"vdd_{part}" for part in parts) + " delayline_parts\n"
        vectors = "i(vdl)" + delayline_power.part_vectors(parts)
        columns = ["supply"] + delayline_power.part_columns(parts)
    else:
        body = f"vdl vdd 0 {VDD}\nxdl in out vdd 0 delayline\n"
        vectors, columns = "i(vdl)", ["supply"]
    deck = (f"* {name}\n" + FAKE_LINE + body + "rin in 0 1k\n.control\nset filetype=ascii\ntran 10p 20n 0 10p\n"
            f"wrdata {name}.txt {vectors}\n.endc\n.end\n")
    (tmp_path / f"{name}.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return read_wrdata(tmp_path / f"{name}.txt", columns), parts


def test_parts_add_up_to_the_whole_line_in_a_run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    split, parts = fake_run(tmp_path, "split", True)
    whole, _ = fake_run(tmp_path, "whole", False)
    powers = part_powers(split, parts, VDD, 4e-9, 20e-9)
    assert powers["stages"] == pytest.approx(2 * VDD * VDD / 2 / 1e3, rel=0.01)
    assert powers["drivers"] == pytest.approx(VDD * VDD / 2 / 2e3, rel=0.01)
    assert powers["reference"] == pytest.approx(VDD * VDD / 4e3, rel=1e-4)
    own = delayline_power.whole_power(split, VDD, 4e-9, 20e-9)
    total, gap = check_sum(powers, own, delayline_power.whole_power(whole, VDD, 4e-9, 20e-9))
    assert total == pytest.approx(own, rel=1e-9)
    assert abs(gap) < 1e-6


# POWER

def test_average_weighs_time_not_samples():
    # dense samples on a short high pulse: the sample mean reads 0.9, the time average 0.1
    time = np.concatenate((np.linspace(0, 1e-10, 91), np.linspace(2e-10, 1e-9, 9)))
    values = np.where(time <= 1e-10, 1.0, 0.0)
    assert np.mean(values) > 0.9
    assert average(time, values, 0.0, 1e-9) == pytest.approx(0.15, abs=0.01)
    ramp = np.linspace(0.0, 1.0, 11)
    assert average(ramp, 2 * ramp, 0.25, 0.75) == pytest.approx(1.0)
    assert average(ramp, 2 * ramp, 0.0, 0.5) == pytest.approx(0.5)


def test_average_needs_a_window_inside_the_run():
    ramp = np.linspace(0.0, 1.0, 11)
    for start, stop in ((0.5, 0.5), (0.6, 0.4), (-0.1, 0.5), (0.5, 1.1)):
        with pytest.raises(ValueError):
            average(ramp, ramp, start, stop)


def test_part_powers_sign_and_missing_part():
    time = np.linspace(0, 4e-9, 401)
    data = {"time": time, "part_stages": np.full(time.size, 1e-3), "part_drivers": np.full(time.size, 0.5e-3),
            "supply": np.full(time.size, -1.5e-3)}
    powers = part_powers(data, ["stages", "drivers"], 1.8, 1e-9, 3e-9)
    assert powers == pytest.approx({"stages": 1.8e-3, "drivers": 0.9e-3})
    assert list(powers) == ["stages", "drivers"]
    assert delayline_power.whole_power(data, 1.8, 1e-9, 3e-9) == pytest.approx(2.7e-3)
    with pytest.raises(ValueError):
        part_powers(data, ["stages", "decode"], 1.8, 1e-9, 3e-9)
    with pytest.raises(ValueError):
        part_powers(data, [], 1.8, 1e-9, 3e-9)


def test_check_sum_either_side():
    powers = {"stages": 2.0e-3, "bias": 1.0e-3}
    total, gap = check_sum(powers, 3.0e-3, 2.9998e-3)
    assert total == pytest.approx(3.0e-3) and gap == pytest.approx(0.006667, abs=1e-5)
    total, gap = check_sum(powers, 3.0e-3, 3.0002e-3)
    assert gap == pytest.approx(-0.006666, abs=1e-5)
    with pytest.raises(ValueError, match="whole line"):
        check_sum(powers, 3.0e-3, 2.999e-3)
    with pytest.raises(ValueError, match="whole line"):
        check_sum(powers, 3.0e-3, 3.001e-3)


def test_check_sum_fails_on_power_left_on_the_line_or_no_input():
    powers = {"stages": 2.0e-3, "bias": 1.0e-3}
    with pytest.raises(ValueError, match="split run"):
        check_sum(powers, 3.1e-3, 3.0e-3)
    with pytest.raises(ValueError):
        check_sum({}, 3.0e-3, 3.0e-3)
    with pytest.raises(ValueError):
        check_sum(powers, 3.0e-3, float("nan"))
    with pytest.raises(ValueError):
        check_sum(powers, 3.0e-3, 0.0)


def test_read_window_takes_the_last_whole_periods():
    time = np.arange(0, 48e-9, 5e-12)
    t1 = np.where(((time - 0.3e-9) % 2e-9) < 1e-9, 1.8, 0.0)
    data = {"time": time, "t1": t1}
    start, stop = read_window(data, Hold(95, 0.0, 14e-9), 1.8, periods=2)
    assert start == pytest.approx(8.3e-9, abs=3e-12) and stop == pytest.approx(12.3e-9, abs=3e-12)
    start, stop = read_window(data, Hold(95, 0.0, 44e-9), 1.8)
    assert start == pytest.approx(10.3e-9, abs=3e-12) and stop == pytest.approx(42.3e-9, abs=3e-12)
    with pytest.raises(ValueError):
        read_window(data, Hold(95, 0.0, 30e-9), 1.8)
    with pytest.raises(ValueError):
        read_window({"time": time, "t1": np.zeros(time.size)}, Hold(95, 0.0, 44e-9), 1.8)


def test_figures_name_every_part_and_the_code():
    lines = delayline_power.figures(95, {"stages": 2.0e-3, "dac": 0.5e-3}, 2.5e-3, 2.501e-3, -0.04)
    assert lines == ["code = 95", "power_stages_mw = 2.0000", "power_dac_mw = 0.5000", "power_total_mw = 2.5000",
                     "energy_total_pj = 1.2500", "power_whole_mw = 2.5010", "power_gap_pct = -0.0400"]


# CONTEXT FROM A RUN FOLDER

HEADER = """* tt temp=-40.0
.param MC_MM_SWITCH=0
.include /pdk/combined/continuous/parameters_fet_tt.spice
.option seed=1 klu
.temp -40.0
.param vdd=1.8
"""


def test_folder_context_reads_the_condition(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER.replace("* tt", "* ss").replace("_tt.", "_ss.")
                                         .replace("-40.0", "125.0").replace("1.8", "1.71"))
    (folder / "cells.spice").write_text(FAKE_LINE)
    ctx = folder_context(folder, tmp_path / "out")
    assert (ctx.corner, ctx.process, ctx.vdd, ctx.temp) == ("ss", "ss", 1.71, 125.0)
    assert ctx.dir == (tmp_path / "out").resolve() and ctx.netlist.name == "cells.spice"


def test_folder_context_fails_on_a_missing_or_garbled_header(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "cells.spice").write_text(FAKE_LINE)
    with pytest.raises(SimulationError):
        folder_context(folder, tmp_path / "out")
    for garbled in (HEADER.replace(".temp -40.0\n", ""), HEADER.replace(".param vdd=1.8", ".param vdd=high"),
                    HEADER.replace("* tt temp=-40.0\n", "")):
        (folder / "header.spice").write_text(garbled)
        with pytest.raises(SimulationError):
            folder_context(folder, tmp_path / "out")


def test_main_needs_run_and_out_together(tmp_path):
    with pytest.raises(SystemExit):
        delayline_power.main(["--run", str(tmp_path)])


def test_main_fails_outside_signoff_without_a_folder(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert delayline_power.main([]) == 1


def test_main_fails_on_a_folder_without_its_files(tmp_path):
    assert delayline_power.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
