import numpy as np
import pytest

from benches import line_curve, line_deck
from benches.line_curve import HoldRead, Race
from benches.line_deck import Hold
from model import figures as model_figures

from fake_line import CAPTURE, PERIOD, ROTATOR_LEAD, VDD, curve, fake_run, square


# EDGES

def test_edges_follow_tap_by_tap_past_one_and_a_half_periods():
    holds = line_deck.schedule([(0, 20)])
    data, edges = fake_run(holds, delay_of=lambda code: 3.3e-9)
    launches, delays = line_curve.edge_delays(line_curve.tap_rises(data, VDD))
    assert launches[:3] == pytest.approx([1.3e-9, 3.3e-9, 5.3e-9], abs=1e-12)
    assert delays[:5] == pytest.approx([3.3e-9] * 5, abs=1e-12)
    # the last edges have not reached t9 when the run ends
    assert np.isnan(delays[-1])
    taps = [np.array([1e-9, 3e-9]), np.array([1.4e-9]), np.array([])]
    assert line_curve.follow(taps, 1e-9) is None
    assert line_curve.follow(taps[:2], 3e-9) is None
    assert line_curve.follow(taps[:2], 1e-9) == pytest.approx(1.4e-9)


def test_hold_delays_take_the_edges_launched_and_arrived_inside():
    launches = np.array([0.4e-9, 2.4e-9, 4.4e-9, 6.4e-9, 8.4e-9])
    delays = np.array([2.05e-9, 2.02e-9, 2.01e-9, 2.0e-9, np.nan])
    # 6.4 + 2.0 must reach t9 0.2 ns before the end
    assert line_curve.hold_delays(launches, delays, Hold(95, 2e-9, 8.65e-9)) == pytest.approx([2.02e-9, 2.01e-9, 2.0e-9])
    assert line_curve.hold_delays(launches, delays, Hold(95, 2e-9, 8.55e-9)) == pytest.approx([2.02e-9, 2.01e-9])


def test_live_taps_count_in_order_to_the_first_still_tap():
    rises = [np.array([1e-9, 3e-9])] * 5 + [np.array([1e-9])] + [np.array([1e-9, 3e-9])] * 3
    assert line_curve.live_taps(rises, 4.5e-9) == 5
    assert line_curve.live_taps(rises[:5] + rises[6:] + rises[:1], 4.5e-9) == 9
    # within one and a half periods of the end only
    assert line_curve.live_taps(rises, 3.5e-9) == 9


# SETTLING

def test_settled_closes_a_geometric_tail_either_way():
    for sign in (1, -1):
        delays = 2000e-12 + sign * 40e-12 * 0.45 ** np.arange(3)
        assert line_curve.settled(delays, 0.2) == pytest.approx(2000e-12, abs=1e-16)
        # two edges take the given ratio
        assert line_curve.settled(delays[:2], 0.45) == pytest.approx(2000e-12, abs=1e-16)
    # a tail that does not shrink takes the given ratio; one edge is taken as it is
    assert line_curve.settled([2000e-12, 2010e-12, 2019e-12], 0.5) == pytest.approx(2028e-12)
    assert line_curve.settled([2010e-12], 0.5) == 2010e-12
    with pytest.raises(ValueError):
        line_curve.settled([], 0.5)
    with pytest.raises(ValueError):
        line_curve.settled([2000e-12, 2010e-12], 1.0)


def test_tail_ratio_is_the_median_of_the_holds_that_fit_one():
    series = [2e-9 + 30e-12 * ratio ** np.arange(4) for ratio in (0.4, 0.5, 0.45)]
    # too small a change, too short, and from the operating point (8.5, 6.8 ps) give none
    series += [2e-9 + 0.5e-12 * 0.4 ** np.arange(3), np.array([2e-9, 2.01e-9]), np.array([1533.7, 1542.2, 1549.0]) * 1e-12]
    assert line_curve.tail_ratio(series) == pytest.approx(0.45)
    assert line_curve.tail_ratio(series[3:]) is None


