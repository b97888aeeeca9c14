# CI's budget: where the CPU goes

CI's budget is 30 minutes on 8 cores and 200 CPU-minutes (design review, DR-17). Every run named
here simulates the schematic. The clean-clone run of
f9ca2b2 took 52.9 minutes and 303 CPU-minutes: delayline 150, lane 80, ripple 33, the other benches 45.

## What was cut

- Sampler, offset, demux and eye benches: stand-ins for the sampler bench's delay line and demux, a coarse
  ramp ahead of the offset bench's fine one, fewer demux periods and longer largest steps, each compared
  against the old bench at one or two conditions in a comment beside it.
- Lane bench: the pulse responses run without the demux (copies of its input inverters in its place, the
  same figures at tt), and the power by block comes from the long PRBS run at tt, so the 80-bit power run
  goes (1389 against 1106 s of CPU at tt, `signoff sim signoff/lane.toml lane --corner tt`).
- Delayline bench: a search on the line's own delay reads ahead of the bracket, and the seeds'
  measurements start with the cells' state (doc/notes/delayline-calibration-run.md; 685 s at tt -40 °C
  and 989 s at ss -40 °C against 1388 and 1483 s in CI).
- One ngspice run a core across all benches (`benches/spice.py`, `Slots`). signoff gives each bench one
  core, but the delay-line, lane, ripple, eye and start-up benches each ran two to five decks side by
  side, so a whole run held 12 to 20 simulations on 8 cores. Sixteen copies of one deck on 8 cores took
  23.4 s of CPU each against 17.1 s for eight copies and 15.6 s for one (a delayline measurement deck,
  ss -40 °C, the machine otherwise idle). Now every deck takes one of the machine's slots, a lock file a
  core under the temporary folder, for its whole run; waiting runs queue in the order in which they
  asked, and the lane's runs, the longest chain, ahead of the others. `make test` lets signoff start 16
  bench runs at once (`signoff run -j 16`), so that the lane and every condition of the delay-line and
  ripple benches start within the first minutes and the slots stay full; signoff's own deck benches
  (channel, CTLE, sampler, offset) run outside the slots at the start. With the same benches and figures
  a signoff run took 21.8 minutes and 167 CPU-minutes (`signoff run -j 24 signoff/lane.toml`, no other
  work on the machine) against 30.0 and 192 in the last clean-clone CI run.
- The die phases as functions of time (`channels/die_phases.spice`): the same trapezoids, written as
  behavioural sources, set no breakpoints, where the pulse sources' 32 corners a period each forced a
  time point and a restart of the step. At a fixed code (tt -40 °C, code 94, 60 ns) ngspice took 16524
  Newton iterations in 3703 time points against 20962 in 5173, and the eight-stage delay read 1998.69 ps
  at a 20 ps step against 1997.95 ps at 5 ps, where the pulse sources read 2001.07 against 1998.01 ps.
  Every figure moved a little: the spacing figure by up to 7.8 ps at tt -40 °C, where the nominal's and
  seed 106's calibrations ended one code away and seed 106's wrap read 246.0 in place of 236.0 ps, and
  the eye heights by up to 2.8 mV. The next signoff run took 20.1 minutes and 158 CPU-minutes (`-j 24`).
- The delay-line measurement at a 20 ps step in place of 10 ps (comparison beside `MEASURE_STEP_PS`:
  every spacing within 1.0 ps of a 5 ps run for seed 101 at tt -40 °C; over a whole run the spacing
  figure moved by -2.5 to +0.6 ps against a limit of 30 ps and figures of 17.7 ps or less). With `-j 16`
  and this cut the signoff run took 15.6 minutes and 121 CPU-minutes.

## What did not work

- Calibrating on the clock stand-in and measuring on the rotator halves a calibration's CPU but reads the
  wrap's sigma 2.7 against 4.7 ps (delayline, tt -40 °C): the line does not settle to the rotator's edges
  within the measurement.
