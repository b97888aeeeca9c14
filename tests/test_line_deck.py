import re
import subprocess
import types

import numpy as np
import pytest

from benches import line_deck
from benches.line_deck import Hold
from benches.spice import SimulationError, read_wrdata


# HOLDS

def test_schedule_puts_holds_end_to_end_on_whole_periods():
    holds = line_deck.schedule([(255, 8), (192, 6), (0, 12)])
    assert holds == [Hold(255, 0.0, pytest.approx(8e-9, abs=1e-18)), Hold(192, pytest.approx(8e-9), pytest.approx(14e-9)),
                     Hold(0, pytest.approx(14e-9), pytest.approx(26e-9))]
    # from a later start, with no drift over many holds
    many = line_deck.schedule([(code, 8) for code in range(255, -1, -1)], start=20e-9)
    assert many[0].start == pytest.approx(20e-9) and many[-1].end == pytest.approx(20e-9 + 256 * 8e-9, abs=1e-18)
    assert line_deck.held_code(holds, 9e-9) == 192 and line_deck.held_code(holds, 0.0) == 255


@pytest.mark.parametrize("pieces", [[(256, 8)], [(-1, 8)], [(12.5, 8)], [(10, 5)], [(10, 0)]])
def test_schedule_refuses_a_code_outside_the_range_or_a_part_period(pieces):
    with pytest.raises(ValueError):
        line_deck.schedule(pieces)


def test_held_code_outside_the_holds_fails():
    with pytest.raises(ValueError):
        line_deck.held_code(line_deck.schedule([(3, 4)]), 5e-9)


def run_code_sources(tmp_path, holds, times):
    """The code that the sources of HOLDS put on code0..code7 at TIMES, read back from ngspice."""
    deck = ["* code sources", line_deck.code_sources(holds, 1.8)]
    deck += [f"ccode{bit} code{bit} 0 1f" for bit in range(8)]
    saves = " ".join(f"v(code{bit})" for bit in range(8))
    deck += [".control", f"tran 10p {holds[-1].end * 1e9:.6g}n", f"wrdata codes.txt {saves}", ".endc", ".end"]
    (tmp_path / "codes.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "codes.sp"], cwd=tmp_path, capture_output=True, timeout=60)
    data = read_wrdata(tmp_path / "codes.txt", [f"code{bit}" for bit in range(8)])
    bits = [np.interp(times, data["time"], data[f"code{bit}"]) > 0.9 for bit in range(8)]
    return [int(sum(int(bit[index]) << number for number, bit in enumerate(bits))) for index in range(len(times))]


def test_code_sources_step_every_bit_at_each_hold_start(tmp_path):
    holds = line_deck.schedule([(127, 4), (128, 4), (0, 2), (255, 2), (37, 2)])
    times = [1e-9, 3.9e-9, 4.1e-9, 7.9e-9, 9e-9, 11e-9, 13.9e-9]
    assert run_code_sources(tmp_path, holds, times) == [127, 127, 128, 128, 0, 255, 37]


def test_code_sources_ramp_all_bits_together():
    text = line_deck.code_sources(line_deck.schedule([(127, 4), (128, 4)]), 1.8)
    ramps = re.findall(r"pwl\(([^)]*)\)", text)
    assert len(ramps) == 8
    for bit, ramp in enumerate(ramps):
        assert ramp.split()[:4] == ["0n", "1.8" if bit < 7 else "0", "4n", "1.8" if bit < 7 else "0"]
        assert ramp.split()[4] == "4.02n"
    assert "rcode7 code7_source code7 1k" in text
    with pytest.raises(ValueError):
        line_deck.code_sources([], 1.8)


# DECK PIECES

def test_line_ports_follow_the_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends other\n.subckt delayline clk_rot t1 t2 t3 t4 t5 t6 t7 t8 code0 code1 code2"
                       " code3 code4 code5 code6 code7 pd_fine pd_coarse\n+ t9_div vdd vss w=1\nx1 a b c\n.ends delayline\n")
    ctx = types.SimpleNamespace(netlist=netlist)
    assert line_deck.line_ports(ctx) == line_deck.PORTS
    assert line_deck.flags(ctx) == ["t9_div"]
    text = line_deck.line_instance(line_deck.line_ports(ctx))
    assert "+ pd_fine pd_coarse t9_div vdd 0 delayline" in text
    assert "ct9_div t9_div 0 5f" in text and "cpd_fine pd_fine 0 5f" in text
    assert "cvdd" not in text and "ccode0" not in text
    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(SimulationError):
        line_deck.line_ports(ctx)


