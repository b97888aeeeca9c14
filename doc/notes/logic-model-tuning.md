# Logic: parameters tuned on the model

The logic bench (`python3 -m benches.logic`, model at its typical figures, Icarus) set four
parameters. Peak tracking error is the largest distance of a data sample from its eye centre in
READY; each figure is the worst or the mean of the per-case peaks.

## K

Nine lock cases (codes 0 to 101 walked before start, both channels, ±300 ppm, 0.3 UIpp at 1 MHz)
ran 3500 words of READY each.

| K_DEFAULT, FREQ_GAIN | Worst peak | Mean peak | Mean rms |
|---|---|---|---|
| 2, 8 (before) | 101.9 ps | 80.3 ps | 23.0 ps |
| 3, 8 | 78.1 ps | 74.5 ps | 23.3 ps |
| 2, 4 | 80.8 ps | 73.5 ps | 22.6 ps |
| 3, 4 | 77.9 ps | 73.3 ps | 22.4 ps |

With 1500 words of READY, K = 1 gave 115.1 ps and FREQ_GAIN = 16 at K = 2 gave 83.7 ps. The rms
hardly moves, while K = 2 has a tail of larger excursions, so K_DEFAULT went to 3.

## Mode choice

The mode choice was counted on the six bring-up cases (both channels, at 0 ppm and at ±300 ppm with
jitter) over eight seed offsets, 48 bring-ups a setting. With SHORT_BONUS = 3:

| Setting | Wrong modes of 48 |
|---|---|
| K = 2, FREQ_GAIN = 8 | 0 |
| K = 2, FREQ_GAIN = 4 | 1 (a board trace with jitter chose short and failed its PRBS check) |
| K = 2, FREQ_GAIN = 16 | 2 |
| K = 3, FREQ_GAIN = 8 | 1 |
| K = 3, FREQ_GAIN = 4 | 3 |

The scan relocks through RELOCK_WORDS after each point, which K = 3 does more slowly, so the loop now
runs at MODE_K = 2 while the sequencer is in MODE and at K_DEFAULT = 3 after it. FREQ_GAIN stays
at 8, which carries more of the jitter's slope while the phase path is frozen. With MODE_K = 2 and
K_DEFAULT = 3 all 48 choices were right, and again on eight further seed offsets.

## MODE_SETTLE

With those settings, bring-up (reset to READY) over the 48 bring-ups took at most 2057 words
(16.5 µs) at MODE_SETTLE = 128 and 1567 words (12.5 µs) at 64, with the same choices; one later seed
took 2217 words, where the board trace's long mode scored only 10 under jitter. The frequency path
reaches |F| = 128 for 300 ppm after 16 net votes, well inside the lock and the 64 words.
