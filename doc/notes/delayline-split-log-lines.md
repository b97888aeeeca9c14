# Delay line: a line of the sweep's log cut by ngspice's own message

## What failed

The first run of the delayline bench's sweep of every code (schematic, tt −40 °C,
`signoff sim signoff/lane.toml delayline --corner tt --at temp=-40`) failed with "the sweep does not
hold every code once". Of its 256 lines `sweep <code> <time>`, the one for code 97 came out as a
single "s" in front of ngspice's "159: condition met: stop when time > 2.014e-06", and its rest,
"weep 97 2.002E-06", stood 200 lines further down.

## Cause

The bench writes ngspice's standard output and its error output into one log. Each hold ends on a
`stop when` condition, whose message goes to the other stream than the control script's `echo`, and
the two streams are flushed separately, so one can cut a line of the other. The sweep prints 256
such lines and stops 256 times, which made a cut likely in every run.

## Fix

The sweep and the steps that follow each calibration take the code held at each moment from the
waveforms of the code inputs (`v(code0)` .. `v(code7)` in their data files), and their log lines
are only for reading. A code held for less than a quarter period is a bit skew, not a hold. The
search still reads its delay reads and its result from the log, where a cut line stops the bench
with "delay reads ... not 0 onwards" or a missing `calibrated_code`; none was seen in the runs made
for this change.
