# Clock duty: what the sampler and the demux need

Every tap clocks one sampler, and t4 and t8 also clock the demux's TSPC flops. A sampler decides
while its clock is high and its SR latch holds the bit while the StrongARM precharges in the low
phase. A TSPC flop evaluates while its clock is high, and while it is low it precharges its middle
node and lets its first stage follow d. So a tap's duty has a floor, set by the slower cell's high
phase, and a ceiling, set by the slower cell's low phase. The plan asked for 50 ± 2 %, which the
taps do not hold under mismatch (47.7 to 58.6 % over the delayline bench's samples in the CI run of
53308d4, design review DR-26). We measured the need instead and hold the duty to it.

## Bench

The `duty` bench drives one tap as the line does: the sampler bench's stand-in for the starved node
(ramps of 183 and 390 ps behind 200 Ω, the next stage's switches on it) into a delay-line tap buffer
that carries a real tap's loads (two arbiter inputs, a capture-delay input, the demux tap inverter,
8 fF of wire). The tap clocks a sampler and, through the demux's tap inverter and clock driver, a
spine of four `demux_flop`, four `demux_flop_slow` and the divider, more load than either spine of
the demux. A run is six periods of 2 ns.

- Sampler: decisions of +0.8 V, −10 mV, +10 mV, −0.8 V, +10 mV and −10 mV, each input changing half
  a UI before its edge. Two 10 mV decisions come right after a large one of the opposite sign, two
  after a 10 mV one.
- Flops: alternating data that changes 0.5 ns after the tap source's rise, inside the high phase
  from 25 % duty up, so that with a long high phase the first stage has only the low phase to follow
  a falling d.

A decision or capture passes when its outputs sit within 10 % of vdd of the right rail at the next
rising edge, and cross vdd/2 no more than 25 ps later than at a source width of 1 ns (49 to 53 % at
the tap), so that the demux's capture timing still holds. The bench bisects the source's width down and up from 1 ns, to 10 ps, for each
cell. The need is the tap's high time at the narrowest passing width and its low time at the widest,
both measured at the tap at vdd/2, where the delayline bench measures duty.

## Needs

Schematic, `signoff sim signoff/lane.toml duty --corner C --at temp=T` (these runs used a
configuration that holds only the bench entry proposed for the duty bench):

| Condition | Sampler high (ns) | Sampler low (ns) | Flops high (ns) | Flops low (ns) | Floor (%) | Ceiling (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| ss −40 °C | 0.349 | 0.541 | 0.224 | 0.180 | 22.44 | 67.94 | 115 |
| ss 125 °C | 0.338 | 0.437 | 0.262 | 0.174 | 21.90 | 73.13 | 111 |
| ff −40 °C | 0.183 | 0.267 | 0.134 | 0.120 | 14.13 | 81.65 | 80 |
| ff 125 °C | 0.205 | 0.268 | 0.162 | 0.113 | 15.25 | 81.58 | 96 |
| tt −40 °C | 0.242 | 0.358 | 0.174 | 0.146 | 17.10 | 77.09 | 120 |

The sampler sets both ends. At ss −40 °C and a 1 ns source width its decisions take 289 to 472 ps. As the low phase
shortens, the decision after a large one slows (472 to 495 ps at 0.541 ns, 605 ps at 0.467 ns), and at
0.23 ns the 10 mV decisions after a large one come out wrong. As the high phase shortens, the 10 mV
decisions slow by 22 and 28 ps at 0.340 ns, and at 0.269 ns those that follow a 10 mV one are lost
and the SR latch keeps the old bit. The sampler needs less high time than its decision time, because
a latch that has split far enough finishes its flip after the clock falls, against the weak
precharge devices. Of the flops, the slow one fails first on the low side (its capture of a 1 takes
354 ps in place of 117 ps at 0.174 ns, ss −40 °C) and the divider on the high side (it misses every
other toggle at 0.215 ns). The bench takes 23 to 28 runs a condition.

## Window

We take 100 ps of margin on each phase. Random jitter (14 ps peak), the neighbours' supply noise (20
ps) and the ripple's change of an edge within one period (under 10 ps) take 44 ps of it; the rest
covers the layout's wire loads and the stand-in's edges, which were matched to the line's at tt
−40 °C only. At ss −40 °C:

- floor = (0.349 + 0.100) / 2.000 = 22.4 %
- ceiling = 1 − (0.541 + 0.100) / 2.000 = 67.9 %

Every tap and clk_rot must hold 23 to 67 % (rounded inwards). The delay line's phase detectors also
need t1, t5 and t9 high until their capture clock, 170 to 270 ps after t1; 23 % gives 460 ps. That
was not simulated here.

## Duty held

clk_rot's duty at rotator code 0 over seeds 101 to 106, schematic, `signoff sim signoff/lane.toml
rotator --corner C --at temp=T` (CPU of the whole bench run, user plus system):

| Condition | Nominal (%) | Least (%) | Greatest (%) | Sigma (%) | CPU (s) |
|---|---|---|---|---|---|
| tt −40 °C | 50.23 | 45.05 | 52.07 | 2.54 | 57 |
| tt 125 °C | 50.28 | 46.00 | 51.78 | 2.14 | 62 |
| ss −40 °C | 50.11 | 42.77 | 52.76 | 3.57 | 56 |
| ss 125 °C | 49.90 | 43.94 | 52.07 | 2.94 | 59 |
| ff −40 °C | 50.42 | 46.89 | 51.57 | 1.73 | 57 |
| ff 125 °C | 50.57 | 47.54 | 51.59 | 1.54 | 49 |

A full sweep of seeds 101 and 104 moved the duty by 0.2 % or less over all 104 codes (tt −40 °C), so
the squarer, not the selected pair, sets it, and one code is enough. Seed 105 is the lowest at every
condition. The mean less and plus three sigma over these seeds is 38.0 to 59.4 % at ss −40 °C, the
widest, and the line adds up to 5.5 % from t1 to t9, so a tap at that extreme would read about 65 %,
2 % inside the ceiling (a rough figure, since six seeds give sigma to about a third). The taps' 47.7
to 58.6 % (delayline bench, CI run of 53308d4, schematic) lie inside the window. The present spread
meets the need, so the squarer stays as it is.

ngspice draws mismatch in netlist order, so a seed number names the same sample only within one
bench's deck. Seed 104 reads 48.2 % at clk_rot here at tt −40 °C. In the delayline bench its t1 read
54.6 %, and one grounded dummy device ahead of the rotator moved that to 46.2 % (design review,
DR-26). We compare seeds within one bench only.