def test_read_holds_settles_each_hold_and_finds_a_dead_one():
    holds = line_deck.schedule([(255, 8), (192, 8), (128, 8), (96, 8), (64, 8), (32, 8), (0, 12)])
    data, _ = fake_run(holds, dead_below=1, live=5)
    reads, ratio = line_curve.read_holds(data, holds, VDD)
    assert ratio == pytest.approx(0.45, abs=1e-3)
    for read in reads[:-1]:
        assert read.alive and read.live_tap == 9
        assert read.delay == pytest.approx(curve(read.code), abs=0.05e-12)
        assert len(read.delays) == 3
    assert not reads[-1].alive and reads[-1].live_tap == 5 and np.isnan(reads[-1].delay)


# PLACING THE FINE HOLDS

def reads_of(codes, delay_of=curve, dead=()):
    return [HoldRead(code, 0.0, 1.0, np.array([]), np.nan if code in dead else delay_of(code), 5 if code in dead else 9)
            for code in codes]


def test_crossing_estimate_follows_one_over_base_plus_code():
    coarse = [255, 192, 128, 96, 64, 32, 0]
    for lock in (95.4, 17.2, 230.6, 130.0):
        assert line_curve.crossing_estimate(reads_of(coarse, lambda code: curve(code, lock))) == pytest.approx(lock, abs=1e-6)
        assert line_curve.crossing_estimate(reads_of(coarse[::-1], lambda code: curve(code, lock))) == \
            pytest.approx(lock, abs=1e-6)
    # all short, all long, a dead code ignored
    assert line_curve.crossing_estimate(reads_of(coarse, lambda code: curve(code, -20))) == 0
    assert line_curve.crossing_estimate(reads_of(coarse, lambda code: curve(code, 300))) == 255
    assert line_curve.crossing_estimate(reads_of(coarse, dead=(0, 32))) == pytest.approx(95.4, abs=1e-6)
    with pytest.raises(ValueError):
        line_curve.crossing_estimate(reads_of([0, 32], dead=(0, 32)))


def test_fine_codes_lie_about_the_estimate_inside_the_range():
    assert line_curve.fine_codes(95.4) == [93, 94, 95, 96, 97]
    assert line_curve.fine_codes(95.6) == [94, 95, 96, 97, 98]
    assert line_curve.fine_codes(0.0) == [0, 1, 2, 3, 4]
    assert line_curve.fine_codes(255.0) == [251, 252, 253, 254, 255]


def test_hold_start_is_the_fine_hold_nearest_below():
    holds = line_deck.schedule([(93, 10), (94, 12), (95, 12), (96, 12), (97, 12)])
    assert line_curve.hold_start(holds, 95).code == 94
    assert line_curve.hold_start(holds, 100).code == 97
    assert line_curve.hold_start(holds, 93).code == 93
    assert line_curve.hold_start(holds[::-1], 80).code == 93


def test_fine_start_is_the_nearest_held_code_below():
    coarse = reads_of([255, 192, 128, 96, 64, 32, 0])
    assert line_curve.fine_start(coarse, [93, 94]).code == 64
    assert line_curve.fine_start(coarse[::-1], [96, 97]).code == 96
    assert line_curve.fine_start(coarse, [0, 1]).code == 0
    assert line_curve.fine_start(reads_of([255, 192]), [100, 101]).code == 192


# DETECTORS

def test_flip_is_the_highest_long_code_below_a_short_one():
    assert line_curve.flip({94: 1.0, 95: 1.0, 96: 0.0}) == 95
    assert line_curve.flip({96: 0.0, 95: 1.0, 94: 1.0}) == 95
    # half the reads long counts as long
    assert line_curve.flip({94: 1.0, 95: 0.5, 96: 0.0}) == 95
    assert line_curve.flip({94: 1.0, 95: 0.0, 96: 0.0}) == 94
    # no code above read, or no long code
    assert line_curve.flip({94: 1.0, 95: 1.0}) is None
    assert line_curve.flip({95: 0.0, 96: 0.0}) is None
    # two flips: the one nearer the middle of the codes read
    assert line_curve.flip({90: 1.0, 91: 0.0, 92: 1.0, 93: 1.0, 94: 1.0, 95: 0.0}) == 94


