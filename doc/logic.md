# Lane logic

The logic recovers the lane's data from the demux words, closes the bang-bang CDR through the
rotator controls, calibrates the delay line and brings the lane up. It is synthesisable
SystemVerilog in `rtl/`, one module a file. Every flop but the watchdog's runs on the recovered
clock clk250 from the demux, one clock tree with no divided clock inside the lane, and the word
logic loads on every second edge (see Clocking). The die phase ph_ref clocks only the watchdog.
Reset is asserted asynchronously and released synchronously, for the word logic on a word edge and
for the watchdog's force logic on a tick.

| Module | Function |
|---|---|
| lane_logic | Top, wiring and the watchdog heartbeat |
| deser2 | Word phase and clk125 strobe, 1:2 pairing of demux words, edge votes and their counts, data word |
| sort16 | Sorting network that turns a word's votes into a thermometer count |
| word_vote | Word vote from the counts of a pair's two words |
| cdr_filter | Threshold accumulator, frequency integrator and NCO, one step a word, lock detector, scan offsets |
| rotator_map | Rotator state (sa, sb, w, code) stepped one unit a word |
| dl_cal | Detector synchronisers, successive approximation, bracket and guard checks, background trim, watchdog events |
| watchdog | ph_ref divider and tick, heartbeat monitor, forced delay-line code |
| prbs | PRBS7 and PRBS31 generator and checker |
| sequencer | Bring-up states, time-outs, CTLE mode scan |
| regs | Register port |
| reset_sync, sync2 | Reset and level synchronisers |

## Ports

The ports are a table in the datasheet (section Logic).

Every output comes straight from a flop, clk125 included, except dl_code, which is a flop followed
by one gate per bit with the watchdog's force (see Watchdog).

## Clocking

The phase flop in deser2 toggles on every clk250 edge, and its inverse is the word enable. A word
edge is a clk250 edge where the enable is true, every second edge. The loop filter, the rotator
map, the calibration, the PRBS checker, the sequencer, the registers, the synchronisers into them,
the heartbeat counter and the data word load only on word edges. This word logic therefore steps
once a word as it did on the divided clock, and a path from one of its registers to another has two
clk250 cycles. The phase, the older demux word, the edge votes of a word on its way in and the reset
synchronisers load on every edge.

The clk125 output is a flop of its own, the strobe. It rises on the clk250 edge midway between two
word edges and falls on the word edge, so the data word, which changes on word edges, holds for 4 ns
either side of its rising edge. The host writes the register port on the rising strobe, and the word
register that takes a write loads on the next word edge, one clk250 cycle later.

rst_n resets everything at once. A reset synchroniser on clk250 releases the phase, the strobe and
the older word, and a second one, which loads on word edges, then releases the word logic on a word
edge.

The watchdog's divider makes a tick, an enable that is true on every eighth ph_ref edge, and the
watchdog's synchronisers and force logic load only on ticks. The force logic takes the tick from a
copy, so that neither flop drives more enables than the 2 ns cycle allows. One reset synchroniser
releases the divider and the tick, and a second one, which loads on ticks, releases the rest on a
tick.

## Data path and loop delay

A pair of demux words makes one word. The older word is taken on the clk250 edge before a word edge
and holds until the next word edge. The word edge takes the newer word and the edge votes of both,
each word's votes formed on its way in. Edge 0 of each demux word is the t8
sample of the word before, so a word never waits for the one after it. At a data transition an edge
sample equal to the earlier bit votes early (step up) and one equal to the later bit votes late
(step down).

The word vote is formed over the two clk250 cycles after the word edge and goes straight into the
loop filter and the rotator map: +1 when early votes outnumber late ones, -1 for the reverse and 0
on a tie. A word's early bits and inverted late bits hold 8 plus its early less its late votes, so
the vote compares two 16-bit counts, one a word. Each count is a thermometer code from a sorting
network of two-input gates (sort16). The older word's halves are sorted in the cycle after it is
taken, so its count is ready early and the vote reads the newer word's count at it. The loop filter
with the lock detector, the rotator map's weights and the rest of the rotator state each compare the
counts for themselves, so that no copy of the vote reaches more than 26 registers. The filter and
the map prepare their next state for each of the three votes from registers, and the vote only
picks one, an AND-OR of its three signals a bit, of which exactly one is true. The rotator controls therefore change on the first word edge after
the one that takes the newer word, 2 clk250 cycles after that word's capture and 3 after the older
word's, the same edge as on the divided clock.

Measured in the logic bench from the model's sampling instants, the newest edge sample of a word
lies 14.43 ns and the oldest 21.95 ns ahead of the first clk_rot edge that runs on the step it asks
for, the same as on the divided clock (`signoff sim signoff/lane.toml logic --corner tt` on commit
5619c6d, model, typical figures, Icarus). The newest sample is therefore within the two-word budget.

## CDR

