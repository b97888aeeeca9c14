# Delay line: a delay read that missed a t1 edge at its window's start

## What failed

The delayline bench on a scratch prototype of the line (ff, −40 °C, schematic) stopped at its first
delay read with "ngspice: Error": `meas tran early when v(t1)=0.945 rise=1 from=1.10005e-08
to=1.30005e-08` printed "out of interval", although t1 rose at 12.998 ns, inside the window.

## Cause

t1 also rose at 11.000 ns, between the last time point before `from` and the first after it. ngspice
then counts that crossing as the first rise and rejects it as lying before `from`, instead of going
on to the next one; with `from=1.101e-08` the same measure returned 12.998 ns. Any line whose t1
rises within a time step of a read window's start meets this, and the bench fails on it, since every
error line in a log does. The read after a jump into codes that pass no edge to t9 failed the same
way, as its measure of t9 found no crossing.

## Fix

Each read first takes the maximum and the minimum of t1, and then of t9, over a window of one period,
which cannot fail, and looks for the rise only where they lie either side of half supply. It then
asks for the first rise after the window's start given as a delay (`td=`), which skips a crossing
that straddles the start. A window of one period of a running clock holds exactly one rise, so the
measure finds it. A read whose t9 window holds no rise now marks its code dead without an error
line. The tests run the search on a fake line whose t1 rises 0.5 ps before, at and after the first
window's start, and check the log as a bench does.
