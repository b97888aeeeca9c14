# Delay line: rows missed on the logic's codes

Run: `signoff sim signoff/lane.toml delayline --corner tt,ss,ff --at temp=-40,125 --out build/signoff/v-dl`
(schematic), the bench that holds the codes the logic finds on each sample's model.

## The logic's code two codes from the detectors' flip at ss 125 °C

Seeds 101 and 105 calibrated on their models to codes 236 and 235, while their transistor detectors
flip at 234 and 233 in the hold run (`dl_code_gap` 2 against 1). At ss 125 °C the line moves only
1.5 ps a code, so two codes are 3 ps of eight-stage delay. The curves' fine holds read pd_fine's offset
as 3.5 and 2.4 ps, while in the hold run the same detectors flip about 1.5 ps under one period. Near a
tie the detector keeps the side that it read before (`doc/notes/delayline-short-holds.md`), and the
fine holds and the hold run reach each code from different histories: the fine holds step up one code
at a time over the crossing, the hold run starts one code below the logic's code. The model takes one
offset a sample and no history, so its crossing lies where the fine holds put it.

### Cause and fix (first attempt, met)

The hysteresis of the detectors is below a picosecond. The two codes came from the first fine hold.
At ss 125 °C the coarse holds nearest the crossing are 192 and 255, so the fine run steps 44 codes from
192 to 236, and the line closes on the new delay by a ratio near 0.5 a period (the starve bias through
the filter and the sum diode). Seed 101's edges at 236 read 2017.9, 2007.2, 2002.1, 1999.7, 1998.4 and
1997.8 ps, so the hold's last reads saw margins of 1.4 ps (long) and 2.0 ps (short) while its settled
delay, 1997.1 ps, lies 2.9 ps under one period. The bench paired the share of those reads with the
settled margin, the code's bound crossed the single races' bound, and the offset came out as 3.5 ps
where the races put it between 1.4 and 2.0 ps. The logic's DL_CAL waits 144 ns at every step, so it
reads the settled line.

A held code now bounds the offset by the mean margin of the reads it counts, and the first fine hold
passes ten edges (20 ns in place of 14 ns). A test builds a line with a slow tail whose first fine hold
still reads long at its last edges, and the offset must lie between the races either side of the tie
(it came out at 5.9 ps with the settled margin, 1.7 ps with the reads' own).

## The settled step a code at ff −40 °C

At ff −40 °C the logic's codes lie at 15 to 25, where the eight-stage delay falls fastest with code,
and the largest settled step over the seven samples' ±1 holds is 9.23 ps against 8 ps. The
curves' own fine holds give 8.2 to 8.7 ps a code for seeds 101, 103 and 105 near their lock, at carries
of the DAC's binary weights (for example 7 to 8). The walk that the bench made before held other codes
near each sample's lock and the nearest carry of the upper bits, and read 7.88 ps in the clean-clone CI
run of 9c97a50.

The steps spread with the DAC's unit mismatch (doc/notes/delayline-dac-step.md). The unit sources
went from w=1 l=2 µm to w=0.5 l=8 µm, a third of the spread. First attempt, met: 7.94 ps at ff −40 °C
on the DAC alone changed (run dac-ff), and 7.81 ps with the capture flops and the fine hold above
(`signoff sim signoff/lane.toml delayline --corner ff --at temp=-40 --out build/signoff/f2-ff-40`,
schematic, commit 5f52486), 1.79 ps at ss 125 °C (run f2-ss125). One code near lock is 6.6 to 7.3 ps
there, so the row keeps less than a picosecond for the bench's reading and the residual mismatch.

## pd_coarse long at a sample's lock

Mismatch seed 102's pd_coarse read long at its lock code at tt −40 °C, ss −40 °C and ss 125 °C (from
4 to 19 ps below one period, run v-dl). pd_coarse reads long while t5, launched a period earlier, is
still high when the capture clock closes the flop's master, so its threshold lies at
T + 2 (T/2 − t5 high time) + 2 (capture − setup). The nominal's taps run 48.8 % high and its
threshold lay 93 ps over one period at ss −40 °C, so the capture flop's setup was about 250 ps of a
270 ps capture delay. Seed 102's taps run 51 % high, 44 ps longer, which took the rest.

The setup came from the flop's keepers. They had long gates (l = 1 µm) so that the transmission gates
could overpower them, but their hold gates are off while the latch is open, so nothing fights them.
After the master node changed, the slow keeper still drove the old value when the hold gate closed at
the capture, and put it back. Both capture flops of both detectors now keep with small inverters of
normal speed (the divider's toggles keep theirs).

First attempt, met at the six conditions (`signoff sim signoff/lane.toml delayline --corner C --at temp=T
--out build/signoff/f1-CT`, schematic, commit 6eb307f):

| Condition | Least coarse excess (seed 102) | Nominal's excess | dl_code_gap | coarse_long_samples | step_max_ps | cpu_s |
|---|---|---|---|---|---|---|
| tt −40 °C | 78.4 ps | 190.5 ps | 1 | 0 | 5.44 | 1293 |
| tt 125 °C | 155.3 ps | 248.8 ps | 1 | 0 | 4.60 | 1284 |
| ss −40 °C | 28.5 ps | 172.9 ps | 0 | 0 | 3.36 | 1298 |
| ss 125 °C | 138.4 ps | 267.9 ps | 1 | 0 | 1.87 | 1497 |
| ff −40 °C | 85.9 ps | 152.7 ps | 1 | 0 | 9.72 | 1581 |
| ff 125 °C | 131.9 ps | 189.5 ps | 0 | 0 | 6.85 | 1268 |

Seed 102 keeps only 28.5 ps at ss −40 °C. The excess rose by 50 to 110 ps, not by the 400 ps that a
setup near zero would give, so most of the remaining setup lies outside the keepers (the master's
transmission gate and the arbiter's hand-over when t5 falls). A later capture for pd_coarse alone
would add margin, since its threshold need only stay below 3T/2 + c, where pd_fine's window ends.
