# Lane: the crossing gap at ss is mostly the samplers' kickback

The lane bench compares the transistor lane's median data crossing with the model's, each from its own
edge-tap clock, at the codes that the logic found on the model. The lane bench
(`signoff sim signoff/lane.toml lane --corner CORNER`, schematic) gave:

| Corner | Board trace (ps) | Package route (ps) |
|---|---|---|
| tt 27 °C | +3.0 | +1.9 |
| ss 125 °C | -18.2 | -6.4 |
| ff -40 °C | -0.7 | -0.6 |

The board trace at ss sits 1.8 ps inside the 20 ps row. An earlier ss run, with the logic's delay-line
code at 227 in place of 237, read -12.8 ps there.

## Cause

Two parts add. The model's taps lie within 6 ps of the transistor taps at every corner, and at ss
their spacing grows about 1 ps a tap against the circuit's. The larger part is the waveform. Against
the superposed pulses the transistor CTLE output in the PRBS run sits 11.7 mV low on average at ss,
19 mV low on ones and 4 mV low on zeros, with a pattern of -48 to +14 mV that repeats every UI (at tt
-10 to +18 mV and 1.1 mV on average). That is the eight samplers' kickback, which the pulse runs
cancel only as far as one isolated bit moves it. The offset makes rising crossings 13 ps later and
falling ones 9 ps earlier, and the median of all crossings, which is where a bang-bang loop settles,
lands in the rising group.

The pulses are measured with the samplers clocked at rotator code 0 and delay-line code 128, not where
the lane clocks them. A scratch run of the board trace's pulse in long mode at ss with the lane's codes
(rotator 97, delay line 237) moved the superposed waveform's crossings from 13.1 to 7.5 ps off the
transistors' and its eye height from 732.9 to 744.1 mV against 752.7 mV.

## Open

Pulses measured at the clocks that the lane will use would take a second training pass or a second set
of pulse runs, about 120 s of CPU a corner. It is not built. The row is met at all three corners.
