# Logic: the package route brought up in long mode

## What failed

In the logic bench around the model, the package route at -300 ppm with 0.3 UIpp of jitter at 1 MHz
came up in long mode. Both modes had scored 23, and a tie kept the mode scanned first, long.

## Cause

On the package route the two modes give eyes of nearly the same width (0.904 UI long and 0.922 UI
short in the model's typical pulse responses), so the scan's scores differ only by its noise. Under
jitter the scan's noise is several steps: the long mode scored up to 3 steps more than the short
mode on the package route over eight seeds. Scanning the short mode first and keeping ties with it
chose right, but the board trace's short mode, whose eye is closed, then took a full scan, and
bring-up grew to 14.5 µs.

## Fix

The short mode's score counts SHORT_BONUS = 3 steps more and wins a tie, and a mode that scored
zero never wins. The long mode is still scanned first, so the short scan on the board trace stops as
soon as it cannot win. With the parameters as tuned (design note, Logic: parameters tuned on the
model), the package route's long mode scored at most 2 steps more than its short mode in 48
bring-ups over sixteen seed offsets. With the short mode scanned in full (short first, one seed
offset), the board trace's long mode scored 5 to 22 steps more in 17 bring-ups. The margins are
thin on both sides, and the scan under jitter stays the weak part of the mode choice.
