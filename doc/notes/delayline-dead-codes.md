# Delay line: the pulse dies along the line at low codes

## What failed

The logic is clocked from t8, so a code that stops the line stops the logic's own clock (design review,
DR-21). At ff, 1.89 V, high resistors and capacitors, 125 °C, one mismatch seed passed no edge to t9 at
code 38. With the steered DAC and the faster bias, and the stages unchanged, the nominal line at that
condition passed no edge to t9 at codes 0 to 30 and only a runt of 81 ps at code 34. At code 38 the tap
high times fell from 933 ps at t1 to 244 ps at t9 (scratch decks, line alone on the clock stand-in with
gate loads on the taps, codes held from the operating point for 40 ns):

| Tap | t1 | t2 | t3 | t4 | t5 | t6 | t7 | t8 | t9 |
|---|---|---|---|---|---|---|---|---|---|
| High time (ps), code 38 | 933 | 915 | 904 | 880 | 830 | 742 | 612 | 451 | 244 |

The loss grew from stage to stage. At ss 125 °C, code 0, t9 was still high for only 458 ps.

## Cause

A stage passes both edges through one NMOS-starved fall and one PMOS-starved rise, so to first order
it delays them alike. What breaks this at low current is that a starved node does not reach the rail
within the half period. After the switch turns on, the node first takes the charge of the starve
device's drain node and then creeps towards the rail as the starve current recharges that node (about
70 fF on the PMOS side). A node that stays high for a shorter time starts its fall from lower down, so
its fall comes earlier still, and the error feeds itself along the line. The PMOS side creeps more
slowly, so high phases shrank.

Three other repairs were tried on scratch decks and not kept:

- Starving only the NMOS side: the pulse died by t4 at ff high R and C, 125 °C, even at code 38.
- A smaller PMOS starve device (28.8/1 µm for 86/0.5 µm): the output's final approach was slower and
  the pulse died sooner.
- A switching inverter in place of the plain gate load on each stage's middle node: this made the duty
  flat at tt −40 °C but did not change ff high R and C, 125 °C.

## Fix

Each starved inverter's output drives a sense inverter, sized as a switch pair. Once the output passes
the sense inverter's threshold, a finish device on that side (2/0.15 µm PMOS, 1/0.15 µm NMOS) shorts the
starve device, so the output goes to the rail within the half period and every edge starts from there.
The input switch of the inverter releases the finish path at the next edge. The tap node's sense
inverter is the tap buffer's first inverter, and the middle node gets its own with a tap-driver gate as
its load, so the two inverters of a stage see the same loads.

| Condition, code | High time at t1 (ps) | At t9 (ps) |
|---|---|---|
| ff high R and C, 125 °C, code 0 | 936 | 837 |
| ff high R and C, 125 °C, code 0, seeds 101 to 106 | 926 to 940 | 751 to 884 |
| ss 125 °C, code 0 | 950 | 883 |
| ss 125 °C, code 0, seeds 101 to 103 | 942 to 956 | 881 to 923 |
| ff −40 °C, code 26 | 972 | 965 |
| tt −40 °C, code 97 | 977 | 973 |

(Scratch decks as above.) The delay at a given code moved by about 1 % (tt −40 °C, code 97: 1991 ps
against 2004 ps). The line draws about 0.3 mW more, mostly in the middle nodes' sense inverters, which
a slow ramp crosses.

The delayline bench swept every code at ff −40 °C and ss 125 °C, and at the crossed fast corner, and
printed `dead_codes`; every sample (the nominal and six seeds) ended its walk on code 0, and the bench
printed how many passed no edge to t9 there and t9's least high time. The sweep has since become its
own command (`make delayline-sweep`). The bench now shows every code live from the starve currents of
every code and a hold of code 0, and prints `code_zero_dead_samples` and `code_zero_t9_high_ps`
(`doc/notes/delayline-short-holds.md`).

## Still open: short high phases at the slow end

In the bench at ss, 1.71 V, −40 °C (`signoff sim signoff/lane.toml delayline --corner ss --at temp=-40`,
run folder dl2-2, schematic) seed 105 passed no edge to t9 at code 0. Its clk_rot from the rotator is
high for about 40 % of the period, and the tap high times in the last periods at code 0 were:

| Tap | t1 | t2 | t3 | t4 | t5 | t6 | t7 | t8 | t9 |
|---|---|---|---|---|---|---|---|---|---|
| High time (ps), seed 105 | 799 | 774 | 767 | 734 | 660 | 580 | 477 | 187 | dead |

Seed 101 at the same code lost only 77 ps from t1 (941 ps) to t9. The line does not need a mismatch
sample to fail this way. Scratch decks hold the line alone on a clock stand-in of set duty (a pulse
behind 200 Ω and an inverter pair), with the bench's gate loads on the taps, code 0 from the operating
point for 40 ns and then five periods, ss, 1.71 V, high resistors and capacitors, schematic. Seeds 1 to
16 are the kit's mismatch in those decks, which draw other values than the bench's seeds of the same
number because the netlist order differs.

| Condition, code 0 | Input high | t9 high, nominal (ps) | t9 high, least over seeds (ps) | Seeds passed |
|---|---|---|---|---|
| ss −40 °C | 50 % | 913 | 861 | 16 of 16 |
| ss −40 °C | 45 % | 623 | | |
| ss −40 °C | 40 % | dead after t6 | | |
| ss −40 °C | 35 % | dead after t3 | dead after t3 | 0 of 16 |
| ss 125 °C | 35 % | | dead after t3 | 0 of 8 |
| ff, 1.89 V, high R and C, 125 °C | 35 % | | dead after t3 | 0 of 8 |

