# Delay line: the reference loop oscillates at ff -40 °C

## What failed

The start-up bench (`signoff sim signoff/lane.toml startup --corner ff --at temp=-40`, schematic) found no DC operating point at ff, 1.89 V, -40 °C: Newton, gmin stepping and source stepping all failed with the delay line in the deck, and after either supply ramp the reference current swung 63.2 to 67.9 µA (7.1 % peak to peak) at 62.5 MHz, with the same amplitude 4 µs and 6 µs after the ramp (0.1 ns step). At tt -40 °C the loop rang at 53 MHz with a Q near 18, at ss -40 °C near 7 and at ff 125 °C near 3.5. Every other bench starts from an operating point, so none of them saw it.

## Cause

The loop that holds VGS of the threshold device across the reference resistor has two slow nodes: the sense node, compensated by an NMOS gate of about 0.85 pF, and the top of the 49 kΩ resistor, which carries the threshold device's gate and the feed device's drain (a pole in the tens of MHz). With the highest loop gain, fast and cold, the compensation pole was not far enough below the crossover.

## Fix

The compensation device went from w=10 l=10 to w=20 l=20 (about 3.4 pF). At ff -40 °C the loop then starts and settles within 0.5 % in 406 ns after a 10 ns ramp, and at tt -40 °C in 537 ns (both `signoff sim signoff/lane.toml startup`, schematic). The reference only sets the starve current at DC, so the tap timing is unchanged; the `startup` rows hold the start at all six conditions in CI.
