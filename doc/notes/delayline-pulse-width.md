# Delay line: pulses narrow along the line at slow codes

## What failed

At low codes and 125 °C the high time shrinks from stage to stage (tt, 125 °C, code 32: 1.0 ns at t1, 0.36 ns at t8; ss, 125 °C, code 0: the pulse dies before t8). Near lock the high time at t8 stays within 48 to 52.5 % at every condition.

## Cause

The starve devices sit on the rail side, so the node between a starve device and its switch is charged to the rail while the switch is open and dumps onto the output when it closes. How far it recharges depends on the time since the previous edge, so a narrowed pulse narrows further. Moving the starve devices next to the output removed the dump but made the output node too heavy for the bias currents available, and was dropped.

## Status

Open. Calibration starts at code 128 and only reaches low codes where the lock point lies low (ff), where the pulses survive. A dead line reads pd_coarse = 0, which would steer a search the wrong way, so this must be fixed before the range is relied on at hot corners.

## Attempt 2

With the switch-sized tap-buffer inputs and 3.6 times the starve current of the mismatch note's attempt 2, the duty near lock stays within 47.6 to 51.6 % over nominal runs and six mismatch seeds at every condition run (delayline bench, schematic), against 45 % at 125 °C before. The starve devices still sit on the rail side, and low codes at hot corners were not swept again.
