# Logic: a restart read the last calibration's flags

## What failed

After a calibration fail, writing start = 0 and then start = 1 failed again in the first word of
DL_CAL, however long start stayed low. From MODE or READY, start = 0 for one word skipped the
calibration: the sequencer entered MODE one word after DL_CAL.

## Cause

RESET raised cal_run and moved to DL_CAL on the same edge, and DL_CAL read cal_fail and cal_done one
edge before dl_cal's IDLE state cleared them. IDLE cleared fail only while run was high, and a
one-word stop left done set while the search restarted.

## Fix

dl_cal clears done and fail in every state whenever run is low, and RESET holds cal_run low for at
least two words before DL_CAL. The bench cases `retry_after_cal_fail_1` and
`retry_after_cal_fail_20` fail a calibration on a stuck detector, mend it and write start = 0 for 1
and 20 words. `restart_from_ready_1` writes start = 0 for one word from READY. Each must run a fresh
DL_CAL of at least 150 words and reach READY.
