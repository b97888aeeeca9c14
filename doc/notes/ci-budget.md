# CI's budget: where the CPU goes

CI's budget is 20 minutes on 8 cores and 150 CPU-minutes (design review, DR-17). The clean-clone run of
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

## What did not work

- Calibrating on the clock stand-in and measuring on the rotator halves a calibration's CPU but reads the
  wrap's sigma 2.7 against 4.7 ps (delayline, tt -40 °C): the line does not settle to the rotator's edges
  within the measurement.
- Removing the starve bias's 0.5 kΩ filters settles the line about 1.6 times faster, but the supply-ripple
  figure rose from 135.0 to 141.1 ps (ripple, ss -40 °C).
- Starting the lane's PRBS runs with the delay line's bias (then also the rotator's and the bias block's
  nodes) from the clock plan's end state, to settle for 20 ns in place of 40 ns: the wrap spacing still
  read 279 ps at 18 ns against 254.7 ps settled, and 264 ps with every node of the three blocks handed
  over (lane, tt; the rotator runs at another code in the lane). The lane keeps its 40 ns.

## What is left

The delay line's starve bias settles with about 8 ns, and every calibration hold (a read, or a bracket
step on pd_fine) waits 20 ns or more; each condition calibrates seven samples, and a seed's detector can
sit several codes from the delay that the reads aim at, which the bracket walks one hold a code. The
lane's two PRBS runs (about 400 s each at tt) are fixed by the 500 bits of the locked row. A faster bias
(more current in the starve diodes, a smaller filter) or a DAC that steers its weights instead of
switching them off would shorten both the silicon's calibration and the bench's.

## Two runs of the same benches

Clean-clone runs of 14a8a40 and of d2e455c (which changed only documents and the pending list) gave the
same figures in 31.6 and 34.4 minutes, 203 and 219 CPU-minutes: the delayline bench took 90.8 and 101.2
CPU-minutes, the lane bench 64.2 and 65.3. On this machine the CPU of a loaded run moves by about 8 %
from run to run, and a `signoff sim` of one delayline condition on a lightly loaded machine took 0.8 to 0.9 of its CPU in CI (ss 125 °C: 783 against 962 s; tt -40 °C: 762 against 826 s).
