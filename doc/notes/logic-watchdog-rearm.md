# Logic: the watchdog missed a second dead trial

## What failed

A line that stopped on two search trials in a row hung the lane for good. In a directed Icarus
testbench of lane_logic, with the line stopping t8 below a dead code and the crossing above it, the
watchdog fired on the first dead trial, the search resumed and tried the next code, which was also
dead, and nothing fired again: dl_code stayed on the dead code and the sequencer in DL_CAL. Over
crossings of 120 to 200, dead codes of 68 to 128, death lags of 1 to 12 ns and 8 reset phases, 472
of 2400 runs hung.

## Cause

The watchdog armed itself only on a heartbeat change seen while the acknowledge was low. When the
next trial stopped the line within about two clk125 edges of the acknowledge falling, no heartbeat
change got through, and an unarmed watchdog never fires.

## Fix

The fall of the acknowledge re-arms the watchdog with the quiet count cleared, since clk125 ran to
make it. The directed testbench (`benches/logic_bench/watchdog_tb.sv`, run by
`tests/test_logic_bench.py`) sweeps 4 line pairs, death lags of 1, 4, 8 and 12 ns and 8 reset
phases: all 128 runs end in a calibration done or fail, each done at the crossing or one below it
and not below the dead code, and the same sweep hangs runs when the re-arm is taken out. The bench
case `cal_t8_dead_below_100` has the search's trials at 64 and at 96 both stop the line and must see
two watchdog events and calibrate.
