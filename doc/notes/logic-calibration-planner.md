# Logic: calibration's floor compares in one cycle

## What failed

dl_cal chose each successive-approximation trial by comparing the candidate codes of the remaining bits
against the floor of dead codes, eight chained compares in one clk125 period, about 26 ns in a
pre-layout estimate at ss 100 °C 1.60 V.

## Fix

The next-code candidates are registered during each 18-word step, and a trial at or below the floor is
skipped one bit a word by a small state of its own. A skip is rare (it needs a dead code seen first), so
the extra words cost nothing in a normal bring-up.
