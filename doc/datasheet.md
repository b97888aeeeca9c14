# lemur-rotator datasheet

lemur-rotator is one differential NRZ receiver lane at 2 Gb/s on SKY130, from pad to a 16-bit word. It is
placed many times on one die and shares only the die's eight 500 MHz phases. Each lane rotates those phases
in steps of 1/26 UI, makes its eight sampler clocks in a calibrated delay line and closes a bang-bang CDR in
logic. The analog lane and the demux are on the schematic with estimated wire loads, and nothing is drawn
yet. The logic is RTL, tested around the core of the bit-by-bit model; it has not been through synthesis
to cells and routing. At each corner the logic trains on the model built from the blocks measured
there, and the transistor lane and the delay line's samples hold the codes that it found.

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
| code0..code7 | in | Delay-line bias code, binary, code7 the MSB; a higher code shortens the line |
| long | in | CTLE long mode when high |
| d0..d15 | out | Samples, d[8p + k − 1] is sampler k in period p of the clk250 cycle, p = 0 the older |
| clk250 | out | Tap 8 divided by 2; d0..d15 change after its falling edge |
| pd_fine | out | Tap 9 sampled on tap 1: 1 (short) when the eight stages are short of one period, 0 (long) when they exceed it |
| pd_coarse | out | Tap 5 sampled on the detectors' capture clock, about 170 to 270 ps after tap 1: long only when the eight-stage delay exceeds T by about twice that delay |
| t9_div | out | Tap 9 divided by 16: changes on every eighth rise of tap 9 and holds while the line passes no edge |
| vdd, vss | supply | 1.8 V and ground |

Data samplers are clocked by t1, t3, t5 and t7, edge samplers by t2, t4, t6 and t8. The rotator code map
(code 0..103 to sa, sb and w) is `model/rotator_map.py`.

## Logic

The logic (`rtl/`, synthesisable SystemVerilog) runs on one clock tree, clk250, with its 125 MHz
registers loading every second cycle on a word enable, and drives the rotator, the delay-line code and the CTLE mode. After reset it calibrates
the delay line by successive approximation on pd_fine from code 128, scores both CTLE modes by the
width of the eye that its edge votes see, locks the CDR, checks PRBS and raises ready. A watchdog
counted on ph0 forces code 128 when clk250 stops. The design note Lane logic gives its timing, states and
parameters.

| Port | Dir | Width | Function |
|---|---|---|---|
| clk250 | in | 1 | Demux clock, t8 / 2 |
| ph_ref | in | 1 | Die phase ph0 (500 MHz), watchdog only |
| rst_n | in | 1 | Asynchronous reset, active low |
| d250 | in | 16 | Demux word, launched after the falling clk250 edge, taken on the rising edge |
| pd_fine | in | 1 | 1 = eight-stage delay short of one period, asynchronous |
| pd_coarse | in | 1 | 1 = harmonic (long) reading, asynchronous |
| t9_div | in | 1 | Tap 9 divided by 16, static on a dead line, asynchronous |
| reg_addr | in | 4 | Register address, written on the rising clk125 strobe, one clk250 cycle to the register that takes it |
| reg_wdata | in | 16 | Write data |
| reg_write | in | 1 | Write strobe, one word |
| reg_rdata | out | 16 | Read data of the address seen one clk125 edge earlier |
| clk125 | out | 1 | 125 MHz strobe for the word's consumer, from a flop of its own, rising midway between the clk250 edges where word changes; it clocks nothing inside |
| word | out | 16 | Recovered data, word[0] the oldest bit |
| sa, sb | out | 4 each | Rotator side selects, one-hot |
| w | out | 13 | Rotator units, thermometer, 1 steers a unit to side B |
| dl_code | out | 8 | Delay-line code, 128 while the watchdog forces it |
| ctle_long | out | 1 | CTLE long mode |
| ready, fail | out | 1 each | Sequencer in READY, in FAIL |

Reads return the register of the address presented one clk125 edge earlier. Addresses 13 to 15 read
zero.

