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