def test_delay_line_has_the_block_ports_by_default():
    text = line_deck.delay_line(5, high="vdd")
    assert ("xdl clk_rot t1 t2 t3 t4 t5 t6 t7 t8 code0 code1 code2 code3 code4 code5 code6 code7\n"
            "+ pd_fine pd_coarse t9_div vdd 0 delayline") in text
    assert "rcode0 vdd code0 1k" in text and "rcode1 0 code1 1k" in text and "rcode2 vdd code2 1k" in text


def test_every_instance_of_the_line_has_its_ports():
    line = subckt_ports((line_deck.ROOT / "circuits/delayline.spice").read_text(), "delayline")
    assert line == line_deck.PORTS
    top = (line_deck.ROOT / "circuits/lane.spice").read_text()
    instance = re.search(r"^xdl\s+(.*(?:\n\+.*)*)", top, re.MULTILINE).group(1).replace("\n+", " ").split()
    assert instance[:-1] == line and instance[-1] == "delayline"


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text, re.IGNORECASE | re.MULTILINE)
    return [port for port in match.group(1).replace("\n+", " ").split() if "=" not in port]


def test_control_writes_the_waves_the_columns_name():
    holds = line_deck.schedule([(95, 8), (96, 6)])
    text = line_deck.control("sample_fine", holds, ["t9_div"])
    assert "tran 2.0n 14n 0 20p" in text
    written = re.search(r"^wrdata sample_fine\.txt (.*)$", text, re.MULTILINE).group(1).split()
    assert len(written) == len(line_deck.wave_columns(["t9_div"]))
    assert written[8:10] == ["v(xdl.t9)", "v(pd_fine)"] and written[-2:] == ["v(t9_div)", "i(vdl)"]
    assert line_deck.wave_columns(["t9_div"])[8:10] == ["t9", "pd_fine"]
    assert "write sample_fine_state.raw" in text and "linearize" in text


# MISMATCH AND WORKERS

def test_mismatch_context_keeps_the_seed_line_options(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 klu\n.temp -40\n")
    ctx = types.SimpleNamespace(header=header, dir=tmp_path)
    seeded = line_deck.mismatch_context(ctx, 103)
    text = seeded.header.read_text()
    assert ".option seed=103 klu" in text.splitlines()
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ctx.header == header
    header.write_text(".param MC_MM_SWITCH=0\n.temp -40\n")
    with pytest.raises(SimulationError):
        line_deck.mismatch_context(ctx, 103)


def test_workers_from_the_environment(monkeypatch):
    monkeypatch.setenv("BENCH_WORKERS", "3")
    assert line_deck.workers() == 3
    monkeypatch.setenv("BENCH_WORKERS", "0")
    with pytest.raises(ValueError):
        line_deck.workers()
    monkeypatch.delenv("BENCH_WORKERS")
    assert line_deck.workers() == 7


# STATE

RAW = """Title: * x
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xdl.vbp)\tvoltage
\t2\tv(t1)\tvoltage
\t3\tv(m.xdl.xout.msky130_fd_pr__pfet_01v8#body)\tvoltage
\t4\ti(vdl)\tcurrent
Values:
 0\t0
\t0.5
\t0.1
\t1.8
\t-1e-3
 1\t2e-9
\t0.6
\t1.7
\t1.8
\t-2e-3
"""


def test_read_state_takes_a_point_by_time_or_the_last(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert line_deck.read_state(path, 2e-9) == {"xdl.vbp": 0.6, "t1": 1.7}
    assert line_deck.read_state(path, 0.0) == {"xdl.vbp": 0.5, "t1": 0.1}
    assert line_deck.read_state(path) == {"xdl.vbp": 0.6, "t1": 1.7}
    with pytest.raises(SimulationError):
        line_deck.read_state(path, 1e-9)
    path.write_text(RAW.replace("\t-2e-3\n", ""))
    with pytest.raises(SimulationError):
        line_deck.read_state(path, 2e-9)
    with pytest.raises(SimulationError):
        line_deck.read_state(tmp_path / "none.raw")


def test_handover_leaves_out_the_nodes_that_sources_set():
    state = {"xdl.vbp": 0.6, "xdl.xstage1.xfirst.sp": 1.7, "t1": 1.8, "code3": 1.8, "code3_source": 1.8, "vsys": 1.8,
             "xbias.vn": 0.7, "ph0": 0.0, "xrot.mixp": 1.4, "load1": 0.0, "sa2": 1.8, "w12": 0.0, "xdemux.a": 0.2}
    assert line_deck.handover(state) == {"xdl.vbp": 0.6, "xdl.xstage1.xfirst.sp": 1.7, "t1": 1.8, "xbias.vn": 0.7,
                                         "xrot.mixp": 1.4, "load1": 0.0, "xdemux.a": 0.2}
    with pytest.raises(SimulationError):
        line_deck.handover({"t1": 1.8})
    assert line_deck.initial_conditions({"t1": 1.8, "a": 0.5}) == ".ic v(a)=0.5\n+ v(t1)=1.8\n"
