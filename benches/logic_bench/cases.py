import dataclasses
import math
import os

import numpy as np

from benches.logic_bench import curves
from benches.logic_bench import typical as typical_figures
from model.clock import DL_CODES
from model.core import Case
from model.transmitter import Link

# Registers and their fields (Lane logic, Registers)
CONTROL, WALK, COMMAND, STATUS, CODES, MODE, PRBS_ERRORS, WATCHDOG, CAL, FLOOR, FREQUENCY, ELAPSED = range(12)
START, MODE_FORCE, MODE_LONG, K_FORCE = 1, 1 << 1, 1 << 2, 1 << 3
PRBS31, PRBS_FAIL, TRIM_OFF, LOOPBACK, WALK_ON = 1 << 6, 1 << 7, 1 << 8, 1 << 9, 1 << 10
RESET_STATE, DL_CAL, MODE_STATE, LOCK, PRBS_CHECK, READY, FAIL = range(7)
NO_FAIL, CAL_FAIL, NO_EYE, MODE_TIME, LOCK_TIME, PRBS_MISMATCH = range(6)
CAL_TIMED_OUT, RANGE_HIGH, RANGE_LOW, FLOOR_FAIL, COARSE, BRACKET = range(1, 7)

# Time-outs of the RTL and the two shortened in the bench (logic_bench_top.sv)
CAL_TIMEOUT, MODE_TIMEOUT, LOCK_TIMEOUT = 1250, 2500, 2500
CAL_SHORT_TIMEOUT, MODE_SHORT_TIMEOUT = 150, 400
# A MODE time-out after the board trace's long mode has been scored and before its short mode's scan ends
MODE_SECOND_TIMEOUT = 1000

SJ = {"sj_uipp": 0.3, "sj_hz": 1e6}
LOCK_CODES = (0, 13, 27, 40, 53, 66, 79, 92, 101)
PLANT_FIRST, PLANT_SPACING, PLANT_COUNT = 16000, 997, 50
BRINGUP = ("bringup_board", "bringup_package", "ppm_plus300_board", "ppm_minus300_board", "ppm_plus300_package",
           "ppm_minus300_package")
# The seed offset at which the package route at +300 ppm came up in long mode before the scan's visits were spread
SEED_46 = 46
# The seed at which the board trace came up in short mode while MODE judged the crossings' width alone
SEED_189 = 189
# Eight-stage delay of the drift case, as a factor on its curve: (words after READY, factor), linear between
DRIFT = ((100, 1.0), (400, 0.994), (900, 0.994), (1300, 1.006))
SPARSE = [0] * 8 + [1] * 8  # a transition every eight bits: the loop locks and no scan visit sees enough
SWEEP_READY_WORDS = 32
# The start-up bench puts the delay line's reference currents within 0.5 % of their operating point 424 to 800 ns
# after the supply reaches 95 %, and reset may be released then. The starve current is taken to rise as
# 1 - exp(-t / tau) from reset release with its 0.5 % reached at the slow end.
STARVE_TAU = 800e-9 / math.log(200)


def k_value(k):
    return K_FORCE | (k << 4)