| Addr | Name | Access | Bits |
|---|---|---|---|
| 0 | CONTROL | rw | 0 start (reset 1), 1 mode_force, 2 mode_long, 3 k_force, 5:4 k_value (reset K_DEFAULT, 0 reads as 1), 6 prbs31, 7 prbs_fail, 8 trim_off, 9 loopback, 10 walk |
| 1 | WALK | rw | 6:0 code to walk the rotator to while in RESET with walk set, one step every four words (above 103 stores 103) |
| 2 | COMMAND | w | 0 clear the PRBS error count, 1 flip one looped-back bit |
| 3 | STATUS | r | 2:0 state, 5:3 fail reason, 6 ready, 7 fail, 8 CDR lock, 9 PRBS lock, 10 cal_fail, 11 watchdog flag, 13:12 K in use (MODE_K in MODE unless forced) |
| 4 | CODES | r | 6:0 rotator code, 15:8 delay-line code register (before the force) |
| 5 | MODE | r | 4:0 short-mode score, 9:5 long-mode score, 10 short locked, 11 long locked, 12 mode chosen, 13 ctle_long |
| 6 | PRBS_ERRORS | r | 15:0 wrong bits since the last clear |
| 7 | WATCHDOG | r | 3:0 event count (saturates at 15), 4 flag, 15:8 last dead code |
| 8 | CAL | r | 7:0 search result R, 8 done, 9 fail (both clear in RESET), 12:10 calibration fail code, 13 line alive |
| 9 | FLOOR | r | 8:0 lowest code allowed (0 when no dead code was seen) |
| 10 | FREQUENCY | r | F, sign-extended |
| 11 | ELAPSED | r | words since leaving RESET, held in READY and FAIL, saturating |
| 12 | SCRATCH | rw | 15:0 free |

The `logic` bench closes the logic's loops around the model's core on typical figures kept beside the
bench (`make typical-figures`, a block-figure run at tt 27 °C on the present circuits, checked against
a hash of `circuits/`): 57 cases, among them bring-up on both channels at ±300 ppm with 0.3 UIpp of
sinusoidal jitter at 1 MHz, lock from start codes spread over all 104, calibration on the delay curves
that the delay line's every-code sweep measured at six conditions, a starve bias that rises after
reset, dead lines, stuck detectors and every time-out. In `signoff sim signoff/lane.toml logic --corner
tt` (run logic-E, commit 5959b24) every case passed, with no output unknown after reset (model,
typical figures):

| Figure | Value |
|---|---|
| Bring-up from reset release to READY, worst | 14.51 µs, of which 1 µs is the hold for the starve bias |
| Lock from the start of LOCK, worst | 1.55 µs |
| The CDR's own peak tracking error over 2400 READY words a case (`track_error_ps`) | 76.0 ps, against 80 ps |
| Combined peak phase error, with random jitter, supply shift and tap mismatch (`phase_error_ps`) | 85.1 ps |
| Newest and oldest edge sample to the first clk_rot edge that it moves | 14.43 and 21.95 ns |

The bring-up exceeds the plan's 12 µs target by the bias hold, by MODE's scan, whose every visit
counts a whole PRBS7 period, and by a lock window that waits out a slew; the specification bounds lock
from any code, which the model bench times at every corner, and row `mode_choice` counts its 384 starts
from reset a corner that end in FAIL or in the other channel's mode.
These figures are the model's at typical conditions, not the lane's at its corners.

## Channels and modes

The board trace has 14.25 dB and the package route 4.25 dB of insertion loss at 1 GHz between 50 Ω
terminations, pads excluded (channel models, bench `channel` in the CI run named below). Each receiver pin carries 200 fF of pad and ESD
capacitance. The board trace is received in long mode and the package route in short mode.

![Channel loss](channel_loss.png)

## Eye and lane

The eyes at the sampler inputs below come from the `eye` bench at tt and 27 °C (schematic, PRBS7, 127
bits compared after 20, samplers as the load). At ss and 125 °C the long-mode eye is 0.694 UI wide, just
under the 0.7 UI design target and well above the specification's 0.5 UI.

![Eye, board trace in long mode](eye_long.png) ![Eye, package route in short mode](eye_short.png)

At each corner the lane bench measures the blocks, trains the logic on the model built from them and
holds its codes in the whole transistor lane. The figures below come from the clean-clone CI run of
118e83f, on the mode choice by PRBS errors (schematic for the lane, model for the hand-off).

| Corner | Delay-line code | Rotator code, board / package | Mode, board / package | Bring-up on the model, board / package (µs) |
|---|---|---|---|---|
| tt 27 °C | 89 | 1 / 96 | long / short | 10.11 / 10.78 |
| ss 125 °C | 236 | 98 / 9 | long / short | 11.34 / 11.22 |
| ff −40 °C | 21 | 8 / 2 | long / short | 9.06 / 10.68 |

The codes and modes are those of the whole-period mode scan before it, and the board trace comes up
3.4, 5.6 and 2.4 µs sooner, as its short mode now loses on its errors after one scan visit.

