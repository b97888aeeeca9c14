.subckt channel_long inp inn outp outn
* board trace, 14.25 dB at 1 GHz between 50 ohm terminations
xp inp outp channel_long_side
xn inn outn channel_long_side
.ends channel_long

.subckt channel_long_side a b
* FITTED LADDER (values from ladder.py)
x1 a n1 channel_long_section
x2 n1 n2 channel_long_section
x3 n2 n3 channel_long_section
x4 n3 n4 channel_long_section
x5 n4 n5 channel_long_section
x6 n5 n6 channel_long_section
x7 n6 n7 channel_long_section
x8 n7 n8 channel_long_section
* BULK DELAY
* rel=10 relaxes the breakpoints that the line sets from bends in its input
t1 n8 0 b 0 z0=50 td=9.6e-10 rel=10
.ends channel_long_side

.subckt channel_long_section a b
* Each shunt branch is the dual of a series branch (Z = 50^2 Y), so the ladder stays a
* 50 ohm line however little delay it keeps, and the branch loss splits evenly between them.
* SERIES
rdc a s0 1
lext s0 s1 2.5e-10
* SKIN BRANCHES
rs1 s1 s2 1.402
ls1 s1 s2 7.44e-09
rs2 s2 s3 0.6389
ls2 s2 s3 1.072e-09
rs3 s3 s4 2.678
ls3 s3 s4 1.42e-09
rs4 s4 s5 5.343
ls4 s4 s5 8.959e-10
rs5 s5 s6 15.03
ls5 s5 s6 7.967e-10
rs6 s6 s7 39.8
ls6 s6 s7 6.671e-10
rs7 s7 s8 113.4
ls7 s7 s8 6.01e-10
rs8 s8 b 548.3
ls8 s8 b 9.186e-10
* SHUNT
cext b 0 1e-13
* DIELECTRIC BRANCHES
rd1 b d1 1783
cd1 d1 0 2.976e-12
rd2 b d2 3913
cd2 d2 0 4.287e-13
rd3 b d3 933.5
cd3 d3 0 5.681e-13
rd4 b d4 467.9
cd4 d4 0 3.584e-13
rd5 b d5 166.3
cd5 d5 0 3.187e-13
rd6 b d6 62.81
cd6 d6 0 2.668e-13
rd7 b d7 22.04
cd7 d7 0 2.404e-13
rd8 b d8 4.56
cd8 d8 0 3.674e-13
.ends channel_long_section
