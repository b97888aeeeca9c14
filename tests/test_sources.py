import re
from pathlib import Path

import numpy as np
import pytest

from benches import sources


def crossing(points, level):
    times, values = np.array(points).T
    for index in range(1, len(values)):
        low, high = sorted((values[index - 1], values[index]))
        if low < level < high:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise AssertionError("no crossing")


def test_edges_are_50_ps_from_20_to_80_percent_centred_on_the_boundary():
    points = sources.nrz([0, 0, 1, 1], start=1e-9)
    assert crossing(points, 0.6) - crossing(points, -0.6) == pytest.approx(50e-12)
    assert crossing(points, 0.0) == pytest.approx(2e-9)
    falling = sources.nrz([1, 0], start=0.0)
    assert crossing(falling, 0.0) == pytest.approx(500e-12)
    assert falling[0] == (0.0, 1.0) and falling[-1][1] == -1.0


def test_transmitter_levels_polarity_and_impedance():
    text = sources.transmitter("tx", [0, 1, 0], "padp", "padn", start=1e-9)
    lines = text.splitlines()
    assert lines[0].startswith("vtxp tx_sp 0 pwl(0.0000p 0.7 ")
    assert lines[1].startswith("vtxn tx_sn 0 pwl(0.0000p 1.5 ")
    assert " 1.5 " in lines[0] and lines[0].endswith(" 0.7)")
    assert lines[2] == "rtxp tx_sp padp 50" and lines[3] == "rtxn tx_sn padn 50"


def test_pwl_times_keep_femtoseconds_late_in_a_long_run():
    points = sources.nrz([0, 1] * 400, start=0.0)
    assert "399541.6667p" in sources.pwl(points)


def test_bad_bits_and_early_edges_raise():
    with pytest.raises(ValueError):
        sources.nrz([0, 2, 1], start=0.0)
    with pytest.raises(ValueError):
        sources.nrz([], start=0.0)
    with pytest.raises(ValueError):
        sources.nrz([0, 1], start=-0.48e-9)


def test_channel_bench_pulse_is_the_transmitter_wave():
    deck = (Path(__file__).resolve().parent.parent / "benches/channel.sp").read_text()
    for line in sources.transmitter("long", [0, 0, 0, 0, 1, 0, 0, 0], "long_inp", "long_inn", start=0.0).splitlines()[:2]:
        name, plus, minus, wave = line.split(" ", 3)
        corners = [float(word.rstrip("p")) * (1e-12 if word.endswith("p") else 1) for word in wave[4:-1].split()]
        match = re.search(rf"(?m)^{name} {plus} {minus} pwl\(([^)]*)\)", deck)
        assert match, name
        assert [float(word.rstrip("p")) * (1e-12 if word.endswith("p") else 1) for word in match[1].split()] == pytest.approx(corners, abs=1e-16)
