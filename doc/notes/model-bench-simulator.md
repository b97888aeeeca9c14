# Model bench: the simulators

The model bench runs the real logic on the model in cocotb runs side by side. The count runs the four
starts from reset for 625000 words each after READY (10^7 bits a case) in Verilator at -O2, and the 80 lock
starts run in Icarus, as do the 384 starts from reset of the mode choice, 96 to a run. The count decides the bench's CPU, and there the simulator's share of each word decides
the choice. The lock starts last about 520 words, so there the cost of building 80 lanes decides it.

## The logic bench's own path

We first timed the logic bench's machinery as it stood on one long lane: a hand-off lane on the bench's typical
figures with 20000 words in READY, 21629 words in all. Every word runs the full checks (select rule, three loop
references, register reads, bookkeeping a case at a time in Python).

| Simulator | CPU of the simulation process | A word | 10^6 bits (one lane) |
|---|---|---|---|
| Icarus 13 | 27.3 s | 1.26 ms | 78.8 s |
| Verilator 5.046, -O0 | 23.4 s | 1.08 ms | 67.5 s |

At that rate one case of 10^7 bits takes 11 to 13 CPU-minutes, and the four 45 to 52.

## The lean count

The bench now steps the four counting lanes in lock-step in one model core with one await a clk125 word. Once
every lane has been 16 words in READY, a lean path reads the controls, steps the core, writes the stimulus and
adds up wrong bits, bits compared and the peak errors with numpy. It reads no register and checks no loop step,
and it hands a word back to the full path when a lane leaves READY. A comparison run of one lane on either path
gives the same line (`tests/test_model_bench.py`).

We timed the lean count as the difference between counts of 25000 and 5000 words a lane, four lanes, on the
typical figures (64 bits a word):

| Simulator | A word | 10^6 bits | Build and start-up |
|---|---|---|---|
| Icarus 13 | 1.15 ms | 18.0 s | about 5 s |
| Verilator 5.046, -O0 | 0.53 ms | 8.3 s | not timed |
| Verilator 5.046, -O2 | 0.41 ms | 6.4 s | about 25 s |

Timed inside a lean word in Verilator at -O2, the model core took 0.24 ms, the sums 0.08 ms, reading and writing
the lanes' vectors 0.08 ms, and the simulator with cocotb's trigger 0.03 ms. In Icarus the four lanes of RTL add
about 0.7 ms a word. Four lanes of the wrapper
compile at -O2 in well under a minute, so the count runs there.

For the lock starts, the 80 lanes ran to their ends in 523 words: 24.0 s of CPU in Icarus against 80.7 s in
Verilator at -O0, nearly all of it the build.

## The whole bench

`signoff sim signoff/lane.toml model --corner C` (model, on block figures from the schematic at each corner; tt
at commit 22de7f5, ss and ff at 61437c4, which differ in one info line) gave:

| Corner | Wall time | CPU in all | Block figures | Count run | Count a 10^6 bits |
|---|---|---|---|---|---|
| tt 27 °C | 6.9 min | 578.0 s | 256.9 s | 291.3 s | 7.28 s |
| ss 125 °C | 7.5 min | 611.6 s | 292.8 s | 286.9 s | 7.17 s |
| ff −40 °C | 7.8 min | 665.1 s | 349.6 s | 284.3 s | 7.11 s |

The count run's CPU includes its build, and the lock starts run beside it in about 25 s.
