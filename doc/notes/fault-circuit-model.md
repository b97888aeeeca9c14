# Fault: a rotator unit left out

The planted slip drops the last of the rotator's thirteen unit instances (xu12) from the netlist, as
a list of copied lines that stops one short would. Each side then steers 12 units of 40 µA. At eight of
the 104 steps no unit moves between the sides (codes 12 to 14, 38 to 40, 64 to 66 and 90 to 92, where
only the select of an empty side changes), and every other step grows by about 13/12. The fault is
kept as a patch for a copy of the project and aims at the model's track_error row.

## Block rows

The rotator bench runs the same code sweep that gives the model its phase table, and its limits leave
room for the slip. Both columns come from `signoff sim signoff/lane.toml rotator --corner C` on the
schematic, clean and patched copies of b118a04.

| Corner | Clean min step (ps) | Fault min step | Clean max step (ps) | Fault max step | Clean INL (deg) | Fault INL |
|---|---|---|---|---|---|---|
| tt −40 °C | 17.66 | 1.21 | 22.00 | 24.07 | 0.79 | 4.19 |
| tt 125 °C | 17.98 | 1.23 | 20.67 | 23.56 | 0.51 | 3.40 |
| ss −40 °C | 17.79 | −0.02 | 21.22 | 23.85 | 0.57 | 3.81 |
| ss 125 °C | 18.52 | 0.85 | 21.39 | 24.53 | 0.34 | 3.48 |
| ff −40 °C | 14.77 | 0.57 | 22.79 | 24.25 | 1.28 | 4.43 |
| ff 125 °C | 17.20 | 0.10 | 21.77 | 24.62 | 0.77 | 3.92 |

The largest step stays far under 38 ps and the INL under 16°. The steps that move no unit read 0 to
3 ps through the select change and the side's settling, so rotator_monotonic sits at its limit. At
ss −40 °C it reads −0.02 ps and fails by that much, which is settling noise and not a margin the
row was built to hold. Besides the model bench, no other bench sweeps the rotator's codes.

## Model rows

The model's loop dithers across the dead steps and the larger ones, and its peak tracking error grows.
The lock, the error count and the bits counted do not move. Runs of `signoff sim signoff/lane.toml
model --corner C` (model on schematic block figures, clean and patched copies of b118a04; the clean ss
run is the one at 61437c4, whose circuits and benches are the same). A shortened count reads 10^6 bits
and misses model_bits by design.

| Corner, count | Copy | model_lock (µs) | model_errors | model_bits | track_error (ps) | Combined phase (ps) |
|---|---|---|---|---|---|---|
| tt, 62500 words a case | clean | 1.04 | 0 | 10^6 | 78.86 | 82.94 |
| tt, 62500 words a case | fault | 1.04 | 0 | 10^6 | 88.80 | 94.47 |
| tt, 625000 words a case | clean | 1.04 | 0 | 10^7 | 82.24 | 86.34 |
| ss, 625000 words a case | clean | 1.04 | 0 | 10^7 | 74.95 | 78.50 |
| ss, 625000 words a case | fault | 1.04 | 0 | 10^7 | 89.52 | 94.16 |

At ss the fault takes track_error from 74.95 to 89.52 ps against the row's 80. The bench took 582 s of
CPU on the patched copy at ss, so the fault's three corners cost about 30 CPU-minutes, and the bench
does not end early.

## Status

signoff counts a fault only when a row that passes on the clean copy fails with it, and it judges a
row over all its corners. track_error misses at tt (84.64 ps on the mode choice by PRBS errors of commit
5959b24, `signoff sim signoff/lane.toml model --corner tt`, run model-new-tt; 79.94 ps at ss and
75.64 ps at ff), so this fault catches nothing until the tracking is mended. It stays listed until then.
On the logic of b112b75 the patched copy read track_error 89.50 ps at tt, 182.5 ps at ss and 80.17 ps at ff, and
row mode_choice 2 misses of 96 at ss (the faults of the clean-clone CI run of 79bff0c, model on
schematic block figures), where the clean copy reads 0. On the mode choice by PRBS errors it reads
track_error 89.50 ps at tt, 88.04 ps at ss and 84.34 ps at ff, and mode_choice 0 of 384 at each corner
(the faults of the clean-clone CI run of d425aea).

## Other slips tried

Two more slips ran through their block's bench and the model at tt with 62500 words a case. Neither
moved model_lock, model_errors or model_bits.

| Slip | Block rows | model_lock (µs) | model_errors | track_error (ps) |
|---|---|---|---|---|
| none | | 1.04 | 0 | 78.86 |
| rotator mixing capacitor xcmn returned to vdd | rotator figures equal to the clean ones at tt | 1.04 | 0 | 81.92 |
| sampler tail w=0.5 in place of w=2 | sampler_resolve 0.578 ns at ss 125 °C (clean 0.373 at ss −40 °C) | 1.55 | 0 | 81.05 |

The capacitor slip is invisible on a clean supply, and in the model's supply figure it moved t1 from
0.50 to 0.07 ps/mV and t8 from 0.94 to 1.11 ps/mV at the package resonance. The slower sampler still
resolves a data sample of hundreds of millivolts well within the clock's high phase, which is all the
model takes from the resolve curve, and its later aperture (57.4 against 15.5 ps) moves every tap
alike. A sampler that meets sampler_resolve decides every input above a few tens of millivolts within
the high phase, while the model's data samples lie hundreds of millivolts from zero in an open eye. A
sampler slip therefore reaches the error count only through the eye, which the eye bench measures too.
