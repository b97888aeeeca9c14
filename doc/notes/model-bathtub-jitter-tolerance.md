# Model: the bring-up trace, the bathtub and the jitter tolerance

Three benches outside CI run the real logic on the model of the block figures measured at their own
corner, as the model bench does (`signoff/outside/lane.toml`, `make training` and `make
jitter-tolerance`). Each measures the blocks first and then runs one job of trials in cocotb.

## How each is made

- The bring-up trace is the model bench's own start from reset on the board trace (+300 ppm, 0.3 UIpp at
  1 MHz, random jitter, supply noise, sampler noise and offsets, lane seed 1), run in Icarus to 300 words
  into READY. The bench writes one line a word: the state of the last STATUS read (a word late), the
  delay-line and rotator codes, and the mean and extremes of the CDR's own and the combined phase error
  over the word's data samples.
- The bathtub runs the same lane at ss 125 °C in Verilator. The core takes each data sample again at 81
  shifts from −0.5 to +0.5 UI, with the data sampler's own offset, noise, resolve limit and held bit, and
  judges it against the bit of the unshifted sample. The shifted samples never reach the demux, so the
  loop runs as it does without them and a shift's errors cannot pull the CDR. At zero shift they equal the
  data samples (a test on fixed seeds). The errors are counted over 10^7 bits a shift. The estimate is
  the mean over the same samples of Q(m / 1 mV), m being the sample's level less its sampler's offset,
  signed by the bit on the line. The jitter, the tracking and the offsets enter only as the samples carry
  them, so the random jitter's tail past the count is not extrapolated. The opening at a rate is read on
  the Q scale between the shifts.
- The jitter tolerance takes sixteen trials: each channel at +300 and −300 ppm with its mode forced, at
  100 kHz, 1, 3 and 10 MHz. A trial comes up without sinusoidal jitter, which then ramps in linearly from
  READY over 2500 words. Its count runs from READY through the ramp and 62500 words (10^6 bits) at full
  amplitude, and it passes with no wrong bit. Each step of the search is one Verilator run of all sixteen
  trials, each at the geometric middle of its bracket, from 0.05 to 40 UIpp in eight steps. A trial stops
  at its first wrong bit, which makes the later steps cheaper. Each trial keeps its seeds at every step.

## Runs

| Target | Bench, corner | Commit | Wall | CPU (user and system) |
|---|---|---|---|---|
| `make training` | training_trace tt, bathtub ss | c576a78 | 952 s | 1201 s |
| | training_trace tt (blocks 266 s, logic 8 s) | c576a78 | 148 s | 279 s |
| | bathtub ss (blocks 322 s, logic 585 s) | c576a78 | 797 s | 914 s |
| `make jitter-tolerance` | jitter_tolerance ss (eight steps of 95 to 109 s) | 8802108 | 805 s | 1146 s |
| the two steps of `make training` again, after the whole-period scan visits | training_trace tt | eec7a03 | 365 s | 794 s |
| | bathtub ss | eec7a03 | 2116 s | 2541 s |

The bench lines are the benches' own `wall_s` and `cpu_s`, and the target lines are /usr/bin/time's of the
whole make, plotting included. The machine ran other work beside the runs at c576a78 and 8802108. The
bathtub at eec7a03 ran alone and took more than twice the CPU of the first run; the cause was not
looked into.

## Two faults of the bench, mended

- A trial that stopped at its first error kept counting the model's samples after its final reads, with
  the logic's clock stopped and the rotator frozen, so its count of wrong bits grew. A case that stops at
  an error now counts only while it runs, and no other case is affected.
- The lock flag's check reads the rotator's last nine codes from the full path, and the lean count does not
  add to them. A trial that went back to the full path in READY compared a code from before the lean count
  with the present one, and the check saw slews of up to 53 steps in 8 words (search at commit af58ed1),
  which a loop of one step a word cannot make. In the first search, on the code of commit c576a78 (its
  tree held an edit to the plotting only), that check failed trials with no wrong bit and the tolerances
  came out lower (8.13 UIpp at 100 kHz against 11.4). The check now forgets those codes when the lean
  count hands back, and a trial passes on its bits alone, with the bench's other checks given beside it.
  The search at commit 8802108 gave the same passes and failures as the one at af58ed1, with no other
  check failing. The logic bench's 55 cases and the model bench's lines stay identical.