At ss −40 °C the nominal line dies with t1 high for 749 ps and passes with 856 ps (t9 623 ps). Seed
105's t1 of 799 ps lies between, so its rotator duty explains the failure, and no single device's
mismatch in the line is needed. The clk_rot duty rows allow 23 to 67 %.

### Cause

At code 0 of the slow corners each starved inverter falls slowly and rises fast. On a fall the output
shares charge with the small drain node of the NMOS starve device and drops only to about 1.1 V, then
ramps at the starve current to the next switch's threshold near 0.55 V, about 350 ps at ss −40 °C. On a
rise it shares charge with the PMOS starve device's drain (86 µm wide) and jumps to about 1.4 V within
60 ps, past the next threshold. A stage takes one fall and one rise per edge, so the tap holds its duty
while the phases are long. The middle node, though, stays low for the input's high time less about
300 ps. At a 35 % input it is low for about 400 ps, and the tap then has no time to finish its rise
(tap 2 peaked at 1.66 V, against 1.73 V at a 45 % input), so its next fall starts lower and comes
earlier. The next stage gets a shorter high phase still, which is why the loss a stage grows as the
pulse narrows:

| Input high, ss −40 °C, code 0, nominal | Loss a stage, t1 to t9 (ps) |
|---|---|
| 50 % | 1 to 12 |
| 45 % | 17 to 51 |
| 35 % | 93, then 171, and dead after t3 |

### Attempts

None is kept, and the circuit is as in the fix above. Figures are from the scratch decks, nominal, code
0, 35 % input at ss −40 °C unless a condition is named. The eight-stage delay (t1 to t9) before was
3220 ps at ss −40 °C code 0, 2001 ps at tt −40 °C code 95, 1999 ps at ss 125 °C code 236 and 2067 ps at
ff −40 °C code 14.

| Change | t9 high at 35 % | Eight-stage delay |
|---|---|---|
| PMOS finish device 16/0.15 µm | dead after t3 | 2001 ps at tt −40 °C code 95, 1974 ps at ss 125 °C code 236 |
| Finish devices 16/0.15 and 4/0.15 µm | dead after t3 | |
| NMOS finish device 4/0.15 µm | dead after t3 | |
| Sense inverter NMOS 4/0.3 µm (lower trip) | dead after t1 | |
| Sense inverter NMOS 1/0.3 or 0.5/0.3 µm (higher trip) | dead after t6, after t8 | |
| Sense inverter PMOS 8/0.15 µm (higher trip, more load) | dead after t2 | |
| A second sense inverter (0.42/0.15 and 2/0.15 µm) for each NMOS finish device, NMOS starve 14.4, 10 or 8 µm | dead after t1 (14.4 µm) or at t1 | |
| A second sense inverter (2/0.15 and 0.42/0.5 µm) for each NMOS finish device, NMOS starve 14.4, 11 or 8.6 µm | dead after t2, after t1, at t1 | ss −40 °C code 236 +14.7 % (14.4 µm) |
| PMOS starve 43/0.25 µm (same W/L, half the drain) | dead after t4 | |
| NMOS starve 21.6/1 µm | 599 ps | 2241 ps (−30 %) |
| NMOS starve 28.8/4 or 43.2/3 µm (more charge on a fall) | 656, 672 ps | 1587, 1548 ps (−51 %) |
| PMOS starve 21.6/0.25 µm, NMOS starve 21.6/1 µm | 659 ps, least over 16 seeds 577 ps | see below |
| PMOS starve 28.8/0.25 µm, NMOS starve 18/1 µm | 596 ps | −6.4 %, ss 125 °C code 236 +8.0 %, ff −40 °C code 14 −6.8 % |
| PMOS starve 43/0.25 µm, NMOS starve 18/1 µm | 592 ps | −16 %, ss 125 °C code 236 −4.3 %, ff −40 °C code 14 −17.7 % |
| PMOS starve 43/0.5 µm, NMOS starve 21.6/1 µm | dead after t6 | tt −40 °C code 95 +4.7 %, ss 125 °C code 236 +17 % |
| PMOS starve 21.6/0.5 or 28.8/0.5 µm, NMOS starve 18 or 21.6 µm | dead after t1 or t2 | low phases die instead, +50 % or more at tt −40 °C and ss 125 °C |

The 21.6/0.25 µm PMOS with the 21.6/1 µm NMOS balances the two edges of each inverter at ss −40 °C and
keeps the delay there (3213 ps). It passed every seed at ss −40 °C (16 of 16, least 577 ps) and at the
crossed fast corner (8 of 8, least 553 ps), but only 4 of 8 at ss 125 °C, and it moves the delay by
+6.6 % at tt −40 °C code 95, +11.9 % at ss −40 °C code 236, +17 % at ss 125 °C code 0 and +20 % at ss
125 °C code 236, against −0.1 % at ff −40 °C code 14.

Balancing fails for a reason of principle. The delay now comes from the NMOS-starved ramps alone, and the
reference current (VGS/R of an NMOS) follows the NMOS threshold for that reason. A PMOS-starved ramp
large enough to balance the edges makes the delay follow the PMOS as well, and the ends of the lock
range move apart. Lock sits at code 14 at ff −40 °C and code 236 at ss 125 °C, so the range leaves
room for about −8 % at the fast end and +4.8 % at the slow end. The three balanced variants measured
at both ends spread them by 13 to 20 %.

The candidates left are a clock duty at the line's input that the line can carry at code 0 (about 45 %
at ss −40 °C, nominal), a duty-restoring input stage, and complementary lines with cross-coupled
inverters between them. None is built.
