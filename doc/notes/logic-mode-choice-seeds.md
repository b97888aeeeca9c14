# Logic: the mode choice judged over seed offsets

## What failed

At seed offset 46 (`LOGIC_BENCH_SEEDS=46`), the package route at +300 ppm with 0.3 UIpp of jitter at
1 MHz came up in long mode, with the long mode scored 23 and the short mode 19. Over 48 package
bring-ups the long mode scored up to 4 steps above the short mode, where the design note on the
package route had found at most 2, and the bonus of 3 steps had been set on those 48.

## Cause

An offset's two visits were a few tens of words apart, a small part of the 1 µs jitter period, so
they saw nearly the same jitter phase and did not average it out. A single unclean visit also passed
the offset at once, so one noisy visit near the eye's edge moved a side outwards and narrowed its
mode's score.

## Fix

Visits of one offset now start at least SCAN_SPACING = 42 words apart (a third of the jitter's
period), with the other side scanned while a side waits. An offset is passed after SCAN_MISSES = 2
unclean visits, or at once after a visit with too few transitions to judge, and is clean after
SCAN_REPEATS = 2 clean ones. The short mode's bonus is SHORT_BONUS = 4. The rule is judged by its
wrong choices over many draws: `make logic-seeds` runs the six bring-ups at 32 seed offsets (192
bring-ups, model at typical figures, Icarus). It chose the wrong mode in none, and the package
route's long mode scored from 2 below to 3 above its short mode. The worst bring-up took 16.4 µs,
against 10.4 µs in the bench before, because a side may wait for its spacing. Offset 46 stays in the
bench as the case `ppm_plus300_package_seed46`.
