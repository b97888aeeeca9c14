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
| delayline | Nine stages of two starved inverters, each output finished to the rail past a sense inverter; starve current VGS/R of an NMOS times a DAC of 160 units plus the code (fifteen steered segments and four binary weights); symmetric arbiter detectors for pd_fine and pd_coarse, t9 divided by 16 to t9_div, tap buffers |

The lane is trained on the model and verified on transistors. At each corner the lane bench
(`benches/lane.py`) measures the blocks through the corner's netlists (`benches/blocks.py`): each
channel's pulse response at the sampler inputs in both CTLE modes with the samplers as load, the
rotator's phase for each of the 104 codes, the delay line's eight-stage delay against code in short
holds (`benches/line_curve.py`), the sampler's resolve time and aperture delay, and the taps' edge
shift per mV of supply. The real logic then runs on the bit-by-bit model built from those figures,
from reset release to READY for each channel (`benches/training.py`, cocotb on Icarus), at 0 ppm and
started as the transistor lane starts. The whole transistor lane holds the codes that the logic
settled on (the delay-line code, the most frequent rotator code in READY and the mode), carries 360
PRBS7 bits a channel, one ngspice process a channel, and compares every data bit received after 40 ns
with those sent, at one alignment. Its eye at the sampler inputs and its median data crossing are
compared with the model's for the same bits. The lane's controls are held by sources behind 1 kΩ.

The `delayline` bench does the same for the nominal line and six mismatch seeds at six conditions:
each sample's curve in short holds, the logic's dl_cal on the model of that curve, and a transistor
hold of the logic's code, where it reads the detectors and measures the eight spacings with the
samplers and the demux on the taps. No transistor bench searches for a code of its own.

The logic (`rtl/`, SystemVerilog, design note Lane logic) calibrates the delay line, chooses the CTLE
mode, closes the CDR and checks PRBS. Its bench (`benches/logic.py`, cocotb on Icarus) runs 57 cases of
the logic in lock-step around the model's core (`model/core.py`) on typical figures kept beside the
bench (`benches/logic_bench/figures/`, from a named run at tt, checked against a hash of `circuits/`),
and its reset test checks every output bit after reset. The `model` bench (`benches/model.py`) measures
the blocks at its own corner as the lane bench does and runs the real logic on that model in the
specification's cases: both channels at +300 and -300 ppm with sinusoidal jitter, supply noise, random
jitter, sampler noise and offsets. Eighty lock starts from codes spread over the rotator run in Icarus, and
four starts from reset each count 10^7 bits after READY in Verilator (design note, Model bench: the
simulators). The mode choice is judged over 192 more starts from reset on each channel, in Icarus.

## Results