The word vote enters an accumulator with threshold K (1 to 3, K_DEFAULT unless forced, and MODE_K
while the sequencer scans the modes). Reaching +K or -K requests one step and clears it. The frequency path integrates the votes with gain FREQ_GAIN into a signed rate F and
adds F to an NCO every word, so its carry requests a step at F / 2^NCO_WIDTH steps a word (an offset
of 300 ppm is |F| = 128 with the defaults). Phase, frequency and scan requests add into one pending
count, and the rotator takes at most one step a word. A step the rotator cannot take yet stays
pending and goes first in the next word.

The sequencer can freeze the phase path. A frozen path holds its accumulator and stops the frequency
learning, while the NCO keeps rotating with the last F. F is cleared while the loop is off, before
each bring-up.

The loop is locked when the nonzero word votes change sign at least LOCK_CHANGES times in a window
of LOCK_WINDOW words and the rotator did not slew in it. The dither about the crossings changes the
vote's sign several times a window. Far from its crossing the loop slews at nearly a step a word, and
noisy edges change the vote's sign now and then there too, so the sign changes alone can read lock
during a slew. Every step of the rotator therefore adds to a signed sum that leaks one step back
every SLEW_LEAK words and stops at SLEW_LIMIT. Tracking 300 ppm with 0.3 UIpp at 1 MHz takes at most
about a third of a step a word and keeps the sum small, while a slew fills it within a few tens of
words. A window in which the sum reached its limit, or that ends with it there, does not set the
flag. The sum takes the registered steps, a word late, and is cleared while the loop is off. The flag
is updated at the end of each window and cleared by a lock restart, so it is valid from the second
window after a mode change.

## Rotator map

The rotator state is held in the output registers sa, sb and w, with the octant, the unit count and
the code kept beside them. For every code the units and the select of each side that carries a unit
equal the model's code map (`model.rotator_map`). At code 13n one side is empty and its select may
point either way:

- A word that moves a unit changes no select, and a select changes only in a word of its own while
  its side is empty before and after.
- After a step, an idle word sets the empty side's select for the likely next step, the sign of F
  or, with F at zero, the direction of the last step. With the select prepared for up, the outputs
  equal the model's map exactly.
- A step the other way first costs one select-only word.

## Delay-line calibration

pd_fine, pd_coarse and t9_div each pass two flops that load on word edges. The line counts as alive when the
synchronised t9_div changed within its last ALIVE_WORDS samples.

The search starts from code 128 and runs successive approximation on pd_fine, the most significant
bit first. The trial code is the result so far with the next bit set, and the bit is kept when the
trial reads long (pd_fine = 0 on at least MAJORITY of SAMPLES samples), since a higher code is a
shorter line. A step holds its code for SETTLE_WORDS + SAMPLES = 18 words. The first sample is read
two words after the code changes and reflects the detector one word after the change, because the
synchroniser takes the other word. A trial at which the line is not alive reads long and raises the
floor to one above that code. No later code, in the search or the background, goes at or below the
floor, and trials below it read long without a measurement.

The result R must then pass three checks, each on at least BRACKET_AGREE of 16 samples: pd_coarse
short at R, pd_fine long at R and pd_fine short at R + 1. Near the crossing the detector's noise
can make a code read neither way with that agreement, or disagree with the search's majority, so
each side may move once. When R does not read long, R - 1 (never onto the floor) becomes the result
and is checked in its place. When R + 1 does not read short, R + 2 must, and R + 1 becomes the
result if it read long. The calibration therefore ends on a code that read long with agreement
and has a code reading short with agreement at most two above it. The search and the checks take
182 words (1.46 µs) from the start of DL_CAL, 218 words when both sides move, after which the code
is R.

In the background the calibrated pair, R reading long and R + 1 short, is a dead band. A decision
takes SETTLE_WORDS + TRIM_WINDOW = 66 words. The code steps down one LSB, never onto the floor, when
TRIM_AGREE of TRIM_WINDOW samples read short. After TRIM_PROBE windows without a step (2112 words,
16.9 µs) the code above is tried for one window and kept only when it reads long with the same
agreement, and then the next code is tried at once. A line that grows shorter is followed within a
window, and one that grows longer within a probe interval and then a window a code. With a clean
detector the code stays at R apart from one window every 16.9 µs. Register bit trim_off stops the
trim, and a code under trial returns to the one below.

| Calibration fail | Code | Cause |
|---|---|---|
| none | 0 | |
| timeout | 1 | DL_CAL did not finish within CAL_TIMEOUT words (10 µs) |
| range high | 2 | R = 255, the line still long at the shortest code |
| range low | 3 | R = 0 and code 0 reads short |
| floor | 4 | R at or below a dead code, or the line dead at R or at 255 in the background |
| coarse | 5 | pd_coarse long at R |
| bracket | 6 | R not long, or neither R + 1 nor R + 2 short, after the moves above |

On a failure the code returns to 128.

## Watchdog

