# Delay line: lock point outside the code range at ss, -40 °C

## What failed

With the starve current taken from vdd across res_high_po, (vdd - VGS)/R, the line could not reach eight stage delays of 2 ns at ss, -40 °C even at code 255 (8d = 2.24 ns), while ff needed less current than code 0 gave. The current needed for lock spread about 2.3 times between those corners, and an 8-bit binary DAC with at most 8 ps of 8d per LSB covers about 2.

## Cause

A current-starved node hands over to the next stage when it reaches that stage's switch threshold, not vdd/2. A stage delay therefore goes as C·VT/I, and VT is highest at ss and -40 °C, where (vdd - VGS)/R is lowest. The two effects add.

## Fix

The reference current is now VGS/R of an NMOS held across res_high_po by a small loop (threshold device, gain device, PMOS mirror, one MOS capacitor as the dominant pole). The delay then goes as R·C·VT/VGS and follows R·C. The loop needs no start-up device, since with no current its sense node rises and turns the feed mirror on.

A plain NMOS-follower or PMOS-VSG version of the same reference ran out of headroom at ss, -40 °C (PMOS VSG near 1.1 V at 10 µA).

In the delayline bench (schematic, detector calibration after the bias has settled) the chosen codes were 56 at ff, 126 at tt and 249 at ss, all at -40 °C. Sweeps of 8d at codes 32, 128 and 224 give at most 6.9 ps of 8d per LSB near lock. The margin at ss, -40 °C is only 6 codes, and three of six mismatch seeds there ended at code 255. About 10 % more reference current (res_high_po l = 68 in place of 75) would centre the range; it has not been simulated.

This departs from the architecture's "starve current from vdd across a res_high_po resistor". The supply dependence is smaller too, though not gone: the reference's sense load is a PMOS whose current follows vdd, and the reference still moves about +1.65 % per 100 mV (see the supply note).

## Attempt 2

With the larger switches of the mismatch note's attempt 2 the reference mirror gives 4.75 times the loop current and the DAC base is 160 units, a 2.6 to 1 current range. Calibrated codes (schematic, delayline bench, nominal and six seeds) lie between 17 (ff, -40 °C) and 238 (ss, 125 °C), so the margin is 17 codes at both ends. The LSB near lock at ff, -40 °C is estimated at 7.3 ps of 8d from fixed-code runs at codes 0, 128 and 255.
