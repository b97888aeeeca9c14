# Delay line: the curve in short holds, and the bench on the logic's codes

## What failed

The delayline bench found each sample's code with the transistor detectors themselves (delay reads,
a fitted jump and a bracket on pd_fine), then walked the codes near lock, held code 0 and swept every
code at the ends of the range. It took 348.3 CPU-minutes of the clean-clone CI run of 9c97a50 over
six conditions. The model meanwhile ran on delay-line figures typed in from older runs, and an earlier
core found a code 7 to 10 codes off on them (design review, DR-30).

## What replaced it

Training runs on the model and the transistors verify. For the nominal line and each mismatch seed
(101 to 106) the bench runs three transients with the rotator at code 0 driving the line and the
samplers and the demux on the taps:

| Run | Holds | What it gives |
|---|---|---|
| coarse | codes 255, 192, 128, 96, 64 and 32 for 8 ns each, code 0 for 30 ns, from the operating point | the curve over the whole range, pd_fine and pd_coarse every period, t9's edges at code 0 |
| fine | from the coarse state one hold below, five codes about the coarse curve's crossing of 2 ns, one code up at a time, 14 ns then 12 ns each; further runs beyond until pd_fine flips between two neighbouring codes | the curve near lock, the detectors' offset, the capture delay, the taps at the code nearest 2 ns |
| hold | from the fine state one code below, the logic's code, one code up, back and one down, 12 ns each | the code at which pd_fine flips, pd_coarse at the code, spacings, duties, power, steps |

Each hold is read from the edges that t1 launches after its change and that reach t9 inside it, each
edge followed tap by tap. After a change the eight-stage delay closes on its new value by a ratio near
0.45 a period, so the last edges of a hold and their geometric tail give the settled delay. The
curve (`benches.line_curve.measure_line`) becomes the sample's `DelayLineFigures`, the logic's DL_CAL
runs on the model of each curve (the logic bench's `line_codes` job), and the hold run holds the code
that it found. The bench prints `dl_code_gap`, the largest distance between the logic's code and the
code at which the transistor detectors flip.

Code 0 is held at the end of each coarse run, and a sample passes there only where t9 still rises
in the hold's last one and a half periods and its last two pulses differ by less than 20 ps. The dead
codes come from the starve current: one transient of the line alone, its clock held low, holds every
code from 255 down for 8 ns and reads the DAC's current into the PMOS starve diode and the NMOS starve
diode's current. Both rise at every code, so the code of least current is the slowest one, and the
nominal's hold at code 0 shows whether it passes edges to t9. The transient sweep of every code is a
command of its own (`benches.delayline_sweep`), run outside CI.

The ripple bench holds the logic's code on the model of the nominal line, measured in the same way
with the gates of the samplers and the demux on the taps as its own decks have them: code 95 at tt
−40 °C, as the delayline bench's nominal with the cells, and 92.14 ps of edge movement
(`signoff sim signoff/lane.toml ripple --corner tt --at temp=-40 --out build/signoff/ripple-c`,
schematic, 195.7 s of CPU).

## Failures on the way

- **The first hold from the operating point is not a geometric tail.** The line closes on its
  switching state faster than geometrically (code 255, tt −40 °C: 8.5, 6.8, 2.3 and 0.7 ps a period),
  and the ratio of its first three edges, 0.8, put code 255 at 1574.7 ps against 1552.0 ps settled.
  A hold's own ratio now counts only up to 0.65, and the first hold takes the run's ratio.
- **pd_fine keeps the side it read before.** Near a tie the detectors' reads depend on the code held
  before: at ss −40 °C seed 106 read its logic's code long with t9 3.37 ps ahead of t1, coming from the
  code below, and short with t9 3.29 ps ahead, coming back from the code above. With the fine holds
  taken downwards, two or three edges a hold, and the hold run reading its logic's code again after
  the step up, two to three of seven samples flipped one code away from the logic's code (tt and ss
  −40 °C). The fine holds now go upwards and pass five edges, as the logic's bracket check goes from
  the code that reads long to the next one up, each code's own reads bound the detectors' offset
  beside the single races, and the hold run reads each code as first held, from the code below.
- **An unsettled read gave a gap of two codes.** A hold run read pd_fine two edges after a jump of
  three codes, 0.6 ps from the code's delay, and found seed 101 long at a code that reads short settled.
  pd_fine is now read only for the edges after the first two of a hold, and the first fine hold, after
  a step of up to 32 codes, passes six edges.
- **The detectors flipped past the fine holds.** At ss −40 °C seed 102's pd_fine read long up to 7.5 ps
  under one period, three codes above the curve's crossing, so every fine code read long and the
  offset came from the coarse reads alone (10.0 ps). Where the fine holds' own reads do not flip
  between two neighbouring codes, further runs now hold the codes beyond, four at a time, up to 16
  codes from the crossing.
- **A short hold at code 0 passed a line that dies there.** With code 0 held 12 ns, seed 105 at ss
  −40 °C still passed edges to t9 at the end of the hold, but its t9 was high for 773, 651, 513 and
  252 ps over the last four periods: the pulse narrows as the bias settles, and the earlier bench,
  holding code 0 for 30 ns, found the line dead there. Code 0 is now held 30 ns, and a pulse still
  narrowing at the end counts as dead.
- **A DC sweep of the codes did not converge by Newton.** Every point of a sweep of the line's code,
  even one where nothing changed, went through gmin stepping and took 2.2 s of CPU a code (tt −40 °C),
  about 9 CPU-minutes a condition. The currents come from the transient holds, about a minute on one
  core at tt −40 °C.

## A finding for the logic

pd_coarse follows t5's high time, and mismatch moves it a long way. At tt −40 °C pd_coarse read long
from about 2110 ps for the nominal, from 2357 ps for seed 105 and from below one period for seed 102.
At seed 102's logic's code pd_coarse read long at both tt and ss −40 °C, where the logic's calibration
needs it short at its result. The model reads pd_coarse long only above one period, so on the model
the logic passes there. The bench prints `coarse_long_samples`, the samples whose pd_coarse reads
long at the logic's code.

## Results

Schematic, `signoff sim signoff/lane.toml delayline --corner C --at temp=-40 --out build/signoff/dl-c`
(tt) and `--out build/signoff/dl-c-ss` (ss), the two runs side by side on a machine shared with other
work. Nominal and seeds 101 to 106, each at the code that the logic found on the model of its own
curve.

| Figure | tt −40 °C | ss −40 °C |
|---|---|---|
| Logic's codes (nominal; seeds) | 95; 83 to 98 | 210; 192 to 213 |
| dl_code_gap | 0 | 0 |
| coarse_long_samples | 1 (seed 102) | 1 (seed 102) |
| spacing_error_ps | 12.30 | 16.23 |
| duty_min_pct, duty_max_pct | 43.54, 51.08 | 41.35, 51.63 |
| power_mw | 3.753 | 3.491 |
| step_transient_ps, step_max_ps, step_min_ps | 1.27, 5.23, 3.25 | 0.59, 3.03, 2.09 |
| curve_gap_ps (held delay at the code against the curve) | 0.80 | 0.28 |
| settle_ns (tail of the delay after a change) | 2.52 | 2.79 |
| code_zero_dead_samples | 0 (t9 high 836.0 ps at least) | 1 (seed 105, edges to t8) |
| dead_codes, starve_reversals | 0, 0 | 0, 0 |
| divider_errors of divider_spans | 0 of 56 | 0 of 58 |
| CPU of the bench (cpu_s) | 1657 s | 1674 s |