def test_next_codes_walk_towards_the_flip_within_the_limit():
    assert line_curve.next_codes({94: 1.0, 95: 1.0, 96: 0.0}, 95) == []
    # all long: up from the highest
    assert line_curve.next_codes({94: 1.0, 95: 1.0, 96: 1.0}, 95) == [97, 98, 99, 100]
    # all short: down from the lowest
    assert line_curve.next_codes({94: 0.0, 95: 0.0, 96: 0.0}, 95) == [93, 92, 91, 90]
    # a gap between a long code and a short one
    assert line_curve.next_codes({94: 0.0, 95: 0.0, 96: 0.0, 90: 1.0}, 95) == [91, 92, 93]
    # the limit and the range
    assert line_curve.next_codes({94: 1.0, 95: 1.0, 96: 1.0, 109: 1.0}, 95, limit=16) == [110, 111]
    assert line_curve.next_codes({94: 1.0, 95: 1.0, 96: 1.0, 111: 1.0}, 95, limit=16) == []
    assert line_curve.next_codes({253: 1.0, 254: 1.0, 255: 1.0}, 254) == []
    assert line_curve.next_codes({0: 0.0, 1: 0.0}, 1) == []
    with pytest.raises(ValueError):
        line_curve.next_codes({94: 0.0, 96: 1.0}, 95)



def test_split_parts_two_kinds_in_either_order():
    assert line_curve.split([1, 2, 5, 6], [False, False, True, True]) == (3.5, 0)
    assert line_curve.split([6, 1, 5, 2], [True, False, True, False]) == (3.5, 0)
    # one read against the rest: the cuts of fewest exceptions lie at 2.5 and 5.5
    assert line_curve.split([1, 2, 3, 5, 6, 7], [False, False, True, False, True, True]) == (4.0, 1)
    assert line_curve.split([7, 6, 5, 3, 2, 1], [True, True, False, True, False, False]) == (4.0, 1)
    assert line_curve.split([1, 2], [False, False]) == (None, 0)


def test_detector_reads_pair_each_race_with_its_reads():
    holds = line_deck.schedule([(98, 8), (97, 8), (96, 8), (95, 8), (94, 8), (93, 8)])
    data, edges = fake_run(holds, offset=1.5e-12)
    races = line_curve.detector_reads(data, line_curve.tap_rises(data, VDD), VDD)
    assert races[0].launch == pytest.approx(edges[0][0], abs=1e-15)
    assert races[0].delay == pytest.approx(edges[0][1], abs=0.1e-12)
    for race in races:
        assert race.margin == pytest.approx(PERIOD - race.delay, abs=0.1e-12)
        assert race.fine == (race.margin > 1.5e-12)
        assert race.coarse is False
    offset, misreads = line_curve.detector_offset(races)
    longs = [race.margin for race in races if not race.fine]
    shorts = [race.margin for race in races if race.fine]
    assert max(longs) < offset < min(shorts) and misreads == 0
    assert max(longs) < 1.5e-12 < min(shorts)


def races_in(hold, fines):
    """Races of edges launched every period from 1.3 ns into HOLD, each edge's pd_fine read as in FINES."""
    return [Race(hold.start + 1.3e-9 + index * PERIOD, hold.start + 3.2e-9 + index * PERIOD, 0.1e-9, fine, False)
            for index, fine in enumerate(fines)]


def test_long_share_reads_the_settled_races_only():
    hold = Hold(95, 10e-9, 20e-9)
    # four races end inside the hold; the first two are skipped, the fifth ends after it
    assert line_curve.long_share(races_in(hold, [True, True, False, False, True]), hold) == 1.0
    assert line_curve.long_share(races_in(hold, [False, False, True, True, False]), hold) == 0.0
    assert line_curve.long_share(races_in(hold, [True, True, True, False]), hold) == 0.5
    # an unsettled output is not a read
    assert line_curve.long_share(races_in(hold, [True, True, None, False]), hold) == 1.0
    earlier = races_in(Hold(94, 0.0, 10e-9), [False] * 4)
    assert line_curve.long_share(earlier + races_in(hold, [True, True, True, True]), hold) == 0.0
    with pytest.raises(ValueError):
        line_curve.long_share(races_in(hold, [True, True, True]), hold)
    with pytest.raises(ValueError):
        line_curve.long_share(races_in(hold, [True, True, None, None]), hold)
    # pd_coarse reads long when high
    coarse = [Race(race.launch, race.arrival, race.margin, True, long) for race, long
              in zip(races_in(hold, [True] * 4), [False, False, True, False])]
    assert line_curve.long_share(coarse, hold, detector="coarse") == 0.5


