# Logic: MODE read a wide eye clean under jitter

## What failed

With 0.3 UIpp sinusoidal jitter at 1 MHz, the crossings move up to 0.2 rotator steps a word while the
phase path is frozen for a scan point. A single visit of each scan offset could catch the crossings
away from the sampling edge and read the point clean, so the mode with the narrower eye sometimes
scored higher. In a directed Icarus testbench with a behavioural channel (not the project's model) the
sequencer chose the wrong mode in 1 of 12 cases.

## Fix

Each scan offset is visited twice (SCAN_REPEATS = 2) and is clean only when both visits are. The
directed testbench then chose the right mode in 12 of 12 cases, at a cost in bring-up time (mean 1332
words). The parameters of the scan were tuned on that testbench only; the logic bench around the model
sets them for the lane.
