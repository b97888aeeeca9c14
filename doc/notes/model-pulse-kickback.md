# Model: pulse responses carried the samplers' kickback

## What failed

The model builds the sampler inputs by superposing one pulse response per bit. We first took the
pulses as the lane bench's pulse decks give them (the lane less its demux, each run's waveform after
the launch less the median of the 2 ns before it, tt, 27 °C, schematic). Their tails did not decay: 3
to 11 mV remained 12.5 ns after the launch on both channels, even on the package route in short mode,
and the tail repeated every 2 ns.

## Cause

The eight samplers kick back onto the CTLE output every clock period, about 24 mV peak to peak with the
2 ns period of the taps, and the delay line's bias is still settling in the first tens of ns, so the
pattern drifts by about 1 mV a period. The median before the launch removes neither. Superposed once
per bit, that periodic part adds up every fourth bit, and the drift appears as a slow tail.

## Fix

Each pulse is now the difference of two runs of the same deck, one with the bit and one without, which
share the kickback and the drift exactly. The tails fall smoothly (under 0.6 mV 20 ns after the
launch on the board trace), and PRBS7 superposed from them gives eyes within 1 % in height and 5 % in
width of the eye bench at the same condition. We also kept 40 trailing bits in place of 24. The
kickback itself is left out of the model; it is periodic with each sampler's own clock, so at each
sampler's decision it acts as a fixed offset, well under the 12 mV sigma that the model draws.
