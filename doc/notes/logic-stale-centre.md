# Logic: a registered dither centre moved the scan's walk target

## What failed

While the sequencer's walk target was being taken off the word vote's path, the dither centre's
offset (centre_offset of the loop filter) was registered a word late. The logic bench
(`signoff sim signoff/lane.toml logic --corner tt`, model, typical figures) then failed its case
cal_model_tt.

## Cause

The scan walks to its offset less the code's distance from the dither's centre at the freeze. A
centre a word old differs from the present one whenever the code moved in that word, so the walk
went to another target than on the divided clock.

## Fix

centre_offset stays combinational from the loop filter's registers. The sequencer registers the
scan offset and the centre apart and takes their difference as the target, so the late centre
never meets the vote's path, and every case line of the bench equals the divided clock's.
