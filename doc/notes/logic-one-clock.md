# Logic: the divided clock and the word vote miss timing

## What failed

The pre-layout estimate (`make timing-estimate`) on the RTL
of commit d01537a, where the 125 MHz logic runs on a divider flop's output, gave the slack below in
ns. It is Yosys and ABC to the ss −40 °C 1.60 V library, OpenROAD placement, repair_design and
repair_timing over the three libraries, then OpenSTA at each library alone with ideal clocks, a 5 %
derate and placement's wire estimates.

| Path group | ss −40 °C 1.60 V setup | ss 100 °C 1.60 V setup | ff −40 °C 1.95 V setup | Least hold |
|---|---|---|---|---|
| clk125 | −3.716 | −2.641 | +1.603 | +0.079 (ff) |
| clk250 | −1.430 | −0.588 | +1.674 | −0.826 (ff) |
| ph_ref | +0.380 | +0.508 | +1.538 | +0.075 (ff) |
| tick (ph_ref / 8) | +12.005 | +12.326 | +14.850 | +0.199 (ff) |
| asynchronous (recovery, removal) | +0.528 | +0.527 | +1.475 | +0.116 (ss −40 °C) |

At ss −40 °C, 190 endpoints of clk125 missed. The word vote into the loop filter, the rotator map
and the lock detector missed by up to 3.72 ns (11.3 ns from the edge votes to the lock detector's
sign count), the sequencer's scores by up to 1.84 ns and dl_cal's sample counts and codes by up to
1.50 ns. The worst clk250 path starts at the divider's output, which is clk125's source, and reaches
the older word's load enable 5.22 ns after the clk250 edge: the divided clock drives its 700 flops
unbuffered, as far behind clk250 as the 4.8 to 5.3 ns that the flow's tree gave (design review,
DR-34). At ff −40 °C the divider's own loop misses hold by 0.83 ns through that clock. Ideal clocks
give clk125 no latency, so the hold miss on the newer demux word that DR-34 found after the tree was
built does not appear here.

## Fix

Every flop but the watchdog's now runs on clk250, on one tree. deser2's phase flop makes a word
enable, and the word logic loads only on every second edge, so its paths have two clk250 cycles.
The clk125 output is a strobe flop of its own, and the word logic's reset is released on a word
edge. The watchdog's registers load on a tick enable instead of running on the divided phase.

The word vote takes the pair's two cycles and still moves the rotator controls on the same clk250
edge. The older word's halves are sorted in the cycle after it is taken. The loop filter and the
rotator map prepare their next state for each of the three votes, and each group of the vote's
readers compares the counts for itself, so that the vote only picks a prepared state with one of
three signals true.

Other paths were shortened without changing any register's value. The walk's direction comes from
the plain difference of the codes by compares with constants, where a difference, its wrap and a
compare were three carry chains in a row. The scan target is one sum of three terms, the PRBS bad
word verdict comes from a sorting network, and the watchdog's force logic takes its enable from a
copy of the tick. The logic bench (`signoff sim signoff/lane.toml logic --corner tt`, model, typical
figures) gives every case line the same as on the divided clock, with the loop delay at 14.43 ns
from the newest and 21.95 ns from the oldest edge sample.

The estimate itself hid slack in three ways, which runs of `make timing-estimate` on the work in
progress showed.

- ABC mapped each module alone and took its inputs to arrive at once, so the vote's selection and
  the rotator's next states were mapped for area. ABC now maps the flattened design.
- ABC's delay model rates the majority gates, the plain multiplexers and the AOI gates with three
  transistors in series as fast, while at ss −40 °C each took 0.8 to 1.1 ns in the reported paths.
  They are kept out, and the three-input XOR gates, the other half of the adder cells, with them.
  Flops that set, whose output took 1.6 ns, become flops that reset and hold the inverse.
- Legalising the global placement after repair_timing took back the repair (+0.008 ns before,
  −0.127 ns after, at ss −40 °C). Timing is now repaired on the legal placement.

## After

`make timing-estimate` on commit 5619c6d, same libraries, derate and ideal clocks, slack in ns:

| Path group | ss −40 °C 1.60 V setup | ss 100 °C 1.60 V setup | ff −40 °C 1.95 V setup | Least hold |
|---|---|---|---|---|
| vote (two clk250 cycles) | +0.268 | +0.761 | +5.838 | +0.277 (ff) |
| word (two clk250 cycles) | +0.139 | +0.814 | +3.342 | +0.303 (ff) |
| clk250 (one cycle) | +0.203 | +0.766 | +2.887 | +0.056 (ff) |
| d250 | +0.484 | +0.731 | +1.554 | +2.173 (ff) |
| ph_ref (one cycle) | +0.202 | +0.339 | +1.481 | +0.277 (ff) |
| tick (eight ph_ref cycles) | +12.176 | +12.763 | +14.988 | +0.302 (ff) |
| asynchronous (recovery, removal) | +1.137 | +1.266 | +1.724 | +0.011 (ss −40 °C) |

No endpoint misses. The clocks are still ideal, so the clock tree's skew must fit the hold slack,
0.011 ns on the watchdog's reset release and 0.056 ns on the register port.
