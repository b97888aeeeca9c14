# Logic bench: the dead-line case could not fail

## What failed

The case with t9 dead at codes 0 to 86, on a curve crossing 2 ns at 88, passed with the logic's t9
check removed: a dead trial reads long, as a live trial below the crossing does, so the search landed
on the same code. Its floor was not checked.

## Fix

The cases are set from the typical curve's crossing C. `cal_t9_dead_below_crossing` has t9 dead at 0
to C - 2 and must calibrate above the dead codes. `cal_t9_dead_past_crossing` has t9 dead at 0 to C + 2,
so the crossing lies in the dead region, and must end in FAIL with calibration fail code 4 (floor).
Every case with a dead region checks the floor it reports: at least 1, past a dead trial, and at most
one above the highest dead code. With the t9 check removed (the line taken as always alive, on a copy
of the RTL), the first case reports floor 0 and the second reaches READY on a dead code, so both fail.
