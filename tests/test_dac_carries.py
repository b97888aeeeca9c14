import pytest

from benches.spice import SimulationError
from tools import dac_carries
from tools.dac_carries import SUM, WEIGHTS, source

UNIT = 1.5e-6
GM_PER_AMP = 5.0
VT = 0.62


def points(codes, offsets=None):
    """Operating points of an ideal DAC whose weights carry UNIT a unit, except for the threshold
    OFFSETS (V) of some weights, each moving its current by -gm times the offset."""
    offsets = offsets or {}
    result = {}
    for code in codes:
        point = {"v(xdl.sum)": 0.7, "v(xdl.ref)": 0.98}
        total = 0.0
        for weight, units in WEIGHTS.items():
            gm = GM_PER_AMP * units * UNIT
            current = units * UNIT - gm * offsets.get(weight, 0.0)
            point[source(weight, "id").lower()] = current
            point[source(weight, "gm").lower()] = gm
            point[source(weight, "vth").lower()] = VT + offsets.get(weight, 0.0)
            if dac_carries.weight_on(weight, code):
                total += current
        # ngspice gives the PMOS diode's current as it flows
        point[SUM.lower()] = -total
        result[code] = point
    return result


def test_weights_follow_the_code():
    assert dac_carries.switched(15) == [("bit0", -1), ("bit1", -1), ("bit2", -1), ("bit3", -1), ("segment1", 1)]
    assert dac_carries.switched_units(15) == 31
    assert dac_carries.switched_units(23) == 15
    assert dac_carries.switched(0) == [("bit0", 1)]
    assert dac_carries.switched(254) == [("bit0", 1)]
    assert dac_carries.weight_on("segment15", 255) and not dac_carries.weight_on("segment15", 239)
    with pytest.raises(ValueError):
        dac_carries.switched(255)


def test_a_long_segment_steps_long_by_its_share_of_the_mean_step():
    codes = [0, 15, 16, 17, 255]
    nominal = points(codes)
    # segment1 carries 3 % more: its 16 units add 0.48 unit to the carry from 15 to 16
    seed = points(codes, {"segment1": -0.03 / GM_PER_AMP})
    mean = (sum(WEIGHTS.values()) * UNIT + 0.48 * UNIT - 160 * UNIT) / 255
    total, offsets = dac_carries.step(seed, nominal, 15)
    assert total == pytest.approx((16 * 1.03 - 15) * UNIT / mean - 1, rel=1e-9)
    assert offsets == pytest.approx(0.48 * UNIT / mean, rel=1e-9)
    # the step after it switches bit0 alone, one unit
    assert dac_carries.step(seed, nominal, 16)[0] == pytest.approx(UNIT / mean - 1, rel=1e-9)
    assert dac_carries.step(nominal, nominal, 15) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_a_long_binary_bit_steps_short_at_the_carry_it_leaves():
    codes = [0, 7, 8, 255]
    nominal = points(codes)
    seed = points(codes, {"bit2": -0.10 / GM_PER_AMP})
    total, offsets = dac_carries.step(seed, nominal, 7)
    # bit2's 4 units at 10 % leave with the carry from 7 to 8
    assert offsets < 0 and total < 0
    assert offsets * dac_carries.lsb(seed) == pytest.approx(-0.4 * UNIT, rel=1e-9)


def test_unit_spread_and_worst_in_either_order():
    errors = [(15, 0.31), (16, -0.02), (23, 0.15)]
    assert dac_carries.unit_spread(errors) == pytest.approx(((0.31 ** 2 / 31 + 0.02 ** 2 + 0.15 ** 2 / 15) / 3) ** 0.5)
    assert dac_carries.worst(errors) == (15, 0.31)
    assert dac_carries.worst(errors[::-1]) == (15, 0.31)
    with pytest.raises(ValueError):
        dac_carries.unit_spread([])


def test_steps_need_their_codes_and_the_range_ends():
    nominal = points([0, 15, 16, 255])
    with pytest.raises(ValueError):
        dac_carries.step(nominal, nominal, 16)
    with pytest.raises(ValueError):
        dac_carries.lsb({code: point for code, point in nominal.items() if code != 255})


LINE_CELL = """.subckt delayline clk_rot t1 t2 t3 t4 t5 t6 t7 t8 code0 code1 code2 code3 code4 code5 code6 code7 pd_fine pd_coarse
+ t9_div vdd vss
xout ref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=116 l=1
xref_diode ref ref ref vdd vss vss delayline_dac_weight units=128
xbase sum spill ref vdd vss vss delayline_dac_weight units=160
xsum_diode sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=258 l=0.5
xstage1 clk_rot tap1 tapb1 vbp vbn vdd vss delayline_stage
.ends delayline
"""


def test_the_dac_cell_stops_before_the_first_stage():
    cell = dac_carries.dac_cell(LINE_CELL)
    assert cell.startswith(".subckt delayline_dac_alone code0 code1")
    assert "xsum_diode" in cell and "xstage1" not in cell and "t9_div" not in cell
    with pytest.raises(SimulationError):
        dac_carries.dac_cell(LINE_CELL.replace("xstage1", "xother1"))
    with pytest.raises(SimulationError):
        dac_carries.dac_cell(LINE_CELL.replace("xbase", "xbasis"))
    with pytest.raises(SimulationError):
        dac_carries.dac_cell(LINE_CELL.replace(".subckt delayline ", ".subckt delayline_other "))


def log(codes, skip=None):
    lines = ["Circuit: * dac"]
    for code in codes:
        lines.append(f"code {code}")
        lines += [f"{name} = 1.0e-06" for name in dac_carries.vectors() if name != skip]
    return "\n".join(lines) + "\n"


def test_the_log_is_read_by_code_and_a_gap_fails():
    read = dac_carries.parse(log([0, 255]), [0, 255])
    assert read[255][SUM.lower()] == pytest.approx(1e-6)
    with pytest.raises(SimulationError):
        dac_carries.parse(log([0]), [0, 255])
    with pytest.raises(SimulationError):
        dac_carries.parse(log([0, 255], skip=source("segment3", "vth")), [0, 255])
    with pytest.raises(SimulationError):
        dac_carries.parse(log([0]).replace("= 1.0e-06", "= nan?", 1), [0])


def test_the_deck_sets_each_code_before_its_operating_point():
    body = dac_carries.deck_body(LINE_CELL, [0, 23], 1.89, "points.txt")
    lines = body.splitlines()
    first = lines.index("echo code 23 >> points.txt")
    # 23 sets bits 0, 1, 2 and 4
    assert [line for line in lines[:first] if line.startswith("alter")][-8:] == [
        f"alter vcode{bit} dc={1.89 if bit in (0, 1, 2, 4) else 0}" for bit in range(8)]
    assert lines[first - 1] == "op"
    assert f"print {SUM} >> points.txt" in lines[first:]
    assert "xstage1" not in body


def test_headroom_is_the_least_over_the_codes_in_either_order():
    first = {source("base", "vds").lower(): 0.72, source("base", "vdsat").lower(): 0.33}
    second = {source("base", "vds").lower(): 0.46, source("base", "vdsat").lower(): 0.34}
    assert dac_carries.headroom({0: first, 255: second}) == pytest.approx(0.12)
    assert dac_carries.headroom({0: second, 255: first}) == pytest.approx(0.12)
    with pytest.raises(KeyError):
        dac_carries.headroom({0: {source("base", "vds").lower(): 0.5}})


def test_a_run_folder_without_its_netlist_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.89\n")
    assert dac_carries.main([str(tmp_path), "--out", str(tmp_path / "out")]) == 1
