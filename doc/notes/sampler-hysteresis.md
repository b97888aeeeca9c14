# Sampler: hysteresis from the SR latch set devices

With the latch load fixed, the threshold still depended on the previous decision. We measured it with the offset bench, ramping up and then down through the threshold, with the ramp narrowed to ±6 mV (0.1 mV steps), at tt on the schematic without mismatch. With 1 µm set PMOS in the NAND latch the up and down thresholds were 4 mV apart. The hysteresis grows by about 3 mV for each µm of set PMOS width and hardly depends on the NMOS.

The cause is the set PMOS. As xp and xn fall together in the first part of the evaluation, the PMOS gated by xp starts to conduct. Its gate capacitance differs depending on whether its drain (q) sits at vss or at vdd, so the latch node on one side is loaded more than the other according to the stored bit.

The fix is to keep all eight NAND devices at 0.5 µm. Across tt, ss and ff at −40 °C and 125 °C the hysteresis then stays within ±0.7 mV (same bench settings). The price is a slower q edge: resolve time at ss rose from 0.33 ns to about 0.40 ns with the demultiplexer as load, still inside the 0.6 ns design target.

Two other fixes failed:
- A dummy PMOS capacitor on each latch node, tied to the opposite output, cancelled the hysteresis at tt with 1 µm set devices but left −2.9 mV at ss 125 °C, +1.9 mV at ff −40 °C and −5.3 mV at ff 125 °C.
- Inverters between the SR latch and q and qb raised the resolve time at ss to 0.63 ns, over the design target.
