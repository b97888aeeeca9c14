# Logic: one-cycle CDR loop too long for clk125

## What failed

The first cdr_filter counted the 16 edge votes, formed the word vote, ran the threshold accumulator and
the frequency path, and mapped the next rotator state in one clk125 period. A pre-layout timing
estimate (synthesis to sky130_fd_sc_hd, placement, repair_timing, ideal clocks, 5 % derate, not the
project flow) put that path near 21 ns at ss 100 °C 1.60 V, against 8 ns.

## Cause

The vote count is a 16-input population count, and its sign fed the accumulator compare, the NCO
carry merge and the rotator map's next-state choice in series.

## Fix

The vote count is registered, and the loop filter and the rotator map take the next cycle. The next
rotator states for a step up, a step down and no step are prepared from registers, so the word vote
only selects among them. The controls now change exactly two clk125 cycles after the clk125 edge that
follows the capture of the word holding a sample, the whole of the loop-delay budget (design review,
DR-4). The same estimate then gave +0.15 ns at ss 100 °C 1.60 V and −1.42 ns at ss −40 °C 1.60 V;
the flow's slow corner decides whether a further split is needed.
