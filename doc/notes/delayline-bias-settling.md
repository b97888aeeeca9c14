# Delay line: starve bias drifts after the line starts switching

## What failed

The calibration read pd_fine over periods 2 to 4 of a transient that starts from the DC operating point. At tt, 125 °C the three reads of one step disagreed, the majority leaned to "too long", and the chosen code left the wrap spacing 32 ps long.

## Cause

Once the line switches, the PMOS starve gate line moves by about 8 mV and the NMOS one by about 11 mV, so the eight-stage delay grows by 5 to 10 % over the first tens of ns. The starve devices' gate capacitance is non-linear and its charge exchange with the switching source nodes is not symmetric, so the line's mean voltage settles away from its diode's with the filter time constant (about 10 ns with 2 kΩ filters, 50 ns with 20 kΩ). Moving the NMOS mirror's gate from the filtered line to the diode node did not remove it.

## Fix

The bench reads the detectors at periods 12 to 14 and measures the taps at periods 12 and 13. A silicon calibration step of 18 words (144 ns) is long enough for the 2 kΩ filters. The drift itself remains, and it makes the delay of a freshly started line differ from the settled one.