<!-- results: written by tools/results.py from signoff's spec/table.md -->
From the clean-clone CI run of commit 118e83f (`bash .ci/run` with an empty HOME and CI=true, which runs `make test` and so `signoff run -j 16 signoff/lane.toml`), 81.6 minutes of wall time and 593.6 CPU-minutes (user plus system) on 8 cores, verdict SIGNOFF OPEN, with no other work on the machine. Every block row stands on the schematic with estimated wire loads; the channel rows stand on the channel models; the model rows and the hand-off and agreement rows stand on the model built from the blocks at each corner and on the transistor lane; the logic rows stand on the RTL around the model's core with typical figures.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Board trace insertion loss at 1 GHz, pads excluded | at least 14, at most 14.5 | 14.249 | dB | tt | 14.249 | 14.249 | met |
| Package route insertion loss at 1 GHz, pads excluded | at least 4, at most 4.5 | 4.2499 | dB | tt | 4.2499 | 4.2499 | met |
| Channel pulse response against the FFT of its S21, worst of both | at most 5 | 0.122 | % | tt | 0.122 | 0.122 | met |
| CTLE boost at 1 GHz over DC, long mode, pad included | at least 12 | 13.251 | dB | ff temp=125 | 13.251 | 16.562 | met on the schematic |
| CTLE boost at 1 GHz over DC, short mode, pad included | at most 4 | 0.080081 | dB | ss temp=125 | -0.18327 | 0.080081 | met on the schematic |
| Eye height, PRBS7, board trace in long mode | at least 100 | 533.21 | mV | ff temp=125 | 533.21 | 737.71 | met on the schematic |
| Eye width, PRBS7, board trace in long mode | at least 0.5 | 0.694 | UI | ss temp=125 | 0.694 | 0.854 | met on the schematic |
| Eye height, PRBS7, package route in short mode | at least 100 | 484.17 | mV | ff temp=125 | 484.17 | 626.79 | met on the schematic |
| Eye width, PRBS7, package route in short mode | at least 0.5 | 0.926 | UI | tt temp=125 | 0.926 | 0.928 | met on the schematic |
| Sampler decision time for 10 mV differential | at most 1 | 0.37274 | ns | ss temp=-40 | 0.21539 | 0.37274 | met on the schematic |
| Untrimmed sampler offset, 3 sigma about the mean | at least -36, at most 36 | -23.349 | mV | tt, 3sigma of 30 samples | -23.349 | 21.249 | met on the schematic |
| Smallest rotator step over 104 codes (monotonic when not negative) | at least 0 | 14.766 | ps | ff temp=-40 | 14.766 | 18.52 | met on the schematic |
| Largest rotator step over 104 codes | at most 38 | 22.794 | ps | ff temp=-40 | 20.667 | 22.794 | met on the schematic |
| Rotator integral nonlinearity over 104 codes | at most 16 | 1.283 | deg | ff temp=-40 | 0.343 | 1.283 | met on the schematic |
| Sampler clock spacing error from 250 ps after calibration | at most 30 | 20.64 | ps | ff temp=-40 | 12.63 | 20.64 | met on the schematic |
| Sampler edge movement, 50 mVpp at 20 MHz on the supply | at most 70 | 119.9 | ps | ss temp=-40 | 12.37 | 119.9 | missed on the schematic |
| Sampler edge movement under ripple, stretch | at most 35 | 119.9 | ps | ss temp=-40 | 12.37 | 119.9 | missed on the schematic (stretch) |
| Model: lock from any rotator code, worst case, both channels, +-300 ppm, SJ and supply noise | at most 20 | 1.552 | us | ff | 1.04 | 1.552 | met on the schematic |
| Model: bit errors after lock, all cases (an estimate) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Model: bits compared after lock in the shortest case | at least 1e+07 | 1e+07 |  | tt | 1e+07 | 1e+07 | met on the schematic |
| Transistor lane: PRBS7 bit errors, both channels in their modes, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Transistor lane: PRBS7 bit errors, both channels in their modes | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Transistor lane: bits compared, both channels together | at least 500 | 560 |  | tt | 560 | 560 | met on the schematic |
| Eye height, model against transistors, worst channel | at most 20 | 4.17 | % | ss | 1.18 | 4.17 | met on the schematic |
| Eye width, model against transistors, worst channel | at most 20 | 4.83 | % | ss | 0.43 | 4.83 | met on the schematic |
| Energy per bit of the whole transistor lane | at most 15 | 6.802 | pJ/bit | tt | 6.802 | 6.802 | met on the schematic |
| Energy per bit, stretch | at most 10 | 6.802 | pJ/bit | tt | 6.802 | 6.802 | met on the schematic (stretch) |
| Logic: failed cases of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic: outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic after routing: worst setup or hold slack at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Logic after routing: worst setup or hold slack at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Logic after routing: DRC, antenna and unrouted-net violations | at most 0 |  |  |  |  |  | not measured |
| Delay line: the logic's code on the model of each sample's curve against the code at which its transistor detectors flip, worst of seven samples | at most 1 | 1 |  | tt temp=125 | 0 | 1 | met on the schematic |
| Transistor lane: median data crossing against the model's, each from its own sampler clock, worst channel | at most 20 | 11.12 | ps | ss | 0.63 | 11.12 | met on the schematic |
| Model: the CDR's own peak tracking error in READY, worst case (design review DR-32) | at most 80 | 84.641 | ps | tt | 75.641 | 84.641 | missed on the schematic |
| Model: starts from reset that end in FAIL or in the other channel's CTLE mode, 192 seeds on each channel at +-300 ppm with SJ and supply noise | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Demux: wrong bits against the sampler pattern | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Demux: wrong bits with each sample held only 0.2 ns either side of its capture edge | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Demux: bits compared | at least 256 | 272 |  | tt | 272 | 272 | met on the schematic |
| Demux: half-period margin at the rising clk250 edge, data launched on the falling edge | at least 0.2 | 1.8491 | ns | ss | 1.8491 | 1.9167 | met on the schematic |
| Demux: least setup or hold gap of the rank 2, hold and launch captures | at least 0.2 | 0.6782 | ns | ss | 0.6782 | 0.7849 | met on the schematic |
| Start-up: CTLE and rotator bias currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 2 | 0.0001 | % | tt temp=125 | 0 | 0.0001 | met on the schematic |
| Start-up: delay-line reference and mid-code starve currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 0.5 | 0.0004 | % | ss temp=125 | 0.0001 | 0.0004 | met on the schematic |
| Start-up: supply at 95 % until every bias current stays within 2 % and every reference current within 0.5 % of its operating point, worst of both ramps | at most 1000 | 859.73 | ns | ss temp=125 | 446.17 | 859.73 | met on the schematic |
| Rotator: least clk_rot duty over six mismatch seeds at code 0 | at least 23 | 42.767 | % | ss temp=-40 | 42.767 | 47.535 | met on the schematic |
| Rotator: greatest clk_rot duty over six mismatch seeds at code 0 | at most 67 | 52.762 | % | ss temp=-40 | 51.567 | 52.762 | met on the schematic |
| Delay line: least duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at least 23 | 41.31 | % | ss temp=-40 | 41.31 | 45.85 | met on the schematic |
| Delay line: greatest duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at most 67 | 51.69 | % | ss temp=-40 | 50.37 | 51.69 | met on the schematic |
| Delay line: codes of 256 that pass no edge to t9, nominal (both starve currents rise at every code, and code 0, the least, passes edges) | at most 0 | 0 |  | ff temp=-40 | 0 | 0 | met on the schematic |
| Delay line: codes of 256 that pass no edge to t9, nominal (both starve currents rise at every code, and code 0, the least, passes edges) | at most 0 | 0 |  | ss temp=125 | 0 | 0 | met on the schematic |
| Delay line: samples of seven (nominal and six seeds) that pass no edge to t9 at code 0, or whose t9 pulses still narrow after 30 ns there | at most 0 | 1 |  | ss temp=-40 | 0 | 1 | missed on the schematic |
| Delay line: samples of seven whose pd_coarse reads long at the logic's code, where the logic's result check needs it short | at most 0 | 0 |  | tt temp=-40 | 0 | 0 | met on the schematic |
| Delay line: spans between changes of t9_div that do not hold exactly eight rises of t9, over every run of the bench | at most 0 | 0 |  | tt temp=-40 | 0 | 0 | met on the schematic |
| Delay line: largest tap error after a step of one code either way from the calibrated code, over seven samples | at most 15 | 3.07 | ps | ff temp=-40 | 0.28 | 3.07 | met on the schematic |
| Delay line: largest settled step of the eight-stage delay a code, codes near each sample's lock | at most 8 | 7.81 | ps | ff temp=-40 | 1.79 | 7.81 | met on the schematic |
| Delay line: least settled step of the eight-stage delay a code, codes near each sample's lock (monotonic when not negative) | at least 0 | 1.2 | ps | ss temp=125 | 1.2 | 5.69 | met on the schematic |
| Clocked cells: least tap duty at 2 ns that the sampler and the demux flops work at, plus 100 ps of high time | at most 23 | 22.44 | % | ss temp=-40 | 21.9 | 22.44 | met on the schematic |
| Clocked cells: greatest tap duty at 2 ns that the sampler and the demux flops work at, less 100 ps of low time | at least 67 | 67.94 | % | ss temp=-40 | 67.94 | 73.13 | met on the schematic |
<!-- results end -->

