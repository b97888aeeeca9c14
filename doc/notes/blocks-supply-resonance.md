# Supply figure of the model taken where the neighbours' noise lies

The model moves each tap's edge by its supply figure (ps per mV) times the rail voltage at that edge's
own time. The rail carries the neighbours' switching current through the package's R, L and C (0.2 ohm,
1 nH, 400 pF in the model). That network resonates at 251.6 MHz with a Q near 8, and its impedance
there is about 50 times its value below 100 MHz, so nearly all of the rail's noise lies within a few
tens of MHz of the resonance.

## What was wrong

The typical figure came from the ripple bench's 20 MHz sine, taken in phase. Scratch runs of the
rotator and line with gate loads on the taps (tt 27 C, schematic, delay-line code 95 at 20 MHz and 89
at the resonance) show that there the line does not follow the supply as it does at 20 MHz:

| Tap | 20 MHz, in phase (ps/mV) | 251.6 MHz, in phase | 251.6 MHz, quadrature | 251.6 MHz, size |
|---|---|---|---|---|
| t1 | -0.45 | -0.45 | 0.21 | 0.50 |
| t4 | -0.90 | -0.50 | 0.74 | 0.89 |
| t8 | -1.48 | 0.16 | 0.92 | 0.94 |

An edge takes up to 2 ns through the line, half a period of the rail's ringing, so the late taps lag
the supply by close to 100 degrees and their in-phase part is near zero. The 20 MHz figure overstates
the late taps' movement by half, and an in-phase figure at the resonance would nearly drop it.

## Fix

`benches.blocks` puts a 25 mV sine at the package's resonance on vdd in two runs, 90 degrees apart,
and fits both at once for each tap's complex response. The edges sample the rail once a period, close
to its Nyquist rate, so one run alone gives only one part of the response. The model gets the
response's size with the sign of the low-frequency figure, because it takes the rail at each edge's own
time and so cannot lag. The runs are 30 ns long and cost about 60 s of CPU at tt, against 358 s for the
ripple bench run that gave the former figure. Longer runs (46 ns), a 10 mV sine and a 20 ps step each moved the result by 0.02 ps/mV
or less.

A check of the method at 20 MHz used a step of 25 mV up and down instead of a sine: its in-phase part
read within 1 % of the sine's fit on the same circuit (tt 27 C, code 95).
