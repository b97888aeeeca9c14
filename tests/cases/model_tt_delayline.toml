# Delay line at tt, 27 C (schematic), typed in from three runs.
#
# Calibrated code, tap spacings and their spread: the delayline bench (nominal and six mismatch seeds,
# each calibrated by its own detectors; 902.6 s of CPU). The nominal calibrated to code 89; the seeds to
# 78 to 96; spacing_error_ps 15.90. first_tap_ps, calibrated_delay_ps and duty_pct come from the
# nominal's measurement run in that folder (nominal_taps.txt: t1 rises 1132.4 ps after ph0 at rotator
# code 0, whose clk_rot rises 783.8 ps after ph0 in the rotator bench of model-1).
#
# Curve and settling: scratch decks of our own on that run's tt 27 C header and the lane's cells, built
# from benches.delayline's circuit() with the clock stand-in and gate loads on the taps (as the ripple
# bench calibrates), each code held 70 ns from the operating point and read over its last 10 ns
# (413.4 s and 242.6 s of CPU for two batches). Code 89 reads 1997.5 ps there against 1997.9 ps in
# the bench's measurement run. pd_coarse read long at codes 0 to 58 (2139.2 ps) and short from code 64
# (2106.5 ps), so coarse_excess_ps is the middle of 106.5 and 139.2 ps.
#
# A step of the code from 89 to 97 (held 60 ns first) fell 42 ps in 7 ns, 10 ps past its end value,
# and recovered with a time constant of 10.8 ns; a step from 97 to 89 first went 17 ps the wrong way
# (DAC weights turning on) and then rose with 5.9 ns. settle_ns is the mean of those two, and the model
# leaves out the undershoot and the wrong-way dip.
#
# detector_offset_ps: pd_fine read long until t9 led t1 by 0 to 4 ps at tt (design note on the
# detectors' capture); the bench's bracket read long at code 89 with t9 2.0 ps ahead of t1 and short
# at code 90 with 5.2 ps. detector_noise_ps is stated, not measured (ngspice's devices are silent).
# The circuits were those of commit 28b8261; the checkout also held uncommitted work of another
# change on the delayline and rotator benches' search, sweep and duty code, not on their decks.

[run]
command = "signoff sim signoff/lane.toml delayline --corner tt --at temp=27 --out build/signoff/model-2 -j 1 (BENCH_WORKERS=2), and scratch decks"
corner = "tt"
temperature = 27.0
commit = "28b8261"
netlist = "schematic"

[delayline]
curve_code = [0, 32, 40, 46, 52, 58, 64, 89, 128, 160, 192, 224, 255]
curve_delay_ps = [2525.1, 2283.1, 2234.4, 2205.2, 2170.1, 2139.2, 2106.5, 1997.5, 1854.4, 1762.1, 1686.8, 1627.2, 1581.5]
dead = []
calibrated_code = 89
calibrated_delay_ps = 1997.95
first_tap_ps = 348.6
spacing_ps = [247.11, 250.55, 251.42, 249.96, 246.23, 249.67, 250.80, 254.21]
sigma_spacing_ps = [1.65, 2.92, 2.88, 2.60, 3.16, 3.09, 1.66, 3.90]
duty_pct = [48.52, 48.65, 48.79, 48.98, 49.05, 49.35, 49.58, 49.76]
settle_ns = 8.4
detector_offset_ps = 2.0
detector_noise_ps = 1.0
coarse_excess_ps = 123.0