A dead line at t8 stops clk250, so no time-out of the word logic can fire. The
watchdog counts ticks of ph_ref / 2^WATCHDOG_DIVIDE_BITS (16 ns) and watches a heartbeat, bit
HEARTBEAT_BIT of a free-running word counter (a change every 32 ns). A counter bit is used rather
than a toggle every cycle so that the slower tick cannot alias it. After WATCHDOG_LIMIT ticks
(256 ns) without a heartbeat change the watchdog raises force_code, which drives dl_code to 128 at
once, without any clock of the line. It is armed by a heartbeat change, so a clock that has not
started yet fires nothing, and again when the acknowledge of an event falls, with the quiet count
cleared. A search trial that stops the line again before a heartbeat change gets through therefore
still fires.

When clk250 returns, dl_cal sees the synchronised force. The code register still holds the code at
which the line died, which is kept as the dead code. The floor rises above it, the flag is set and
the event is counted. The register is set to 128 and the event acknowledged. The force falls when
the acknowledge arrives, and the calibration resumes only after that, as follows:

- In the search, the dead trial reads long and the next bit is tried.
- In the checks, calibration fails with reason floor (at R) or bracket (at R + 1).
- In the background, the code goes to one above the dead code.

So the calibration ends above the dead code or in a calibration fail.

Each dl_code bit is one gate of force_code and its register bit. force_code changes only while the
register is static (clk250 has been quiet for the whole limit when it rises, and the register
already holds 128 when it falls), so the line never sees a pulse. The synthesised netlist must keep
this structure.

## Bring-up

| State | Code | Ends when | Time-out |
|---|---|---|---|
| RESET | 0 | start = 1, after at least 2 words, and BIAS_WORDS = 125 words after reset release | |
| DL_CAL | 1 | calibration done, or a calibration fail | CAL_TIMEOUT = 1250 words |
| MODE | 2 | both modes scored, or a forced mode | MODE_TIMEOUT = 2500 words, which after the first mode's score ends the scan instead |
| LOCK | 3 | CDR locked | LOCK_TIMEOUT = 2500 words (20 µs) |
| PRBS_CHECK | 4 | PRBS_WORDS = 250 words (2 µs) | |
| READY | 5 | | |
| FAIL | 6 | start = 0 | |

| Fail reason | Code |
|---|---|
| none | 0 |
| calibration (reason in the calibration fail code) | 1 |
| no eye in either mode | 2 |
| MODE time-out before the first mode's score | 3 |
| LOCK time-out | 4 |
| PRBS mismatch, with prbs_fail set | 5 |

start resets to 1, so the lane starts by itself after reset. The first DL_CAL waits BIAS_WORDS = 125
words (1 µs) from reset release with the delay line at its reset code, because the start-up bench puts
the line's reference currents within 0.5 % of their operating point up to 800 ns after the supply
reaches 95 %, and reset may be released then. A calibration on a starve current a few per cent low
reads the first trial long and fails its bracket check. Writing start = 0 returns the sequencer
to RESET from any state and a later start = 1 begins again. RESET holds the calibration's run signal
low for at least 2 words, and dl_cal clears its done and fail flags whenever that signal is low, so
every start runs a fresh DL_CAL however short the start = 0 pulse was. A calibration fail in a later
state (the background reaching the floor) ends in FAIL too. The CDR runs from MODE on. PRBS_CHECK
clears the error count and lasts PRBS_WORDS words. READY then follows when the checker is locked
with no error, and also when prbs_fail is clear, whatever the checker saw. Otherwise the sequencer
fails with reason 5.

In MODE we lock in each CTLE mode in turn, long first (FIRST_MODE), and measure the eye's width from
edge votes, with the loop at K = MODE_K:

1. Restart the lock detector and wait for lock, at most MODE_LOCK_TIMEOUT words. A mode that does
   not lock scores zero.
2. Run MODE_SETTLE words so the frequency path learns the rate, and count the PRBS checker's errors
   over them.
3. For each scan point, freeze the phase path, walk to the offset, wait SCAN_SKIP words, count the
   edge votes over SCAN_WORDS = 8 words (128 bits, a whole PRBS7 period), walk back by the same steps
   and run RELOCK_WORDS locked words.
   Offsets go +1, -1, +2, -2 and so on from the centre of the CDR's dither (an average of the code
   over about 2^CENTRE_SHIFT words), a side stopping at its first clean offset or after SCAN_MAX.
   Visits of one offset start at least SCAN_SPACING words apart, and a side that must wait lets the
   other side go first.
4. A visit is clean when it saw at least SCAN_MIN_TRANSITIONS transitions and at most one in
   2^SCAN_WRONG_SHIFT voted against its offset (late votes are expected at a later clock). An offset
   is clean after SCAN_REPEATS clean visits, and its side moves on after SCAN_MISSES unclean visits,
   or at once after a visit with too few transitions.

