# Model: the CDR's own tracking error misses 80 ps at tt

## What failed

The model bench's first runs (`signoff sim signoff/lane.toml model --corner C`, runs B-model-tt, -ss and
-ff, model on the block figures measured from the schematic at each corner) gave a peak of the CDR's own
tracking error of 82.2 ps at tt, on the board trace at -300 ppm, against the 80 ps budget of the design
review (DR-32). ss read 74.95 ps and ff 76.2 ps. No bit was wrong and every start locked.

## Cause

The loop delay is 14.4 ns from the newest and 21.9 ns from the oldest edge sample of a word to the first
clk_rot edge on the new controls, about 2.3 words against the plan's 2. The board trace's crossings spread
widely, so while the sinusoidal jitter's slope asks the phase path for 0.2 steps a word the sampling point
sits well off the median crossing, and the delay adds its overshoot on top. Over 10^7 bits the peak grows
past the budget at one corner or another.

## Attempts on the loop's gains

Scratch runs of the bench's four counting cases (625000 words each after READY, the same seeds, Verilator),
on the block figures of runs B-model-tt, -ss and -ff, with one gain changed in a copy of the logic:

| Loop | tt | ss | ff |
|---|---|---|---|
| K = 3, FREQ_GAIN = 8 (the logic as built, model bench runs) | 82.2 ps | 74.95 ps | 76.2 ps |
| K = 2 forced, FREQ_GAIN = 8 | 77.0 ps | 77.0 ps | 84.1 ps |
| K = 3, FREQ_GAIN = 4 | 78.7 ps | lost lock: 220560 wrong bits, 168.2 ps | 75.7 ps |
| K = 3, FREQ_GAIN = 16 | 88.3 ps | 80.2 ps | 82.6 ps |

FREQ_GAIN = 2 with K = 3 gave 76.9 ps at tt over 250000 words, no better than 4, and was not run further.

The mode scan that visits a whole PRBS7 period (commit b112b75) leaves the loop's gains as they are and
moves the bring-up, so the counts start at other words: the bench read 81.52 ps at tt, 79.94 ps at ss
and 75.64 ps at ff (`signoff sim signoff/lane.toml model --corner C`, runs model-final-tt, -ss and -ff,
model on schematic block figures).
The mode choice by PRBS errors (commit 5959b24) ends the board trace's bring-up about 470 words sooner,
and the same runs (model-new-tt, -ss and -ff) read 84.64 ps at tt, 79.94 ps at ss and 75.64 ps at ff.
The tt peak is one excursion at word 6841 of READY on the board trace at -300 ppm, where the loop
stepped five times in 15 words and came back. Over the first 80000 words of READY of both board lanes
at tt (scratch records, 1000-word windows) the median window peak read 61.7 ps on b112b75 and 61.9 ps
on 5959b24, so the loop tracks as before and the peak over 10^7 bits moves with the draw.
K = 1 gave 104.3 ps at tt over 250000 words. A lower frequency gain lets the integrator lag the 300 ppm
ramp plus the jitter, and at ss the board trace at -300 ppm slipped. A higher one wanders more with the
votes' noise. No setting of the gains meets 80 ps
at all three corners, and the logic keeps K = 3 and FREQ_GAIN = 8.

## What is left

The loop delay itself. The vote cannot move to an earlier clk250 edge, because the count and comparison
of the newer word alone take longer than one 4 ns cycle at ss -40 C 1.60 V (design review of the timing
plan, T-1). A shorter loop needs a change of the CDR's structure, for example a vote and a step at each
clk250 word, with its own review.
