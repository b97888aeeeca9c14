# Delay line: the search fitted a read that was never taken

## What failed

The delayline bench's search fits a + b/(160 + code) through its last two delay reads. Before the
second read its "previous read" was the starting value of the control variables, code −1000 at
0 ps, so the first jump did not follow 1/(160 + code) through the first read (ff, 125 °C: 128 to 57
where that rule gives 72). At ff with high resistors and capacitors, 125 °C, seed 104 ran 98 ps short
at code 105 and gained only 20 ps down to code 88, and the next fit jumped to code 38, where the
line passed no edge to t9. The read there found no t9 rise and the bench stopped (design review,
DR-27).

## Cause

The fit took any two reads: the phantom one, the first read from the operating point, which is not
settled, and reads that saw no t9 edge. Nothing bounded a jump, so a fit through two reads on the
flat part of the curve could land far below the lock and inside the codes where the line is dead.

## Fix

- Only reads held as the bracket's are, and that saw a t9 rise half to one and a half periods
  after t1, enter the fit. The first read gives the jump by 1/(160 + code) alone.
- Two settled reads either side of T are fitted however close they lie, since near the lock the
  line can move 16 ps a code and the fallback rule then steps back and forth.
- A jump moves 16 codes at most, and the search takes up to ten reads, enough to reach either end
  of the range from code 128.
- A read without a t9 edge marks its code dead. The next jump goes halfway back up to the latest
  code that saw edges (16 codes up when there is none), and no jump lands on or below a dead code.
  The bracket on pd_fine is unchanged, since a dead line reads long.

The jump arithmetic now exists only as ngspice control lines (`jump_control`, `wait_control`); the
tests run those lines in ngspice on known inputs, and the search on fake lines, one of them with a
dead region: a weak curve down to code 92, 16 ps a code below it and no t9 edge at code 80 and
below. The search reads code 80, goes back to 88 and ends on the detector's code 81.
