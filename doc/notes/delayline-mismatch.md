# Delay line: tap spacing under mismatch far above 30 ps

## What failed

The delayline bench's mismatch seeds (kit mismatch models, six seeds, each calibrated by its own detector, schematic, `signoff sim signoff/lane.toml delayline`) gave |mean - 250 ps| + 3σ of 62 ps at tt, 74 ps at ss and 60 ps at ff, all at -40 °C, against the specification's 30 ps. The nominal runs stayed within 6 ps. A single spacing moved by up to ±40 ps between seeds, and the wrap spacing carried the detector's own offset on top.

## Cause

The starve devices were sized for about 1.2 % current spread, but they are not what sets the spread. A starved node is a slow ramp (near 4 mV/ps), and the tap time is where that ramp crosses a gate threshold: the next stage's switch devices and the tap buffer's first inverter. At minimum size the kit gives these devices a large σ(VT), about 20 mV for the 1/0.15 µm NMOS switch and about 44 mV for the 0.5/0.15 µm buffer NMOS (its width and length terms multiply the area term by up to 2.3). Each crossing then moves by 5 to 10 ps rms.

## Fix

Not done. Gate area has to grow about tenfold at every crossing on a ramp (switches and buffer input), with the starve current scaled up to keep 250 ps, which costs power and range. A first try with 0.7/0.35 µm and 1.4/0.35 µm buffer inputs and longer mirrors stopped propagating after tap 2 at tt without re-centring the current, and was not adopted.
