# Delay line: supply ripple moves the late taps by about 150 ps

## What failed

In the ripple bench at tt, -40 °C (rotator and bias blocks in the path, 50 mVpp at 20 MHz on vdd, schematic, `signoff sim signoff/lane.toml ripple --corner tt --at temp=-40`), the edge movement over one ripple period grew from 40 ps at t1 by about 15 ps a stage to 149 ps at t8, against the specification's 70 ps.

## Cause

The starve bias follows the supply. Under the ripple the reference node moved 1.3 mV pp, the PMOS starve gate 7.7 mV pp relative to vdd and the NMOS starve gate 14 mV pp, through channel-length modulation of the PMOS mirrors and the DAC. Each of these moves the starve currents by several per cent, and the 2 kΩ bias filters pass 20 MHz. At DC the eight-stage delay moves by only -1 % per % of vdd.

## Fix

Not adopted in the committed schematic. Filters of 20 kΩ with MOS capacitors on both starve lines cut the t8 movement to 67 ps with an inverter-pair clock (schematic scratch run, tt, -40 °C). With them the starve bias takes about 50 ns to settle after the line starts switching (next note), which the calibration in simulation would have to wait for at every step.

## Attempt 2

The mismatch fix (see the mismatch note, attempt 2) widened the starve devices and their mirrors 3.6 times and cut the bias filters to about 0.5 kΩ, so the bias lines carry about 3.6 times the gate capacitance with an estimated time constant near 6 ns (10 ns before). No change was aimed at the supply path. The edge movement fell at both conditions run but still misses the specification's 70 ps.

| Condition | Code | edge_pp_ps, attempt 1 | edge_pp_ps, attempt 2 |
|---|---|---|---|
| tt, -40 °C | 92 | 148 | 96.4 |
| ss, -40 °C | 207 | 188 | 136.0 |

Figures are schematic, from `signoff sim signoff/lane.toml ripple --corner C --at temp=T` with the rotator and bias blocks in the path. The other four conditions were not run for this attempt.

A DC sweep of vdd from 1.75 to 1.85 V at tt, -40 °C (code 128) shows where the starve current still follows the supply:

| Node | Change per 100 mV of vdd |
|---|---|
| Reference current (VGS/R) | +1.65 % |
| DAC sum into the PMOS diode | +2.9 % |
| NMOS starve diode current | +3.9 % |

The reference moves because its sense load is a PMOS with its gate at vss, whose current follows vdd. The DAC and the PMOS mirror that feeds the NMOS diode add channel-length modulation. The next attempt should feed the sense load from a supply-independent current, cascode the DAC and the NMOS-side mirror, and decouple each starve gate to its own rail.

In the clean-clone CI run of commit 5bbfe05, which holds attempt 2, the ripple bench gave 96.4 ps (tt,
−40 °C), 56.1 ps (tt, 125 °C), 136.0 ps (ss, −40 °C), 95.4 ps (ss, 125 °C), 67.6 ps (ff, −40 °C) and 16.0 ps
(ff, 125 °C), schematic.

## Attempt 3

We removed most of the DC supply dependence of the starve bias, found that it is not what moves the edges at 20 MHz, and then decoupled the two bias diodes. Neither version is adopted, and the committed schematic is still attempt 2.

Version 3a changed three parts of the bias:
- The reference's sense load is a PMOS copy of the loop current (1.2/1 µm off the loop mirror) with a 0.42/20 µm gate-at-vss leak for start-up, in place of the 0.42/4 µm PMOS with its gate at vss.
- The DAC sources and the reference diode go from l = 2 µm to l = 4 µm at twice the width.
- The PMOS mirror that feeds the NMOS starve diode is a stacked pair of 194/0.5 µm devices in place of one 86/0.5 µm device.

A DC sweep of vdd over 100 mV at code 128, -40 °C (schematic, the delay line alone) gives these changes:

| Node | Attempt 2, tt | 3a, tt | Attempt 2, ss | 3a, ss |
|---|---|---|---|---|
| Reference current | +1.65 % | +0.27 % | +1.80 % | +0.24 % |
| DAC sum into the PMOS diode | +2.92 % | +1.04 % | +3.18 % | +1.06 % |
| NMOS starve diode current | +3.88 % | +1.54 % | +4.16 % | +1.57 % |

The edge movement did not fall (schematic, `signoff sim signoff/lane.toml ripple --corner C --at temp=-40 -j 1`, rotator and bias blocks in the path):