The lane carried 360 PRBS7 bits per channel at each corner with no error (560 bits compared, both
channels together, every bit received after 40 ns compared at one alignment). A noiseless 560-bit
transient proves no error rate. The eye at the sampler inputs during those runs and the model's eye for
the same bits agree within 4.9 % in height and width, and the median data crossing from the edge clocks
within 11.2 ps (rows `model_height_agreement`, `model_width_agreement` and `crossing_gap`).

| Corner | Channel | Eye height, transistors / model (mV) | Eye width, transistors / model (UI) | Crossing gap (ps) | Edge-vote balance |
|---|---|---|---|---|---|
| tt 27 °C | board | 662.5 / 662.1 | 0.800 / 0.824 | 2.9 | −0.394 |
| tt 27 °C | package | 585.8 / 578.9 | 0.926 / 0.920 | 2.4 | −0.734 |
| ss 125 °C | board | 753.0 / 732.9 | 0.704 / 0.738 | 11.1 | −1.000 |
| ss 125 °C | package | 622.8 / 648.8 | 0.926 / 0.918 | 0.6 | −1.000 |
| ff −40 °C | board | 551.3 / 566.4 | 0.870 / 0.868 | 0.6 | −0.597 |
| ff −40 °C | package | 525.5 / 525.4 | 0.926 / 0.922 | 0.2 | −0.986 |

The crossing gap is the size of the difference, model against transistors. Most of it at ss is the samplers'
kickback, which the transistor CTLE output carries and the superposed pulses cancel
(`doc/notes/lane-crossing-gap-kickback.md`). The handed-off rotator code is the most frequent code of a
dithering loop, so on the package route, whose crossings are narrow, the edge samplers sit a few ps
after the crossings and every transition votes late in a noiseless run.

## Bring-up and bathtub on the model