def test_read_margin_is_the_mean_over_the_counted_reads():
    hold = Hold(95, 10e-9, 20e-9)
    races = [Race(race.launch, race.arrival, margin, race.fine, False) for race, margin
             in zip(races_in(hold, [True, True, False, True]), [-9e-12, -5e-12, 1e-12, 3e-12])]
    assert line_curve.read_margin(races, hold) == pytest.approx(2e-12)
    # an unsettled output takes its margin out with it
    races[3] = Race(races[3].launch, races[3].arrival, 3e-12, None, False)
    assert line_curve.read_margin(races, hold) == pytest.approx(1e-12)
    with pytest.raises(ValueError):
        line_curve.read_margin(races[:3], hold)


def test_detector_offset_needs_reads_both_ways_near_a_tie():
    races = [Race(0.0, 2e-9, margin, margin > 0, False) for margin in (-3e-12, 4e-12, 60e-12)]
    assert line_curve.detector_offset(races) == (pytest.approx(0.5e-12), 0)
    # the read 600 ps from a tie lies outside the window, an unsettled read does not count
    assert line_curve.detector_offset(races + [Race(0.0, 2e-9, 600e-12, False, False),
                                               Race(0.0, 2e-9, 1e-12, None, False)]) == (pytest.approx(0.5e-12), 0)
    with pytest.raises(ValueError):
        line_curve.detector_offset(races[1:])
    with pytest.raises(ValueError):
        line_curve.detector_offset([])


def test_held_codes_narrow_the_offset_and_decide_where_they_differ():
    races = [Race(0.0, 2e-9, margin, margin > 0, False) for margin in (-3e-12, 4e-12)]
    # a code held at 1 ps under one period read long: the offset lies above 1 ps
    assert line_curve.detector_offset(races, [(1e-12, 1.0), (5.3e-12, 0.0)]) == (pytest.approx(2.5e-12), 0)
    assert line_curve.detector_offset(races, [(5.3e-12, 0.0), (1e-12, 0.5)]) == (pytest.approx(2.5e-12), 0)
    # both bounds, then a code held at -4 ps that read short: the races' bound gives way to the codes'
    assert line_curve.detector_offset(races, [(-1e-12, 0.0), (-5e-12, 1.0)]) == (pytest.approx(-2e-12), 0)
    assert line_curve.detector_offset(races, [(-4e-12, 0.0), (-5e-12, 1.0)]) == (pytest.approx(-4.5e-12), 0)
    # one side only
    assert line_curve.detector_offset(races, [(-5e-12, 0.0)]) == (pytest.approx(-5.1e-12), 0)
    assert line_curve.detector_offset(races, [(5e-12, 1.0)]) == (pytest.approx(5e-12), 0)
    # codes that cross each other leave the races to decide
    assert line_curve.detector_offset(races, [(3e-12, 1.0), (2e-12, 0.0)]) == (pytest.approx(0.5e-12), 0)


def test_coarse_excess_from_reads_either_side():
    holds = line_deck.schedule([(128, 8), (96, 8), (64, 8), (32, 8), (0, 12)])
    data, edges = fake_run(holds, excess=200e-12)
    races = line_curve.detector_reads(data, line_curve.tap_rises(data, VDD), VDD)
    excess, remark = line_curve.coarse_excess(races)
    longs = [race.delay for race in races if race.coarse]
    shorts = [race.delay for race in races if not race.coarse and race.delay > PERIOD]
    assert remark == "" and max(shorts) < PERIOD + excess < min(longs)
    assert max(shorts) < PERIOD + 200e-12 < min(longs)


def test_coarse_excess_where_the_reads_do_not_bound_it():
    def reads(pairs):
        return [Race(0.0, delay, PERIOD - delay, False, long) for delay, long in pairs]
    # no long read: the longest delay read
    assert line_curve.coarse_excess(reads([(2.05e-9, False), (2.3e-9, False)]))[0] == pytest.approx(300e-12)
    # long from under one period, as one seed's t5 high time gives: the model's least excess
    excess, remark = line_curve.coarse_excess(reads([(1.93e-9, False), (1.99e-9, True), (2.2e-9, True)]))
    assert excess == line_curve.LEAST_EXCESS and "-40.0 ps" in remark
    excess, remark = line_curve.coarse_excess(reads([(1.99e-9, True), (2.2e-9, True)]))
    assert excess == line_curve.LEAST_EXCESS and remark
    with pytest.raises(ValueError):
        line_curve.coarse_excess(reads([(0.9e-9, True), (2.1e-9, None)]))


