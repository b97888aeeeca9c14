# CTLE zeros placed too low

## What failed

The first design put the degeneration zeros at 110 MHz and 150 MHz, so that 1 GHz sat on the flat top of the boost and the boost row held with margin (14.2 to 16.7 dB). A linear eye estimate of that design showed a long-mode eye only 0.53 UI wide at ss 125 °C, against the design target of 0.7 UI. The estimate combined the CTLE's simulated AC response with a synthetic 14.25 dB channel (60 % skin and 40 % dielectric loss at 1 GHz, minimum phase, no pad), a PRBS7 pattern and 50 ps edges. It is a rough guide only, because the project's channel models did not exist yet and the CTLE's compression is left out.

## Cause

With the zeros that low, the CTLE boosts 250 to 700 MHz more than the channel loses there. At tt the pulse response then has post-cursors of -0.16 and -0.23 of the main cursor, and the eye narrows.

## Fix

Cs was halved (zeros near 200 MHz and 270 MHz) and Rs raised by 10 to 12 %. The same estimate now gives 0.75 UI at ss 125 °C and 0.81 UI at tt, at the cost of boost at the fast corner. The ctle bench gives a long-mode boost of 13.3 dB at ff 125 °C and 16.6 dB at ss -40 °C.

A transient run of the final schematic confirms the estimate. It used the project's long channel and pad model, 150 bits of PRBS7 with 50 ps edges, and eight samplers held in precharge, in a scratch deck outside the project's benches. At ss 125 °C the long-mode eye at the sampler inputs is 754 mV high and 0.70 UI wide (0.62 UI where it is 200 mV high). At tt it is 661 mV and 0.81 UI, and at ff 125 °C it is 544 mV and 0.88 UI.
