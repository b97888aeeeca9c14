# Logic: the background trim stepped every window

## What failed

With a clean detector the background trim moved the delay-line code between the calibrated code R
and R + 1 every 66 words, through MODE and READY. Each move is a step of the line's DAC, with its
transient on the sampling clocks, during data.

## Cause

The trim stepped up when 48 of 64 samples read long and down when as many read short. R reads long
and R + 1 short, so the code never rested: the rule had no dead band.

## Fix

The calibrated pair is the dead band. The code steps down when it reads short, and the code above is
tried for one window every TRIM_PROBE = 32 windows (2112 words, 16.9 µs) and kept only when it reads
long, in which case the next code is tried at once. In the logic bench every case in READY must show
no trim move and at most one try of the code above a probe interval. The case `trim_drift` scales
its line by 0.994 and then 1.006 in READY, and the code must end within one code of the drifted
curve's crossing.
