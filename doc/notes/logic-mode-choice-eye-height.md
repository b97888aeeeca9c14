# Logic: a low eye chosen for its narrow crossings

## What failed

Row `mode_choice` ran 48 seeds a channel, and the whole-period scan of commit b112b75 was judged on
those seeds. Seeds 49 to 240 on the board trace at tt 27 °C brought up three lanes in short mode, at
seeds 137, 142 and 189, with 12 to 18 wrong bits of 1024 counted after READY. The starts were the
model bench's own (from reset with the registers' defaults, ±300 ppm, 0.3 UIpp of sinusoidal jitter at
1 MHz, the model's noise, real RTL in Icarus) on block figures from `signoff sim
signoff/outside/lane.toml typical_figures` at tt, ss and ff (commit e0d77b4, schematic). The package
route and the other corners chose right on the seeds run.

With the row at seeds 1 to 192 a channel, `signoff sim signoff/lane.toml model --corner tt` with
MODEL_BENCH_COUNT_WORDS=2000 on commit 2295cec (run row-192-old-tt) read 3 of 384, the same three
seeds.

| Seed | Offset | Scores, short against long | READY at word |
|---|---|---|---|
| 137 | +300 ppm | 16 against 20 | 2513 |
| 142 | −300 ppm | 14 against 18 | 2891 |
| 189 | +300 ppm | 18 against 20 | 2460 |

## Cause

MODE judged a mode by the width over which its edge votes were clean. On the board trace in short mode
the eye is about 33 mV high (model, typical figures), less than the spread of the sampler offsets
(σ 12 mV), so the data samples err on a few patterns while the crossings stay narrow. A wider scan
visit made the short score less noisy, but no visit of the crossings measures the eye's height. In
the draws where the long mode's width scored low (18 to 20), the short mode came within SHORT_BONUS of
it and won.

## Fix

The PRBS checker is the one part of the logic that sees the data samples' errors. The sequencer clears
its count as a mode enters M_SETTLE and takes it at the end of the 64 settle words, saturated at 15,
and at 15 when the checker was unlocked at any word of them. A mode with ERROR_MARGIN = 2 fewer errors
wins. Closer counts leave the choice to the width and SHORT_BONUS, as before, so one stray error cannot
undo the bonus, and a transmitter whose pattern the checker does not follow leaves both modes at 15.
A mode that scored zero still never wins. The second mode's scan stops once its bound cannot win,
which now includes a mode that loses on errors, so the board trace's short scan ends after one visit.

The same starts on a copy of the RTL of commit 5959b24 that prints each count (seeds 1 to 192 a channel
at tt, ss and ff, 1152 starts, the block figures above, a scratch run, not a bench) chose every mode
right, with no FAIL. Row `mode_choice` read 0 of 384 at each corner (`signoff sim signoff/lane.toml
model --corner C`, runs model-new-tt, -ss and -ff). The counts were:

| Corner | Board trace, long mode | Board trace, short mode | Package route, both modes |
|---|---|---|---|
| tt 27 °C | 0 | 4 to 39 | 0 |
| ss 125 °C | 0 | 5 to 45 | 0 |
| ff −40 °C | 0 | 0 to 31 (11 at 0, 7 at 1) | 0 |

The checker stayed locked through every count. At ff the board trace's short mode counted fewer than 2
errors in 18 starts, and there the width chose the long mode as before.

The logic bench's case `board_choice_seed189` starts the board trace from reset at seed 189 with the
registers' defaults. With the error rule removed in a copy it comes up in short mode with 185 PRBS
errors at the end. The case `timeout_mode_second_scan` needs the short scan to run into the MODE
time-out, which the short mode's errors now cut short, so it sends PRBS31 against the checker's PRBS7.
It still fails with reason 3 when the time-out's fallback is removed in a copy.

The rule needs the transmitter's pattern in the PRBS order register (PRBS7 after reset). With another
pattern the width alone decides, and the wrong choices above can return.
