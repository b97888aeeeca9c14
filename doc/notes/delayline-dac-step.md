# Delay line: DAC carries step the line too far at ff −40 °C

## What failed

The delayline bench's largest settled step of the eight-stage delay for one code, over the nominal
and mismatch seeds 101 to 106 at ±1 code from each sample's calibrated code, read 9.23 ps at ff −40
°C against the row's 8 ps (clean-clone CI run of a97d3a3, schematic). The other five
conditions read 1.95 to 6.83 ps. At ff −40 °C the samples lock at codes 15 to 25, where one code is
the largest share of the starve current, and the curves' fine holds give 6.6 to 7.3 ps a code over
the four codes about each lock. The row therefore leaves 0.7 to 1.4 ps for every error on top.

## Cause

We ran the reference, the DAC and the starve bias alone, without the line, at an operating point for
every code from 0 to 32, each side of the larger carries and at both ends of the range. `python -m
tools.dac_carries RUN --out OUT` builds this deck from a delayline bench run's header and netlist.
It reads the sum diode's current at each code for the nominal and the six seeds. The mismatch draws
come out equal to those of the bench's decks, because these devices come first in the line's cell. A
deck of the whole line, its clock held low, gave the same sum current to ten digits (seed 102, codes
15 and 16).

The kit draws mismatch as a threshold shift alone, with σ(VT) of 3.36 mV·µm over the square root of
the gate area and a penalty for narrow and short devices. A w=1 l=2 µm unit at gm/ID 13.5 therefore
spreads its current by about 4.1 %. A carry steps up to 31 units in and out, and its error grows as
the square root of that count. We split each step's error from one mean step (240 steps of the six
seeds, ff −40 °C, on the netlist of the bench run before the change) into three parts:

| Part | Share of one mean step |
|---|---|
| Threshold offsets of the switched sources (−gm·ΔVT of each) | −58 to +47 % |
| Systematic, from the nominal | +0.44 % at most |
| Rest (drain voltage of the weights and the steering switches) | −1.3 to +1.4 % |

The step spread is unit mismatch. The steering switches sit in triode, so a weight's drain follows
the node that it feeds (0.717 V on the sum diode and 0.696 V on the dummy load at code 15). With
every on weight draining into the same node, that costs only the rest in the table. The RMS error
over the square root of the switched units is 4.32 % of a unit.

The bench's worst step was seed 105 from code 23 to 24, which switches 15 units. There the DAC
stepped 37.0 % long and the bench read 9.23 ps. The steps near each sample's code:

| Sample, code | Steps read (ps) | DAC step against the mean |
|---|---|---|
| nominal, 23 | 5.70, 6.39 | +0.4 %, +0.3 % |
| seed 101, 19 | 6.11, 6.93 | −7.5 %, +21.1 % |
| seed 102, 15 | 6.04, 7.82 | −1.8 %, +14.5 % |
| seed 103, 19 | 5.84, 8.19 | −1.0 %, +10.3 % |
| seed 104, 25 | 6.35, 5.83 | +7.7 %, −7.1 % |
| seed 105, 23 | 5.78, 9.23 | −0.4 %, +37.0 % |
| seed 106, 17 | 6.44, 7.90 | −1.0 %, −0.1 % |

The steps read are from code − 1 to the code and from the code to code + 1. They were taken from the
holds of the bench run v-dl (`signoff sim signoff/lane.toml delayline` at the six conditions,
schematic), which read the same 9.23 ps.

## Fix

The kit's mismatch is VT alone, so a unit's current spread is gm/ID·σ(VT). A longer unit lowers both
terms. We measured candidate units with the same deck on copies of the netlist of run v-dl (nominal
and six seeds, ff −40 °C, reference output 114 µm):

| Unit (µm) | gm/ID | ref (V) | Spread a unit | Worst DAC step near lock | Headroom, ff −40 °C |
|---|---|---|---|---|---|
| w=1 l=2 | 13.5 | 0.736 | 4.32 % | +37.0 % | 526 mV |
| w=1 l=4 | 9.76 | 0.783 | 2.18 % | +18.6 % | 476 mV |
| w=0.5 l=4 | 6.86 | 0.863 | 2.68 % | +22.9 % | 417 mV |
| w=0.5 l=8 | 4.84 | 0.976 | 1.32 % | +11.2 % | 320 mV |
| w=1 l=8 | 6.94 | 0.857 | 1.09 % | +9.3 % | 416 mV |
| w=2 l=8 | 10.1 | 0.764 | 1.01 % | +8.6 % | 488 mV |
| w=0.5 l=12 | 3.95 | 1.068 | 0.88 % | +7.5 % | 246 mV |

Headroom is the sources' drain voltage over their saturation voltage at the worst code. Every unit
also sits on ref, so its gate area slows the bias start-up. In strong inversion the spread falls as
1/L and hardly with the width, apart from the kit's penalty on narrow devices, while the ref node's
time constant grows with both. We took w=0.5 l=8 µm. It gives three times less spread for twice the
gate area on ref (543 units, 1086 to 2172 µm²). At ss −40 °C, code 255, it keeps 124 mV of headroom.
w=1 l=8 µm spread a sixth less, for twice that area again. The start-up bench at ss 125 °C, run on
scratch copies of the project with reference output 114 µm, settled in 919.7 ns with w=1 l=8 µm and
in 860.7 ns with w=0.5 l=8 µm.

At l=2 µm the units drew 7.6 to 10.4 % more current per volt of drain (gds/ID), and their drain, the
sum node, sits above or below the reference diode's by condition. The mirror ratio therefore ran
from −2.2 % (ss −40 °C) to +1.6 % (tt 125 °C). At l=8 µm that error is gone, so the current moved by
condition. To keep the top of the range, the reference output went from 114 to 116 µm. That sets the
nominal sum current at code 255 at ss 125 °C within 0.2 % of its old value, and puts code 0 at ff
−40 °C 0.9 % higher (tools.dac_carries with `--nominal` at each condition):

