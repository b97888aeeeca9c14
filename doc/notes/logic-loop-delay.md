# Logic: three words from sample to rotator

## What failed

The word vote was registered in the clk125 period after the pair and used by the loop filter in the
period after that, so the rotator controls changed on the second rising clk125 edge after the one
that took the newer word. The newest edge sample of a word reached the controls 20 ns after it was
taken and the oldest about 28 ns, 2.5 to 3.5 words before the rotator's next edge, where the plan
allows 2 words from sampling edge to rotator. The logic bench around the model, run on the nine lock
cases and the four ±300 ppm bring-ups with 2400 words of READY each
(`LOGIC_BENCH_READY_WORDS=2400 python3 -m benches.logic --words 3400`, typical figures, Icarus),
gave a peak tracking error of 86.2 ps, over the 80 ps budget. The bench could not see this, because
its loop check predicted the code with the implementation's own two-cycle rule.

## Cause

The vote register existed only to keep the 16-vote count off the filter's path, which a first timing
estimate had put near 21 ns at the slow corner.

## Fix

The vote is no longer registered. Both words' edge votes are taken on the pair's clk125 edge, and in
the next period two sorting networks turn them into thermometer counts (ten levels of two-input
gates), whose comparison is the vote. The filter and the rotator map prepare their next state for
each of the three votes from registers, so the vote only selects. The controls now change on the
first rising clk125 edge after the pair. The bench's loop check now finds which of one, two or three
words of delay explains every code, and measures from the model's sampling instants to the first
clk_rot edge that runs on the new controls: 14.4 ns from the newest edge sample and 22.0 ns from the
oldest (`signoff sim signoff/lane.toml logic --corner tt`, typical figures). The peak tracking error
over 21 cases with 2400 words of READY each is 78.3 ps.

A pre-layout estimate of the vote's path (Yosys and ABC to the ss 100 °C 1.60 V library, OpenROAD
global placement, repair_design and repair_timing, ideal clocks, 5 % derate; not the project's flow)
gave -0.66 ns of slack on clk125, where the registered vote gave +0.01 ns in the same estimate. The
flow's slow corner decides whether the vote fits one clk125 period.