With first clean offsets k+ and k-, the crossings spread over about k+ + k- - 1 steps and the score
is the width left of one UI, 27 - k+ - k- steps. A side that never turns clean counts at SCAN_MAX +
1, and a mode with no clean offset on either side scores zero.

A mode that scored zero never wins. Otherwise a mode whose error count is at least ERROR_MARGIN below
the other's wins. With closer counts the short mode's score counts SHORT_BONUS steps more and wins a
tie, so the long mode is chosen only for an eye at least SHORT_BONUS + 1 steps wider. The second
mode's scan stops once it can no longer win, so its score is then the best it could still have
reached. When both modes score zero the sequencer fails with reason 2. A visit
takes about 2k + SCAN_SKIP + SCAN_WORDS + RELOCK_WORDS + 3 words.

A visit counts a whole period of PRBS7 because the crossings that close an eye belong to a few
patterns. On the board trace in short mode the eye is 33 mV high (model, typical figures), and its
late and early crossings come after the longest runs. A visit of half a period could miss them and
read clean at an offset where the whole period votes about a third of its transitions wrong, so the
short mode scored within SHORT_BONUS of the long mode in some draws and the lane came up in short
mode with errors (design note, Logic: the board trace chosen in short mode).

The crossings' width does not show the eye's height, and the board trace's short-mode eye is lower
than the spread of the sampler offsets (σ 12 mV), so its data samples err while its crossings can
still score within SHORT_BONUS of the long mode (design note, Logic: a low eye chosen for its narrow
crossings). The error count catches it. The sequencer clears the checker's count as a mode enters
M_SETTLE and takes it at the end of the settle words, saturated at 15, and at 15 when the checker was
unlocked at any word of them, since an unlocked checker counts nothing. MODE_SETTLE therefore also
sets the count's window, about 60 words (960 bits) once the count's two-word lag is taken. The margin
keeps one stray error from undoing the bonus. The count needs the transmitter's pattern in the PRBS
order register (PRBS7 after reset). With another pattern, or with other data, both modes count 15 and
the width decides alone. A host clear of the checker, a loopback or a change of order during MODE
moves a count, so the host should leave the checker alone until MODE ends.

MODE_TIMEOUT bounds the whole choice. When it runs out before the first mode has a score, the
sequencer fails with reason 3. Once the first mode is scored, the time-out ends the second mode's scan
instead, and that mode is judged on the clean offsets it has found so far, an open side counting at
SCAN_MAX + 1. It can then win only with that proven width, and otherwise the first mode is kept.

The repeats and the spacing are there for sinusoidal jitter. While the phase path is frozen the
crossings keep moving (0.3 UIpp at 1 MHz is up to 0.2 steps a word) and the frequency path
extrapolates only the rate it held at the freeze, so a single visit near the eye's edge can read
either way. SCAN_SPACING = 42 words is a third of the jitter's period, so the visits of an offset
see different parts of it.