`make training` runs the real logic on the model of the block figures measured at the run's corner, on the
board trace with the specification's noise: +300 ppm, 0.3 UIpp of sinusoidal jitter at 1 MHz, 2 ps rms of
random jitter, the supply noise of three neighbour lanes, each drawing 0.55 pC a data transition through
0.2 Ω and 1 nH to 400 pF on the die (the model's package), which does not include the 20 MHz ripple of the
ripple row, 1 mV rms of sampler noise and sampler offsets drawn at 12 mV rms. It is the model bench's own
start from reset on the board trace, with the same seeds. At tt the lane reached READY 14.11 µs after
reset release, in long mode at delay-line code 89 (run training-trace, `signoff sim
signoff/outside/lane.toml training_trace --corner tt` at commit eec7a03, model on the schematic's block
figures).

![Bring-up on the model at tt](training_trace.png)

At ss and 125 °C the same lane reached READY in long mode after 13.42 µs. Each of its data samples was then
taken again at 81 shifts across the UI, 1/80 UI apart, with its own sampler's offset, noise and resolve
limit, and judged against the bit of the unshifted sample. The shifted samples never reach the logic, so
the loop runs as it does without them. The errors are counted over 10^7 bits at every shift, and none was
counted from −0.225 to +0.225 UI (0.450 UI). Below what the count can show, the rate is an estimate: the
mean over the counted samples of the probability that the 1 mV rms sampler noise crosses each sample's
margin to its threshold. The random and sinusoidal jitter, the supply noise, the CDR's tracking and the
offsets enter as the samples carry them. The estimate gives 0.488 UI open at 10^−6, 0.473 UI at 10^−9 and
0.472 UI at 10^−12 (run bathtub, `signoff sim signoff/outside/lane.toml bathtub --corner ss` at commit
eec7a03, model on the schematic's block figures). It extrapolates the sampler noise only. The count
resolves 10^−7, which is 5.2 sigma of the 2 ps rms random jitter, and 10^−12 lies at 7.0 sigma, about
3.7 ps (0.007 UI) further into each side, which the estimate leaves out.

![Bathtub on the model at ss 125 °C](bathtub_ss.png)

## Jitter tolerance

`make jitter-tolerance` searches for the largest sinusoidal jitter with no error at 100 kHz, 1, 3 and
10 MHz, with both channels in their modes at +300 and −300 ppm and the rest of the specification's noise,
on the model of the block figures measured at ss and 125 °C. Each trial forces its channel's mode, comes up
from reset without sinusoidal jitter, ramps the jitter in from READY over 2500 words (20 µs) and counts
from READY through the ramp and 10^6 bits at full amplitude. A trial passes with no wrong bit. The search
bisects each trial's amplitude geometrically between 0.05 and 40 UIpp in eight steps, which leaves the
last two amplitudes 2.7 % apart, and tries neither end. Each step is one cocotb run of all sixteen trials.
A count of 10^6 bits proves no low error rate, so these are short-run figures of the model, and an
amplitude that passed may still fail at a lower rate.

<!-- jitter: written by benches/model_plots.py from make jitter-tolerance -->
From `signoff sim signoff/outside/lane.toml jitter_tolerance --corner ss --out build/signoff/jitter-tolerance (make jitter-tolerance)` (model, on block figures measured at ss 125 °C, schematic, commit 8802108). Each entry is the largest amplitude in UIpp that passed with no error in 10^6 bits at full amplitude, and the search's top is 40 UIpp.

| Frequency | board +300 ppm | board −300 ppm | package +300 ppm | package −300 ppm | Least |
|---|---|---|---|---|---|
| 100 kHz | 11.4 | 11.4 | 11.7 | 11.7 | 11.4 |
| 1 MHz | 0.613 | 0.613 | 0.699 | 0.717 | 0.613 |
| 3 MHz | 0.46 | 0.472 | 0.646 | 0.646 | 0.46 |
| 10 MHz | 0.511 | 0.485 | 0.681 | 0.663 | 0.485 |
<!-- jitter end -->

At 1 MHz the least tolerance, 0.613 UIpp on the board trace, is twice the specification's 0.3 UIpp. It dips
to 0.460 UIpp at 3 MHz, below the 0.485 UIpp at 10 MHz, which points to peaking of the loop's jitter
transfer near 3 MHz (the search does not measure the transfer itself). At 100 kHz the loop's slew bounds
it: one rotator step of 1/26 UI a word, less the 300 ppm, follows at most about 13 UIpp at 100 kHz, and
11.4 UIpp passed. The board trace in long mode, whose eye is the narrower at ss 125 °C, is the worse
channel at every frequency.

![Jitter tolerance on the model at ss 125 °C](jitter_tolerance.png)

## Delay line

The line has nine stages of two current-starved inverters. Taps t1 to t8 are the outputs of stages 1
to 8 through tap drivers, and tap 9 drives the two detectors and the divider. A stage passes a rising
and a falling edge each through one NMOS-starved and one PMOS-starved transition, so it delays both
alike. Each starved output also drives a sense inverter, and once the output has passed its threshold a
small finish device shorts the starve device, so every edge starts from the rail. Without it a short
high phase shrank stage by stage at low current until the pulse died (design review, DR-21).

The starve current is the reference current times 160 base units plus the code. The upper four code
bits turn on fifteen equal segments of 16 units through a thermometer decode, and the lower four bits
binary weights of 1, 2, 4 and 8 units. Each weight steers its current between the summing diode and a
dummy diode, so a change of code draws no charge from the bias, and a carry of the upper bits adds one
segment to those already on (DR-22). The unit source is long (w=0.5 l=8 µm) because a carry steps up
to 31 units in and out and carries their mismatch. At w=1 l=2 µm one carry stepped 37 % of a code
long at ff −40 °C, where one code moves the line 6.6 to 7.3 ps (`doc/notes/delayline-dac-step.md`). Code 0 gives the longest line and code 255 the shortest, 2.6 to 1
in current. The code bits must reach the line within 150 ps of each other: with code7 200 ps late the
step from 127 to 128 gave 19.2 ps of tap error at tt −40 °C (schematic, the line alone on the clock
stand-in in scratch decks, `doc/notes/delayline-carry-glitch.md`), against the
15 ps that the step rows allow.

t9_div is tap 9 divided by 16 in four toggle flops. It changes on every eighth rise of tap 9 and holds
while the line passes no edge, so the logic takes a change of t9_div as its sign that the line is alive.

Each detector is an arbiter of two rising edges (t1 against t9 for pd_fine, t1 against t5 for
pd_coarse) and a master-slave flop that captures it 170 to 280 ps after t1. pd_fine reads long when t9
comes after the next t1. pd_coarse reads long only while t5, launched a period earlier, is still high
at the capture, which takes an eight-stage delay above one period plus twice the capture delay less the
flop's setup and the tap's duty error. The flops keep with inverters of normal speed. With long-gate
keepers the setup took most of the capture delay, and one mismatch sample's pd_coarse read long below
one period. It now reads long only from 28.5 to 155.3 ps above one period at the six conditions for
the worst sample, seed 102, and from 152.7 to 267.9 ps for the nominal (runs f1, `signoff sim
signoff/lane.toml delayline` at commit 6eb307f, schematic).

The `delayline` bench verifies the line at each of the six conditions on the codes that the logic
finds. It measures the eight-stage delay of the nominal line and six mismatch seeds against code in
short holds, coarse over the whole range and fine near the crossing of one period, with the rotator
driving the line and the samplers and the demux on its taps. The logic's dl_cal then runs on the model
of each sample's own curve, and each sample holds its code on transistors, one code up, back and one
code down, where the bench reads the detectors, measures the spacings and duties, and takes the tap
error after each step and the settled step a code. One more run holds every code for 8 ns on the line
alone and shows both starve currents rising at every code, so code 0, the least current, is the
longest line, and a hold of code 0 shows whether it passes edges to tap 9. Its rows (`delayline_*`,
`dl_code_gap` and `clock_spacing` in the figures table below) bound the logic's code within one code of
the transistor detectors' flip, the spacings, the tap error after a step of one code at 15 ps and the
settled step a code between 0 and 8 ps, and count the dead codes, the samples dead at code 0, the
samples whose pd_coarse reads long at the logic's code, and the divider's miscounts.

<!-- delayline: figures from the runs named here -->
From the CI run named in the README, schematic: the logic's code for the nominal and over the seven
samples, the largest gap between the logic's code and the transistor detectors' flip, the starve
bias's settling time constant from the curve's holds (worst of seven), the line's power for the
nominal at its code (line, taps, detectors and divider, two periods), and the least high time of tap 9
over the samples held at code 0.

| Condition | Nominal code | Codes over seven samples | Code gap | Settling (ns) | Power (mW) | Least tap 9 high time at code 0 (ps) | Samples dead at code 0 |
|---|---|---|---|---|---|---|---|
| tt −40 °C | 90 | 78 to 93 | 0 | 2.47 | 3.766 | 841.4 | 0 |
| tt 125 °C | 101 | 90 to 102 | 1 | 3.74 | 3.598 | 825.4 | 0 |
| ss −40 °C | 201 | 182 to 203 | 1 | 2.55 | 3.524 | — | 1 |
| ss 125 °C | 236 | 219 to 237 | 1 | 4.02 | 3.263 | 614.5 | 0 |
| ff −40 °C | 21 | 13 to 23 | 1 | 2.39 | 4.234 | 902.9 | 0 |
| ff 125 °C | 49 | 41 to 50 | 0 | 3.47 | 4.290 | 890.9 | 0 |
<!-- delayline end -->

The codes leave 13 codes of range below the fastest sample (ff −40 °C) and 18 above the slowest (ss
125 °C). One row misses and is listed in `signoff/pending`. At ss −40 °C mismatch seed 105 passes
edges only to tap 8 at code 0, because the line at code 0 of the slow corners needs its input high for
about 800 ps and that seed's clk_rot is high for about 40 % of the period
(`doc/notes/delayline-dead-codes.md`). The settled step a code reaches 7.81 ps at ff −40 °C, where
the logic's codes lie at the steep end of the curve, against 8 ps.

The line's power by part, at the logic's code with the rotator driving it and the samplers and demux on
its taps, averaged over 16 periods (`make delayline-power`, run delayline-power on the circuits of commit deee119,
schematic):

| Part | tt 27 °C (mW) | tt −40 °C (mW) |
|---|---|---|
| Starved stages with their finish and sense devices | 1.277 | 1.217 |
| Reference loop | 0.047 | 0.052 |
| Reference output mirror and the DAC's reference diode | 0.281 | 0.311 |
| DAC (base weight, sum and spill diodes) | 0.909 | 1.004 |
| Mirror into the NMOS starve diode | 0.540 | 0.591 |
| Segment and bit decode | 0.000 | 0.000 |
| Detectors and capture delay | 0.139 | 0.134 |
| t9 divider | 0.063 | 0.061 |
| Tap drivers | 0.415 | 0.404 |
| Total | 3.670 | 3.772 |

The bias path (reference, its output mirror, the DAC and the NMOS mirror) takes 48 % of the line at
27 °C and 52 % at −40 °C. It carries three times its first current, which shortens the holds of the
benches more than the logic needs, since a calibration step holds 144 ns against a settling time
constant of 4 ns at most (design review, DR-33).

The every-code transient sweep (`make delayline-sweep`, each code held in turn from 255 down on the
nominal line with the clock stand-in) ran at the six conditions and at the crossed fast corner (ff,
1.89 V, high resistors and capacitors, 125 °C) on the circuits of commit deee119 (runs delayline-sweep and
delayline-sweep-crossed, schematic). Every code passed edges to tap 9 at all seven (dead codes 0), and
every span of t9_div held eight rises of tap 9 (no miscount), for 10.2 to 12.7 CPU-minutes a
condition. The logic bench's delay curves are these sweeps.

## Clock spacing

Each sample of the delay line holds the code that the logic found on the model of its own curve and is
measured with the rotator as its source and the eight samplers and the demux on its taps. The
`delayline` bench does this for the nominal sample and six fixed mismatch seeds, and judges each of
the eight spacings (the wrap from t8 to the next t1 included) as the larger of its nominal and mean
offset from 250 ps plus three standard deviations over the seeds. The worst spacing is the figure of
row `clock_spacing`: 12.63 to 20.64 ps over the six conditions in the CI run named in the README
(schematic), worst at ff −40 °C. The lane bench prints its own eight spacings from its PRBS runs at the
logic's code (worst spacing 2.3 ps off 250 ps at tt, 5.0 ps at ss and 2.9 ps at ff, the worse of both
channels).

The clocks' duty is held to what the clocked cells need rather than to 50 %. The `duty` bench runs the
sampler and the demux flops from one tap clock at 2 ns with its duty stepped, and finds the least and
the greatest duty at which they still work with 100 ps of margin on each phase. The slow cold corner
needs the most (22.4 to 67.9 % at ss −40 °C), so the rows hold clk_rot and every tap between 23 and 67 %. clk_rot's duty
follows the mismatch seed, because the squarer's rising and falling edges take different paths, and
ngspice draws mismatch in netlist order, so a seed's duty is compared only within one netlist. The
rotator bench prints clk_rot's duty over six seeds at code 0, and the delayline bench the taps' duty
over its seven samples at the logic's codes (clk_rot 42.8 to 52.8 % and the taps 41.3 to 51.7 % over
the six conditions, in the CI run named in the README, schematic).

