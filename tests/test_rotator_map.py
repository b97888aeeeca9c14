import pytest

from model.rotator_map import CODES, UNITS, ideal_phase_deg, rotator_map


def units_on(code):
    sa, sb, w = rotator_map(code)
    return UNITS - sum(w), sum(w)


def test_phase_walks_up_one_step_per_code():
    phases = [ideal_phase_deg(code) for code in range(CODES)]
    assert phases[0] == 0
    steps = [(phases[(c + 1) % CODES] - phases[c]) % 360 for c in range(CODES)]
    assert steps == pytest.approx([360 / CODES] * CODES)


def test_octant_ends():
    assert rotator_map(0) == ([1, 0, 0, 0], [1, 0, 0, 0], [0] * UNITS)
    assert ideal_phase_deg(13) == pytest.approx(45)
    assert rotator_map(13)[2] == [1] * UNITS
    assert ideal_phase_deg(26) == pytest.approx(90)
    assert rotator_map(26)[0] == [0, 1, 0, 0]
    assert ideal_phase_deg(103) == pytest.approx(360 - 360 / 104)


def test_wraps_to_zero():
    assert (ideal_phase_deg(103) + 360 / CODES) % 360 == pytest.approx(0)
    with pytest.raises(ValueError):
        rotator_map(CODES)
    with pytest.raises(ValueError):
        rotator_map(-1)
    with pytest.raises(TypeError):
        rotator_map(1.0)
    with pytest.raises(TypeError):
        rotator_map("3")


def test_selects_are_one_hot():
    for code in range(CODES):
        sa, sb, w = rotator_map(code)
        assert sorted(sa) == [0, 0, 0, 1]
        assert sorted(sb) == [0, 0, 0, 1]
        assert len(w) == UNITS


def test_select_changes_only_on_an_empty_side():
    changes = 0
    for code in range(CODES):
        following = (code + 1) % CODES
        sa, sb, _ = rotator_map(code)
        sa_next, sb_next, _ = rotator_map(following)
        a_now, b_now = units_on(code)
        a_next, b_next = units_on(following)
        if sa != sa_next:
            changes += 1
            assert 0 in (a_now, a_next)
            assert following % UNITS == 0 and a_next == 0
        if sb != sb_next:
            changes += 1
            assert 0 in (b_now, b_next)
            assert following % UNITS == 0 and b_next == 0
    assert changes == 8


def test_weights_are_thermometer_and_move_one_unit():
    for code in range(CODES):
        w = rotator_map(code)[2]
        count = sum(w)
        assert w == [1] * count + [0] * (UNITS - count)
        w_next = rotator_map((code + 1) % CODES)[2]
        assert abs(sum(w_next) - count) == 1
