import numpy as np
import pytest

from benches.logic_bench import typical as bench_figures
from model import figures, ideal, speed, supply
from model.clock import PERIOD, ControlError, pack
from model.core import Case, Core
from model.rotator_map import CODES, rotator_map
from model.transmitter import Link

STEP = PERIOD / CODES
WORD = 4 * PERIOD
# Ideal figures: tap 1 of period m rises at 100 + 300 + 320 ps + code * T / 104 + m T, and bit i's
# eye centre lies 1.3 ns after its launch at 1 ns + i UI, so code 4 samples 3.08 ps early.
CENTRED = 4
EARLY = 720e-12 + CENTRED * STEP - 2.3e-9 + 3 * 500e-12


def quiet(**link):
    return Case(link=Link(rj_rms=0.0, **link), supply_noise=False)


def run(core, words, code=CENTRED, dl_code=128, long=1):
    """Step every case WORDS times at fixed controls; the Words."""
    sa, sb, w = (pack(part) for part in rotator_map(code))
    count = core.count
    return [core.step(np.full(count, sa), np.full(count, sb), np.full(count, w), np.full(count, dl_code),
                      np.full(count, long)) for _ in range(words)]


def step(core, code, dl_code=128, long=1):
    return run(core, 1, code, dl_code, long)[0]


def data(words, case=0):
    """Valid data samples of one case over WORDS: decisions, bit indices, line and pattern bits."""
    decided, bit, line, sent = [], [], [], []
    for word in words:
        keep = word.valid[case]
        decided.append(word.samples[case][:, [0, 2, 4, 6]].reshape(16)[keep])
        bit.append(word.bit[case][keep])
        line.append(word.line[case][keep])
        sent.append(word.sent[case][keep])
    return [np.concatenate(part) for part in (decided, bit, line, sent)]


def test_clean_channel_decides_every_bit_at_the_expected_phase():
    core = Core(ideal.ideal(), [quiet(), quiet(pattern=31, seed=77)])
    words = run(core, 60)
    for case in (0, 1):
        decided, bit, line, _ = data(words, case)
        assert np.array_equal(decided, line)
        assert np.array_equal(np.diff(bit), np.ones(bit.size - 1))
        assert bit.size > 900
    assert np.allclose(words[-1].phase, EARLY, atol=1e-15)
    assert EARLY == pytest.approx(-3.077e-12, abs=1e-15)


def test_offset_of_300_ppm_drifts_an_eighth_of_a_step_a_word():
    core = Core(ideal.ideal(), [quiet(ppm=300), quiet(ppm=-300)])
    words = run(core, 80)
    for case, sign in ((0, 1), (1, -1)):
        phase = np.array([word.phase[case].mean() for word in words])
        slope = np.polyfit(np.arange(phase.size), phase, 1)[0]
        # 16 UI a word of 300 ppm, in steps of T / 104
        expected = sign * 16 * 300e-6 * 500e-12 / (1 + sign * 300e-6) / STEP
        assert slope / STEP == pytest.approx(expected, rel=1e-3)
        assert abs(expected) == pytest.approx(0.1248, abs=1e-4)


@pytest.mark.parametrize("first, second, move", [(103, 0, STEP), (0, 103, -STEP), (50, 51, STEP)])
def test_rotator_phase_is_unwrapped_over_the_code_wrap(first, second, move):
    core = Core(ideal.ideal(), [quiet()])
    before = run(core, 3, first)[-1]
    after = step(core, second)
    later = step(core, second)
    # the first period of a word still runs on the word before's controls
    assert after.times[0, 0, 0] - before.times[0, 0, 0] == pytest.approx(WORD, abs=1e-16)
    assert after.times[0, 1, 0] - before.times[0, 1, 0] == pytest.approx(WORD + move, abs=1e-16)
    assert later.times[0, 0, 0] - after.times[0, 0, 0] == pytest.approx(WORD + move, abs=1e-16)