## Supply ripple

With 50 mVpp at 20 MHz on the supply, the sampler edges move 12.4 to 119.9 ps peak to peak over the six
conditions in the CI run named in the README (schematic), worst at ss −40 °C, at rotator code 0 and at
the mid-octant code 6 (the worse of both is the figure), with the line at the code that the logic finds
on its model. This misses the specification's 70 ps at tt −40 °C (76.4 ps) and at ss at both ends
(119.9 and 86.2 ps). The delay line's starve current follows the supply through its reference's PMOS
sense load and through the capacitance of its bias nodes (design review, DR-15), and the row is listed
in `signoff/pending` with its best figure.

## Start-up

The `startup` bench (CI run named in the README, schematic) ramps the supply from 0 V in 10 ns and in 1 µs at each of the six conditions and
watches for 2 µs after the ramp. The CTLE and rotator bias currents end within 0.0001 % of their
operating point and the delay line's reference and starve currents within 0.0004 %, and every current
stays within its band (2 % for the bias, 0.5 % for the reference) from 446 to 860 ns after the supply
reaches 95 %, against a bound of 1 µs, the time the sequencer must wait after power-up before it
calibrates the delay line.

## Crossed corners

Outside CI, the ctle, sampler, demux, rotator, delayline and startup benches ran at ss −40 °C with
high resistors and capacitors, at ff 125 °C with 1.71 V, and with the kit's resistors and capacitors
crossed against the transistors (ss with low, ff with high, each at −40 and 125 °C), on the repaired
delay line of commit 94aa581 with the bench fixes that came after it. Every row was met except one:
at ss −40 °C with high resistors and capacitors mismatch seed 105 passed no edge to t9 at code 0, as at
the locked ss −40 °C (the delay-line section and `signoff/pending`). At ff with high resistors and
capacitors, where a seed had calibrated onto a dead code before the repair, every code passed edges to
t9 at both temperatures and the clock-spacing figure read 15.14 ps at −40 °C and 11.75 ps at 125 °C
(schematic).

