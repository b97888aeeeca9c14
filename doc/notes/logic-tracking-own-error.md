# Logic bench: the tracking figure held terms the eye budget counts

## What failed

The bench's peak tracking error took the model's sampling instant less the eye centre, which carries
the transmitter's random jitter, the neighbours' supply shift and the tap mismatch. The eye budget
counts those separately, so the figure held against the 80 ps CDR budget counted them twice.

## Fix

The model's word gives a second error for each data sample, the CDR's own: the data tap's nominal
instant (no mismatch, no supply shift) against the centre of the bit received without random jitter,
so that only the transmitter's frequency offset and sinusoidal jitter remain for the loop to track.
The bench holds the CDR's own error to 80 ps (`track_error_ps`) and prints the combined error beside
it (`phase_error_ps`). On the typical figures these read 72.2 ps and 77.9 ps (model, the run named in
the design note Lane logic, section Logic bench).
