# Delay line: supply ripple moves the late taps by about 290 ps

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