The first runs stopped in two benches, for faults of the benches and not of the circuit: the startup
bench still read the currents of the binary DAC's devices, and the delayline bench's walk did not
expect a carry one code below the calibrated code. Both were mended, and those benches ran again at
the conditions where they had stopped; the tables list both runs. The whole transistor lane last ran
at crossed corners at commit 87dd66b, before the delay line's repair, and carried PRBS7 through both
channels with no error (560 and 568 bits compared); it has not run there on the repaired line. The
tables, with the command of each run, are in `crossed-corners.md`.

## Figures by condition

Each row of the specification table and of the project's own demux rows, at each condition that it runs.

<!-- figures: written by tools/results.py from signoff's spec/values.csv -->
From the clean-clone CI run of commit 118e83f (`bash .ci/run` with an empty HOME and CI=true, which runs `make test` and so `signoff run -j 16 signoff/lane.toml`), 81.6 minutes of wall time and 593.6 CPU-minutes (user plus system) on 8 cores, verdict SIGNOFF OPEN, with no other work on the machine. Every block row stands on the schematic with estimated wire loads; the channel rows stand on the channel models; the model rows and the hand-off and agreement rows stand on the model built from the blocks at each corner and on the transistor lane; the logic rows stand on the RTL around the model's core with typical figures.