@dataclasses.dataclass
class BenchCase:
    name: str
    core: Case
    control: int = None  # CONTROL written with start = 0 and then with start = 1; None leaves the lane to start from reset
    walk: int = None  # rotator code walked to before start
    outcome: str = "ready"  # or "fail"
    fail_reason: int = NO_FAIL
    cal_reason: int = 0
    timeout: tuple = None  # (state, words) whose time-out must end it
    mode_long: bool = None  # mode that READY must be in
    cal_code: int = None  # crossing of 2 ns that the calibration must land within one code of
    above: int = None  # highest dead code, which the calibration must end above
    watchdog: bool = False  # the watchdog must fire
    pd_fine: int = None  # detector stuck at this value
    planted: bool = False  # planted errors, counted exactly
    prbs_lock: bool = True  # the PRBS checker must lock (or never claim a lock)
    k: int = None  # K forced
    short: str = None  # "cal", "mode" or "mode_second": the time-out shortened for this case
    groups: tuple = ()  # figures the case feeds: "bringup", "lock", "tracking"
    curve_note: str = ""
    watchdog_events: int = 1  # least watchdog events when the watchdog must fire
    ready_words: int = None  # words in READY before the final reads, the bench's default for its groups if None
    restart: tuple = None  # ("fail" or "ready", words of start = 0): the host restarts the lane once
    loopback: int = 0  # bits flipped through the looped-back checker in READY, counted exactly
    burst: bool = False  # a burst of wrong data bits in READY that must drop the PRBS lock, which must return
    both_locked: bool = False  # both CTLE modes must have locked (MODE register)
    drift: tuple = None  # (words after READY, factor) of the line's delay, the code following its crossing
    other_pairing: bool = False  # the lane pairs each model word's two demux words as older and newer
    until: str = None  # "cal" or "lock" ends the case when DL_CAL or LOCK ends, with no outcome judged
    trained: bool = False  # the log gives the codes that the case settled on
    ramp: float = None  # time constant of the starve current's rise from reset release, s
    count_words: int = None  # words from READY over which the model's data bits are counted against those sent
    model_line: bool = False  # the log gives the case's lock, bring-up and count for the model bench
    record: bool = False  # a file beside the log gives the case's state, codes and phase errors each word
    shifts: tuple = None  # phases (s) at which the data samples are also taken and counted, none by default
    jitter_ramp: int = None  # words over which the sinusoidal jitter ramps in from READY, on from reset if None
    stop_on_error: bool = False  # the final reads begin at the first wrong bit of the count


def seeded(number, channel, offset=None, **link):
    """A model case with seeds of its own and the lane's noise: supply, 2 ps rms random jitter, 1 mV sampler
    noise, sampler offsets drawn at sigma 12 mV. OFFSET, or else LOGIC_BENCH_SEEDS, moves every seed."""
    number += int(os.environ.get("LOGIC_BENCH_SEEDS", 0)) if offset is None else offset
    return Case(channel=channel, sampler_seed=number, mismatch_seed=number, noise_seed=number, supply_seed=number,
                link=Link(jitter_seed=number, **link))


def planted_errors():
    return [PLANT_FIRST + PLANT_SPACING * k for k in range(PLANT_COUNT)]


def bringup(add):
    """The bring-up group: each channel with the mode chosen, and at +300 and -300 ppm with jitter."""
    add("bringup_board", "long", control=PRBS_FAIL, mode_long=True, groups=("bringup", "lock", "tracking"))
    add("bringup_package", "short", control=PRBS_FAIL, mode_long=False, groups=("bringup", "lock", "tracking"))
    for channel, mode_long in (("long", True), ("short", False)):
        for ppm in (300, -300):
            sign = "plus" if ppm > 0 else "minus"
            add(f"ppm_{sign}300_{'board' if mode_long else 'package'}", channel, dict(ppm=ppm, **SJ),
                control=PRBS_FAIL, mode_long=mode_long, groups=("bringup", "lock", "tracking"))


def sweep(offsets):
    """The bring-up group once for each seed offset, named case@offset, for the mode choice over many draws. Each
    case ends SWEEP_READY_WORDS into READY."""
    made = []
    for offset in offsets:
        numbered = []

        def add(name, channel, link=None, **options):
            numbered.append(name)
            core = seeded(len(numbered), channel, offset, **dict(link or {}))
            made.append(BenchCase(f"{name}@{offset}", core, ready_words=SWEEP_READY_WORDS, **options))

        bringup(add)
    return made


