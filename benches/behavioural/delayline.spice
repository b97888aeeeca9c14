* Delay line stand-in for lane bring-up

.subckt delayline clk_rot t1 t2 t3 t4 t5 t6 t7 t8 code0 code1 code2 code3 code4 code5 code6 code7
+ pd_fine pd_coarse vdd vss

* INPUT LOADS
cclk clk_rot vss 10f
ccode0 code0 vss 1f
ccode1 code1 vss 1f
ccode2 code2 vss 1f
ccode3 code3 vss 1f
ccode4 code4 vss 1f
ccode5 code5 vss 1f
ccode6 code6 vss 1f
ccode7 code7 vss 1f

* LINE
* Internal nodes are referred to ground, which is vss in every lane bench.
* Nine lossless 250 ps lines, each driven from a buffer and matched, whatever the code.
* rel=10 stops each line from setting a breakpoint at every bend of its input, which stalls a chain of lines.
bin tap0 0 v = v(clk_rot,vss) / max(v(vdd,vss), 0.1)
edrive1 drive1 0 tap0 0 1
tstage1 drive1 0 tap1 0 z0=50 td=250p rel=10
rstage1 tap1 0 50
edrive2 drive2 0 tap1 0 1
tstage2 drive2 0 tap2 0 z0=50 td=250p rel=10
rstage2 tap2 0 50
edrive3 drive3 0 tap2 0 1
tstage3 drive3 0 tap3 0 z0=50 td=250p rel=10
rstage3 tap3 0 50
edrive4 drive4 0 tap3 0 1
tstage4 drive4 0 tap4 0 z0=50 td=250p rel=10
rstage4 tap4 0 50
edrive5 drive5 0 tap4 0 1
tstage5 drive5 0 tap5 0 z0=50 td=250p rel=10
rstage5 tap5 0 50
edrive6 drive6 0 tap5 0 1
tstage6 drive6 0 tap6 0 z0=50 td=250p rel=10
rstage6 tap6 0 50
edrive7 drive7 0 tap6 0 1
tstage7 drive7 0 tap7 0 z0=50 td=250p rel=10
rstage7 tap7 0 50
edrive8 drive8 0 tap7 0 1
tstage8 drive8 0 tap8 0 z0=50 td=250p rel=10
rstage8 tap8 0 50
edrive9 drive9 0 tap8 0 1
tstage9 drive9 0 tap9 0 z0=50 td=250p rel=10
rstage9 tap9 0 50

* TAPS SQUARED UP BEHIND 100 OHM
bt1 sq1 vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(tap1) - 0.5) / 0.04))
bt2 sq2 vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(tap2) - 0.5) / 0.04))
bt3 sq3 vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(tap3) - 0.5) / 0.04))
bt4 sq4 vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(tap4) - 0.5) / 0.04))
bt5 sq5 vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(tap5) - 0.5) / 0.04))
bt6 sq6 vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(tap6) - 0.5) / 0.04))
bt7 sq7 vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(tap7) - 0.5) / 0.04))
bt8 sq8 vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(tap8) - 0.5) / 0.04))
rt1 sq1 t1 100
rt2 sq2 t2 100
rt3 sq3 t3 100
rt4 sq4 t4 100
rt5 sq5 t5 100
rt6 sq6 t6 100
rt7 sq7 t7 100
rt8 sq8 t8 100

* PHASE DETECTORS
* The outputs are those of a line whose stage takes 250 ps * 328 / (200 + code), with
* the current of 200 + code units, so a calibration loop settles at code 128, where the taps are.
* pd_fine is tap 9 and pd_coarse tap 5 as seen at the rising edge of tap 1, -8d and -4d modulo T.
bcode code 0 v = 1*(v(code0,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 2*(v(code1,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 4*(v(code2,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 8*(v(code3,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 16*(v(code4,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 32*(v(code5,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 64*(v(code6,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 128*(v(code7,vss) > 0.5*v(vdd,vss) ? 1 : 0)
bstage stage 0 v = 250 * 328 / (200 + v(code))
bfine_phase fine_phase 0 v = -8 * v(stage) - 2000 * floor(-8 * v(stage) / 2000)
bcoarse_phase coarse_phase 0 v = -4 * v(stage) - 2000 * floor(-4 * v(stage) / 2000)
bfine fine vss v = v(fine_phase) < 1000 ? v(vdd,vss) : 0
bcoarse coarse vss v = v(coarse_phase) < 1000 ? v(vdd,vss) : 0
rfine fine pd_fine 1k
rcoarse coarse pd_coarse 1k
cfine pd_fine vss 50f
ccoarse pd_coarse vss 50f
.ends delayline
