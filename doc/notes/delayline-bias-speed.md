# Delay line: a starve bias that settles in 4 to 5 ns

## What failed

Every calibration hold, in the bench and in silicon, waits for the starve bias. After a step of one code
it settled with a time constant of 5.95 ns at tt −40 °C and 7.54 ns at ss 125 °C, with a tail near 15 ns
(delayline bench on the binary DAC, schematic, scratch copy of the project, `settle_tau_ns`, worst of
seven samples). The bench held each change for 8 to 54 ns, and its calibrations were most of its CPU
(design review, DR-25).

## Cause

The PMOS starve line carries the gates of eighteen 86/0.5 µm devices, about 6.5 pF (estimated from gate
area), behind a 2/2 µm res_high_po filter of about 0.5 kΩ, and the sum diode that drives it carried
only the DAC current. The NMOS line followed the filtered PMOS line through a mirror, so it settled after
it.

## Fix

- The reference mirror, the DAC's unit current, the sum diode and the PMOS mirror carry three times the
  current (mirror output 114/1 µm, sum diode and mirror 258/0.5 µm, NMOS diode 43.2/1 µm); the starve
  devices are unchanged, so the stage currents stay as they were.
- The filters are 4/0.5 µm, about 130 Ω.
- The NMOS mirror takes the sum diode's node, not the filtered line, so the two lines settle side by side.

The bench's holds now follow 5 ns for a step of one code and 3 ns more for each doubling of the step
(29 ns for the whole range), against 8 and 6 ns before.

| Condition | settle_tau_ns | Power (mW) | Run |
|---|---|---|---|
| ff −40 °C | 3.80 | 4.241 | `signoff sim signoff/lane.toml delayline --corner ff --out build/signoff/dl2-1` |
| ff 125 °C | 5.52 | 4.340 | same run |
| ss −40 °C | 5.13 | 3.484 | `signoff sim signoff/lane.toml delayline --corner ss --out build/signoff/dl2-2` |

Figures are schematic, worst of seven samples for the settling time, nominal sample at its calibrated
code for the power, which counts the line with its taps, detectors and divider. The binary DAC drew
2.007 mW at tt −40 °C. Part of the rise, about 0.3 mW, comes from the sense inverters added against
the dead codes (see the dead-codes note). The supply-ripple figure on the repaired line is in the
supply note.