def build(typical=None, folder=curves.FOLDER):
    """Every case of the logic bench, in a fixed order."""
    typical = typical or typical_figures.load().delayline
    made = []

    def add(name, channel, link=None, **options):
        link = dict(link or {})
        line = options.pop("line", None)
        number = options.pop("seed", len(made) + 1)
        core = seeded(number, channel, **link)
        if line is not None:
            core.delayline = line
        made.append(BenchCase(name, core, **options))

    # BRING-UP AND MODE CHOICE
    bringup(add)

    # LOCK FROM CODES SPREAD OVER THE ROTATOR, MODE FORCED
    for index, code in enumerate(LOCK_CODES):
        channel = "long" if index % 2 == 0 else "short"
        ppm = 300 if index % 4 < 2 else -300
        force = MODE_FORCE | (MODE_LONG if channel == "long" else 0)
        add(f"lock_from_{code}", channel, dict(ppm=ppm, **SJ), control=force | PRBS_FAIL, walk=code,
            mode_long=channel == "long", groups=("lock", "tracking"))

    # PRBS
    add("prbs7_clean", "long", control=PRBS_FAIL, groups=("tracking",))
    add("prbs31_clean", "short", dict(pattern=31), control=PRBS31 | PRBS_FAIL, groups=("tracking",))
    add("prbs7_planted", "long", dict(errors=planted_errors()), planted=True)
    add("prbs31_planted", "short", dict(pattern=31, errors=planted_errors()), control=PRBS31, planted=True)
    add("prbs31_sent_prbs7_checked", "long", dict(pattern=31), prbs_lock=False)
    add("prbs31_sent_prbs7_checked_fail", "long", dict(pattern=31), control=PRBS_FAIL, prbs_lock=False,
        outcome="fail", fail_reason=PRBS_MISMATCH)

    # CALIBRATION ON MEASURED CURVES AND STAND-INS
    add("cal_model_tt", "long", cal_code=curves.crossing(typical), curve_note=typical.run.command)
    for curve in curves.found(folder):
        line = curves.line_figures(typical, curve)
        dead = max((high for _, high, _ in curve.dead), default=None)
        add(f"cal_{curve.name}", "long", line=line, cal_code=curves.crossing(line), above=dead,
            curve_note=("stand-in: " if curve.stand_in else "") + curve.header[0])

    # STARVE BIAS STILL RISING AFTER RESET
    add("cal_starve_ramp", "long", cal_code=curves.crossing(typical), ramp=STARVE_TAU,
        curve_note=f"the typical curve over 1 - exp(-t / {STARVE_TAU * 1e9:.1f} ns) from reset release")

    # DEAD LINE: T9 BELOW A CLIFF, AND T8 WITH THE LANE'S CLOCK
    # A dead trial reads long, as a live one below the crossing does, so only a cliff above the crossing shows
    # that the search keeps off dead codes: it must fail on the floor. Each case checks the floor it reports.
    cross = curves.crossing(typical)
    cliff = dataclasses.replace(typical, dead=[(0, cross - 2, 8)])
    add("cal_t9_dead_below_crossing", "long", line=cliff, cal_code=curves.crossing(cliff), above=cross - 2)
    past = dataclasses.replace(typical, dead=[(0, cross + 2, 8)])
    add("cal_t9_dead_past_crossing", "long", line=past, above=cross + 2, outcome="fail", fail_reason=CAL_FAIL,
        cal_reason=FLOOR_FAIL)
    stopped = dataclasses.replace(typical, dead=[(0, 70, 6)])
    add("cal_t8_dead_below_70", "long", line=stopped, cal_code=curves.crossing(stopped), above=70, watchdog=True)

    # CALIBRATION THAT CANNOT SUCCEED
    # A pd_fine stuck short walks the search to code 0, where this line is 2.5 ns long and pd_coarse, checked
    # first, reads long.
    add("cal_pd_fine_stuck_high", "long", pd_fine=1, outcome="fail", fail_reason=CAL_FAIL, cal_reason=COARSE,
        timeout=(DL_CAL, CAL_TIMEOUT))
    add("cal_pd_fine_stuck_low", "long", pd_fine=0, outcome="fail", fail_reason=CAL_FAIL, cal_reason=RANGE_HIGH,
        timeout=(DL_CAL, CAL_TIMEOUT))
    codes = np.arange(DL_CODES)
    too_long = dataclasses.replace(typical, curve_codes=codes, curve_delays=2.3e-9 - codes * 1e-12)
    too_short = dataclasses.replace(typical, curve_codes=codes, curve_delays=1.95e-9 - codes * 1e-12)
    add("cal_too_long_at_255", "long", line=too_long, outcome="fail", fail_reason=CAL_FAIL, cal_reason=RANGE_HIGH,
        timeout=(DL_CAL, CAL_TIMEOUT))
    add("cal_too_short_at_0", "long", line=too_short, outcome="fail", fail_reason=CAL_FAIL, cal_reason=RANGE_LOW,
        timeout=(DL_CAL, CAL_TIMEOUT))

    # TIME-OUTS
    add("timeout_cal", "long", outcome="fail", fail_reason=CAL_FAIL, cal_reason=CAL_TIMED_OUT, short="cal",
        timeout=(DL_CAL, CAL_SHORT_TIMEOUT))
    add("timeout_mode", "long", outcome="fail", fail_reason=MODE_TIME, short="mode", timeout=(MODE_STATE, MODE_SHORT_TIMEOUT))
    add("timeout_lock_idle_line", "long", dict(pattern=[0]), control=MODE_FORCE | MODE_LONG, outcome="fail",
        fail_reason=LOCK_TIME, timeout=(LOCK, LOCK_TIMEOUT))
    add("no_eye_idle_line", "long", dict(pattern=[0]), outcome="fail", fail_reason=NO_EYE,
        timeout=(MODE_STATE, MODE_TIMEOUT))

    # FORCED MODE AND K
    add("forced_long_on_package", "short", control=MODE_FORCE | MODE_LONG | PRBS_FAIL, mode_long=True,
        groups=("tracking",))
    add("forced_short_on_package", "short", dict(ppm=300, **SJ), control=MODE_FORCE | PRBS_FAIL, mode_long=False,
        groups=("tracking",))
    for k in (1, 2):
        add(f"forced_k{k}", "long", dict(ppm=-300, **SJ), control=k_value(k) | PRBS_FAIL, k=k, mode_long=True,
            groups=("lock",))

    # MODE CHOICE AT A LISTED SEED OFFSET
    add(f"ppm_plus300_package_seed{SEED_46}", "short", dict(ppm=300, **SJ), seed=BRINGUP.index("ppm_plus300_package")
        + 1 + SEED_46, control=PRBS_FAIL, mode_long=False, groups=("bringup", "lock", "tracking"))

    # T8 DEAD BELOW CODE 100
    # The curve is slowed so that it crosses 2 ns near code 112: the search's trials at 64 and at 96 both
    # stop the line, one after the other.
    slowed = dataclasses.replace(typical, curve_delays=typical.curve_delays * 1.045, dead=[(0, 100, 6)])
    add("cal_t8_dead_below_100", "long", line=slowed, cal_code=curves.crossing(slowed), above=100, watchdog=True,
        watchdog_events=2, curve_note="the typical curve times 1.045")

    # RESTART BY THE HOST
    # A calibration that fails on a stuck detector, the detector mended, start = 0 for 1 and for 20 words;
    # and a one-word start = 0 from READY. Each must run a fresh DL_CAL and reach READY.
    forced = MODE_FORCE | MODE_LONG | PRBS_FAIL
    for words in (1, 20):
        add(f"retry_after_cal_fail_{words}", "long", control=forced, pd_fine=1, restart=("fail", words),
            mode_long=True)
    add("restart_from_ready_1", "long", control=forced, restart=("ready", 1), mode_long=True)

    # BACKGROUND TRIM FOLLOWING A DRIFTING LINE
    add("trim_drift", "long", control=forced, mode_long=True, drift=DRIFT, ready_words=3400,
        curve_note="the typical curve times " + " then ".join(f"{factor} at READY + {words}" for words, factor in DRIFT))

    # PRBS CHECKER
    add("prbs_lock_lost_burst", "long", control=forced, mode_long=True, burst=True, ready_words=400)
    add("prbs_loopback_inject", "long", control=forced, mode_long=True, loopback=5, ready_words=400)

    # NO EYE FROM MODES THAT LOCK
    add("no_eye_locked_sparse", "short", dict(pattern=SPARSE), outcome="fail", fail_reason=NO_EYE, both_locked=True,
        timeout=(MODE_STATE, MODE_TIMEOUT), prbs_lock=False)

    # THE OTHER PAIRING OF DEMUX WORDS
    add("bringup_other_pairing", "long", dict(ppm=-300, **SJ), control=PRBS_FAIL, mode_long=True, other_pairing=True,
        groups=("lock", "tracking"))

    # MODE TIME-OUT IN THE SECOND MODE'S SCAN
    # The long mode has been scored, so the time-out keeps it rather than failing. PRBS31 against the checker's
    # PRBS7 leaves both modes' error counts at their limit, so the short mode's scan runs on.
    add("timeout_mode_second_scan", "long", dict(pattern=31), mode_long=True, short="mode_second",
        timeout=(MODE_STATE, MODE_SECOND_TIMEOUT), prbs_lock=False)

    # MODE CHOICE BY THE DATA'S ERRORS
    # From reset with the registers' defaults, as the model bench's starts. At this seed the short mode's crossings
    # scored 18 against the long mode's 20, and the short mode won on its bonus with 18 of 1024 bits wrong.
    add(f"board_choice_seed{SEED_189}", "long", dict(ppm=300, **SJ), seed=SEED_189, mode_long=True,
        groups=("bringup",))
    return made


