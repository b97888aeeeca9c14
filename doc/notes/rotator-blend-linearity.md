# Rotator: first step of each octant too large with one load pole

The first cut of the rotator had one RC pole on the mixing node (770 Ω and about 450 fF, near 350
ps). Its sweep at tt and 27 °C (schematic, bias stand-in, first squarer) gave steps of 28 to 29.5 ps
at the start of every octant, falling to 15 ps at the end, with INL of only 2.7°.

## Cause

With a single pole each side's output is an exponential that starts steep after its input edge and
flattens. Near the start of an octant the crossing sits where the leading side is steep and the
lagging side is flat, so a unit moves the crossing by about τ/13. Near the end the leading side has
flattened to 1 − e^(−250 ps/τ) of its swing, and a unit moves it by about half that. A model of
filtered squares (13 units, 250 ps apart) gives the same shape, 26 to 15 ps for τ = 400 ps.

## Fix

A second RC section (2 kΩ of res_high_po and a 7.5 µm MIM square, near 250 ps) sits between the
mixing node and the squarer. The two poles make each side close to a sinusoid, and the model gives
steps of 17 to 21 ps. The squarer's input draws no DC current, so the swing is not divided. The
schematic sweep with the second pole gives steps of 15.9 to 23.2 ps over tt, ss and ff at −40 °C and
125 °C (bench `rotator`). The widest spread is at ff and −40 °C, where the load poles are fastest.
