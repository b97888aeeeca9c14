# Long-mode eye narrower than its target at ss

The board trace in long mode gave an eye 0.55 UI wide at the sampler inputs at ss, 1.71 V, 125 °C (signoff sim, bench eye, schematic, 127 PRBS7 bits compared). The specification's limit of 0.5 UI was met, but the design target of 0.7 UI was not. With the later CTLE (stage-1 Cs halved to 1.8 pF a side, Rs raised to 870 Ω) the same run gives 0.69 UI and 742 mV, still just short of the target. The package route in short mode is 0.92 UI at every condition run.

## Cause

The CTLE's second stage is driven fully across in long mode. A probe of the same deck at ss 125 °C shows the first stage swinging ±0.34 V differential (±0.43 V before the change) and the outputs swinging from 0.57 V to 1.47 V. The stage-2 input devices fall to 0.16 V drain to source at 0.94 V gate to source, so they leave saturation on every low-going output. The output common mode then moves with the pattern (0.79 V to 1.04 V, against a steady 0.92 V in short mode), and the zero crossings spread with the preceding bits. The crossing spread, measured on its own, gives the same width within 0.002 UI.

## Fix

The CTLE's long mode must stay linear at the channel's largest swing, for example through a lower stage-1 gain in long mode, or a stage-2 load that keeps each output above the stage-1 output level less one threshold at ss.
