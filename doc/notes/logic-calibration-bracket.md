# Logic: calibration failed its bracket at the typical crossing

## What failed

In the logic bench around the model at its typical figures, every lane on the typical delay curve
ended DL_CAL in a calibration fail with code 6 (bracket). The search ended at code 88, which reads
2001.9 ps, and the check at code 89 (1997.5 ps) had to read short on at least 12 of 16 samples.

## Cause

The detector reads short below 1998 ps with 1 ps rms of noise, so code 89 reads short only about
70 % of the time, and 12 of 16 such samples come up in about half of the tries. Any code within
about one sigma of the detector's threshold reads neither way with that agreement, and with 4 to
7 ps of eight-stage delay a code this happens on a good fraction of lanes. The same noise can also
make the search's majority read at the crossing disagree with the check at R.

## Fix

Each side of the bracket may move once. When R does not read long, R - 1 becomes the result and is
checked instead. When R + 1 does not read short, R + 2 must, and R + 1 becomes the result if it read
long. The calibration still ends on a code that read long with agreement, with a code reading
short with agreement at most two above it, and it takes at most two more steps (36 words). The
bench's curves now calibrate within one code of their crossing, and a lane whose draw had the
search read code 89 long by majority ends at 88.
