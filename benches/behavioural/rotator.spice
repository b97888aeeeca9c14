* Phase rotator stand-in for lane bring-up

.subckt rotator ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 bias clk_rot vdd vss

* INPUT LOADS
cph0 ph0 vss 20f
cph1 ph1 vss 20f
cph2 ph2 vss 20f
cph3 ph3 vss 20f
cph4 ph4 vss 20f
cph5 ph5 vss 20f
cph6 ph6 vss 20f
cph7 ph7 vss 20f
csa0 sa0 vss 1f
csa1 sa1 vss 1f
csa2 sa2 vss 1f
csa3 sa3 vss 1f
csb0 sb0 vss 1f
csb1 sb1 vss 1f
csb2 sb2 vss 1f
csb3 sb3 vss 1f
cw0 w0 vss 1f
cw1 w1 vss 1f
cw2 w2 vss 1f
cw3 w3 vss 1f
cw4 w4 vss 1f
cw5 w5 vss 1f
cw6 w6 vss 1f
cw7 w7 vss 1f
cw8 w8 vss 1f
cw9 w9 vss 1f
cw10 w10 vss 1f
cw11 w11 vss 1f
cw12 w12 vss 1f
* 50 uA into 12k sits near a diode's gate voltage
rbias bias vss 12k

* CONTROL DECODE
* Internal nodes are referred to ground, which is vss in every lane bench.
* Side A sits at 90 * select degrees and side B at 45 + 90 * select, and units on B pull the angle towards B.
bside_a side_a 0 v = 90 * ((v(sa1,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 2*(v(sa2,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 3*(v(sa3,vss) > 0.5*v(vdd,vss) ? 1 : 0))
bside_b side_b 0 v = 45 + 90 * ((v(sb1,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 2*(v(sb2,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 3*(v(sb3,vss) > 0.5*v(vdd,vss) ? 1 : 0))
bshare share 0 v = ((v(w0,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + (v(w1,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + (v(w2,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + (v(w3,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + (v(w4,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + (v(w5,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + (v(w6,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + (v(w7,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + (v(w8,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + (v(w9,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + (v(w10,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + (v(w11,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + (v(w12,vss) > 0.5*v(vdd,vss) ? 1 : 0)) / 13
bturn turn 0 v = (v(side_b) - v(side_a) + 180) - 360*floor((v(side_b) - v(side_a) + 180)/360) - 180
bangle angle 0 v = (v(side_a) + v(share)*v(turn)) - 360*floor((v(side_a) + v(share)*v(turn))/360)

* CODE FROM THE ANGLE
bcode code 0 v = floor(v(angle) * 104 / 360 + 0.5) - 104 * floor(floor(v(angle) * 104 / 360 + 0.5) / 104)
bbit0 bit0 0 v = floor(v(code) / 1) - 2 * floor(v(code) / 2)
bbit1 bit1 0 v = floor(v(code) / 2) - 2 * floor(v(code) / 4)
bbit2 bit2 0 v = floor(v(code) / 4) - 2 * floor(v(code) / 8)
bbit3 bit3 0 v = floor(v(code) / 8) - 2 * floor(v(code) / 16)
bbit4 bit4 0 v = floor(v(code) / 16) - 2 * floor(v(code) / 32)
bbit5 bit5 0 v = floor(v(code) / 32) - 2 * floor(v(code) / 64)
bbit6 bit6 0 v = floor(v(code) / 64) - 2 * floor(v(code) / 128)

* DELAY OF PH0
* Seven lossless lines of 1, 2, 4 .. 64 steps of 2 ns / 104, each taken or bypassed by its code bit.
* rel=10 stops each line from setting a breakpoint at every bend of its input, which stalls a chain of lines.
bphase0 delay0 0 v = v(ph0,vss) / max(v(vdd,vss), 0.1)
t0 delay0 0 line0 0 z0=50 td=19.230769p rel=10
rline0 line0 0 50
bstep0 delay1 0 v = v(bit0) > 0.5 ? v(line0) : v(delay0)
t1 delay1 0 line1 0 z0=50 td=38.461538p rel=10
rline1 line1 0 50
bstep1 delay2 0 v = v(bit1) > 0.5 ? v(line1) : v(delay1)
t2 delay2 0 line2 0 z0=50 td=76.923077p rel=10
rline2 line2 0 50
bstep2 delay3 0 v = v(bit2) > 0.5 ? v(line2) : v(delay2)
t3 delay3 0 line3 0 z0=50 td=153.846154p rel=10
rline3 line3 0 50
bstep3 delay4 0 v = v(bit3) > 0.5 ? v(line3) : v(delay3)
t4 delay4 0 line4 0 z0=50 td=307.692308p rel=10
rline4 line4 0 50
bstep4 delay5 0 v = v(bit4) > 0.5 ? v(line4) : v(delay4)
t5 delay5 0 line5 0 z0=50 td=615.384615p rel=10
rline5 line5 0 50
bstep5 delay6 0 v = v(bit5) > 0.5 ? v(line5) : v(delay5)
t6 delay6 0 line6 0 z0=50 td=1230.769231p rel=10
rline6 line6 0 50
bstep6 delay7 0 v = v(bit6) > 0.5 ? v(line6) : v(delay6)

* SQUARED OUTPUT BEHIND 100 OHM
bout square vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(delay7) - 0.5) / 0.04))
rout square clk_rot 100
.ends rotator
