# Delay line: supply ripple moves the late taps by about 290 ps

## What failed

In the ripple bench at tt, -40 °C (rotator and bias blocks in the path, 50 mVpp at 20 MHz on vdd, schematic, `signoff sim signoff/lane.toml ripple --corner tt --at temp=-40`), the edge movement over one ripple period grew from 40 ps at t1 by about 15 ps a stage to 149 ps at t8, against the specification's 70 ps.

## Cause

The starve bias follows the supply. Under the ripple the reference node moved 1.3 mV pp, the PMOS starve gate 7.7 mV pp relative to vdd and the NMOS starve gate 14 mV pp, through channel-length modulation of the PMOS mirrors and the DAC. Each of these moves the starve currents by several per cent, and the 2 kΩ bias filters pass 20 MHz. At DC the eight-stage delay moves by only -1 % per % of vdd.

## Fix

Not adopted in the committed schematic. Filters of 20 kΩ with MOS capacitors on both starve lines cut the t8 movement to 67 ps with an inverter-pair clock (schematic scratch run, tt, -40 °C). With them the starve bias takes about 50 ns to settle after the line starts switching (next note), which the calibration in simulation would have to wait for at every step.
