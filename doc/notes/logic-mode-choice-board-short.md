# Logic: the board trace chosen in short mode

## What failed

We ran the model bench's starts from reset on the block figures that the model bench measured at tt
27 °C, ss 125 °C and ff −40 °C (signoff sim of bench `model` at each corner, runs model-tt, -ss and
-ff, schematic, commit 1766c7e). Each channel ran 48 seeds, at +300 ppm on odd seeds and −300 ppm on
even ones, with the model's noise, in Icarus:

| Corner | Board trace in short mode | FAIL | Longest MODE |
|---|---|---|---|
| tt 27 °C | 4 of 48 (seeds 27, 40, 45, 47), 23 to 89 wrong bits of 3200 | 0 | 1942 words |
| ss 125 °C | 2 of 48 (seeds 3, 12), 83 and 79 wrong bits of 3200 | 1 (seed 7, reason 3, MODE time-out) | 2501 words |
| ff −40 °C | 0 | 0 | 1632 words |

The package route chose short mode in every start. Row `mode_choice` of the model bench read 4 at
tt on this logic (run row-old-tt, count shortened to 2000 words).

## Cause

A scan visit counted the edge votes of 4 words, 64 bits, which is half a PRBS7 period. On the board
trace in short mode the eye is 33 mV high and closed at 0 V (model, typical figures), and the
crossings that close it come after the longest runs. A visit that fell on the other half of the
period missed them. At seed 27 (tt) the short mode's plus offset 2 read 0 wrong votes of 21 in one
visit and 21 of 34 in the next, and was taken as clean after two clean visits. Held still at 0 ppm
and counted over whole periods, the same offset votes about a third of its transitions wrong, and
the minus side never falls below one in ten. In the four wrong choices at tt the short mode scored
17 to 20, within SHORT_BONUS of the long mode's 21 to 23.

At ss 125 °C the long mode's eye is narrower and its scan took longer, and the short mode's scan
goes on while its bound can still win. At seed 7 the long mode scored 14 and the short scan was
still running when MODE_TIMEOUT (2500 words) fired, so the lane failed with one mode already
scored, 22.5 µs after reset release.

## Fix

- A visit counts SCAN_WORDS = 8 words, 128 bits, a whole PRBS7 period, so each visit sees every
  pattern's crossings. SCAN_MIN_TRANSITIONS is 32, the same density of transitions as before.
- The MODE time-out fails the lane only while the first mode has no score. Once it has one, the
  time-out ends the second mode's scan, which is judged on the clean offsets it has found so far,
  an open side counting at SCAN_MAX + 1, and otherwise the first mode is kept. The logic bench's
  case `timeout_mode_second_scan` (MODE_TIMEOUT = 1000) checks it, and fails with reason 3 when
  the fallback is removed in a copy.

The same starts on commit b112b75, seeds 1 to 48 a channel, chose every mode right at all three
corners, 288 starts, with no FAIL and no wrong bit, the longest MODE 1862, 1939 and 1719 words. Seeds
up to 192 still chose the short mode on the board trace at tt at seeds 137, 142 and 189 (design note,
Logic: a low eye chosen for its narrow crossings). The board trace's long mode scored
20 to 23 at tt, 17 to 23 at ss and 20 to 24 at ff, where it had scored 16 to 25, 11 to 23 and 19 to
25. A full period in each visit makes the score a property of the eye more than of where the visit
fell.

Two figures of the logic bench moved with the longer MODE. Its bring-ups reach READY later, so it
runs 5400 words. In two cases the background trim's try of the code above began shortly before
READY and came back in it, which the trim check read as a move. The check now keeps a try that is
still open at READY's entry.