def test_no_bit_is_lost_or_repeated_as_the_code_wraps():
    core = Core(ideal.ideal(), [quiet(ppm=300)])
    words = []
    # a faster transmitter leaves the clock late, so it steps down, over 0 -> 103
    code = CENTRED
    for index in range(240):
        if index % 8 == 7:
            code = (code - 1) % CODES
        words.append(step(core, code))
    decided, bit, line, _ = data(words)
    assert np.array_equal(decided, line)
    assert np.array_equal(np.diff(bit), np.ones(bit.size - 1))
    assert code > 70


def test_planted_errors_land_on_the_stated_bits():
    errors = [40, 41, 300, 633]
    core = Core(ideal.ideal(), [quiet(errors=errors), quiet()])
    words = run(core, 45)
    decided, bit, line, sent = data(words, 0)
    assert np.array_equal(decided, line)
    assert bit[decided != sent].tolist() == errors
    decided, bit, line, sent = data(words, 1)
    assert np.array_equal(decided, sent)


def test_a_sampler_with_a_large_offset_flips_its_ones():
    core = Core(ideal.ideal(), [quiet()])
    core.offset[0] = 0.0
    core.offset[0, 2] = 0.3  # t3
    words = run(core, 20)
    for word in words:
        line = word.line[0].reshape(4, 4)
        assert not word.samples[0, :, 2].any()
        assert np.array_equal(word.samples[0, :, [0, 4, 6]].T, line[:, [0, 2, 3]])
    assert sum(word.line[0].reshape(4, 4)[:, 1].sum() for word in words) > 10


def test_demux_words_carry_sampler_k_of_period_p_in_bit_8p_plus_k_minus_1():
    core = Core(ideal.ideal(), [quiet(), quiet(pattern=31)])
    for word in run(core, 5):
        for half in range(2):
            for period in range(2):
                for tap in range(8):
                    bit = (word.d250[:, half] >> (8 * period + tap)) & 1
                    assert np.array_equal(bit, word.samples[:, 2 * half + period, tap])


def test_a_line_dead_below_t8_stops_clk250_and_holds_the_demux():
    line = ideal.delayline(dead=[(0, 40, 6), (41, 45, 8)])
    core = Core(ideal.ideal(delayline=line), [quiet()])
    alive = run(core, 8, dl_code=127)
    assert all(word.clk250[0] for word in alive)
    assert [bool(word.t9_div[0]) for word in alive] == [False, True, True, False, False, True, True, False]
    assert all(word.pd_fine[0] == 0 for word in alive)

    stopped = run(core, 6, dl_code=20)
    # the first word still has one period on the live code
    assert not any(word.clk250[0] for word in stopped)
    assert all(word.d250[0].tolist() == alive[-1].d250[0].tolist() for word in stopped)
    assert not any(word.pd_fine[0] or word.pd_coarse[0] for word in stopped)
    assert not any(word.valid[0].any() for word in stopped)

    # the word that leaves the dead region still has its first period dead, in the other order
    back = run(core, 2, dl_code=127)
    assert [bool(word.clk250[0]) for word in back] == [False, True]

    t9_only = run(core, 6, dl_code=43)
    assert all(word.clk250[0] for word in t9_only)
    assert len({bool(word.t9_div[0]) for word in t9_only[1:]}) == 1
    assert not any(word.pd_fine[0] or word.pd_coarse[0] for word in t9_only)


def test_detectors_read_short_above_the_lock_code_and_long_below():
    core = Core(ideal.ideal(), [quiet(), quiet(), quiet()])
    sa, sb, w = (pack(part) for part in rotator_map(CENTRED))
    codes = np.array([127, 129, 40])  # 2.005 ns, 1.995 ns, and 2.44 ns, past T + 400 ps
    for _ in range(40):
        word = core.step(np.full(3, sa), np.full(3, sb), np.full(3, w), codes, np.ones(3))
    assert word.pd_fine.tolist() == [False, True, False]
    assert word.pd_coarse.tolist() == [False, False, True]


