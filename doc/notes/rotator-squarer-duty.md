# Rotator: squarer duty and a stuck output at −40 °C

The first squarer was one resistive-load stage, one mirror-load amplifier and two inverters. At tt
and 27 °C clk_rot ran at 39 % duty. A second version with two mirror amplifiers of opposite sense,
complementary inverter paths and a weak cross-coupled pair gave 49 % at 27 °C, but at tt and −40 °C
with the bias block's current clk_rot never left 0 V (bench `rotator`, schematic).

## Cause

The mirror load (PMOS w=4 l=0.3) needed a source-gate voltage of 1.3 V for 100 µA at −40 °C. Its
diode node rested near 0.48 V, both amplifier outputs swung only between 0.44 and 0.67 V, below the
inverter threshold, and the cross-coupled pair held its state.

## Fix

The mirror PMOS are w=10 l=0.15, so the diode node rests near 1 V and the outputs swing from about
0.4 V to the rail at every corner and temperature end. The first inverters have a strong PMOS
(5/0.84) to lift their threshold toward the amplifier's resting level, and the cross-coupled pair
(2/0.42) takes out most of what is left. With 4/0.84 first inverters, short runs at code 0 into 30
fF gave 49.5 to 50.5 % duty at tt −40 °C, ss 125 °C, ff −40 °C and ff 125 °C (schematic, ideal 50 µA
bias). Full sweeps at that stage read 48.6 to 49.1 %, but they took each falling edge less than a
nanosecond after a code change. With every code held two periods the mean duty is 49.8 to 50.5 %
over tt, ss and ff at −40 °C and 125 °C, and it moves by at most 0.12 % from code to code (bench
`rotator`, schematic).
