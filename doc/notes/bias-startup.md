# Bias start-up at ss -40 °C

## What failed

The first start-up branch pulled the PMOS gate node vp onto the NMOS gate node vn. At ss, 1.71 V and -40 °C the bias stayed at 2.6 µA after a supply ramp, with the start-up node still high. The other six conditions started. These are transient runs of the schematic (supply ramps of 10 ns and 1 µs, 5 µs simulated), made outside the project's benches.

An earlier sizing, with PMOS of W = 8 µm and L = 1 µm, had a second operating point at about 134 µA at tt, where the PMOS diode drop put the degenerated NMOS in triode. The DC operating point landed there.

## Cause

With vp tied to vn, both diodes share one node, and VTN plus |VTP| at ss -40 °C is close to the 1.71 V supply, so neither device turns on far enough to hand over to the loop.

## Fix

The kick device now pulls vp to vss, which turns the PMOS mirror on whatever vn is. The sense device turns the kick off once vn rises. The PMOS went to W = 20 µm (gm/ID 10) and the degenerated NMOS to four units, which removed the high-current point. After the fix the output is 35.5 to 76 µA over tt, ss and ff at -40 °C and 125 °C (50.7 µA at tt 27 °C), and it starts from both ramps at every condition.
