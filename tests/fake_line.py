import numpy as np

from benches import line_deck

PERIOD = 2e-9
VDD = 1.8
FIRST_LAUNCH = 1.3e-9
ROTATOR_LEAD = 350e-12
CAPTURE = 210e-12
OUTPUT_DELAY = 100e-12  # capture to detector output


def curve(code, lock=95.4, fixed=0.6e-9):
    """Eight-stage delay a + b/(160 + code) through one period at code LOCK."""
    return fixed + (PERIOD - fixed) * (160 + lock) / (160 + code)


def square(rises, time, width=PERIOD / 2, ramp=20e-12):
    """A wave high for WIDTH from each of RISES, with linear ramps of RAMP centred on each edge."""
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        corners_t += [rise - ramp / 2, rise + ramp / 2, rise + width - ramp / 2, rise + width + ramp / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners_t, corners_v)


def levels(times, highs, time):
    """A wave that takes level VDD or 0 (HIGHS) from each of TIMES on, 0 before the first."""
    wave = np.zeros_like(time)
    for start, high in zip(times, highs):
        wave[time >= start] = VDD if high else 0.0
    return wave


def fake_run(holds, ratio=0.45, offset=1.5e-12, excess=100e-12, dead_below=None, live=5, spacings=None, step=1e-12,
             delay_of=curve):
    """Waves of a line stepping through HOLDS: t1 rises every period from FIRST_LAUNCH, each edge's
    eight-stage delay closes on its hold's code's delay_of(code) by RATIO an edge, tap k rises at
    SPACINGS[:k] after t1 (scaled with the delay), t9 by the delay; pd_fine reads short where t9
    leads the next t1 by more than OFFSET, pd_coarse long between one period plus EXCESS and two
    periods; with DEAD_BELOW no tap past LIVE rises at codes below it. Returns the waves and each
    edge's (launch, delay)."""
    end = holds[-1].end
    time = np.arange(0.0, end + 1e-15, step)
    launches = np.arange(FIRST_LAUNCH, end + 2 * PERIOD, PERIOD)
    spacings = np.full(8, PERIOD / 8) if spacings is None else np.asarray(spacings)
    offsets = np.concatenate(([0.0], np.cumsum(spacings[:7])))
    delays, dead = [], []
    current = delay_of(holds[0].code)
    for launch in launches:
        code = line_deck.held_code(holds, min(launch, end - 1e-12))
        current = delay_of(code) + (current - delay_of(code)) * ratio
        delays.append(current)
        dead.append(dead_below is not None and code < dead_below)
    delays = np.array(delays)
    data = {"time": time}
    for tap in range(8):
        rises = [launch + offsets[tap] * delay / PERIOD for launch, delay, off in zip(launches, delays, dead)
                 if not (off and tap >= live)]
        data[f"t{tap + 1}"] = square(rises, time)
    data["t9"] = square([launch + delay for launch, delay, off in zip(launches, delays, dead) if not off], time)
    races = launches[1:]
    arrivals = launches[:-1] + delays[:-1]
    outputs = races + CAPTURE + OUTPUT_DELAY
    data["pd_fine"] = levels(outputs, races - arrivals > offset, time)
    data["pd_coarse"] = levels(outputs, (delays[:-1] > PERIOD + excess) & (delays[:-1] < 2 * PERIOD), time)
    data["capture"] = square(launches + CAPTURE, time)
    data["clk_rot"] = square(launches - ROTATOR_LEAD, time)
    data["t9_div"] = np.zeros_like(time)
    data["supply"] = np.full_like(time, -2e-3)
    return data, list(zip(launches, delays))