def test_delay_line_settles_with_its_time_constant_after_a_code_step():
    core = Core(ideal.ideal(), [quiet()])
    run(core, 20)
    word = step(core, CENTRED, dl_code=138)
    delays = (word.times[0, :, 7] - word.times[0, :, 0]) * 8 / 7
    retain = np.exp(-PERIOD / 8e-9)
    target, start = 2e-9 - 10 * 5e-12, 2e-9
    expected = [start] + [target + (start - target) * retain ** j for j in range(1, 4)]
    assert np.allclose(delays, expected, rtol=0, atol=1e-16)


def test_ctle_mode_switches_the_tables_after_the_lag():
    pulses = ideal.pulses()
    pulses.pulses[("long", "short")] = figures.Pulse("long", "short", ideal.STEP, ideal.trapezoid(amplitude=0.2), -0.1)
    core = Core(ideal.ideal(pulse=pulses), [quiet()])
    before = run(core, 3, long=1)[-1]
    after = step(core, CENTRED, long=0)
    data_inputs = np.abs(after.inputs[0][:, [0, 2, 4, 6]])
    assert np.allclose(np.abs(before.inputs[0][:, [0, 2, 4, 6]]), 0.2, atol=1e-3)
    assert np.allclose(data_inputs[0], 0.2, atol=1e-3)
    assert np.allclose(data_inputs[1:], 0.1, atol=1e-3)


def test_cases_do_not_depend_on_their_neighbours_in_the_batch():
    case = Case(link=Link(pattern=31, seed=99, ppm=120, sj_uipp=0.3, jitter_seed=5), sampler_seed=4,
                mismatch_seed=6, noise_seed=8, supply_seed=3)
    figures_with_noise = ideal.ideal(supply=ideal.supply(0.5e-12 / 1e-3), delayline=ideal.delayline(sigma=3e-12))
    alone = run(Core(figures_with_noise, [case]), 30)
    together = run(Core(figures_with_noise, [quiet(), case, quiet(ppm=-300)]), 30)
    for one, many in zip(alone, together):
        assert np.array_equal(one.times[0], many.times[1])
        assert np.array_equal(one.inputs[0], many.inputs[1])
        assert np.array_equal(one.d250[0], many.d250[1])


def test_supply_noise_moves_the_edges_by_its_shift_per_volt():
    per_volt = 1e-12 / 1e-3
    shifted = Core(ideal.ideal(supply=ideal.supply(per_volt)), [Case(link=Link(rj_rms=0.0), supply_seed=2)])
    still = Core(ideal.ideal(), [Case(link=Link(rj_rms=0.0), supply_seed=2)])
    rail = supply.Neighbours([2])
    moved = []
    for a, b in zip(run(shifted, 200), run(still, 200)):
        expected = rail.at(b.times.reshape(1, -1)) * per_volt
        assert np.allclose((a.times - b.times).reshape(1, -1), expected, rtol=0, atol=1e-18)
        moved.append(expected)
    # a few mV of ripple at 1 ps a mV
    assert 1e-12 < np.std(moved) < 10e-12


def test_bad_controls_fail():
    core = Core(ideal.ideal(), [quiet()])
    sa, sb, w = (np.array([pack(part)]) for part in rotator_map(0))
    with pytest.raises(ControlError):
        core.step(sa, sb, w, np.array([256]), np.array([1]))
    with pytest.raises(ControlError):
        core.step(sa, sb, w, np.array([12]), np.array([2]))
    with pytest.raises(ControlError):
        core.step(sa, np.array([0b0100]), w | 1, np.array([12]), np.array([1]))


def test_speed_measure_reports_per_bit_and_per_word():
    cpu, per_mbit, per_word = speed.measure(words=20, count=2, loaded=ideal.ideal())
    assert cpu > 0
    assert per_mbit == pytest.approx(cpu / (20 * 16 * 2) * 1e6)
    assert per_word == pytest.approx(cpu / 20)