# MODEL BENCH
# Four cases, each channel at +300 and -300 ppm with the jitter. A case is one start from reset with the
# registers' defaults, which goes on to the error count, and lock starts with the mode forced to the channel's,
# each walked first to a start code.
MODEL_CASES = (("board", "long", 300), ("board", "long", -300), ("package", "short", 300), ("package", "short", -300))
MODEL_COUNT_WORDS = 625000  # 10^7 data bits
COUNT_AFTER = 2  # words in READY after the count before the final reads
# The lock starts of case k lie 8 codes apart from code 1 + 3 k. These thirteen codes hold every place of one
# parity within a UI (26 codes), so the two cases of a channel start from every place. Every code beside a mux
# switch at the ends of alternate octants is added.
SPREAD_STARTS, SPREAD_SPACING = 13, 8
SWITCH_SIDES = (1, 12)  # codes past an octant's first code and before its last


def model_start_codes(index):
    """Rotator codes that case INDEX of MODEL_CASES walks to before its lock starts, rising."""
    from model.rotator_map import CODES, UNITS

    spread = {(1 + 3 * index + SPREAD_SPACING * step) % CODES for step in range(SPREAD_STARTS)}
    sides = {UNITS * octant + side for octant in range(index % 2, CODES // UNITS, 2) for side in SWITCH_SIDES}
    return sorted(spread | sides)


def model_lanes(count_words=MODEL_COUNT_WORDS):
    """The model bench's lanes as job entries: each case's start from reset first, then its lock starts.
    Every lane has seeds of its own."""
    lanes = []
    for index, (place, channel, ppm) in enumerate(MODEL_CASES):
        name = f"{place}_{'plus' if ppm > 0 else 'minus'}{abs(ppm)}"
        lanes.append({"name": f"{name}_bringup", "channel": channel, "ppm": ppm, "walk": None,
                      "count_words": int(count_words)})
        for code in model_start_codes(index):
            lanes.append({"name": f"{name}_from_{code}", "channel": channel, "ppm": ppm, "walk": code,
                          "count_words": None})
    for number, lane in enumerate(lanes, start=1):
        lane["seed"] = number
        lane["delayline"] = None
    return lanes


def model_case(lane):
    """The BenchCase of one model bench lane (a job entry of model_lanes)."""
    core = seeded(lane["seed"], lane["channel"], offset=0, ppm=lane["ppm"], **SJ)
    mode_long = lane["channel"] == "long"
    if lane["walk"] is None:
        return BenchCase(lane["name"], core, mode_long=mode_long, groups=("bringup", "lock", "tracking"),
                         count_words=lane["count_words"], ready_words=lane["count_words"] + COUNT_AFTER)
    force = MODE_FORCE | (MODE_LONG if mode_long else 0)
    return BenchCase(lane["name"], core, control=force | PRBS_FAIL, walk=lane["walk"], mode_long=mode_long,
                     until="lock", groups=("lock",))


# MODE CHOICE OVER SEEDS
# Starts from reset with the registers' defaults, each channel at every seed of CHOICE_SEEDS, +300 ppm on
# odd seeds and -300 ppm on even ones. Only the end of the bring-up is judged, so each counts a few words.
# A wrong choice came in about one draw in 64 on the board trace at tt (seeds 137, 142 and 189 on the logic of
# b112b75), so 48 seeds a channel often showed none.
CHOICE_SEEDS = range(1, 193)
CHOICE_COUNT_WORDS = 64
CHOICE_PLACES = (("board", "long"), ("package", "short"))


def choice_lanes():
    """The model bench's starts from reset for the mode choice, as job entries: {channel: [lane, ...]}."""
    made = {}
    for place, channel in CHOICE_PLACES:
        made[channel] = [{"name": f"{place}_choice_seed{seed}", "channel": channel, "ppm": 300 if seed % 2 else -300,
                          "walk": None, "seed": seed, "count_words": CHOICE_COUNT_WORDS, "delayline": None}
                         for seed in CHOICE_SEEDS]
    return made
