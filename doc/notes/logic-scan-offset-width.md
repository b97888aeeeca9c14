# Logic: a scan offset of 16 wrapped

## What failed

The parameter table allowed SCAN_MAX up to 13. At SCAN_MAX = 13 with the dither's centre 3 steps
below the code, the walk target of the farthest plus offset is 16, which wrapped to -16 in the 5-bit
signed offset_target.

## Cause

The target is the offset less the centre's distance, up to SCAN_MAX + 3, and 5 signed bits hold at
most 15.

## Fix

offset_target and the count of applied steps are 6 bits wide. A directed testbench
(`benches/logic_bench/scan_offset_tb.sv`, run by `tests/test_logic_bench.py`) runs the sequencer at
SCAN_MAX = 13 with the centre at -3 and at +3, with both modes locked and no transition seen, and
checks every visit's target out to offset 13 on both sides.