def test_capture_delay_from_t1_to_the_capture_clock():
    holds = line_deck.schedule([(95, 12)])
    data, _ = fake_run(holds)
    rises = line_curve.tap_rises(data, VDD)
    assert line_curve.capture_delay(data, rises, VDD, 0.0, 12e-9) == pytest.approx(CAPTURE, abs=0.1e-12)
    with pytest.raises(ValueError):
        line_curve.capture_delay({**data, "capture": np.zeros_like(data["time"])}, rises, VDD, 0.0, 12e-9)


# TAPS

def test_measure_taps_gives_spacings_edges_and_duties():
    spacings = np.array([250, 250, 250, 250, 250, 250, 270, 230]) * 1e-12
    data, _ = fake_run(line_deck.schedule([(95, 12)]), spacings=spacings, delay_of=lambda code: 1770e-12 + 230e-12)
    waves = [data[tap] for tap in line_deck.TAPS]
    rows, measured, duties = line_curve.measure_taps(data["time"], waves, VDD, 3e-9)
    assert rows.shape == (2, 9)
    assert rows[0, 0] == pytest.approx(3.3e-9, abs=1e-12) and rows[1, 0] == pytest.approx(5.3e-9, abs=1e-12)
    assert measured == pytest.approx(spacings, abs=1e-12)
    assert duties == pytest.approx([0.5] * 8, abs=0.002)
    waves[4] = np.zeros_like(waves[4])
    with pytest.raises(ValueError):
        line_curve.measure_taps(data["time"], waves, VDD, 3e-9)


def test_last_periods_and_first_tap():
    data, _ = fake_run(line_deck.schedule([(95, 8), (94, 6)]))
    assert line_curve.last_periods_start(data, Hold(95, 0.0, 8e-9), VDD) == pytest.approx(3.3e-9, abs=1e-12)
    assert line_curve.last_periods_start(data, Hold(94, 8e-9, 14e-9), VDD) == pytest.approx(9.3e-9, abs=1e-12)
    with pytest.raises(ValueError):
        line_curve.last_periods_start(data, Hold(94, 8e-9, 12e-9), VDD)
    assert line_curve.first_tap(data, 9.3e-9, VDD) == pytest.approx(ROTATOR_LEAD, abs=1e-12)
    with pytest.raises(ValueError):
        line_curve.first_tap(data, 0.5e-9, VDD)


# CURVE AND DEAD CODES

def test_curve_points_take_the_fine_holds_over_the_coarse():
    coarse = reads_of([255, 128, 96, 0], dead=(0,))
    fine = [HoldRead(96, 0.0, 1.0, np.array([]), 1.99e-9, 9), HoldRead(95, 0.0, 1.0, np.array([]), 2.001e-9, 9)]
    codes, delays = line_curve.curve_points(coarse, fine)
    assert list(codes) == [95, 96, 128, 255]
    assert delays[:2] == pytest.approx([2.001e-9, 1.99e-9])


def test_dead_ranges_reach_to_the_nearest_live_codes():
    reads = reads_of([255, 192, 128, 96, 64, 32, 0], dead=(0,))
    assert line_curve.dead_ranges(reads) == [(0, 31, 5)]
    assert line_curve.dead_ranges(reads_of([255, 192, 128, 96, 64, 32, 0], dead=(0, 32, 128))) == \
        [(0, 63, 5), (97, 191, 5)]
    assert line_curve.dead_ranges(reads_of([255, 0], dead=(255,))) == [(1, 255, 5)]
    assert line_curve.dead_ranges(reads_of([255, 0])) == []


def test_high_times_of_the_whole_pulses_in_order():
    time = np.arange(0, 10e-9, 1e-12)
    wave = np.zeros_like(time)
    for start, width in ((0.5e-9, 0.9e-9), (2.5e-9, 0.7e-9), (4.5e-9, 1.1e-9), (6.5e-9, 0.6e-9), (9.6e-9, 0.5e-9)):
        wave[(time >= start) & (time < start + width)] = 1.8
    assert line_curve.high_times(time, wave, 1.8, 0, 6e-9) == pytest.approx([0.9e-9, 0.7e-9, 1.1e-9], abs=2e-12)
    # a pulse cut by the window's end does not count
    assert line_curve.high_times(time, wave, 1.8, 4e-9, 6.8e-9) == pytest.approx([1.1e-9], abs=2e-12)
    with pytest.raises(ValueError):
        line_curve.high_times(time, np.zeros_like(time), 1.8, 0, 10e-9)


