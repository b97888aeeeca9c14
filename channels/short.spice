.subckt channel_short inp inn outp outn
* package route, 4.25 dB at 1 GHz between 50 ohm terminations
xp inp outp channel_short_side
xn inn outn channel_short_side
.ends channel_short

.subckt channel_short_side a b
* FITTED LADDER (values from ladder.py)
x1 a n1 channel_short_section
x2 n1 n2 channel_short_section
x3 n2 n3 channel_short_section
x4 n3 n4 channel_short_section
* BULK DELAY
* rel=10 relaxes the breakpoints that the line sets from bends in its input
t1 n4 0 b 0 z0=50 td=1.8e-10 rel=10
.ends channel_short_side

.subckt channel_short_section a b
* Each shunt branch is the dual of a series branch (Z = 50^2 Y), so the ladder stays a
* 50 ohm line however little delay it keeps, and the branch loss splits evenly between them.
* SERIES
rdc a s0 0.5
lext s0 s1 2.5e-10
* SKIN BRANCHES
rs1 s1 s2 1.122
ls1 s1 s2 5.953e-09
rs2 s2 s3 0.4172
ls2 s2 s3 6.997e-10
rs3 s3 s4 1.759
ls3 s3 s4 9.328e-10
rs4 s4 s5 3.026
ls4 s4 s5 5.074e-10
rs5 s5 s6 7.673
ls5 s5 s6 4.067e-10
rs6 s6 s7 17.99
ls6 s6 s7 3.016e-10
rs7 s7 s8 48.03
ls7 s7 s8 2.545e-10
rs8 s8 b 211.7
ls8 s8 b 3.547e-10
* SHUNT
cext b 0 1e-13
* DIELECTRIC BRANCHES
rd1 b d1 2228
cd1 d1 0 2.381e-12
rd2 b d2 5993
cd2 d2 0 2.799e-13
rd3 b d3 1421
cd3 d3 0 3.731e-13
rd4 b d4 826.2
cd4 d4 0 2.029e-13
rd5 b d5 325.8
cd5 d5 0 1.627e-13
rd6 b d6 138.9
cd6 d6 0 1.206e-13
rd7 b d7 52.05
cd7 d7 0 1.018e-13
rd8 b d8 11.81
cd8 d8 0 1.419e-13
.ends channel_short_section
