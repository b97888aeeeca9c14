import numpy as np

from benches.logic_bench.curves import CASES
from model import figures
from model.clock import DL_CODES

# Condition, scale on the typical curve, highest code with t9 dead (None for none). The scales put the
# crossing of 2 ns near the codes that earlier delayline-bench runs chose at these conditions, and the
# crossed fast corner's dead codes stand for the mismatch sample that lost t9 at code 38.
STAND_INS = [
    ("tt_-40", 1.012, None),
    ("tt_125", 1.010, None),
    ("ss_-40", 1.205, None),
    ("ss_125", 1.235, None),
    ("ff_-40", 0.895, None),
    ("ff_125", 0.940, None),
    ("ff_1v89_high_rc_125", 0.905, 38),
]


def write(folder=CASES):
    typical = figures.load().delayline
    codes = np.arange(DL_CODES)
    delay = np.interp(codes, typical.curve_codes, typical.curve_delays) * 1e12
    for name, scale, dead in STAND_INS:
        lines = [
            f"# Stand-in, not measured: the typical curve ({typical.run.command}) times {scale}",
            "# written by python3 -m benches.logic_bench.standins; the delayline bench's curve at this condition",
            "# replaces it under the same name",
            ",".join(("code", "delay_ps", "t9_alive")),
        ]
        for code in codes:
            alive = 0 if dead is not None and code <= dead else 1
            lines.append(f"{code},{delay[code] * scale:.1f},{alive}")
        (folder / f"delay_curve_{name}.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write()