def test_pulses_narrowing_at_the_end_are_not_steady():
    # seed 105 at ss -40 C, code 0, over the last periods of a hold of 12 ns
    assert not line_curve.steady_pulses([773e-12, 651e-12, 513e-12, 252e-12])
    assert line_curve.steady_pulses([960e-12, 963e-12, 959e-12])
    assert not line_curve.steady_pulses([959e-12, 937e-12])
    assert not line_curve.steady_pulses([959e-12])


def test_divider_errors_count_spans_without_eight_rises():
    time = np.arange(0, 80e-9, 1e-12)
    t9 = square(0.3e-9 + PERIOD * np.arange(40), time)
    # t9_div changes half a period after every eighth rise of t9
    phase = np.floor((time - 1.3e-9) / PERIOD) // 8
    t9_div = np.where((time >= 1.3e-9) & (phase % 2 == 1), 1.8, 0.0)
    assert line_curve.divider_errors({"time": time, "t9": t9, "t9_div": t9_div}, 1.8) == (3, 0)
    quarter = np.where((time >= 1.3e-9) & ((np.floor((time - 1.3e-9) / PERIOD) // 4) % 2 == 1), 1.8, 0.0)
    assert line_curve.divider_errors({"time": time, "t9": t9, "t9_div": quarter}, 1.8) == (8, 8)
    runt = t9.copy()
    runt[(time > 20e-9) & (time < 21.5e-9)] = 0.0
    assert line_curve.divider_errors({"time": time, "t9": runt, "t9_div": t9_div}, 1.8) == (3, 1)
    with pytest.raises(ValueError):
        line_curve.divider_errors({"time": time, "t9": t9, "t9_div": np.zeros_like(time)}, 1.8)
    with pytest.raises(KeyError):
        line_curve.divider_errors({"time": time, "t9": t9}, 1.8)


# FIGURES

RUN = model_figures.Run(command="delayline bench", corner="tt", temperature=-40.0, commit="abc1234", netlist="schematic")


def fine_run(holds, ratio, ratio_of_line=0.45, **options):
    data, _ = fake_run(holds, ratio=ratio_of_line, **options)
    reads, _ = line_curve.read_holds(data, holds, VDD, ratio)
    races = line_curve.detector_reads(data, line_curve.tap_rises(data, VDD), VDD)
    shares = {hold.code: line_curve.long_share(races, hold) for hold in holds}
    margins = {hold.code: line_curve.read_margin(races, hold) for hold in holds}
    return line_curve.FineRun(data, holds, reads, shares, margins, None)


def test_line_figures_of_a_known_line(tmp_path):
    spacings = np.array([249, 251, 250, 248, 252, 250, 251, 249]) * 1e-12
    options = {"offset": 1.5e-12, "excess": 150e-12, "spacings": spacings}
    coarse_holds = line_deck.schedule(line_curve.COARSE)
    coarse_data, _ = fake_run(coarse_holds, **options)
    coarse, ratio = line_curve.read_holds(coarse_data, coarse_holds, VDD)
    codes = line_curve.fine_codes(line_curve.crossing_estimate(coarse))
    assert codes == [93, 94, 95, 96, 97]
    fine_holds = line_deck.schedule([(codes[0], line_curve.FIRST_FINE_NS)] + [(code, line_curve.FINE_NS) for code in codes[1:]])
    run = fine_run(fine_holds, ratio, **options)
    # 95 is 1.0 ps over one period, 96 1.6 ps under it, past the offset of 1.5 ps
    assert run.shares == {93: 1.0, 94: 1.0, 95: 1.0, 96: 0.0, 97: 0.0}
    assert line_curve.flip(run.shares) == 95
    figures, misreads, remark = line_curve.line_figures(coarse_data, coarse, [run], ratio, VDD, RUN)
    assert list(figures.curve_codes) == [0, 32, 64, 93, 94, 95, 96, 97, 128, 192, 255]
    assert figures.curve_delays == pytest.approx([curve(code) for code in figures.curve_codes], abs=0.1e-12)
    assert figures.calibrated_code == 95
    assert figures.calibrated_delay == pytest.approx(curve(95), abs=0.1e-12)
    # the taps scale with the delay, and the wrap takes the rest of the period
    scaled = spacings[:7] * curve(95) / PERIOD
    assert figures.spacings == pytest.approx(list(scaled) + [PERIOD - scaled.sum()], abs=0.5e-12)
    assert figures.duties == pytest.approx([0.5] * 8, abs=0.002)
    assert figures.first_tap == pytest.approx(ROTATOR_LEAD, abs=0.1e-12)
    assert figures.settle == pytest.approx(-PERIOD / np.log(0.45), rel=0.01)
    assert figures.capture == pytest.approx(CAPTURE, abs=0.1e-12)
    # between the settled margins of 95 (-1.0 ps) and 96 (1.6 ps), and past the races' last long read
    assert -1.0e-12 < figures.detector_offset < 1.6e-12 and misreads == 0
    assert remark == "" and 100e-12 < figures.coarse_excess < 200e-12
    assert figures.dead == [] and figures.detector_noise == 0 and not figures.spacing_sigmas.any()
    # the figures read back as the model takes them
    path = tmp_path / "line.toml"
    model_figures.dump(figures, path)
    loaded = model_figures.load_delayline(path)
    assert loaded.calibrated_code == 95 and loaded.curve_delays == pytest.approx(figures.curve_delays, abs=1e-18)
    assert loaded.capture == pytest.approx(figures.capture, abs=1e-18)


def test_offset_follows_the_reads_of_a_hold_that_had_not_settled():
    options = {"offset": 1.5e-12, "excess": 150e-12}
    coarse_holds = line_deck.schedule(line_curve.COARSE)
    coarse_data, _ = fake_run(coarse_holds, **options)
    coarse, ratio = line_curve.read_holds(coarse_data, coarse_holds, VDD)
    # from code 64 a slow tail leaves 96 (3.3 ps short settled) still reading long at its last edges
    holds = line_deck.schedule([(64, 12), (96, line_curve.FIRST_FINE_NS), (97, 12), (98, 12)])
    run = fine_run(holds, ratio, ratio_of_line=0.6, **options)
    assert run.shares[96] == 1.0 and run.margins[96] < 1.5e-12 < PERIOD - run.reads[1].delay
    figures, _, _ = line_curve.line_figures(coarse_data, coarse, [run], ratio, VDD, RUN)
    # between the reads either side of the tie (1.3 and 2.1 ps), not the settled 3.3 ps
    assert 1.2e-12 < figures.detector_offset < 2.1e-12


def test_line_figures_take_the_taps_and_reads_of_every_fine_run():
    options = {"offset": 12e-12, "excess": 150e-12}
    coarse_holds = line_deck.schedule(line_curve.COARSE)
    coarse_data, _ = fake_run(coarse_holds, **options)
    coarse, ratio = line_curve.read_holds(coarse_data, coarse_holds, VDD)
    first = fine_run(line_deck.schedule([(93, line_curve.FIRST_FINE_NS)] + [(code, 12) for code in range(94, 98)]),
                     ratio, **options)
    # an offset of 12 ps: every code of the first run reads long, and the next run finds the flip
    assert set(first.shares.values()) == {1.0}
    more = line_curve.next_codes(first.shares, 95)
    assert more == [98, 99, 100, 101]
    second = fine_run(line_deck.schedule([(code, 12) for code in more]), ratio, delay_of=curve, **options)
    assert line_curve.flip({**first.shares, **second.shares}) == 97
    figures, _, _ = line_curve.line_figures(coarse_data, coarse, [first, second], ratio, VDD, RUN)
    assert 98 in figures.curve_codes and 101 in figures.curve_codes
    # the model reads 97 long and 98 short as the detectors did
    margins = {code: PERIOD - curve(code) for code in (97, 98)}
    assert margins[97] < figures.detector_offset < margins[98]


def test_describe_names_the_bench_and_condition(tmp_path):
    folder = tmp_path / "spec" / "delayline" / "tt_temp_-40.0"
    folder.mkdir(parents=True)
    ctx = type("Context", (), {"dir": folder, "corner": "tt", "temp": -40.0})()
    run = line_curve.describe(ctx, "seed101")
    assert run.corner == "tt" and run.temperature == -40.0 and run.netlist == "schematic"
    assert run.command.startswith("delayline bench at tt -40 C") and "seed101" in run.command
    assert run.commit
