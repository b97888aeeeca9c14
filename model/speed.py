import sys
import time

import numpy as np

from benches.logic_bench import typical
from model.clock import pack
from model.core import Case, Core
from model.rotator_map import rotator_map
from model.transmitter import Link

# Channel, pattern and offset of case k cycle through these, so that every table and both signs are used
CHANNELS = ("long", "short")
PATTERNS = (7, 31)
PPM = (300.0, -300.0, 0.0, 150.0)


def cases(count):
    return [Case(channel=CHANNELS[k % 2], sampler_seed=k + 1, mismatch_seed=k + 1, noise_seed=k + 1,
                 supply_seed=k + 1,
                 link=Link(pattern=PATTERNS[(k // 2) % 2], ppm=PPM[k % 4], sj_uipp=0.3, sj_phase=0.7 * k,
                           jitter_seed=k + 1))
            for k in range(count)]


def measure(words=4000, count=16, loaded=None):
    """CPU seconds of COUNT cases stepped together for WORDS words at fixed controls, without the logic,
    and that time per 10^6 bits of all cases together and per word."""
    core = Core(loaded or typical.load(), cases(count))
    sa, sb, w = (np.full(count, pack(part)) for part in rotator_map(0))
    dl_code = np.full(count, core.figures.delayline.calibrated_code)
    long = np.array([case.channel == "long" for case in core.cases], dtype=int)
    start = time.process_time()
    for _ in range(words):
        core.step(sa, sb, w, dl_code, long)
    cpu = time.process_time() - start
    return cpu, cpu / (words * 16 * count) * 1e6, cpu / words


def main():
    words = int(sys.argv[1]) if len(sys.argv) > 1 else 4000
    count = int(sys.argv[2]) if len(sys.argv) > 2 else 16
    cpu, per_mbit, per_word = measure(words, count)
    print(f"cases = {count}")
    print(f"words = {words}")
    print(f"cpu_s = {cpu:.2f}")
    print(f"cpu_s_per_mbit = {per_mbit:.3f}")
    print(f"cpu_us_per_word = {per_word * 1e6:.1f}")


if __name__ == "__main__":
    main()