def test_each_case_may_have_a_delay_line_of_its_own():
    short = ideal.delayline(delays=(2.44e-9, 1.165e-9))  # one period at code 88, 40 codes below the default's
    dead = ideal.delayline(dead=[(0, 255, 8)])
    core = Core(ideal.ideal(), [quiet(), Case(link=Link(rj_rms=0.0), supply_noise=False, delayline=short),
                                Case(link=Link(rj_rms=0.0), supply_noise=False, delayline=dead)])
    sa, sb, w = (pack(part) for part in rotator_map(CENTRED))
    words = [core.step(np.full(3, sa), np.full(3, sb), np.full(3, w), np.full(3, 108), np.ones(3)) for _ in range(40)]
    # code 108 is 100 ps long on the default line and 100 ps short on the other, and t9 is dead on the third
    assert words[-1].pd_fine.tolist() == [False, True, False]
    delays = (words[-1].times[:, -1, 7] - words[-1].times[:, -1, 0]) * 8 / 7
    assert delays[0] == pytest.approx(2e-9 + 100e-12, abs=0.1e-12)
    assert delays[1] == pytest.approx(2e-9 - 100e-12, abs=0.1e-12)
    toggles = np.array([word.t9_div for word in words[20:]])
    assert all(word.clk250.all() for word in words)
    assert toggles[:, 0].any() and not toggles[:, 0].all() and not toggles[:, 2].any()


def test_a_case_without_a_line_of_its_own_matches_the_figures_line():
    line = ideal.delayline(sigma=2e-12, detector_noise=1e-12)
    shared = run(Core(ideal.ideal(delayline=line), [quiet()]), 20, dl_code=120)
    own = run(Core(ideal.ideal(), [Case(link=Link(rj_rms=0.0), supply_noise=False, delayline=line)]), 20, dl_code=120)
    for a, b in zip(shared, own):
        assert np.array_equal(a.times, b.times)
        assert np.array_equal(a.pd_fine, b.pd_fine)


def test_the_cdrs_own_error_leaves_out_jitter_supply_and_tap_mismatch():
    typical = bench_figures.load()
    sj = dict(ppm=300, sj_uipp=0.3, sj_phase=1.1)
    noisy = Case(link=Link(rj_rms=2e-12, **sj), supply_noise=True, mismatch_seed=5)
    quiet_case = Case(link=Link(rj_rms=0.0, **sj), supply_noise=False, tap_mismatch=False)
    core = Core(typical, [noisy, quiet_case])
    words = run(core, 40, code=0, dl_code=typical.delayline.calibrated_code)
    for word in words[4:]:
        keep = word.valid[0] & word.valid[1]
        # the quiet case's phase is its own error, and the noisy case's own error is the quiet one's
        assert np.allclose(word.track[1][keep], word.phase[1][keep], atol=1e-16)
        assert np.allclose(word.track[0][keep], word.track[1][keep], atol=1e-16)
    spread = np.concatenate([(word.phase[0] - word.track[0])[word.valid[0]] for word in words[4:]])
    # 2 ps of random jitter, up to a few ps of tap mismatch and the supply's shift remain in the phase
    assert 1e-12 < np.std(spread) < 10e-12


def test_sinusoidal_jitter_stays_in_the_cdrs_own_error():
    case = quiet(sj_uipp=0.3, sj_hz=1e6)
    core = Core(ideal.ideal(), [case])
    words = run(core, 130)
    track = np.concatenate([word.track[0][word.valid[0]] for word in words])
    # 0.3 UIpp is 150 ps peak to peak, and 130 words reach past a quarter of its 1 us period
    assert track.max() - track.min() > 100e-12
    assert np.allclose(np.concatenate([word.phase[0][word.valid[0]] for word in words]), track, atol=1e-16)
