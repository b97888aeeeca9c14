# Delay line: a line-alive flag for the logic

## What failed

The logic's calibration must know whether t9 still has edges (design review, DR-21): a dead line reads
pd_fine long and pd_coarse short, as a long line does. The delay line had no output for it.

The first divider for such a flag, toggle flops whose master took its input from the slave's storage
node, raced at ff −40 °C: the next toggle's two clock phases are the previous toggle's q and its storage
node, one inverter apart, so for that inverter delay both latches of a toggle conduct, and ngspice found
no solution there (scratch decks of the prototype).

## Cause

With both latches open, the new state reached the master's input through the slave and one inverter
before the master had closed.

## Fix

The master now takes q through one more inverter (`xreturn` in `delayline_toggle`), so its input moves
two gate delays after the slave opens, against one gate delay of overlap. Four toggles divide t9 by 16:
`t9_div` changes on every eighth rise of t9 and holds while t9 stands still, and its state at power-up
does not matter because the logic looks only for changes. The divider's first inverter replaces the demux
replica that loaded t9, with the same device sizes.

The delayline bench follows t9_div in every run that it makes with the line: the sweep of every code
and each sample's calibration, walk and hold at code 0. It counts the spans between two changes of
t9_div that do not hold exactly eight rises of t9 (`divider_errors`).