| Condition | Code 0 (µA), before, after | Code 255 (µA), before, after | Headroom (mV), before, after |
|---|---|---|---|
| ff −40 °C | 242.9, 245.0 | 626.2, 634.9 | 526, 315 |
| ff 125 °C | 191.5, 188.3 | 494.2, 488.2 | 756, 472 |
| ss −40 °C | 189.9, 194.2 | 489.3, 502.0 | 339, 124 |
| ss 125 °C | 148.6, 147.8 | 383.5, 382.9 | 569, 288 |
| tt −40 °C | 211.6, 215.1 | 545.4, 557.0 | 435, 224 |
| tt 125 °C | 166.5, 164.6 | 429.8, 426.7 | 666, 386 |

With the change, the DAC alone at ff −40 °C (bench run dac-ff's netlist) spreads 1.30 % a unit. Its
worst step near a lock is +3.9 % (seed 106, code 15 to 16). The systematic part is 0.08 % at most
and the rest at most ±0.3 %.

## Results

Delayline bench (`signoff sim signoff/lane.toml delayline --corner C --at temp=T --out
build/signoff/NAME`, schematic, seven samples). "Before" is run v-dl at the same condition.

| Figure | ff −40 °C, before | ff −40 °C, after | ss 125 °C, before | ss 125 °C, after | tt −40 °C, before | tt −40 °C, after |
|---|---|---|---|---|---|---|
| step_max_ps | 9.23 | 7.94 | 1.95 | 1.94 | 5.23 | 5.15 |
| step_min_ps | 5.70 | 5.14 | 1.02 | 1.15 | 3.25 | 3.97 |
| step_transient_ps | 5.51 | 4.47 | 0.40 | 0.34 | 1.27 | 1.19 |
| spacing_error_ps | 10.81 | 14.65 | 17.28 | 18.45 | 12.30 | 12.17 |
| dl_code_gap | 1 | 1 | 2 | 2 | 0 | 0 |
| dead_codes | 0 | 0 | 0 | 0 | 0 | 0 |
| coarse_long_samples | 0 | 0 | 1 | 1 | 1 | 1 |
| power_mw | 4.271 | 4.301 | 3.295 | 3.294 | 3.753 | 3.782 |
| code (nominal), codes | 23, 15..25 | 22, 13..23 | 237, 219..237 | 238, 220..238 | 95, 83..98 | 90, 78..93 |
| cpu_s | 1881.1 | 1720.4 | 1716.7 | 1540.8 | 1394.3 | 1405.9 |

The row is met at ff −40 °C by 0.06 ps, and the starve currents still rise at every code
(starve_reversals = 0). At ss 125 °C the nominal line gives 1978.4 ps at code 255 (1978.0 ps
before), and the seeds lock at 220 to 238. dl_code_gap at ss 125 °C and pd_coarse at ss 125 °C and
tt −40 °C were missed before the change and are missed alike after it.

The larger gate area on ref slows the bias start-up. The start-up bench (`signoff sim
signoff/lane.toml startup`, six conditions, schematic) gave these settling times from supply at 95
%:

| Condition | ff −40 °C | ff 125 °C | ss −40 °C | ss 125 °C | tt −40 °C | tt 125 °C |
|---|---|---|---|---|---|---|
| settle_ns, before | 424.4 | 461.9 | 750.5 | 799.8 | 551.2 | 596.7 |
| settle_ns, after | 446.2 | 532.2 | 787.8 | 859.7 | 576.0 | 665.9 |

At ss 125 °C the starve current now settles 62 ns after the reference current, against 6 ns before.
The ref node carries twice the gate capacitance, and the reference diode's gm is three times lower
(gm/ID 11.5 before and 3.7 after at ss 125 °C). The row (1000 ns) and the logic's wait of 1 µs after
reset still hold, with 140 ns to spare at ss 125 °C in place of 200 ns.

The supply-ripple row moved the other way (`signoff sim signoff/lane.toml ripple --corner C --at
temp=-40`, schematic). At ss −40 °C it read 119.9 ps at code 201, against 126.2 ps at code 210. At
tt −40 °C it read 76.4 ps at code 90, against 92.1 ps at code 95. The units' drain is the sum node,
which follows vdd, and their gds/ID fell from 0.094 to 0.023 per volt (tt −40 °C, code 128). We did
not separate this from the change of code. The row is still missed against 70 ps.

## What is left

The 7.94 ps is not the DAC's. It is seed 103's step from code 17 to 18, where the DAC stepped 1.7 %
short. After each change the hold's edge delays still drift by about 0.5 ps a period at the end of
the 12 ns hold, and successive edges alternate by up to 1 ps. The geometric tail fitted to the last
edges carries both into the settled delay. Seed 103 read 5.14 and 7.94 ps either side of code 17,
where the DAC stepped 0.3 % and 1.7 % short. Before the change seed 106 read 6.44 and 7.90 ps either
side of its code 17, where the DAC stepped 1.0 % and 0.1 % short. The row's margin at ff −40 °C is
now set by that reading and by the 6.7 to 7.1 ps code itself. A longer settling in the holds, or a
settled delay taken over whole pairs of periods, would read the step closer to the line's own.

Moving the lock codes at ff −40 °C down by one or two codes, as the wider reference output does,
makes a code about 2 % longer there. A smaller code near the bottom of the range would need a change
of architecture: a finer code (a ninth bit) or a DAC whose lowest codes step by less than one unit.
It was not built.

The logic bench's typical figures were measured on the circuits before this change and must be
measured again (make typical-figures).
