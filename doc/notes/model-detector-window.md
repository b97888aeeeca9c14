# Model: the delay line's detectors read right at any delay

## What failed

The model read pd_fine short for any eight-stage delay under one period, while the circuit's detector
is right only for delays between about T/2 + c and 3T/2 + c, where c is the capture clock's delay
after t1. Searches that try a code far from the crossing, at the slow and fast ends of the range, saw
a detector on the model that the circuit does not have.

## Cause

Each detector is an arbiter between two taps, read by a flop on the capture clock. The arbiter hands
its grant over when the winner falls while the other input is still high (design note, Delay line:
phase detector read the wrong edge). pd_fine so reads short only while the last rise of t9 before t1
is still high at the capture, and its reading repeats every period. pd_coarse compares t5, half the
delay after t1, so its window repeats every two periods.

## Fix

The model's detectors follow that window: pd_fine reads short when the delay, modulo T, lies from
T/2 + c to T, and pd_coarse reads long when the delay, modulo 2T, lies from T + coarse_excess to 2T.
The delay-line figures carry c as capture_ps. With c = 170 ps and a coarse threshold of twice that,
the ff -40 °C curve's code 0 (2177 ps) reads long on pd_fine and short on pd_coarse, so a pd_fine
stuck short ends in fail code 3 (range low), as on the circuit, where the typical file's 123 ps
threshold gave code 5 (coarse). A test holds this in `tests/test_model_clock.py`.