The bonus is there because the package route's eye is about as wide in either mode (0.904 UI long
and 0.922 UI short in the model's typical pulse responses), so its two scores differ by the scan's
noise. The rule is judged by its wrong choices over many draws. At each corner the model bench starts
each channel from reset at seeds 1 to 192 (+300 ppm on odd seeds, -300 ppm on even ones, with the
model's noise), and row `mode_choice` counts the starts that end in FAIL, never reach READY or reach
it in the other channel's mode. Before the error count a wrong choice came in about one board-trace
draw in 64 at tt, so 48 seeds often showed none. `make logic-seeds` runs the six bring-ups of the
logic bench at 32 seed offsets on its typical figures. Its run on commit 5959b24 (model, Icarus) gave:

| Figure | Value |
|---|---|
| Bring-ups | 192 |
| Wrong mode chosen | 0 |
| Failed bring-ups | 0 |
| Package route, long less short score | -5 to +3 steps |
| Board trace, long mode's score | 19 to 23 steps |
| Slowest bring-up, reset to READY | 15.91 µs |

On the board trace the short mode loses on its errors after its first visit, so the score it shows
there, 25, is the bound of that visit. The model bench's starts on the seeds of row `mode_choice`
are in the design note (Logic: a low eye chosen for its narrow crossings).

## PRBS

The generator and the checker follow x^7 + x^6 + 1 or x^31 + x^28 + 1, 16 bits a word with word[0]
the oldest bit, from an all-ones register as the model's sequences do. The checker first tests each
received bit against the recurrence of the received bits. After PRBS_SYNC_WORDS clean words in a row
and a nonzero history it locks and then runs its own register, so every wrong bit is counted once. A
word with PRBS_BAD_BITS or more wrong bits is bad, and PRBS_RESYNC_WORDS bad words in a row drop the
lock. A constant stream never locks it, nor does PRBS31 fed to a PRBS7 checker. There the
recurrence's misses form a shifted PRBS31, whose runs of zeros are at most 30 bits long, shorter
than two clean words. The error count saturates at 65535. Register bit loopback feeds the checker
from the generator, and a command bit flips one bit of it.

## Registers

The register map is a table in the datasheet (section Logic).

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| K_DEFAULT | 3 | K when not forced |
| MODE_K | 2 | K in MODE when not forced |
| NCO_WIDTH | 10 | NCO bits, rate resolution 2^-NCO_WIDTH steps a word |
| FREQ_WIDTH | 10 | Signed bits of F, at most NCO_WIDTH + 1 |
| FREQ_GAIN | 8 | Change of F a vote |
| LOCK_WINDOW, LOCK_CHANGES | 64, 4 | Lock detector |
| SLEW_LEAK, SLEW_LIMIT | 4, 8 | Words a step of the slew sum leaks back, sum that keeps a window from lock (at most 15) |
| CENTRE_SHIFT | 3 | Dither average over about 2^CENTRE_SHIFT words |
| DL_RESET_CODE | 128 | Delay-line reset and forced code |
| SETTLE_WORDS, SAMPLES, MAJORITY | 2, 16, 9 | Search step |
| BRACKET_AGREE | 12 | Samples that must agree in each check |
| ALIVE_WORDS | 8 | Samples within which t9_div must change |
| TRIM_WINDOW, TRIM_AGREE | 64, 48 | Background decision (SETTLE_WORDS + TRIM_WINDOW at most 127) |
| TRIM_PROBE | 32 | Background windows without a step before the code above is tried, at least 2 |
| WATCHDOG_DIVIDE_BITS, WATCHDOG_LIMIT, HEARTBEAT_BIT | 3, 16, 2 | Watchdog tick, limit in ticks, heartbeat bit |
| BIAS_WORDS | 125 | Words from reset release before the first DL_CAL |
| CAL_TIMEOUT, MODE_TIMEOUT, LOCK_TIMEOUT | 1250, 2500, 2500 | State time-outs in words |
| MODE_LOCK_TIMEOUT, MODE_SETTLE | 250, 64 | Words to lock a mode, words before its scan |
| SCAN_SKIP, SCAN_WORDS, RELOCK_WORDS | 3, 8, 8 | Scan visit timing in words, RELOCK_WORDS at least 2 |
| SCAN_MAX | 10 | Largest scan offset, at most 13 |
| SCAN_MIN_TRANSITIONS, SCAN_WRONG_SHIFT | 32, 4 | Clean visit |
| SCAN_REPEATS, SCAN_MISSES | 2, 2 | Clean visits for a clean offset, unclean visits that pass it, each 1 to 4 |
| SCAN_SPACING | 42 | Least words from the start of one visit of an offset to the next, at most 127 |
| FIRST_MODE | 1 | Mode scanned first |
| SHORT_BONUS | 4 | Steps added to the short mode's score, which also wins a tie |
| ERROR_MARGIN | 2 | PRBS errors over the settle words by which a mode wins before the scores are weighed, 1 to 15 |
| PRBS_WORDS | 250 | Length of PRBS_CHECK |
| PRBS_SYNC_WORDS, PRBS_BAD_BITS, PRBS_RESYNC_WORDS | 4, 4, 4 | Checker lock and loss, PRBS_SYNC_WORDS at least 2 |

## Timing

`make timing-estimate` runs a pre-layout estimate of the logic, not the project's flow. Yosys reads
the RTL with `read_slang` and ABC maps the flattened design to the ss −40 °C 1.60 V library, without
the cells whose stacks or pass gates are slow there. OpenROAD places the netlist at 40 %
utilisation, removes the buffers from synthesis, repairs the design, legalises the placement and
repairs setup, aiming at 0.15 ns of slack, and hold over the three libraries. OpenSTA then reports
each library alone with ideal clocks, a 5 % derate (1.05 late and 0.95 early) and placement's wire
estimates. At ss 100 °C the highest library is at 1.60 V. At ss −40 °C the next one up is at 1.76 V,
above the specification's lowest supply of 1.71 V, so 1.60 V is the one that binds there too.

| Constraint | Value |
|---|---|
| clk250 | 4 ns |
| ph_ref | 2 ns, asynchronous to clk250 |
| Between word registers | Two clk250 cycles |
| Between tick registers | Eight ph_ref cycles |
| Every other path in a clock | One cycle |
| d250 | Launched after the falling clk250 edge, 0.1377 to 0.1509 ns at ss and 0.0756 to 0.0833 ns at ff (demux bench, clean-clone CI run of commit 4242826, schematic) |
| Register port | One clk250 cycle, from the rising strobe to the next word edge |
| pd_fine, pd_coarse, t9_div, rst_n | Not timed, as they change at any time and pass synchronisers |
| Outputs | Not timed, as each leaves a flop or, for dl_code, one gate after it |

The constraints name the word and tick registers by patterns of their flops' names. The estimate
ties the phase high, or the tick and its copy low, in Yosys and checks that every register a pattern
names then holds its value, and a test fails when a pattern takes in a single-cycle register.

The run of commit 5959b24 (`make timing-estimate`, 54 s of CPU on a busy machine) gave the slack
below in ns. No slack is negative. The vote group holds the paths from the vote's registers through
the word vote, and the word group the other paths between word registers.

| Path group | ss −40 °C 1.60 V setup | ss 100 °C 1.60 V setup | ff −40 °C 1.95 V setup | Least hold |
|---|---|---|---|---|
| vote (two clk250 cycles) | +0.150 | +0.583 | +5.784 | +0.277 (ff) |
| word (two clk250 cycles) | +0.172 | +0.842 | +3.371 | +0.303 (ff) |
| clk250 (one cycle) | +0.357 | +0.929 | +2.915 | +0.055 (ff) |
| d250 | +0.572 | +0.776 | +1.584 | +2.171 (ff) |
| ph_ref (one cycle) | +0.107 | +0.308 | +1.469 | +0.279 (ff) |
| tick (eight ph_ref cycles) | +11.978 | +12.619 | +14.942 | +0.303 (ff) |
| asynchronous (recovery, removal) | +1.120 | +1.228 | +1.714 | +0.012 (ss −40 °C) |

At ss −40 °C the worst path is the watchdog's, from its forced tick to its armed flag on ph_ref. In
the word group the rotator map's octant reaches its code with 0.17 ns to spare, and in the vote group
the newer word's late votes reach the loop filter's pending steps with 0.15 ns. Placement changes
with every change of the netlist, so a path whose logic did not change can move by tens of ps between
runs (the watchdog's was +0.128 ns on commit b112b75 and +0.202 ns on commit 5619c6d). The worst
clk250 path is the register port's. The clocks are ideal, so no hold slack counts the clock tree's skew yet. The least,
0.012 ns at ss −40 °C, is the watchdog's reset release into its divider, and the flow's clock tree
must keep within these margins.

A testbench must change d250 away from the rising clk250 edge, as the demux does.

## Checks

- `verilator --lint-only -Wall` and Yosys (`read_slang`, `synth -top lane_logic`) read the RTL with
  no warning and no latch (`tests/test_rtl.py`). Yosys 0.69 maps the design to 6550 generic cells,
  794 of them flops, without a liberty file.
- The reset test (`benches/logic_reset.py`, Icarus) checks every output bit after each rising clk250
  edge from reset through 215 clk125 cycles (the 125 words of the bias hold and five search steps), with d250 = 0x3333, pd_fine = 1, pd_coarse = 0 and
  t9_div = 0, and reads `reset_unknowns = 0`.
- The logic bench (`python3 -m benches.logic`) runs the reset test and then the cases below, and
  prints `reset_unknowns` and `failures`.
- Three directed Icarus testbenches run from `tests/test_logic_bench.py`. The watchdog testbench
  (`benches/logic_bench/watchdog_tb.sv`) runs lane_logic on a line that stops t8 below a dead code,
  over 4 pairs of dead code and crossing, death lags of 1 to 12 ns and 8 reset phases, and every run
  must end in a calibration done or fail. The scan testbench (`benches/logic_bench/scan_offset_tb.sv`)
  checks every walk target of the sequencer at SCAN_MAX = 13 with the dither's centre at -3 and +3.
  The slew testbench (`benches/logic_bench/slew_lock_tb.sv`) feeds cdr_filter three early votes and
  one late over and over, with K = 1, so that the rotator steps on most words: the lock flag must stay
  low, and rise at the end of the first window of the dither that follows.
- `make logic-seeds`, outside CI, runs the bring-up group at 32 seed offsets and fails on any wrong
  mode or failed bring-up (Bring-up).

## Logic bench

The bench closes the logic's loops around the model's core (`model/core.py`) at its typical
figures, which it runs on at no corner. They are typed-in files of named tt 27 °C runs in
`benches/logic_bench/figures/`, beside the delay-line curves that the calibration cases use. A
manifest there records, for each file, a hash of every file under circuits/ at the run that made it,
and a test fails when the present circuits differ (`python3 -m benches.logic_bench.typical check`
lists the stale files). `python3 -m benches.logic_bench.typical adopt FOLDER` takes the five files
that a block-figure run writes at tt 27 °C and records the present hash. The files there now come
from runs before the delay line's repair (circuits of commit 28b8261) and the curves from the
circuits of commit 94aa581, so that test fails until they are measured again.

The model's detectors follow the circuit's window. pd_fine is right for an eight-stage delay between
T/2 + c and 3T/2 + c, where c is the capture clock's delay after t1 (capture_ps of the delay-line
figures), and its reading repeats every period. pd_coarse reads long from T + coarse_excess to 2T
and repeats every two periods (design note, Model: the delay line's detectors read right at any
delay).

A wrapper (`benches/logic_bench/logic_bench_top.sv`) holds one lane_logic a case and makes
clk250, ph_ref and reset. cocotb (`benches/logic_bench/bench.py`) wakes at each falling clk125 edge,
reads every lane's outputs as one vector, steps the core once for all cases with those controls and
writes back both demux words of the next clk125 word, the detectors, a clk250 enable and the
register port. The wrapper launches each demux word after a falling clk250 edge. While the core
finds t8 dead, the lane's clk250 stops for two edges at a time, so its clk125 keeps the bench's
phase; this stops the lane half a word later than the line would. A case ends with reads of the
status registers, after which its clock stops.

On every word of every case the bench checks that:

- the rotator state equals a code of the model's map;
- a mux select changes only while its side carries no unit before and after the word, and never
  with a weight;
- the rotator code is the one that a reference predicts: the word vote and threshold accumulator
  computed from the demux words the bench sent, the pending count, and the rotator taking one step
  a word unless an empty side's select is wrong. The frequency and external steps, the loop's enable
  and freeze and K are read from inside the lane. Three references run side by side, for a vote
  that moves the controls one, two or three words after the word whose stimulus holds its newer
  demux word, and one of them must explain every code of the case.
- the loop delay of that reference, from the model's sampling instant of the newest edge sample of
  a word to the first clk_rot edge that runs on the controls the word moved, is at most 16 ns (two
  words). The model's control lag sets that edge: the word's second period, or its fourth with the
  other pairing.

Each case then checks its outcome: READY, or FAIL with its reason (and calibration fail code) within
its time-out, the CTLE mode chosen, the calibrated code within one code of the curve's crossing
of 2 ns (the highest live code at one period or more) and above any dead code, the watchdog's events, and
the PRBS count. Planted errors must be counted exactly, as the model's wrong bits between the
bench's clear of the count in READY and its read, with no wrong bit within 24 words of either end.
A case with a dead region must report a floor past a dead trial and at most one above the highest
dead code. In READY the background trim must not move the delay-line code, and may try the code
above at most once a probe interval (a step up still open at the case's end, within one window,
counts as a try), except in the drift case, whose code must end within one code of the drifted
curve's crossing. After a restart by the host a fresh DL_CAL of at least 150 words must run. At each
rise of the CDR's lock flag the rotator must not have stepped the same way on each of the last 8
words. A case that feeds the tracking figure must keep its peak tracking error in READY within the
plan's 80 ps budget for CDR tracking (lemur-rotator architecture, Budgets), and every case in READY
must stay there for its planned words. The tracking error is the CDR's own: the data taps' nominal
instants against the centres of the bits received, with the transmitter's frequency offset and
sinusoidal jitter but without its random jitter, the neighbours' supply shift or the tap mismatch,
which the eye budget counts. The combined error, the model's sampling instants against the same
centres, is printed beside it.

| Group | Cases |
|---|---|
| Bring-up | Each channel with the mode chosen; each channel at +300 and -300 ppm with 0.3 UIpp at 1 MHz |
| Lock | Nine rotator codes from 0 to 101 walked with WALK before start, mode forced, ±300 ppm with jitter |
| PRBS | PRBS7 and PRBS31 clean and with planted errors; PRBS31 sent to a PRBS7 checker, with and without prbs_fail |
| Calibration | The model's typical curve and every curve beside the typical figures; t9 dead up to 2 codes below the crossing, and up to 2 codes past it (FAIL on the floor); t8 dead below code 70 (watchdog); the starve current rising as 1 - exp(-t / 151 ns) from reset release, 0.5 % low at 800 ns |
| Cannot calibrate | pd_fine stuck short and stuck long; a line too long at code 255 and too short at code 0 |
| Time-outs | DL_CAL and MODE with shortened time-outs, one MODE time-out falling in the second mode's scan; LOCK and no eye on an idle line |
| Forced | Long mode on the package route, short mode with jitter, K = 1 and K = 2 |
| Mode choice | The package route at +300 ppm with jitter at seed offset 46; no eye from modes that lock, on a pattern with a transition every 8 bits |
| Watchdog | t8 dead below code 100 on a curve 4.5 % slower, so that the trials at 64 and 96 both stop the line (two events) |
| Restart | A calibration fail on a stuck pd_fine, the detector mended, then start = 0 for 1 and for 20 words; start = 0 for one word from READY |
| Background trim | The line 0.6 % faster by READY + 400 words and 0.6 % slower than calibrated by READY + 1300 |
| PRBS checker | 8 words of wrong bits in READY, which must drop the lock and count, the lock returning; loopback with 5 bits flipped by command |
| Pairing | The other pairing of demux words into clk125 words, bring-up at -300 ppm with jitter |

Every case carries the model's noise: the neighbours' supply noise (datasheet, Bring-up and bathtub on
the model), 2 ps rms random jitter, 1 mV rms sampler noise and sampler offsets drawn at sigma 12 mV, each
from its own seed.

Neither state time-out of DL_CAL nor of MODE fires on a running clock with the default parameters:
the search and checks end within 218 words, and the longest MODE took 1978 words in the seed sweep
and 1847 in the bench, against 2500. Their cases therefore run one lane each with CAL_TIMEOUT = 150
and MODE_TIMEOUT = 400, and one more lane runs with MODE_TIMEOUT = 1000, which falls in the short
mode's scan after the long mode has been scored, so READY must follow in long mode exactly 1000
words after MODE began. The lanes of the bring-up group, the lock group, the clean PRBS cases, the two forced-mode cases, the case at seed offset 46 and the other pairing stay
2400 words in READY, so that the tracking figure covers more than two periods of the 1 MHz jitter
in each. The other cases in READY stay 400 words, the planted errors 800 and the drift case 3400.

A curve file holds comment lines that name the run, the columns code, delay_ps, t9_alive and one
row a code. A code with t9_alive = 0 is taken to keep t8, and so the lane's clock, running. Until
the delayline bench's curves are placed under the same names, the files there are stand-ins that
scale the typical curve and say so in their first line.

Icarus runs the bench. A whole run of the 57 cases took 114 s of CPU with Icarus 13 (the run named
below, on a machine busy with other simulations), which includes building the wrapper, the reset
test and start-up. The sorting networks and the PRBS
sequences are written as one net a bit, because Icarus is slow to evaluate loops in functions and to
build deeply nested generate blocks. An earlier bench of 43 cases gave identical case results in
Icarus and Verilator 5.046, whose run took 146 to 155 s (10 s to verilate, about 120 s to compile
the C++ at -O0, 15 to 18 s to simulate). Verilator schedules each lane's code apart, so its C++
grows with the number of lanes, and it was not run on the whole bench. `--simulator verilator` still
runs it.

The parameters K_DEFAULT, MODE_K and MODE_SETTLE were set on this bench (design note, Logic:
parameters tuned on the model), and SHORT_BONUS on the seed sweep. The figures below come from
`signoff sim signoff/lane.toml logic --corner tt` (run logic-E) on the logic of commit 5959b24 (model,
the typical figures named above, Icarus), 57 cases, no failure. The board trace's bring-ups end
sooner than on the logic before the error count, as its short mode loses after one visit.

| Figure | Value | Cases |
|---|---|---|
| Bring-up, reset to READY | 14.51 µs worst | Bring-up group, seed offset 46 and seed 189, mode chosen |
| Lock from the start of LOCK | 1.55 µs worst | Lock and bring-up groups, forced K included |
| Peak CDR tracking error in READY (track_error_ps) | 76.0 ps worst | 2400 words of READY in each of 21 cases, forced K = 1 and 2 left out |
| Peak combined phase error in READY (phase_error_ps) | 85.1 ps worst | The same cases |
| Newest edge sample to the first clk_rot edge it moves | 14.43 ns worst | Every case whose loop ran |
| Oldest edge sample to the same edge | 21.95 ns worst | Every case whose loop ran |

The specification's cases at every corner, with 10^7 bits a case, run in the model bench, which
uses the same machinery (design note, Model bench: the simulators). Its lean count reads no register
and checks no loop step once every counting lane has been 16 words in READY.

## Training

The transistor benches hold codes that the logic found on the model and never search. The bench's
machinery runs these jobs (`benches/training.py`), each one Icarus run with a lane a job's part, on
figures written into the job's folder:

- The hand-off runs one lane a channel as the transistor lane starts: ph0's first rise at 100 ps,
  the first bit launched at 1 ns, the channel's delay in its pulse response, at 0 ppm, with no
  sinusoidal or random jitter, no supply noise, every sampler without offset and no tap mismatch.
  The logic runs from reset release with its register defaults, so the sequencer chooses the mode,
  until 256 words into READY. It gives the delay-line code, the most frequent rotator code over
  those words (a tie goes to the code nearest the middle of the spread), the codes' histogram, the
  mode, the bring-up time, and the model's data sampling instants against the eye centres.
- The line codes run the logic's DL_CAL on the model of each sample's own delay-line figures, one
  lane a sample, each ending when DL_CAL does, and give the calibration's code, its done flag, its
  fail code and its floor. The lanes' data path runs on the bench's typical figures. DL_CAL reads only
  the detectors and t9's flag, which come from the lane's own line, and its clk250, which stops only
  where that line passes no edge to t8.

On the typical figures the hand-off reached READY on both channels in 15 s of CPU (model, Icarus):
delay-line code 88, the board trace in long mode at rotator code 1 (bring-up 12.8 µs, data samples
3.6 ps late of the eye centres on average) and the package route in short mode at code 97 (9.7 µs,
1.3 ps early). The line codes of the typical curve and the seven curves beside it took 14 s of CPU,
each code within one of its curve's crossing of 2 ns, and a line dead past its crossing in the same
run ended on the floor (fail code 4, floor 91).