The tables above come from the clean-clone CI run of 118e83f, on the mode choice by PRBS errors. Row
`mode_choice` runs 192 seeds on each channel there and reads 0 at every corner. `track_error` reads
84.64 ps at tt, against 81.52 ps on the whole-period mode scan before it, and stays listed in
`signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine with the EDA tools and the SKY130 kit under `$PDK_ROOT`:

```
bash .ci/run     # installs what it uses, then runs make test
make lane        # the transistor lane at tt, with its figures
```

`make test` is the test command. It runs the pytest suite, then `signoff run -j 16` on every configuration in
`signoff/`, and prints the CPU table and `signoff/pending`. Other targets, all on the project's venv:

| Target | What it does |
|---|---|
| `make tables` | gm/ID and delay tables into `build/tables/` |
| `make eye-doc`, `make channel-doc` | the eye and channel-loss plots in `doc/`, each captioned with its run |
| `make results RUN_NAME="..."` | the results tables of this README and the datasheet from `build/signoff/lane` |
| `make crossed`, `make lane-crossed` | the blocks' benches and the lane at crossed corners, into `doc/crossed-corners.md` |
| `make logic-seeds` | the logic bench's bring-ups over 32 seed offsets, counting wrong mode choices (outside CI) |
| `make typical-figures` | the block figures and hand-off at tt 27 °C, adopted as the logic bench's typical figures (outside CI) |
| `make delayline-sweep` | every delay-line code held in turn at the six conditions and the crossed fast corner, the logic bench's delay curves (outside CI) |
| `make delayline-power` | the delay line's power by part at tt 27 °C and −40 °C, at the logic's code (outside CI) |
| `make training` | the bring-up trace at tt and the bathtub at ss 125 °C from the model, `doc/training_trace.png` and `doc/bathtub_ss.png` (outside CI) |
| `make jitter-tolerance` | the largest sinusoidal jitter with no error at 100 kHz to 10 MHz on the model at ss 125 °C, `doc/jitter_tolerance.png` and the datasheet's table (outside CI) |

The project needs `signoff`, the sign-off command installed on the machine. It judges every row of the
specification table (`signoff/lane.limits.toml`, a locked copy) and the project's own rows from the
benches at tt, ss and ff, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, each with its reason.

## CPU time

CI's budget is 30 minutes of wall time on 8 cores and 200 CPU-minutes. Every ngspice run of every bench
takes one of the machine's slots, one run a core (`benches/spice.py`), so that no core holds two of the
benches' simulations. Waiting runs queue in the order in which they asked, the lane's, the demux's and
the rotator's first, and `make test` lets signoff start 16 bench runs at once (`signoff run -j 16`) so that the slots
stay full (design review, DR-17). signoff's own deck benches run outside the slots, at the start. `make
test` prints a table of each bench's CPU, user plus system, as its runs report it (the benches' own
figure, or ngspice's analysis time for a deck). The whole run's figures come from `time` around `bash
.ci/run`, and the history of CI's time is in `doc/notes/ci-budget.md`.

<!-- cpu: written by tools/results.py from the bench logs of the run -->
| Bench | Runs | CPU minutes | Largest run (minutes) |
|---|---|---|---|
| delayline | 6 | 280.6 | 53.5 |
| model | 3 | 93.5 | 31.8 |
| model (fault rotator_unit_missing) | 3 | 87.0 | 30.2 |
| lane | 3 | 63.0 | 25.1 |
| ripple | 6 | 37.5 | 7.2 |
| startup | 6 | 8.9 | 1.6 |
| demux | 3 | 4.6 | 1.7 |
| rotator | 6 | 3.1 | 0.6 |
| logic (fault logic_select_with_step) | 1 | 2.6 | 2.6 |
| duty | 2 | 2.3 | 1.2 |
| eye | 6 | 2.2 | 0.6 |
| logic | 1 | 2.2 | 2.2 |
| offset | 30 | 1.8 | 0.1 |
| sampler | 6 | 0.1 | 0.0 |
| channel | 1 | 0.1 | 0.1 |
| ctle (fault ctle_switch_gate_vdd) | 6 | 0.1 | 0.0 |
| ctle | 6 | 0.0 | 0.0 |
| all benches | 95 | 589.7 | |

| Model bench condition | CPU seconds per 10^6 bits counted |
|---|---|
| ff | 10.76 |
| ss | 10.51 |
| tt | 11.34 |
<!-- cpu end -->

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and `lane.spice`, which only wires them |
| `channels/` | RLGC ladders of the two channels, the pad load, the die phases and the clk_rot stand-in (bench models) |
| `benches/` | ngspice decks and Python commands of the benches, the lane bench, the bench library (ngspice runner, sources, edge and eye measurements), sizing tables |
| `model/` | The bit-by-bit model's core (channel pulse, transmitter, rotator and delay-line clocking, samplers, supply noise, lock-step stepping), PRBS generator and checker, and the rotator code map |
| `rtl/` | The lane logic in SystemVerilog, one module a file |
| `signoff/` | The configuration, the locked limits, the pending list, and the crossed corners (`signoff/crossed/`) |
| `tests/` | pytest tests of the measurement code, planted faults, and measurement slips kept as patches that the tests must catch |
| `tools/` | Writers of the results, CPU and crossed-corner tables, and the delay-line DAC alone at its carries (`tools/dac_carries.py`) |
| `doc/` | Datasheet, design review, crossed corners, notes of design failures, plots |
