# Delay line: phase detector read the wrong edge

## What failed

The first detector was an arbiter (two cross-coupled NAND gates) followed by a set-reset latch. pd_coarse read 0 at code 0, where eight stages are longer than T and it must read 1.

## Cause

An arbiter hands its grant to the other input when the winner falls while the other input is still high. The latch saw both grants every period and held whichever came last.

## Fix

A master-slave flop captures the arbiter after a six-inverter delay from t1 (about 170 ps at ff -40 °C and 270 ps at ss 125 °C), before either input falls; the first version's four-inverter delay captured before the flop could take a near tie (doc/notes/delayline-detector-capture.md). Both grants carry an identical flop, so the arbiter stays symmetric. A first version of the delay with long-gate inverters captured 650 ps late and repeated the fault.
