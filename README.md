# lemur-rotator

lemur-rotator is a 2 Gb/s quarter-rate NRZ receiver lane on SKY130, from pad to 16-bit word, meant to be
placed many times on one die. It recovers its clock without an oscillator of its own. A phase rotator steps
the die's eight shared 500 MHz phases in 1/26 UI, a calibrated nine-stage delay line makes the eight sampler
clocks from the rotated clock, and a bang-bang CDR in logic closes the loop. One macro serves a 4 dB package
route and a 14 dB board trace at 1 GHz through a CTLE with a short and a long mode. Supply is 1.8 V ± 5 %,
junction temperature −40 to 125 °C.

```
 pad_p/n ──► rx_term ──► ctle (short|long) ──► 8 × sampler ──► demux ──16b@250M──► logic ──► word[15:0] @125M
  200 fF      50 Ω/side   2 stages, Cs switched   4 data, 4 edge   TSPC align, 1:2    1:2, CDR, PRBS,
                                                     ▲ t1..t8                          sequencer, regs
 ph0..ph7 ──► rotator ──clk_rot──► delayline ───────┘ (250 ps apart)                     │
 500 MHz      mux + 13+13 units    9 stages, coded bias, PD ──pd_fine, pd_coarse──────────┤
 (die clock)  + output buffer          ▲ code[7:0]                                       │
                  ▲ sa, sb, w[12:0]    └─────────────────────────────────────────────────┘
 bias ──► tail currents for ctle and rotator (the delay line makes its own from vdd/R)
```

## Design

Every block is a hand-written SPICE subcircuit on the kit's devices, sized from gm/ID and delay tables that
`make tables` builds in ngspice, with junction areas and estimated wire loads (`cw_` capacitors). The lane
top only wires the blocks.

| Block | First cut |
|---|---|
| rx_term | 50 Ω per side in four parallel res_high_po units, centre tap decoupled, 1.1 V divider |
| bias | Beta-multiplier on res_high_po with start-up, 50 µA to the CTLE and to the rotator |
| ctle | Two source-degenerated LVT stages, Cs switched in by an NMOS in long mode, zeros near 200 and 270 MHz |
| sampler | StrongARM with an LVT input pair of 4/0.36 µm and a NAND SR latch, eight instances |
| demux | TSPC flops: s1..s4 captured on t8, s5..s8 on the next t4, 1:2 onto clk250 (t8 / 2), launched on its falling edge |
| rotator | Current-mode interpolator with 13 units of 40 µA, two RC poles, differential squarer to clk_rot |
| delayline | Nine stages of two starved inverters, starve current VGS/R of an NMOS with an 8-bit DAC, symmetric arbiter detectors for pd_fine and pd_coarse, tap buffers |

The lane bench (`model/lane.py`) runs at each corner. It calibrates the delay line with its own transistor
detectors, takes the rotator's phase table, measures the sampler's aperture delay, derives the eye centre
of each channel from its pulse response through the termination and CTLE, and picks the rotator code. It
then runs the whole transistor lane, one ngspice process a channel, 360 PRBS7 bits each, reads the 16-bit
words on clk250 and compares the data bits with those sent. The logic and the model are not built yet,
and the lane's controls are held by sources behind 1 kΩ in their place.

## Results

<!-- results: written by tools/results.py from signoff's spec/table.md -->
<!-- results end -->

## Use

Two commands do all the set-up on a fresh machine with the EDA tools and the SKY130 kit under `$PDK_ROOT`:

```
bash .ci/run     # installs what it uses, then runs make test
make lane        # the transistor lane at tt, with its figures
```

`make test` is the test command; on 8 cores it took CI_WALL of wall time in the run quoted above. It runs the pytest suite, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`. Other targets: `make tables` (gm/ID and delay tables into
`build/tables/`), `make eye-doc` (the eye plots in `doc/`).

The project needs `signoff`, the sign-off command installed on the machine. It judges every row of the
specification table (`signoff/lane.limits.toml`, a locked copy) from the project's benches at tt, ss and ff,
and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and `lane.spice`, which only wires them |
| `channels/` | RLGC ladders of the two channels, the pad load and the die phases (bench models) |
| `benches/` | ngspice decks and the Python commands of the block benches, sizing tables, behavioural stand-ins |
| `model/` | Bench sources, measurements and the lane bench (`model/lane.py`) |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, and planted faults |
| `doc/` | Datasheet, design review, notes of design failures, plots |
