# Delay line: a calibration in one run, and a measurement that starts settled

## What failed

The delayline bench calibrated with eleven transients from the operating point and measured the taps 24 ns after another start from the operating point. Four things went wrong once the search was put into one transient and the taps were measured with the samplers, the demux and the rotator.

1. The old measurement was not settled. At tt, -40 °C, code 92, with the rotator and the cells on the taps (scratch run, 80 ns), the wrap spacing read 250.2 ps at 25 ns and 243.7 ps from 45 ns on: 6.5 ps of error, the eight-stage delay still 8 ps short.
2. A coarse step from code 128 to 64, read 4 ns and then 12 ns later, found pd_coarse short: the line was still 200 ps short of its final 2.22 ns (delayline bench, tt -40 °C, nominal). The search ended at the edge of its fine window (code 63, then 87).
3. With holds fixed by the size of each step, two seeds ended on a step from 96 to 95. Their measurement runs found the eight-stage delay 7.4 ps (seed 101, tt -40 °C) and 12.2 ps (seed 103, tt 125 °C) longer than at the end of their calibration runs.
4. Reads taken before the line had settled picked wrong codes. The same fixed holds read seed 102 long at code 85 12 ns after a step from 83; held 18 ns it read short. Seed 101, started from the nominal's state, read its start code 95 long at 12 ns, where the settled line reads short with the cells on the taps; its wrap spacing came out 269 ps and the bench 34.2 ps (tt -40 °C).

## Cause

The starve bias lines settle with a time constant near 8 ns after any change: the PMOS line carries about 7 pF behind the sum diode and its 0.5 kΩ filter. A step down in current starts about 3 ns late. From the operating point the line starts about 90 ps fast and needs about 34 ns to come within 3 ps.

A DAC weight that turns on connects its source node, held at vss while off, to the sum diode. The charge pulls the diode down and makes the line fast for tens of ns: the step from 96 to 95 turns on five weights (31 units) and threw the eight-stage delay 18 ps short, still rising 11 ns later (scratch run, gate stand-ins, tt -40 °C). The size of a step alone does not tell how long it needs.

## Fix

- One transient per search (stop, alter, resume). Each trial is held by the larger of its step and the weight of the bits it turns on, worked out in the run itself. The search ends with a bracket: the next code up and then the code itself are each held 12 ns longer than a trial, until the code reads long and the next one short. Seed 101 then ends at 91, with 92 short after 20 ns (tt -40 °C).
- Seeds start from the nominal's switching state with their own bias from the operating point, and read their first trial at 24 ns.
- The measurement with the samplers and the demux runs in a second process with the same mismatch draws: the delay line comes first in both decks, so the gate stand-ins or cells that follow it do not change its draws (seed 101, tt -40 °C, code 92: eight-stage delays within 1 ps; with the rotator first the same seed settled 14 ps away). It starts from the calibration's end state on a whole period, so it needs no settling: from 2 ns or from 10 ns it reads the same spacings within 0.1 ps (nominal, tt -40 °C). It checks that its eight-stage delay is within 4 ps of the calibration's, and reports whether pd_fine reads short at the code with the cells on the taps.

The silicon calibration waits 18 words (144 ns) a step and does not meet the glitch. A thermometer segment for the top DAC bits, or less capacitance on the starve gates, would shorten both the silicon's and the bench's calibration.

## Results

Schematic, `signoff sim signoff/lane.toml delayline --corner C [--at temp=T] -j 1` with BENCH_WORKERS=4, nominal and seeds 101 to 106, each calibrated by its own detectors and measured with the samplers, the demux and the rotator; the figure is the worst spacing of max(|nominal - 250 ps|, |mean - 250 ps|) + 3σ.

