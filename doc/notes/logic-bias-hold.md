# Logic: calibration ran on a starve bias still rising

## What failed

A logic-bench case whose line is slow after reset, as the starve bias rises, failed its calibration:
FAIL with reason 1 and calibration fail code 6 (bracket) at word 188, with the sequencer's hold of two
words (`cal_starve_ramp` on a copy of the RTL without the fix; model, typical figures, Icarus).

## Cause

The register start resets to 1, and RESET passed to DL_CAL two words after reset release. The
start-up bench puts the delay line's reference currents within 0.5 % of their operating point 424 to
800 ns after the supply reaches 95 %, and reset may be released then. The first trial, code 128, is
decided about 150 ns into DL_CAL, while the starve current is still several per cent low. The line
then reads long there, bit 7 is kept, every later trial reads short and the bracket check fails.

## Fix

The sequencer holds RESET for BIAS_WORDS = 125 words (1 µs) from reset release, with dl_cal at its
reset code, before the first DL_CAL. A restart by the host finds the bias settled and waits only the
usual two words. The case `cal_starve_ramp` scales the typical curve by 1 / (1 - exp(-t / 151 ns))
from reset release, which is 0.5 % slow at 800 ns, the slow end of the start-up bench's figure. It
calibrates to the curve's crossing and reaches READY. The hold adds 1 µs to every bring-up.
