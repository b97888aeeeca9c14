# Logic bench: the PRBS clear one word inside a planted error's margin

## What failed

On the typical figures of the present circuits, case `prbs31_planted` failed with one wrong bit
within 24 words of the counting window's ends (PRBS count 13 against 12 in the window). The bench
cleared the count at word 1351 and a planted error was decided at word 1373, so it lay inside the
window's margin and the logic counted it (`signoff sim signoff/lane.toml logic`, run f2-logic).

## Cause

The bench places the clear and the final reads by the newest bit that the model decided a word
earlier, and keeps planted errors 24 words from it, while the window's ends lie at the clear's own
word and at the read's. The two references differ by one to two words, so an error 24 words of bits
from the newest bit could fall 23 words from the clear. Earlier figures put no planted error at that
distance.

## Fix

The placement keeps two more words clear than the window's margin (`CLEAR_SLACK`). A test puts a
planted error 24 and 25 words of bits ahead of the newest bit and expects the clear to wait. The
bench then passes its 55 cases (run f3-logic).