| Condition | Code (nominal, seeds) | spacing_error_ps | Worst spacing | Duty (%) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, -40 °C | 95, 84..104 | 18.71 | wrap, nominal 254.8 ps | 46.7 to 53.0 | 1.955 | 753 |
| tt, 125 °C | 94, 84..100 | 18.18 | wrap, nominal 261.5 ps | 47.1 to 52.6 | 2.039 | 755 |
| ss, -40 °C | 207, 191..223 | 11.04 | t5 to t6, spread | 46.0 to 53.6 | 1.867 | 741 |

The wrap spacing carries the detector's offset: at tt 125 °C pd_fine reads long at code 94 with an eight-stage delay of 1991 ps (t1 to t9 at half swing) and short at 95, so the nominal wrap is 11.5 ps long. The CPU is two to three times what CI allows the bench (about 300 s a condition): a run with the cells and the rotator costs about 1.3 s a ns after 12 s of set-up, and the die phases' edges double the time points against the pulse stand-in.

## Second search: read delays, then the bracket

CI's budget (DR-17) made the delayline bench the largest item: 150 of 303 CPU-minutes in the clean-clone
run of f9ca2b2, almost all of it calibration holds. The successive approximation spent ten trials and
the bracket's two holds on every sample (nominal 230 ns at tt -40 °C, seeds 120 to 300 ns).

The search now reads the eight-stage delay (t1 to t9 of the run's last whole period) from the run
itself. From the start code it jumps to the code that a delay going as 1/(160 + code) puts on one
period, and then to the code that a fit a + b/(160 + code) through the last two reads gives, until a jump
would move a code or less; every read after a jump is held as the bracket's holds are. The bracket on
pd_fine then settles the last code as before, so the detector still chooses it.

What went wrong on the way, each from a `signoff sim signoff/lane.toml BENCH --at temp=T -j 1` run:

- Two reads and one fit were not enough at ss -40 °C: from codes 128 and 158 the fit put 241 for a line
  that locks at 207, and the bracket ran out of its ten steps (ripple bench, ss). The reads now go on,
  up to five, while a jump moves more than a code; the same run then locked at 207 after four reads.
- A second read taken at a plain hold after a jump that turns on a DAC weight read the line up to 9 ps
  short, and the fit then missed by two or three codes (seeds 102, 105 and 106, delayline, tt -40 °C).
  Reads after a jump are now held as long as the bracket's.
- A read that finds no t1 or t9 edge leaves the search with `bracket_done = 4`, and the bench fails.

The bracket still walks where a seed's detector has a large offset: its boundary sits up to 15 ps from
the delay that the reads aim at, two to eight codes at ss -40 °C, where a code moves the line about
4 ps (seed 103, eight bracket steps).

Two other cuts were tried and not kept:

- Calibrating on the clock stand-in and measuring on the rotator gave the same seven codes at tt -40 °C
  but the wrap's sigma 2.7 ps against 4.7 ps, and the figure 12.9 against 19.0 ps: the line had not
  settled to the rotator's edges within the measurement's 9 ns. Both runs keep the rotator.
- Without the 0.5 kΩ filters between the starve diodes and the starve gates the bias settled about 1.6
  times faster and the spacings moved under 0.4 ps (tt -40 °C, cells on the taps), but the supply-ripple
  figure rose from 135.0 to 141.1 ps at ss -40 °C. The filters stay.

The seeds' measurement runs take the samplers' and the demux's state one period into the nominal's
measurement as initial conditions: the operating point then needs no gmin stepping (47 against 28 s of
analysis, tap edges within 0.02 ps, nominal, tt -40 °C).

| Run (delayline, -j 1) | Codes | spacing_error_ps | CPU (s) | Before, in CI of f9ca2b2 |
|---|---|---|---|---|
| tt, -40 °C | 95, 84..104 | 18.97 | 685 | 18.71 ps, 1388 s |
| tt, 125 °C (two reads, before the loop) | 94, 84..100 | 18.17 | 796 | 18.18 ps, 1416 s |
| ss, -40 °C | 207, 191..223 | 11.05 | 989 | 11.04 ps, 1483 s |

CI's figures came from a loaded machine; these runs shared it with one or two other benches.
