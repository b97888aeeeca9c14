import numpy as np
import pytest

from benches import delayline_dac
from benches.spice import SimulationError

CODES = np.arange(256)


def run_data(holds, sum_current, nbias_current, step=0.5e-9):
    """Waves of a run through HOLDS whose currents settle to the given values of each hold's code,
    with the previous code's value over the first nanosecond of each hold."""
    time = np.arange(0.0, holds[-1].end + 1e-15, step)
    data = {"time": time}
    for name, values in (("sum", sum_current), ("nbias", nbias_current)):
        wave = np.zeros_like(time)
        previous = values[holds[0].code]
        for hold in holds:
            inside = (time >= hold.start) & (time <= hold.end)
            wave[inside] = np.where(time[inside] < hold.start + 1e-9, previous, values[hold.code])
            previous = values[hold.code]
        # ngspice gives the diode's current as it flows, negative for the PMOS
        data[name] = -wave if name == "sum" else wave
    return data


def test_currents_read_each_code_at_its_hold_end():
    holds = delayline_dac.holds()
    assert [hold.code for hold in holds] == list(range(255, -1, -1))
    assert holds[0].end == pytest.approx(20e-9) and holds[1].end - holds[1].start == pytest.approx(8e-9)
    sums = 211e-6 + 1.3e-6 * CODES
    data = run_data(holds, sums, 0.98 * sums)
    read = delayline_dac.currents(data, holds)
    assert read["sum"] == pytest.approx(sums, rel=1e-9)
    assert read["nbias"] == pytest.approx(0.98 * sums, rel=1e-9)


def test_currents_of_a_short_or_garbled_run_fail():
    holds = delayline_dac.holds()
    sums = 211e-6 + 1.3e-6 * CODES
    data = run_data(holds, sums, sums)
    cut = {key: value[data["time"] < 1e-6] for key, value in data.items()}
    with pytest.raises(SimulationError):
        delayline_dac.currents(cut, holds)
    with pytest.raises(SimulationError):
        delayline_dac.currents(data, holds[:-1])
    broken = dict(data, nbias=np.where(data["time"] > 1e-6, np.nan, data["nbias"]))
    with pytest.raises(SimulationError):
        delayline_dac.currents(broken, holds)
    with pytest.raises(KeyError):
        delayline_dac.currents({"time": data["time"], "sum": data["sum"]}, holds)


def test_reversals_count_codes_that_do_not_rise():
    rising = 211e-6 + 1.3e-6 * CODES
    assert delayline_dac.reversals(rising) == 0
    turned = rising.copy()
    turned[128] = turned[127] - 0.1e-6
    assert delayline_dac.reversals(turned) == 1
    assert delayline_dac.reversals(rising[::-1]) == 255


def test_dead_codes_lie_below_the_least_live_current():
    rising = 211e-6 + 1.3e-6 * CODES
    currents = {"sum": rising, "nbias": 0.98 * rising}
    assert delayline_dac.dead_codes(currents, {0: True, 32: True, 255: True}) == 0
    # code 0 dead and 32 live: codes 0..31 may be dead
    assert delayline_dac.dead_codes(currents, {0: False, 32: True, 255: True}) == 32
    assert delayline_dac.dead_codes(currents, {255: True, 32: True, 0: False}) == 32
    assert delayline_dac.dead_codes(currents, {0: False}) == 256
    # a current that turns at one code orders nothing
    turned = rising.copy()
    turned[16] = turned[15]
    assert delayline_dac.dead_codes({"sum": rising, "nbias": turned}, {0: True}) is None


def test_dac_deck_holds_the_clock_low_and_writes_both_currents(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt delayline clk_rot t1 t2 t3 t4 t5 t6 t7 t8 code0 code1 code2 code3 code4 code5 code6 code7"
                       " pd_fine pd_coarse t9_div vdd vss\n.ends delayline\n")
    ctx = type("Context", (), {"netlist": netlist, "vdd": 1.8})()
    text = delayline_dac.dac_body(ctx, delayline_dac.holds())
    assert "vclock clk_rot 0 0" in text
    assert "tran 1n 2060n" in text
    assert f"wrdata delayline_dac.txt {delayline_dac.CURRENTS['sum']} {delayline_dac.CURRENTS['nbias']}" in text
    assert text.count("pwl(") == 8
