# Rotator: a side that was empty settles slowly

With the second pole in place, the sweep at tt and 27 °C (schematic) read steps of 5.5 ps and then
39.6 ps at codes 1 and 2, while every other octant start read 21 to 28 ps.

## Cause

At the end of an octant one side carries no unit. Its tail node has no current path, and the
selected pair charges it toward the high input minus a threshold, higher the longer the side stays
empty. In the bench the lead-in holds code 0, so side B stayed empty for four periods before code 1.
The first unit that comes back first discharges the tail node and the pair's common node before its
current reaches the load, and the two load poles carry that late charge into the next edge. Code 1
was measured 1.6 ns after its change and read about 14 ps early.

## Fix

Each side has a permanent bleed of about 2 µA (a w=0.42 l=2 mirror of the bias diode), so an empty
side's tail rests at one level however long it has been empty. The bleed follows the side's select,
so the step across an octant end grows by about 2 × 2 µA / 40 µA of a step, near 2 ps.

## Settling of a side with few units

The bleed does not make a side with one or two units settle quickly. At ss and −40 °C with the bias
block's current, the sweep with 1.9 ns of settling read 13.6 to 15.7 ps into the second code of each
octant and 23.4 to 25.6 ps out of it (bench `rotator`, schematic). In a sweep that held the first
two codes of each octant three periods, the code at an octant end read 1250.0, 1244.3 and 1244.3 ps
at its first three edges (1.9, 3.9 and 5.9 ns after the change), and the first unit back read
1265.6, 1265.2 and 1265.3 ps. With 3.9 ns of settling for every code the same corner reads steps of
17.9 to 21.4 ps and 0.50° of INL, so the bench holds each code two periods. In the lane a code holds
at least one word (8 ns), so this transient of a few picoseconds is far inside the CDR's tracking
budget.