| Row | Unit | tt temp=-40 | tt temp=125 | ss temp=-40 | ss temp=125 | ff temp=-40 | ff temp=125 | tt | ss | ff | Other |
|---|---|---|---|---|---|---|---|---|---|---|---|
| channel_loss_long | dB |  |  |  |  |  |  | 14.25 |  |  |  |
| channel_loss_short | dB |  |  |  |  |  |  | 4.25 |  |  |  |
| channel_pulse_check | % |  |  |  |  |  |  | 0.122 |  |  |  |
| ctle_boost_long | dB | 15.64 | 14.82 | 16.56 | 15.6 | 14.13 | 13.25 |  |  |  |  |
| ctle_boost_short | dB | -0.07328 | -0.1022 | 0.07357 | 0.08008 | -0.144 | -0.1833 |  |  |  |  |
| eye_height_long | mV | 643.6 | 647.3 | 714.1 | 737.7 | 542.7 | 533.2 |  |  |  |  |
| eye_width_long | UI | 0.796 | 0.778 | 0.714 | 0.694 | 0.854 | 0.84 |  |  |  |  |
| eye_height_short | mV | 571 | 566.8 | 612.2 | 626.8 | 509.5 | 484.2 |  |  |  |  |
| eye_width_short | UI | 0.928 | 0.926 | 0.928 | 0.928 | 0.928 | 0.926 |  |  |  |  |
| sampler_resolve | ns | 0.2797 | 0.2887 | 0.3727 | 0.3675 | 0.2154 | 0.2337 |  |  |  |  |
| rotator_monotonic | ps | 17.66 | 17.98 | 17.79 | 18.52 | 14.77 | 17.2 |  |  |  |  |
| rotator_max_step | ps | 22 | 20.67 | 21.21 | 21.39 | 22.79 | 21.77 |  |  |  |  |
| rotator_inl | deg | 0.79 | 0.513 | 0.569 | 0.343 | 1.283 | 0.766 |  |  |  |  |
| clock_spacing | ps | 12.63 | 16.83 | 15.63 | 15.98 | 20.64 | 13.55 |  |  |  |  |
| supply_ripple_edges | ps | 76.37 | 45.05 | 119.9 | 86.16 | 46.39 | 12.37 |  |  |  |  |
| supply_ripple_edges_stretch | ps | 76.37 | 45.05 | 119.9 | 86.16 | 46.39 | 12.37 |  |  |  |  |
| model_lock | us |  |  |  |  |  |  | 1.04 | 1.04 | 1.552 |  |
| model_errors |  |  |  |  |  |  |  | 0 | 0 | 0 |  |
| model_bits |  |  |  |  |  |  |  | 1e+07 | 1e+07 | 1e+07 |  |
| prbs_typical |  |  |  |  |  |  |  | 0 |  |  |  |
| prbs |  |  |  |  |  |  |  | 0 | 0 | 0 |  |
| prbs_bits |  |  |  |  |  |  |  | 560 | 560 | 560 |  |
| model_height_agreement | % |  |  |  |  |  |  | 1.18 | 4.17 | 2.74 |  |
| model_width_agreement | % |  |  |  |  |  |  | 3 | 4.83 | 0.43 |  |
| energy | pJ/bit |  |  |  |  |  |  | 6.802 |  |  |  |
| energy_stretch | pJ/bit |  |  |  |  |  |  | 6.802 |  |  |  |
| logic_bench |  |  |  |  |  |  |  | 0 |  |  |  |
| logic_reset |  |  |  |  |  |  |  | 0 |  |  |  |
| dl_code_gap |  | 0 | 1 | 1 | 1 | 1 | 0 |  |  |  |  |
| crossing_gap | ps |  |  |  |  |  |  | 2.93 | 11.12 | 0.63 |  |
| track_error | ps |  |  |  |  |  |  | 84.64 | 79.94 | 75.64 |  |
| mode_choice |  |  |  |  |  |  |  | 0 | 0 | 0 |  |
| demux_errors |  |  |  |  |  |  |  | 0 | 0 | 0 |  |
| demux_window |  |  |  |  |  |  |  | 0 | 0 | 0 |  |
| demux_bits |  |  |  |  |  |  |  | 272 | 272 | 272 |  |
| demux_launch_margin | ns |  |  |  |  |  |  | 1.893 | 1.849 | 1.917 |  |
| demux_internal_margin | ns |  |  |  |  |  |  | 0.7389 | 0.6782 | 0.7849 |  |
| startup_bias | % | 0 | 0.0001 | 0.0001 | 0.0001 | 0.0001 | 0 |  |  |  |  |
| startup_reference | % | 0.0002 | 0.0003 | 0.0001 | 0.0004 | 0.0002 | 0.0001 |  |  |  |  |
| startup_settle | ns | 576 | 665.9 | 787.8 | 859.7 | 446.2 | 532.2 |  |  |  |  |
| clk_rot_duty_low | % | 45.05 | 46 | 42.77 | 43.94 | 46.89 | 47.53 |  |  |  |  |
| clk_rot_duty_high | % | 52.07 | 51.78 | 52.76 | 52.07 | 51.57 | 51.59 |  |  |  |  |
| tap_duty_low | % | 43.55 | 44.56 | 41.31 | 43.18 | 45.27 | 45.85 |  |  |  |  |
| tap_duty_high | % | 51.05 | 50.63 | 51.69 | 51.06 | 50.56 | 50.37 |  |  |  |  |
| delayline_dead_codes_fast |  |  |  |  |  | 0 |  |  |  |  |  |
| delayline_dead_codes_slow |  |  |  |  | 0 |  |  |  |  |  |  |
| delayline_code_zero_live |  | 0 | 0 | 1 | 0 | 0 | 0 |  |  |  |  |
| delayline_coarse_short |  | 0 | 0 | 0 | 0 | 0 | 0 |  |  |  |  |
| delayline_divider |  | 0 | 0 | 0 | 0 | 0 | 0 |  |  |  |  |
| delayline_step_transient | ps | 1.09 | 0.9 | 0.57 | 0.35 | 3.07 | 0.28 |  |  |  |  |
| delayline_step_max | ps | 5.16 | 4.29 | 3.03 | 1.79 | 7.81 | 6.29 |  |  |  |  |
| delayline_step_min | ps | 4.05 | 3.27 | 2.14 | 1.2 | 4.85 | 5.69 |  |  |  |  |
| duty_need_floor | % |  |  | 22.44 | 21.9 |  |  |  |  |  |  |
| duty_need_ceiling | % |  |  | 67.94 | 73.13 |  |  |  |  |  |  |
| sampler_offset | mV |  |  |  |  |  |  |  |  |  | -23.35 (tt, 3sigma of 30 samples); 21.25 (tt, 3sigma of 30 samples) |
<!-- figures end -->

