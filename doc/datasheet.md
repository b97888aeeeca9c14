# lemur-rotator datasheet

lemur-rotator is one differential NRZ receiver lane at 2 Gb/s on SKY130, from pad to a 16-bit word. It is
placed many times on one die and shares only the die's eight 500 MHz phases. Each lane rotates those phases
in steps of 1/26 UI, makes its eight sampler clocks in a calibrated delay line and closes a bang-bang CDR in
logic. The logic and the bit-by-bit model are not built yet, so this sheet covers the analog lane and the
demux, on the schematic with estimated wire loads. Nothing is drawn yet.

Unless a line says otherwise, every figure below comes from the CI run named in the README's results
section (`signoff run signoff/lane.toml`, schematic), at the condition given. "Model" marks a figure of the
channel models, which have no kit device.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.8 V ± 5 % (tt 1.8 V, ss 1.71 V, ff 1.89 V) |
| Junction temperature | −40 to 125 °C; every clock, sampler, CTLE and eye row runs at both ends of each corner |
| Data rate | 2 Gb/s NRZ, UI 500 ps |
| Die phases | eight 500 MHz squares 45° apart, 0 to vdd, 100 ps edges, 200 Ω source |
| Output | d0..d15 and clk250, 16 bits (8 data, 8 edge) at 250 MHz |

## Ports

| Port | Direction | Function |
|---|---|---|
| pad_p, pad_n | in | Line input, 50 Ω per side to a decoupled centre tap near 1.1 V |
| ph0..ph7 | in | Die phases, ph_k lagging ph0 by k·250 ps |
| sa0..sa3, sb0..sb3 | in | Rotator side selects, one-hot per side |
| w0..w12 | in | Rotator unit steering, thermometer, 1 steers a unit to side B |
| code0..code7 | in | Delay-line bias code, binary, code7 the MSB |
| long | in | CTLE long mode when high |
| d0..d15 | out | Samples, d[8p + k − 1] is sampler k in period p of the clk250 cycle, p = 0 the older |
| clk250 | out | Tap 8 divided by 2; d0..d15 change after its falling edge |
| pd_fine | out | Tap 9 sampled on tap 1 (1 when eight stages exceed one period) |
| pd_coarse | out | Tap 5 sampled on tap 1 (which side of T a delay between 0 and 2 T lies) |
| vdd, vss | supply | 1.8 V and ground |

Data samplers are clocked by t1, t3, t5 and t7, edge samplers by t2, t4, t6 and t8. The rotator code map
(code 0..103 to sa, sb and w) is `model/rotator_map.py`.

## Channels and modes

The board trace has 14.25 dB and the package route 4.25 dB of insertion loss at 1 GHz between 50 Ω
terminations, pads excluded (model, bench `channel`). Each receiver pin carries 200 fF of pad and ESD
capacitance. The board trace is received in long mode and the package route in short mode.

![Channel loss](channel_loss.png)

## Figures by condition

Each row of the specification table and of the project's own demux rows, at each condition that it runs.

<!-- figures: written by tools/results.py from signoff's spec/values.csv -->
<!-- figures end -->

## Power by block

Measured by the lane bench at tt with one 0 V source in the supply of each kind of block, the board trace
in long mode, over the last 16 ns of an 80-bit PRBS7 run. The bias block carries the tail currents that it
hands to the CTLE and the rotator, and the delay line carries its tap buffers. The logic is not built and
not counted.

<!-- power: written by tools/results.py from the lane bench's log at tt -->
<!-- power end -->

## Open items

The rows not met, and the parts not built yet, are listed in `signoff/pending` with their best figures.