- Removing the starve bias's 0.5 kΩ filters settles the line about 1.6 times faster, but the supply-ripple
  figure rose from 135.0 to 141.1 ps (ripple, ss -40 °C).
- The ripple bench at a 20 ps step: 0.3 ps from 10 ps at tt and ss -40 °C for 42 to 45 % less CPU, but ff -40
  °C read 70.05 against 66.91 ps in a whole run, across the row's 70 ps; it stays at 10 ps.
- ngspice's own settings on the calibration deck (tt -40 °C, code 94): reltol 2e-3 or 5e-3 took 4 and
  10 % less CPU a simulated ns, trtol 12 or reltol 3e-3 with vntol 10 µV 1 to 5 % fewer iterations,
  gear integration 15 % more, and bypass lost the operating point. A largest step of 30 or 40 ps took 12 to 13 % fewer
  iterations but moved the eight-stage delay from the 5 ps result by up to 1.6 ps; the steps stay.
- Starting a seed's calibration with the nominal's starve-bias nodes (sum, vbp, nbias, vbn and the
  filters' inner nodes) in place of its own operating point: seed 101 at code 93 (tt -40 °C) started at
  2014.5 ps against 2002.0 ps, and at 2018.1 ps with every bias node handed over, all settling to about
  1988 ps; the seeds keep their own operating point.
- Starting the lane's PRBS runs with the delay line's bias (then also the rotator's and the bias block's
  nodes) from the clock plan's end state, to settle for 20 ns in place of 40 ns: the wrap spacing still
  read 279 ps at 18 ns against 254.7 ps settled, and 264 ps with every node of the three blocks handed
  over (lane, tt; the rotator runs at another code in the lane). The lane keeps its 40 ns.
- Cutting the kit's transistor file to the size bins that a deck's devices can select. Without
  ngbehavior=hsa, ngspice took 57 s to expand and 18 s to parse a delayline deck (tt -40 °C, nominal
  coarse curve) whose analysis took about 180 s, and the cut file brought that to 15 and 6 s with the
  same waveforms. With the benches' own .spiceinit (hsa) the full file takes 4.1 and 1.4 s there, and
  5.6 and 2.6 s on seed 105's hold deck against 3.9 and 1.8 s through the cut file, so the cut saves
  1 to 2 % of a deck. With the kit's mismatch on, dropping whole cards also changed the draws:
  seed 105's hold at tt -40 °C came out 2.7 ps late at every tap, and the same waveforms needed a
  stand-in for each dropped card that keeps its braced expressions. Not adopted (scratch decks on
  commit 016a48c).
- The model bench's four counts as four simulations side by side, to shorten its wall time. The count's
  time goes into the Python model, which steps the four lanes together on numpy arrays with one await a
  word (0.41 ms a word for the four; design note, Model bench: the simulators), so four runs may each
  pay much of that cost for one lane. Not built; a one-lane count was not timed.

## The repaired delay line

The delay line fit for calibration (design review, DR-21, DR-22) roughly doubled both the line's
devices and the delayline bench's simulated time. The line has 623 devices: the thermometer decode of
the segmented DAC (about 150), the divider (72), and a sense inverter with finish devices on every
starved output. The bench now follows each sample's calibration with a walk near its code and a hold
of code 0, and sweeps every code at ff −40 °C and ss 125 °C. The clean-clone CI run of 3640e17 took
74.7 minutes and 536 CPU-minutes on 8 cores, the delayline bench 344 of them (4588 s at ss 125 °C with
its sweep, 2335 to 2691 s at tt and at ss −40 °C without), and the start-up and ripple benches ran out
of their 30 minutes queueing for the slots behind the delay line's decks. Those two benches now wait up
to 100 minutes, and the clean-clone run of 9c97a50 passed in 80.7 minutes and 593.2 CPU-minutes: delayline
348.3 (6242 s at ff −40 °C and 4764 s at ss 125 °C with their sweeps, 2315 to 2655 s elsewhere), lane
100.5, ripple 74.6, the other benches 65.6 (the benches' own figures). The lane took up to 27 minutes of wall time a corner and the
delayline bench up to 73 minutes a condition.

What was cut before that run, each on scratch decks or single conditions:

- The walk goes to the nearest carry of the DAC's upper bits only, not over every code between it and
  the calibrated code (seven holds at most, against up to eighteen).
- The sweep holds each code 1 ns past its settling, not 3 ns, and takes a 40 ps largest step, not 20 ps
  (quarter of the codes at ss 125 °C: 18 % and 32 % less CPU, delays 1.0 ps short and 0.9 ps long on
  average, the same live codes; comparison beside `SWEEP_EXTRA_NS`).

## What is left

- The DAC's thermometer decode could move into the logic's flops, which removes about 150 devices from
  every deck that holds the line, at the price of 19 control wires in place of 8.
- The nominal's search at ff −40 °C starts from code 128 and needs eight capped jumps of 16 codes to
  reach code 23 (290 ns of simulated time against 180 ns at tt −40 °C); the seeds start from the
  nominal's code.
- The lane's two PRBS runs are fixed by the 500 bits of the locked row.

## Runs of the same benches

The CPU of one deck moves with the machine's other work: the lane's PRBS run at ff took 412 s in one
signoff run and 343 s in the next with the same deck and the same slots. A budget figure is one CI run's. The clean-clone CI run of 4673d28 took 17.0 minutes and 127.5
CPU-minutes; that of 06b1a01, with the same simulations (only the slot queue's race fixed), gave the same
figures in 21.6 minutes and 162.2 CPU-minutes, its lane PRBS runs taking 304 to 476 s against 233 to 349 s
in a signoff run an hour before. The run of 2f4cd92, which changed only documents, took 18.5 minutes and
137.6 CPU-minutes with the same figures.
The run of 53308d4 (the runner's deck code tidied, no deck changed) took 25.0 minutes and 186.5
CPU-minutes with the same figures, its lane PRBS runs at ff taking 528 and 523 s.

Before the slots: clean-clone runs of 14a8a40 and of d2e455c (which changed only documents and the
pending list) gave the same figures in 31.6 and 34.4 minutes, 203 and 219 CPU-minutes: the delayline bench took 90.8 and 101.2
CPU-minutes, the lane bench 64.2 and 65.3. On this machine the CPU of a loaded run moves by about 8 %
from run to run, and a `signoff sim` of one delayline condition on a lightly loaded machine took 0.8 to 0.9 of its CPU in CI (ss 125 °C: 783 against 962 s; tt -40 °C: 762 against 826 s).

## The repaired delay line in CI

The repaired delay line has about twice the devices, and until its search left CI its bench walked each
sample's codes, held code 0 and swept every code at two conditions. The clean-clone CI run of 544acd9
took 38.3 minutes and 259.5 CPU-minutes (delayline 114.1). That of 3640e17 failed because four runs of the
ripple bench and five of the start-up bench ran out of their 30 minutes queueing for the slots behind the
delay line's decks, so they were given 100 minutes. That of 9c97a50 took 80.7 minutes and 593.2
CPU-minutes (delayline 348.3, lane 100.5, ripple 74.6), and on a 2-core machine it would not have finished
within CI's 120 minutes. The lane bench took 15 to 27 minutes of wall time a corner there and the delayline
bench up to 73 minutes a condition.

## The line on the logic's codes

With the search, the walk and the every-code sweep out of CI, each delayline condition measures seven
curves in short holds and holds seven codes, and the lane bench measures its blocks and trains the
logic before its two PRBS runs. The clean-clone CI run of 5769b5b, with no other work on the machine,
took 32.8 minutes and 241.1 CPU-minutes: delayline 159.9 (23 to 32 a condition), lane 39.2 (11 to 15 a
corner), ripple 20.2. The largest single run, the delayline bench at ff −40 °C, took 31.7 CPU-minutes.
The run of a97d3a3, with the same simulations (only documents changed), took 31.2 minutes and 223.3
CPU-minutes: delayline 145.6, lane 36.8, ripple 18.9.

## The detectors' flops and the DAC's units resized

The clean-clone CI run of 231393d, with no other work on the machine, took 28.8 minutes and 211.1
CPU-minutes: delayline 139.2 (21 to 28 a condition), lane 34.4, ripple 18.1. The first fine hold of
each curve grew from 14 to 20 ns, and the faster capture flops and the longer DAC units left the
decks' cost about as it was.
The run of 4242826, whose decks are those of 231393d (only a configuration outside CI, comments and
documents changed), gave the same figures in 30.4 minutes and 222.7 CPU-minutes (delayline 149.1), with
no other work on the machine: the run-to-run spread of about 8 % noted above.

## The model bench and its fault

The model bench measures the blocks at its corner and counts 10^7 bits in each of four cases, about 11
CPU-minutes a corner (7.7 to 7.8 CPU seconds per 10^6 bits in the count), and the rotator-unit fault runs
it again at every corner. The clean-clone CI run of 4fade8c, with no other work on the machine, took 41.8
minutes and 284.2 CPU-minutes: delayline 140.8, lane 37.8, model 33.1, the fault's model runs 31.5, ripple
19.8. On a 2-core machine this is near CI's 120 minutes, so the fault's rerun, which cannot catch until
track_error is met, is the first lever.

## A slower machine

The clean-clone CI runs of 016a48c and 79bff0c ran on a machine two to three times slower than that of
4fade8c, with the same decks but for the mode choice's 96 Icarus starts a corner in the model bench: a
delayline condition took 4046 to 5454 s of CPU against 1408 s on average, and the model bench's count
17.1 to 23.9 CPU s per 10^6 bits (alone and in CI) against 7.8. One delayline deck (tt -40 °C, nominal coarse curve) took
254 s of CPU alone on the idle machine.

- 016a48c: 134.5 minutes and 858.8 CPU-minutes. All six rotator runs ran out of their 30 minutes, each
  short deck queued behind the delay line's and the ripple bench's while its run held one of signoff's
  16; all three model runs ran out of their 40 minutes, and the delayline run at ss 125 °C out of its 100.
- 79bff0c, with the rotator's runs ahead in the queue and the model bench's 100 minutes: 127.5 minutes
  and 904.3 CPU-minutes. The rotator runs took about a minute of CPU each and the model runs 38 to 44
  minutes, and five of the six delayline runs ran out of their 100 minutes. The faults took 21 minutes.

904 CPU-minutes on 8 cores take 113 minutes at best, before the delay line's unfinished runs, so no
ordering fits such a machine into CI's 120: the CPU has to come out of the decks (What is left, above).

## Row mode_choice at 192 seeds

Row `mode_choice` runs 384 Icarus starts a corner since commit 2295cec, four runs of 96 beside the count.
The clean-clone CI run of d425aea, with no other work on the machine, took 66.6 minutes and 480.5
CPU-minutes (user 28329.7 s, system 498.3 s), verdict SIGNOFF OPEN: delayline 217.8, model 84.7, the
fault's model runs 71.3, lane 56.1, ripple 23.9. A delayline condition took 1919 to 2552 s of CPU and
the model bench's count 10.0 CPU s per 10^6 bits, between the run of 4fade8c and those of the slower
machine above. The model bench's runs took 20 to 22 minutes of wall time each.

The clean-clone CI run of 118e83f, with the same decks and no other work on the machine, took 81.6
minutes and 593.6 CPU-minutes (user 35022.5 s, system 591.4 s), SIGNOFF OPEN: delayline 280.6, model
93.5, the fault's model runs 87.0, lane 63.0, ripple 37.5.
