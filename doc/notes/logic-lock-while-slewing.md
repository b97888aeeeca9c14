# Logic: the lock flag rose while the rotator slewed

## What failed

The CDR's lock flag counts sign changes of the word vote, four in a window of 64 words. Far from its
crossing the loop slews at nearly a step a word, and noisy edges still change the vote's sign now
and then. A directed testbench (`benches/logic_bench/slew_lock_tb.sv`) feeds the loop filter three
early votes and one late, over and over, with K = 1: the rotator stepped on 221 of 256 words and the
flag was high for 192 of them. LOCK then ends and the PRBS check starts on a moving clock.

## Fix

Every step of the rotator adds to a signed sum that leaks one step back every SLEW_LEAK = 4 words
and stops at SLEW_LIMIT = 8. Tracking the transmitter's offset and jitter takes at most about a
third of a step a word (300 ppm and 0.3 UIpp at 1 MHz), so the sum stays small. A slew fills it
within a few tens of words. A window in which the sum reached its limit, or that ends with it there,
does not set the flag. The sum takes the registered steps, a word late, off the vote's path, and is
cleared with the loop off. In the testbench the flag stays low through the slew and rises at the end
of the first window of a dither. In the logic bench the lock time grew from 1.04 to 1.55 µs, because
a lock that ended a slew early in its window now waits one window more, and the bench checks at each
rise of the flag that the rotator did not step the same way on each of the last 8 words.
