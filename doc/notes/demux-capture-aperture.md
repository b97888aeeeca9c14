# Demux rank 1 aperture sat on the hold side

## What failed

The first demux schematic clocked its rank 1 flops through two inverters from each tap and took the samples straight from the pins. In the window run of the demux bench at ss (1.71 V, 125 °C, schematic), where each sample holds only 0.2 ns either side of its tap edge at the pins, 88 of 336 bits were wrong. All of them came from s5..s8, whose clock (t4) drives eight flops.

## Cause

The local clock reached the t4 flops 0.19 ns after the tap edge at ss (0.16 ns for t8). The TSPC flop needs about 0.13 ns of setup and 0.06 ns of hold at its own clock pin, so at the demux pins the data had to hold for about 0.25 ns. The aperture was offset towards hold by the clock insertion delay.

## Fix

- Each sample now passes through two inverters (the second with l = 0.3 µm) before its flop, so it is delayed about as much as the clock.
- The rank 2 flops moved to the low-load flop, which cuts the t4 clock load.

With the fix, the same window with its hold or its setup cut to 0.05 ns, and the other side at 0.4 ns, gives no error at tt, ss and ff. The aperture therefore lies within ±0.05 ns of the tap edge at the pins, and the 0.2 ns window keeps about 0.15 ns on each side. These were scratch runs of the demux bench with a changed window (schematic). The bench itself runs only the 0.2 ns window.
