# CTLE stage 2 out of saturation at ff 125 °C

## What failed

With the stage 1 loads sized for gain alone (350 Ω, 0.75 mA a side), the stage 1 output common mode sat at 1.64 V at tt. Once the stage 2 load was raised to bring the sampler common mode down to about 1.15 V, the DC gain at ff 125 °C fell instead of rising. The long-mode CTLE gain from pad to output dropped to -4.9 dB and the boost to 12.1 dB. These were AC runs of the schematic with eight sampler loads, made outside the project's benches.

## Cause

The stage 2 pair stays saturated only while the stage 1 common mode sits less than about one VT (0.45 to 0.5 V with body effect) above the stage 2 output. At ff 125 °C this gap was 0.65 V and the pair went into triode.

## Fix

Stage 1 now sets its common mode and its gain with separate resistors. The 840 Ω loads drop 0.4 V and put the stage 1 common mode near 1.4 V at tt. A 1.85 kΩ shunt between the outputs sets the differential load to 440 Ω a side. The gap is now 0.21 to 0.35 V over tt, ss and ff at -40 °C and 125 °C, and stage 1 draws 0.5 mA a side instead of 0.75 mA.
