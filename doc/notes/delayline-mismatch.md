# Delay line: tap spacing under mismatch far above 30 ps

## What failed

The delayline bench's mismatch seeds (kit mismatch models, six seeds, each calibrated by its own detector, schematic, `signoff sim signoff/lane.toml delayline`) gave |mean - 250 ps| + 3σ of 62 ps at tt, 74 ps at ss and 60 ps at ff, all at -40 °C, against the specification's 30 ps. The nominal runs stayed within 6 ps. A single spacing moved by up to ±40 ps between seeds, and the wrap spacing carried the detector's own offset on top.

## Cause

The starve devices were sized for about 1.2 % current spread, but they are not what sets the spread. A starved node is a slow ramp (near 4 mV/ps), and the tap time is where that ramp crosses a gate threshold: the next stage's switch devices and the tap buffer's first inverter. At minimum size the kit gives these devices a large σ(VT), about 20 mV for the 1/0.15 µm NMOS switch and about 44 mV for the 0.5/0.15 µm buffer NMOS (its width and length terms multiply the area term by up to 2.3). Each crossing then moves by 5 to 10 ps rms.

## Fix

Not done. Gate area has to grow about tenfold at every crossing on a ramp (switches and buffer input), with the starve current scaled up to keep 250 ps, which costs power and range. A first try with 0.7/0.35 µm and 1.4/0.35 µm buffer inputs and longer mirrors stopped propagating after tap 2 at tt without re-centring the current, and was not adopted.

## Attempt 2

We enlarged every device whose threshold a starved ramp crosses and scaled the starve current so that a stage still takes 250 ps.

| Device | Attempt 1 (W/L, µm) | Attempt 2 (W/L, µm) |
|---|---|---|
| Switch NMOS | 1/0.15 | 2/0.3 |
| Switch PMOS | 2/0.15 | 4/0.15 |
| Tap buffer first inverter, stage balance load, `delayline_gate` | 0.5/0.15 and 1/0.15 | 2/0.3 and 4/0.15 |
| Starve PMOS, its diode and the PMOS mirror | 24/0.5 | 86/0.5 |
| Starve NMOS and its diode | 4/1 | 14.4/1 |
| Reference mirror output | 8/1 | 38/1 |
| DAC base | 180 units | 160 units (2.6 to 1 current range) |
| Bias filters (res_high_po) | 0.5/3 | 2/2 |

A 4/0.3 PMOS switch was tried first. With the pfet_01v8 threshold near 1.1 V at -40 °C the switch, not the starve device, then limited the current, and a stage stayed far above 250 ps (tt, -40 °C: 495 ps at code 128 with 3.6 times the first current, still 327 ps at code 255 with 7 times). At l = 0.15 the PMOS switch restores a current-starved delay.

Results (schematic, `signoff sim signoff/lane.toml delayline --corner C --at temp=T`, six mismatch seeds each calibrated by the transistor detector, power of the delay line in the nominal run):

| Condition | Code (nominal, seeds) | Nominal error (ps) | spacing_error_ps | Duty (%) | Power (mW) |
|---|---|---|---|---|---|
| tt, -40 °C | 92, 86..95 | 4.1 | 13.9 | 48.4 to 50.8 | 1.96 |
| tt, 125 °C | 89, 86..91 | 11.2 | 19.5 | 47.9 to 49.7 | 2.05 |
| ss, -40 °C | 207, 199..211 | 5.2 | 15.7 | 48.6 to 50.6 | 1.88 |
| ss, 125 °C | 234, 228..238 | 16.9 | 22.8 | 48.3 to 49.7 | 1.90 |
| ff, -40 °C | 21, 17..23 | 4.3 | 14.1 | 48.2 to 51.6 | 2.15 |
| ff, 125 °C | 36, 33..38 | 3.2 | 17.9 | 47.6 to 49.8 | 2.43 |

Every condition now meets the specification's 30 ps. The spread between seeds fell from about ±40 ps to about ±6 ps a spacing. At 125 °C a mean offset on the wrap spacing (t8 to the next t1) takes a large share: the nominal wrap is 11 ps long at tt and 17 ps at ss. Its cause (detector offset, tap 9's replica load against the real sampler and demux loads, or the bias drift after start-up) has not been separated. The line draws 1.9 to 2.4 mW, against about 1.5 mW before.
