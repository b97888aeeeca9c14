# Logic: the bench's CPU grew fourfold

## What failed

With the vote moved one word earlier and ten cases added, a run of the logic bench took 381 s of CPU
(`signoff sim signoff/lane.toml logic --corner tt`), against 86 s before. Eight lanes of lane_logic
run for 4000 clk125 cycles on random data in a plain Icarus testbench took 90 s, against 26 s for
the committed RTL.

## Cause

Icarus evaluates a function with loops slowly, and a continuous assignment calls it again on every
change of its inputs. The sorting network written as a loop over comparators took most of the time,
and the PRBS checker's sequence functions about half of what was left. Written as a nested generate
of one block a comparator, the network ran fast but took 93 s to compile for the bench's 106
instances.

## Fix

sort16 builds each layer as one generate block with one assignment a bit, and the PRBS sequences are
one net a bit with PRBS7's recursion unrolled. Yosys proves the new prbs equal to the old one, and
sort16 equal to the nested network, which an Icarus run over all 65536 inputs had checked against a
count of ones. The same testbench then took 19 s, the bench's wrapper builds in 9 s, and a run of
the 53 cases took 153 s. The rest of the growth over 86 s is the 2400 words of READY in the 21 cases
that feed the tracking figure and the added cases.