These are the figures of the clean-clone CI run of 118e83f. `track_error` reads 84.64 ps at tt there,
where the run of 79bff0c on the whole-period mode scan read 81.52 ps. It stays listed in
`signoff/pending` (design note, Model: the CDR's own tracking error misses 80 ps at tt).

## Power by block

Measured by the lane bench at tt in the long channel's PRBS7 run (board trace, long mode), which gives
each kind of block a supply source of its own, from 40 ns to the run's end (282 bits); the blocks add up
to that run's supply power. The bias block carries the tail currents that it
hands to the CTLE and the rotator, and the delay line carries its tap buffers. The phase drive is what the
die's phase buffers draw to drive the lane's eight phase inputs (the clean supply times the current that
charges them, about C·V²·f a phase).

The energy row counts the lane's supply and the phase drive, from each channel's PRBS run. It leaves out
the logic, which has not been through synthesis to cells (about 2 mW in the plan's budget), the drivers of the rotator, delay-line
and mode controls, which the logic's outputs will be and which hold still in these runs, the transmitter
and channel, and the die's phase generation and distribution up to the lane's phase inputs.

<!-- power: written by tools/results.py from the lane bench's log at tt -->
| Block | Power at tt (mW) |
|---|---|
| rx_term | 0.044 |
| bias | 0.275 |
| ctle | 6.737 |
| sampler | 0.408 |
| demux | 0.581 |
| rotator | 1.670 |
| delayline | 3.668 |
| phase_drive | 0.220 |
| total | 13.603 |
<!-- power end -->

## Open items

The rows not met, and the parts not built yet, are listed in `signoff/pending` with their best figures.
