# Delay line: power read over too few periods for the t9 divider

## What failed

The first version of the delay line's power split (`python3 -m benches.delayline_power` under
`signoff sim`, tt 27 °C, schematic) held the logic's code for 14 ns and read each part's power over the
last two periods. The line's whole power then depended on which two periods it read. Over the six
whole periods of that hold the line drew 3.663 to 3.731 mW a period, and the divider part drew 0.047
to 0.115 mW. The other parts moved by at most 0.5 % over the hold, and smoothly, as the step into the
code settled.

## Cause

The t9 divider has four toggle stages behind tap 9. The first switches every period, the second every
two, the third every four and the fourth every eight, together with the t9_div driver. The charge that
they draw therefore repeats only every sixteen periods (32 ns).

## Fix

The bench holds the logic's code for 44 ns from the end of the fine holds and reads every part over
the last sixteen whole periods, from t1 rise to t1 rise (11.2 to 43.2 ns). It integrates each supply
current over time rather than averaging the simulator's uneven samples. In the two halves of that
window the stages and the DAC drew the same power within 0.002 %, and from one period to the next
inside it every part but the divider and the decode (0.02 µW, static) stayed within 0.1 %, so the
step into the code has settled before the read begins.

On the 44 ns hold at tt 27 °C, successive two-period windows of the whole line read 3.672 to 3.697 mW
against 3.679 mW over sixteen periods. The delayline bench's power figure is still read over two
periods, so it can read up to 0.5 % off the line's mean in the same way.
