# Delay line: a DAC carry throws the line short and can step the wrong way

## What failed

At tt −40 °C, mismatch seed 104, a step from code 96 to 95 (31 units turned on) dipped the eight-stage
delay to 1967 ps before it settled near 2003 ps about 25 ns later, and the same seed settled about 11 ps
slower at 96 than at 95, a step the wrong way (design review, DR-22). The delayline bench's walk over the
codes near each sample's lock, run on the binary DAC (schematic, a scratch copy of the project,
`signoff sim signoff/lane.toml delayline --corner tt --at temp=-40`), gave a largest tap error of 27.5 ps
after a step of one code at the calibrated code, and settled steps of 2.88 to 13.39 ps a code; at ss
125 °C (`--corner ss --at temp=125`) 16.65 ps and 0.64 to 4.49 ps. The tap budget is 15 ps.

## Cause

Each binary weight was a source in series with one switch to vss. While a weight was off, its source
node sat at vss; when it turned on, that node charged from the sum diode and pulled the starve bias
down, so the line ran short until the bias recovered. The charge grows with the units that turn on, so
the major carries (31, 63 and 127 units) were the worst.

The weights were also one device each, of widths 1 to 128 µm and 160 µm for the base. At tt −40 °C a
16 µm source carried 44 % more current a micrometre than a 1 µm one, so the carry from 15 to 16 was a
step of 2.3 units, and mismatch between wide devices could reverse a carry.

## Fix

- Every weight steers its current between the sum diode and a dummy PMOS diode (`spill`) through a pair
  of switches, so its source node stays where the conducting switch holds it and a change of code draws
  no charge from the bias.
- The upper four code bits drive fifteen equal segments of 16 units through a thermometer decode; the
  lower four stay binary (1, 2, 4, 8 units). A carry of the upper bits adds one whole segment and leaves
  the others on, so mismatch cannot reverse it. Each segment and each binary bit switches after two
  gates.
- Every weight is that many copies of one 1/2 µm unit (`m` and `mult` set to the units, so the kit
  draws its mismatch for the combined area).

The decode was checked at the operating point for all sixteen values of the upper bits (scratch deck):
segment k is on exactly when the upper bits read k or more.

The bench no longer holds a change by the units that it turns on; its holds follow the size of the
change alone. Its figures on the repaired line are in the delay-line results of the datasheet.

The logic changes the code from flops on one clk125 edge, so the bits reach the DAC with the routed
skew. With the code's top bit late or early against the others, the step from 127 to 128 at tt −40 °C
(nominal, line alone on the clock stand-in, scratch decks) gave these largest tap errors:

| Skew of code7 (ps) | −400 | −200 | −150 | −100 | −50 | 0 | 50 | 100 | 150 | 200 | 400 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Tap error (ps) | 34.6 | 10.6 | 6.7 | 0.9 | 1.8 | 2.5 | 3.2 | 4.2 | 5.6 | 19.2 | 49.2 |

A skew of up to 150 ps either way keeps the error within the 15 ps budget, so the flow must hold the
skew of code0..code7 at the delay line's pins to 150 ps. Only this carry and this condition were run.