| Condition | Code | edge_pp_ps, attempt 2 | edge_pp_ps, 3a |
|---|---|---|---|
| tt, -40 °C | 85 (attempt 2: 92) | 96.4 | 100.2 |
| ss, -40 °C | 190 (attempt 2: 207) | 136.0 | 140.0 |

At ss, -40 °C the movement is 46 ps at t1 (26 ps of it already on clk_rot) and grows by 13 ps a stage to 140 ps at t8. A rerun of the same deck at code 190 that also saved the bias nodes shows, over 40 to 91 ns with each value averaged over one clock period, 3.1 mV pp on vbp against vdd and 4.9 mV pp on vbn. That is far more than the DC sweep predicts (under 1 mV each), so the bias follows the ripple through capacitance, not through its DC gain. The DAC's drains and the mirror's drain junctions are charged and discharged at 20 MHz through the diodes (an estimated C·dV/dt of 1 to 2 µA against about 110 µA), and the longer DAC and the wider mirror of 3a added such capacitance. The reference node itself moved 3 mV pp, but the large DAC gate area filters it to 0.5 mV on the DAC gate line.

Version 3b keeps 3a and adds about 10 pF of MOS capacitance from the PMOS diode node to vdd and about 10 pF from the NMOS diode node to vss (two 60/10 µm devices each). In the ripple bench it gave 76.7 ps at tt, -40 °C (27 ps at t1, about 7 ps a stage) and 118.3 ps at ss, -40 °C (43 ps at t1, about 11 ps a stage). The saved-node deck at ss, -40 °C gave the same 118.5 ps at code 190. Both starve gates still move by about 2.5 mV pp. With a diode resistance near 2 kΩ, 10 pF puts the corner near 8 MHz, which is not far enough below 20 MHz. A corner of 1 to 2 MHz needs 50 to 100 pF on each diode.

All figures below are schematic. Ripple runs are `signoff sim signoff/lane.toml ripple --corner C --at temp=-40 -j 1` and delay-line runs `signoff sim signoff/lane.toml delayline --corner C --at temp=-40 -j 1`, on a scratch copy of the project.

| Condition | Version | Code (nominal, seeds) | edge_pp_ps | spacing_error_ps | Duty (%) | Power (mW) |
|---|---|---|---|---|---|---|
| tt, -40 °C | attempt 2 | 92, 86..95 | 96.4 | 13.9 | 48.4 to 50.8 | 1.96 |
| tt, -40 °C | 3a | 85 | 100.2 | not run | not run | not run |
| tt, -40 °C | 3b | 83, 68..84 | 76.7 | 11.9 | 48.4 to 50.5 | 1.96 |
| ss, -40 °C | attempt 2 | 207, 199..211 | 136.0 | 15.7 | 48.6 to 50.6 | 1.88 |
| ss, -40 °C | 3a | 190 | 140.0 | not run | not run | not run |
| ss, -40 °C | 3b | 187, 167..191 | 118.3 | 15.8 | 48.8 to 50.3 | 1.88 |

Version 3b moves the edges less than attempt 2 at both conditions run, but it still misses the specification's 70 ps. The other four conditions were not run, for ripple or for spacing, so 3b is not adopted.

## Settling against the lane bench

The lane bench measures its clock taps from 25 ns and compares bits from 40 ns, and each of its runs starts from the DC operating point. After the line starts switching, vbn in 3a (ss, -40 °C) falls by about 7 mV over the first 20 ns, while the ripple over the same time would raise it, so a start-up drift with a time constant of about 10 ns is present. With the 10 pF of 3b it falls by only 1.7 mV over those 20 ns and keeps falling after 26 ns, so the added capacitance stretches the drift. These runs carry the ripple from 0 ns and do not tell how much of the drift is left at 25 ns.

A corner well below 20 MHz would put a time constant of 50 to 100 ns on this drift. The lane's taps would then not be settled at 25 ns, and the ripple bench's window from 40 to 91 ns would count the drift as edge movement. Such a filter therefore needs the start-up drift removed at its cause (the unequal charge exchange of the starve gates with their switching source nodes), or benches that wait several time constants before they measure.

## Next steps

- Decouple both diode nodes to their own rails with a corner near 1 MHz and remove the start-up drift so that settling stays within 25 ns.
- Keep the reference load of 3a, which costs nothing at 20 MHz.
- Keep the added drain capacitance on the diode nodes small (the l = 4 µm DAC and the stacked mirror added it).
